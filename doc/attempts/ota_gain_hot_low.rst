.. ==============================================================================
.. ota_gain_hot_low.rst          Attempts on the OTA gain at 1.08 V, 125 C
.. ==============================================================================

1 The case
==========

At the crossing corner ff_typ_hot_low (ff, 1.08 V, 125 C, typical passives) ota_loop gives integrator1 50.17 dB at mid-scale and 43.73 dB across the held levels in the fast range, against the 60 dB of the OTA gain row and of the project's swing row (``signoff sim crossings/crossings.toml ota_loop --corner ff_typ_hot_low --samples 0`` on commit bb95af0, OTA, CMFB and DAC switch extracted). The phase margins are met there (71.73 deg fast, 77.63 deg slow), and every ota_loop row is met at the two -40 C crossings and at the three CI corners. ff_wcs_hot, the same corner with wcs passives, gives 50.31 and 43.73 dB. These figures are read with the two-cycle average of Design failures, 1.30, from the waveforms of those runs.

The OTA's operating point was read at the end of the holds of the ota_alone bench (schematic, fast range). The table gives the drain-source voltage of each device against the saturation voltage that PSP103 reports (vdss).

================  ==============  ==========  ======================================
Device            Vds             vdss        Condition
================  ==============  ==========  ======================================
M0 (tail)         0.321 V         0.201 V     mid-scale
M1 (input)        0.255 V         0.174 V     mid-scale
M1C (cascode)     0.037 V         0.195 V     mid-scale
M9 (feeds MD)     0.188 V         0.234 V     mid-scale
M6 (stage two)    0.183 V         0.265 V     OUTN held at +0.35 V from VCM
M7 (sink)         0.195 V         0.203 V     OUTP held at -0.35 V from VCM
================  ==============  ==========  ======================================

The stage-one outputs sit at 0.613 V, one M5 source-gate voltage (0.467 V) below VDDA. Under them the tail takes 0.321 V, which is VCM less the input pair's gate voltage and is not set by M0, and the diode MD (1/4 um) puts the cascode gate 0.572 V above the tail, so the input pair takes 0.255 V and leaves the cascode in triode. The gain at mid-scale is lost there. Across the held levels the stage-two PMOS on the high side and the sink on the low side are in triode as well, so the swing figure is lower again. At ff and 125 C, ota_alone (schematic) gives 51.80 dB at 1.14 V and 57.24 dB at 1.20 V in the fast range, so the case is one of headroom and not of a single device.

The attempts below were made on copies of the working tree of commit bb95af0, with the sizes changed in the OTA's netlist of the copy. Each figure comes from ``signoff sim`` of ota_alone (scratch configuration with the OTA's schematic and the corners named) or of ota_loop (crossings configuration with the OTA's schematic in place of its extraction), one ngspice run per copy. ota_alone gives the lowest gain between mid-scale and held outputs of +-0.36 V a side with the DC load of integrator1. The OTA's schematic as committed gives, in ota_alone:

=================  ==========  ==========
Corner             Fast (dB)   Slow (dB)
=================  ==========  ==========
ff_typ_hot_low     47.44       60.94
tt                 67.36       66.64
ff_hot             64.34       62.89
ss_cold            67.43       68.64
ss_typ_cold        66.92       68.17
=================  ==========  ==========

2 Attempt one: the cascode gate
===============================

MD was widened and, as a bound, replaced by an ideal source between the cascode gate and the tail. ota_alone gives:

==========================  ==============  ==============  ==============
Cascode gate                ff_typ_hot_low  ss_cold         ss_typ_cold
==========================  ==============  ==============  ==============
MD 2/4 um                   53.18 / 60.70   66.93 / 63.22   66.58 / 62.72
MD 1/1 um                   54.95 / 58.55   66.98 / 66.63   not run
source, 0.38 V              54.80 / 61.06   not run         not run
source, 0.42 V              54.69 / 58.95   not run         not run
source, 0.46 V              52.66 / 55.66   not run         not run
source, 0.50 V              50.28 / 52.17   not run         not run
==========================  ==============  ==============  ==============

Figures are fast / slow range in dB. MD 1/1 um gives 65.68 / 64.26 dB at tt and 62.82 / 60.81 dB at ff_hot. No cascode gate alone lifts the fast range above 55 dB at ff_typ_hot_low, because with the input pair at the edge of saturation the cascode still has under 0.15 V, and a lower gate costs the slow range at -40 C, where the diode's overdrive is halved by the quarter current and the input pair enters triode.

3 Attempt two: a higher input-pair gate voltage
===============================================

A narrower or longer input pair raises its gate voltage and lowers the tail, which has 0.12 V to spare at this corner. ota_alone gives:

==========================  ==============  ==============  ==============  ==============
Input pair (each side)      ff_typ_hot_low  ff_hot          ss_cold         ss_typ_cold
==========================  ==============  ==============  ==============  ==============
24/1.5 um                   50.72 / 61.24   63.40 / 61.97   67.24 / 67.48   66.88 / 67.00
24/3 um                     55.54 / 60.67   62.14 / 61.18   no figure       65.77 / 65.73
==========================  ==============  ==============  ==============  ==============

At ss_cold the 24/3 um pair left a hold unsettled in the slow range (the error still drifted 10.5 uV), and the bench refused a figure. The gain in moderate inversion falls with the aspect ratio, so ff_hot loses up to 2.2 dB, while ff_typ_hot_low gains at most 8 dB and stays below 56 dB. The same 24/3 um pair with attempt three's stage two and a 0.40 V cascode gate gave 56.07 / 61.34 dB at ff_typ_hot_low, below attempt three without it.

4 Attempt three: stage two at half the current density
======================================================

M5 and M6 were doubled to 240/1 um (80 fingers) with MRP doubled to 14 um, so that the stage-two current is unchanged and its source-gate voltage falls, and MQ5 and MQ6 were doubled to 12 um to keep cmref's ratio of 1/20. With an ideal 0.40 V cascode gate, ota_alone gave 61.90 / 62.97 dB at ff_typ_hot_low. With MD at 1/1 um it gives:

=================  ==============
Corner             dB
=================  ==============
ff_typ_hot_low     61.19 / 60.27
tt                 68.04 / 66.32
ff_hot             64.00 / 61.72
ss_cold            69.83 / 69.01
ss_typ_cold        69.54 / 68.51
ff_fast_cold       70.26 / 68.83
=================  ==============

MD at 2/2 um gave 59.72 / 58.55 dB at ff_typ_hot_low and 64.07 / 62.41 dB at ss_cold, and at 4/2 um 48.62 / 49.97 dB, with no figure at either -40 C corner. Stage two at 1.5 times the width gave 59.75 / 59.69 dB at ff_typ_hot_low, and at half the length (120/0.5 um, MRP and the replica at 0.5 um) 60.56 / 59.83 dB.

ota_loop with the OTA of this attempt (schematic, MD 1/1 um) gives, against the OTA as committed (schematic):

================  ====================  ====================  ====================  ====================
Corner            Gain (dB)             Swing (dB)            PM fast / slow (deg)  Output CM (mV)
================  ====================  ====================  ====================  ====================
ff_typ_hot_low    61.71 (50.11)         57.07 (43.67)         74.81 / 81.75         6.63 (2.24)
ff_hot            63.02 (64.71)         60.42 (60.45)         68.83 / 77.41         7.06 (2.94)
tt                67.31 (67.38)         61.30 (60.73)         73.25 / 83.39         4.30 (1.41)
ss_cold           no figure             no figure             no figure             no figure
================  ====================  ====================  ====================  ====================

Figures in brackets are those of the OTA as committed. Gain and swing are the lowest of both integrators and both ranges, except for this attempt at tt, whose slow-range figures of integrator2 were not kept, so its tt figures are the lowest of the other three. The output common mode is integrator1's in the fast range before the pulses. The holds at ff_hot and the attempt's at ff_typ_hot_low were read with the two-cycle average of Design failures, 1.30; the tt runs and the committed OTA at ff_typ_hot_low were read with the earlier three-cycle average, whose waveforms were not kept (the extracted OTA at that corner reads 50.16 and 43.73 dB with three cycles and 50.17 and 43.73 dB with two). The margins at tt are 76.44 / 80.57 deg for the OTA as committed. At ss_cold the slow-range staircase run stopped with a timestep too small at 0.787 us on vrefp, during the supply ramp.

The gain row at mid-scale is met at ff_typ_hot_low with this attempt, but the swing stays 2.9 dB short there. The attempt also costs 1.7 dB of gain at ff_hot, and it moves the output common mode of integrator1 2.9 to 4.4 mV further from VCM at every corner run. In the CI run loop_slow at ff_hot starts its window with the common mode 8.26 mV from VCM against the 10 mV limit, so the CI corners would be put at risk for a crossing corner. The attempt would also redraw rows H and I of the OTA's layout. It is not taken.

5 Attempt four: stage two at half the density, a shorter diode
===============================================================

The same case holds at typical and slow process. ota_loop gives integrator1 49.35 dB at tt, 1.08 V, 125 C and 48.49 dB at ss, 1.08 V, 125 C in the fast range, typical passives (``signoff sim crossings/crossings.toml ota_loop`` on commit 189fda5, OTA, CMFB and DAC switch extracted). Process moves the figure by about 1 dB, because the source-gate voltage of M5, which sets the stage-one outputs, and the gate voltage of the input pair, which sets the tail, move together. The room under the stage-one outputs, VDDA less VCM less M5's source-gate voltage plus the input pair's gate voltage, is 0.27 to 0.29 V at all three, against about 0.34 V that M1 and M1C need at 125 C.

This attempt lowers M5's density and shortens it at the same time. M5 and M6 become 180/0.75 um in 40 fingers of 4.5 um (twice the aspect ratio of 120/1 um and 1.1 times the gate area), MRP and the replicas MQ5 and MQ6 follow at the same density and length, MD falls from 1/4 um to 1/1.5 um, and the Miller zero resistors from 1/8 um to 1/6.5 um of rppd. The shorter length keeps the gate capacitance on the stage-one outputs, which with M5 at 240/1 um (attempt three's width) took 8 to 9 degrees off the margins at ss_cold and at ff, 1.32 V, -40 C. The diode was chosen with an ideal source in its place: the cascode gate 0.42 to 0.46 V above the tail holds both ranges at every corner, and the 1/1.5 um diode gives 0.43 to 0.50 V there.

A DC deck of the OTA with an ideal common-mode loop (schematic, outputs at VCM) gives at 1.08 V and 125 C:

================  ===============  ===============  ===============
Process           Stage-one CM     M1C Vds / vdss   Tail
================  ===============  ===============  ===============
ff                0.685 (0.614) V  0.176 / 0.166 V  0.319 V
tt                0.633 (0.561) V  0.158 / 0.167 V  0.285 V
ss                0.584 (0.509) V  0.145 / 0.166 V  0.249 V
================  ===============  ===============  ===============

Figures in brackets are the OTA before the change, whose M1C had 30 to 37 mV of drain voltage.

ota_alone (schematic, lowest gain across +-0.36 V a side, fast / slow range, dB) gives, against the OTA before the change in brackets:

================  ===============================
Corner            dB
================  ===============================
tt_hot_low        62.25 / 62.27 (46.49 / 60.57)
ss_hot_low        61.74 / 62.66 (45.61 / 60.18)
ff_hot_low        62.24 / 61.47 (47.44 / 60.94)
ff_hot            64.78 / 62.48 (64.34 / 62.89)
================  ===============================

With the same sizes in 60 fingers of 3 um, the twelve combinations of tt, ss and ff with 1.08 and 1.32 V and -40 and 125 C, and tt at 1.2 V and 27 C, gave 61.49 dB at least (ff_hot_low, slow range), and every corner at or above the OTA before the change except ff_hot in the slow range (62.47 against 62.89 dB). The phase margins of the pulse runs of ota_loop (schematic, fast range, lower integrator) are 81.63, 88.75, 73.42 and 76.69 deg at tt, ss_cold, ff_hot and ff, 1.32 V, -40 C, against 76.67, 76.29, 69.55 and 68.42 deg before, and integrator1's loop bandwidth moves by -0.7, -6.8 and +1.9% at tt, ss_cold and ff_hot.

ota_loop with the OTA drawn and extracted (commit e68ba1d) gives at the crossings:

================  =========  ===========  ===========  ==========  ==========
Corner            Gain (dB)  Fast (dB)    Swing (dB)   PM (deg)    PM slow
================  =========  ===========  ===========  ==========  ==========
tt_typ_hot_low    63.22      63.92        58.81        77.76       82.75
ss_typ_hot_low    63.72      63.72        58.45        78.84       83.99
ff_typ_hot_low    63.05      63.82        58.65        76.77       81.98
ff_wcs_hot        63.55      63.92        58.35        81.12       84.49
ss_typ_cold       68.28      70.56        67.46        84.48       81.02
ss_bcs_cold       67.71      70.31        67.21        79.74       78.88
ff_fast_cold      69.87      70.36        62.24        73.97       84.37
================  =========  ===========  ===========  ==========  ==========

Gain is the lowest of both integrators and both ranges at mid-scale, Fast that of the fast range, and Swing the lowest secant across the held levels. The attempt is taken.

6 Outcome
=========

The OTA gain holds 60 dB at mid-scale at every corner run, in both ranges. The gain across the held levels of integrator1 in the fast range stays below 60 dB at 1.08 V and 125 C (58.35 to 58.81 dB), because at the outer held levels, +0.38 and -0.36 V a side, the stage-two PMOS has 0.15 V and the sink 0.19 V across it. It stands in the pending list as crossing_ota_gain_swing_hot_low.
