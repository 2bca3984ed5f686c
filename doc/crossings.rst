.. ==============================================================================
.. crossings.rst                 Crossing corners
.. ==============================================================================

1 Runs
======

``make -j4 crossings`` ran each block's shortest bench once at the crossing corners, outside CI, in a clean clone of commit 5928e68 (OTA, CMFB and DAC switch extracted, every other block from its schematic). Its configuration includes the modulator's whole configuration, so every row is judged at these corners too. The corners:

===============  =======  =======  =======  ========  ============================================
Corner           Process  VDD      Temp     Passives  Purpose
===============  =======  =======  =======  ========  ============================================
ss_typ_cold      ss       1.08 V   -40 C    typical   slow transistors, low supply, cold
ff_typ_hot_low   ff       1.08 V   125 C    typical   fast transistors, low supply, hot
ss_bcs_cold      ss       1.08 V   -40 C    bcs       passives against transistors, rho 0.61
ff_wcs_hot       ff       1.08 V   125 C    wcs       passives against transistors, rho 1.63
ff_fast_cold     ff       1.32 V   -40 C    typical   retiming latch hold, integrator loop margin
===============  =======  =======  =======  ========  ============================================

2 Results
=========

=============  ===============  ==========================================================  =======
Bench          Corner           Figures                                                     Verdict
=============  ===============  ==========================================================  =======
dac_switch     ss_typ_cold      Ron 53.4 ohm                                                met
dac_switch     ff_typ_hot_low   Ron 36.2 ohm                                                met
cmfb_step      ss_typ_cold      4 cycles; common mode 7.3 to 9.0 mV above VCM before the    met
                                step (integrator2), -4.4 to 6.7 mV after it
cmfb_step      ff_typ_hot_low   4 cycles; common mode -6.7 to 5.2 mV                        met
startup        ss_typ_cold      ready 5.47 us; IBIAS pin 0.4213 V, 0.6587 V of headroom     met
startup        ff_typ_hot_low   ready 5.78 us; IBIAS pin 0.2694 V, 0.8106 V of headroom;    met
                                MB0 carries 0.99969 of IBIAS in the fast range
ota_loop       ss_typ_cold      gain 67.64 dB at mid-scale, phase margin 78.07 deg fast     bench
                                and 83.71 deg slow; gain across the held levels 33.09 dB,   defect
                                held at -0.449 and +0.467 V a side
ota_loop       ff_typ_hot_low   no figure: the held levels of integrator1 do not reach      bench
                                +-0.31 V a side                                             defect
ota_loop       ss_bcs_cold      gain 67.26 dB at mid-scale, phase margin 76.22 deg fast     bench
                                and 81.86 deg slow; gain across the held levels 8.52 dB,    defect
                                held at -0.469 and +0.474 V a side
ota_loop       ff_wcs_hot       no figure: the held levels of integrator1 do not reach      bench
                                +-0.31 V a side                                             defect
loop_fast      ss_bcs_cold      avg_error 0.000, power 1.261 mW, common mode 6.0 mV at the  miss
                                window start, 0 DAC edges outside the window; peaks
                                0.202 V (integrator1) and 0.229 V (integrator2) a side;
                                reset residue 21.7 mV in integrator1, against the
                                project's 20 mV
loop_fast      ff_wcs_hot       avg_error 0.0078, power 1.327 mW, common mode 2.0 mV,       met
                                0 DAC edges outside; peaks 0.123 and 0.122 V; reset
                                residue 0.29 mV
retime_hold    ss_typ_cold      hold margin 377 ps, 0 bit edges outside the window          met
retime_hold    ff_typ_hot_low   hold margin 216.5 ps, 0 bit edges outside                   met
retime_hold    ff_fast_cold     hold margin 157 ps, 0 bit edges outside                     met
=============  ===============  ==========================================================  =======

3 What the misses mean
======================

3.1 ota_loop staircase at typical passives
------------------------------------------

This section and the next describe the runs of commit 5928e68; section 4 gives the reruns after the bench was mended and the CMFB reference changed.


The staircase of ota_loop drives a DAC current into each integrating capacitor for times set from the nominal RC, so its held levels follow the RC of the corner. At the CI corners wcs passives meet -40 C and bcs passives meet 125 C, rho stays near 1 and the levels land near +-0.36 V a side. At typical or bcs passives and -40 C, rsil is about 20% low and the outer levels reach +-0.45 to +-0.48 V, past the amplifier's swing at 1.08 V, so the gain across them reads 8.5 to 33 dB; at 125 C, with typical or wcs passives, the levels fall short of +-0.31 V and the bench refuses to give any figure, the phase margins included. The gain at mid-scale and both phase margins are met at the two -40 C corners. The amplifier's swing at the four corners, and its phase margins at the two 125 C corners, are therefore not measured. The bench must scale its move times with the corner's RC (for instance from a measured rsil and cap_cmim pair before the staircase); until then the case stands in the pending list as crossing_ota_staircase.

3.2 Reset residue at rho 0.61
-----------------------------

At ss, 1.08 V and -40 C with bcs passives, the static DAC1 current through the smaller Rd1 leaves 21.7 mV across integrator1's reset switches in the last reset cycle, against the project's 20 mV (16.4 mV at ss_cold with wcs passives in the CI run). The loop starts and converts normally from it. Wider reset switches for integrator1 would mend it, at the cost of more junction capacitance on its summing nodes and outputs; the case stands in the pending list as crossing_reset_residue.

3.3 Swings at rho 0.61 and 1.63
-------------------------------

loop_fast printed both integrator swings at both passive crossings: at rho 0.61 (ss_bcs_cold) 0.202 V and 0.229 V a side, at rho 1.63 (ff_wcs_hot) 0.123 V and 0.122 V, all within the 0.31 V of architecture section 7 at 0.5 FS DC. The swing at -6 dBFS with a tone, which design review finding 2 computes, needs the model and is not run here.

4 Reruns on commit bb95af0
==========================

Commit bb95af0 takes VBREF from a replica of stage two (cmref, Attempts on the CMFB settling row, section 4) and times the ota_loop staircase from the RC of Rd and a bank unit measured at the corner (printed as rc_ratio, the RC against tt). Every case of section 2 was rerun with ``signoff sim crossings/crossings.toml BENCH --corner CORNER --samples 0`` in a clean clone of that commit, each case in its own copy, all fifteen side by side (OTA, CMFB and DAC switch extracted, cmref, bias and the other blocks from their schematics). The table gives the cases other than ota_loop.

=============  ===============  ==========================================================  =======
Bench          Corner           Figures                                                     Verdict
=============  ===============  ==========================================================  =======
dac_switch     ss_typ_cold      Ron 53.4 ohm                                                met
dac_switch     ff_typ_hot_low   Ron 36.2 ohm                                                met
cmfb_step      ss_typ_cold      38 cycles: integrator2 leaves its swing (section 4.1)       bench
                                                                                            defect
cmfb_step      ff_typ_hot_low   2 cycles; common mode 1.2 to 4.5 mV from VCM before the     met
                                step
startup        ss_typ_cold      ready 5.78 us (slow range; 5.12 us fast); IBIAS pin         met
                                0.4213 V, 0.6587 V of headroom
startup        ff_typ_hot_low   ready 5.78 us (slow range; 5.04 us fast); IBIAS pin         met
                                0.2694 V, 0.8106 V of headroom; MB0 carries 0.99969 of
                                IBIAS in the fast range
loop_fast      ss_bcs_cold      avg_error 0.000, power 1.313 mW, common mode 2.9 mV at the  miss
                                window start, 0 DAC edges outside the window; peaks
                                0.288 V (integrator1) and 0.347 V (integrator2) a side;
                                reset residue 19.3 mV in integrator1
loop_fast      ff_wcs_hot       avg_error 0.0078, power 1.382 mW, common mode 3.2 mV,       met
                                0 DAC edges outside; peaks 0.124 and 0.123 V; reset
                                residue 0.29 mV
retime_hold    ss_typ_cold      hold margin 377 ps, 0 bit edges outside the window          met
retime_hold    ff_typ_hot_low   hold margin 216.5 ps, 0 bit edges outside                   met
retime_hold    ff_fast_cold     hold margin 157 ps, 0 bit edges outside                     met
=============  ===============  ==========================================================  =======

The table gives ota_loop at the four crossings.

===============  ========  ===========  ===========  ==========  ==========  ==========  ==========
Corner           rc_ratio  Gain fast    Swing fast   Gain slow   Swing slow  PM fast     PM slow
                           (dB)         (dB)         (dB)        (dB)        (deg)       (deg)
===============  ========  ===========  ===========  ==========  ==========  ==========  ==========
ss_typ_cold      0.7935    68.68        65.11        67.86       66.74       77.51       83.39
ff_typ_hot_low   1.3072    50.17        43.73        62.54       59.75       71.73       77.63
ss_bcs_cold      0.6145    68.40        63.75        67.34       66.89       75.63       81.55
ff_wcs_hot       1.6383    50.31        43.73        63.03       59.88       75.47       80.27
===============  ========  ===========  ===========  ==========  ==========  ==========  ==========

Gain and swing are integrator1's, the lower of the two integrators at every corner; the phase margins are the lower of the two. The holds are read with the two-cycle average of Design failures, 1.30, from the waveforms of these runs; the three-cycle average of the bench as run read the swing up to 0.9 dB away from these (66.00 against 65.11 dB in the fast range at ss_typ_cold). The held levels land at -0.36 and +0.38 to +0.40 V a side at every corner, so the staircase defect of section 3.1 is mended. Its rows at the two -40 C crossings are met. At ff, 1.08 V and 125 C the amplifier itself falls short: 50.2 dB at mid-scale in the fast range. A DC deck of the OTA at that corner puts the cascode M1C at 37 mV of drain voltage against 195 mV of saturation voltage. At 1.08 V the stage-one outputs sit one M5 source-gate voltage (0.47 V) below VDDA, while the tail (0.32 V, set by VCM less the input pair's gate voltage), the input pair and the cascode need about 0.69 V under them. Three attempts to mend it were recorded in Attempts on the OTA gain at 1.08 V, 125 C, which gives the fourth, taken, and section 5 the runs after it.

The reset residue at rho 0.61 is 19.3 mV in integrator1 (21.7 mV in the run of section 2), within the project's 20 mV, so the case of section 3.2 is met. The integrator peaks at rho 0.61 are 0.288 V (integrator1) and 0.347 V (integrator2) a side, against 0.202 and 0.229 V in the run of section 2: the bitstream holds runs of up to ten ones in the first half of the window, where integrator2 swings 0.67 V differentially, and the more regular pattern of the second half peaks near 0.2 V. At rho 0.61 every loop coefficient is 1.64 times its nominal value, so the swing row, 0.31 V a side, is missed there; the case stands in the pending list as crossing_swing, and the model's sweep over rho, which is not built yet, is where the swing at the passive crossings is to be read against amplitude.

4.1 cmfb_step at ss_typ_cold
----------------------------

cmfb_step runs both integrators open, with the DACs alternating each cycle. Its resets opened on a decision edge, so integrator1's mean output sat half a DAC step off zero, and integrator2 integrated that mean through R12 until it left its swing and took its common mode 46 mV below VCM (Design failures, 1.29). With the resets opened in the middle of a decision, the mended bench gives 4 cycles at ss_typ_cold and 2 cycles at ff_typ_hot_low (``signoff sim`` of each crossing on commit 554b1cb), and 2 cycles at tt.

5 Runs after the stage-two change
=================================

Commit 189fda5 adds tt and ss at 1.08 V and 125 C with typical passives (tt_typ_hot_low, ss_typ_hot_low) to the crossing corners, with the row ota_gain_fast, the OTA's gain at mid-scale in the fast range, at every corner of the configuration. On that commit ota_loop gives 49.35 and 48.49 dB there, so the miss of section 4 holds at every process. Commit e68ba1d moves the OTA's stage two to half its current density and shortens the cascode-gate diode (Attempts on the OTA gain at 1.08 V, 125 C, section 5). Each case below was run with ``signoff sim crossings/crossings.toml BENCH --corner CORNER --samples 0`` on that commit, each in its own copy (OTA, CMFB and DAC switch extracted, the other blocks from their schematics).

The table gives ota_loop.

===============  ========  ===========  ===========  ==========  ==========  ==========  ==========
Corner           rc_ratio  Gain fast    Swing fast   Gain slow   Swing slow  PM fast     PM slow
                           (dB)         (dB)         (dB)        (dB)        (deg)       (deg)
===============  ========  ===========  ===========  ==========  ==========  ==========  ==========
tt_typ_hot_low   1.3072    63.92        58.81        63.22       61.79       77.76       82.75
ss_typ_hot_low   1.3072    63.72        58.45        63.89       61.66       78.84       83.99
ff_typ_hot_low   1.3072    63.82        58.65        63.05       60.59       76.77       81.98
ff_wcs_hot       1.6383    63.92        58.35        63.55       60.66       81.12       84.49
ss_typ_cold      0.7935    70.56        68.38        68.28       67.46       84.48       81.02
ss_bcs_cold      0.6145    70.31        68.14        67.71       67.21       79.74       78.88
ff_fast_cold     0.7935    70.36        62.24        69.87       65.99       73.97       84.37
===============  ========  ===========  ===========  ==========  ==========  ==========  ==========

Gain and swing are integrator1's, the lower of the two integrators at every corner, and the phase margins are the lower of the two. The gain at mid-scale is met at every corner. The swing row is missed by integrator1 in the fast range at the four 125 C corners, where the outer held levels leave the stage-two PMOS 0.15 V and the sink 0.19 V; it stands in the pending list as crossing_ota_gain_swing_hot_low.

The other benches give:

=============  ===============  ==========================================================  =======
Bench          Corner           Figures                                                     Verdict
=============  ===============  ==========================================================  =======
cmfb_step      ss_typ_cold      4 cycles; common mode -2.2 to 2.3 mV from VCM before the    met
                                step
cmfb_step      ff_typ_hot_low   2 cycles; common mode 1.3 to 4.4 mV from VCM before the     met
                                step
startup        ss_typ_cold      ready 5.78 us (slow range; 5.04 us fast); IBIAS pin         met
                                0.4213 V, 0.6587 V of headroom
startup        ff_typ_hot_low   ready 5.78 us (slow range; 5.04 us fast); IBIAS pin         met
                                0.2694 V, 0.8106 V of headroom; MB0 carries 0.99969 of
                                IBIAS in the fast range
loop_fast      ss_bcs_cold      avg_error 0.000, power 1.340 mW, common mode 2.8 mV at the  miss
                                window start, 0 DAC edges outside the window; peaks
                                0.287 V (integrator1) and 0.347 V (integrator2) a side;
                                reset residue 19.3 mV in integrator1
loop_fast      ff_wcs_hot       avg_error 0.0078, power 1.406 mW, common mode 3.2 mV,       met
                                0 DAC edges outside; peaks 0.123 and 0.116 V; reset
                                residue 0.51 mV
=============  ===============  ==========================================================  =======

The loop_fast miss at ss_bcs_cold is the swing of section 4 (crossing_swing in the pending list). dac_switch and retime_hold contain no part of the OTA and were not rerun.

6 Loop margins by double injection
==================================

ota_loop now opens each integrator at its OTA gate with a voltage pulse in series and a current pulse into the gate, and combines the two (Middlebrook's double injection; Design failures, 1.43), and ff at 1.32 V and -40 C (ff_fast_cold) is among its crossing corners. Each case below was run with ``signoff sim crossings/crossings.toml ota_loop --corner CORNER --samples 0`` on the sources of commit 327f1bd, one after another in one copy, with the extraction of the same layout sources (OTA, CMFB and DAC switch extracted, the other blocks from their schematics). The margins of section 5 were read from the voltage alone; the figure in brackets is the voltage alone again in the same run.

===============  =====================  ============  =====================  ============
Corner           PM fast (deg)          Crossing      PM slow (deg)          Crossing
                                        (MHz)                                (MHz)
===============  =====================  ============  =====================  ============
tt               71.44 (78.49)          45.9          83.17 (84.00)          5.62
ss_cold          74.62 (86.01)          69.0          81.34 (83.33)          12.62
ff_hot           64.54 (70.81)          36.6          77.02 (77.87)          5.00
tt_typ_hot_low   71.93 (77.76)          33.2          81.94 (82.75)          4.46
ss_typ_hot_low   73.46 (79.15)          31.7          83.21 (83.99)          4.28
ff_typ_hot_low   70.77 (76.77)          35.1          81.15 (81.98)          4.68
ff_wcs_hot       75.11 (81.12)          34.5          83.69 (84.49)          4.42
ss_typ_cold      75.75 (84.49)          61.8          78.94 (81.02)          13.25
ff_fast_cold     64.52 (73.97)          66.3          83.45 (84.37)          7.21
===============  =====================  ============  =====================  ============

Each margin is the lower of the two integrators', and the crossing is that integrator's. Every margin is 64.5 deg or more, against 60. The lowest are integrator1's in the fast range at ff_hot and at ff_fast_cold, where the voltage alone read 70.81 and 73.97 deg. At ss_typ_cold the run was stopped in its slow-range staircase, after both pulse runs, so its gain rows were not read there. ss_bcs_cold was not run with the double injection; section 5 gives 79.74 deg fast and 78.88 deg slow there from the voltage alone, which overstated by 0.8 to 11.4 deg at the corners above. The runs at the 125 C corners read the gain rows as section 5 does: integrator1's gain across its held levels in the fast range is 58.37 to 58.83 dB there (crossing_ota_gain_swing_hot_low), and every other row is met.
