.. ==============================================================================
.. datasheet.rst                 Datasheet of the modulator
.. ==============================================================================

Second-order continuous-time delta-sigma modulator, IHP SG13G2
##############################################################

1 Description
=============

The modulator converts a differential input of 1 V peak to peak into a one-bit stream at 12.8 MHz, for a 50 kHz band at an oversampling ratio of 128. With RANGE high it runs at 3.2 MHz for a 12.5 kHz band, with every capacitor bank four times larger and every bias current a quarter. Two fully differential active-RC integrators form a cascade of integrators with distributed feedback. A StrongARM comparator with an SR latch samples integrator2 on the rising edge of CLK, and a retiming latch hands the decision to the NRZ DAC at the falling edge, so every feedback pulse runs from half a period to one and a half periods after its sample. The loop coefficients are the impulse-invariant transform of that pulse, and a capacitor C0 from the second DAC into integrator2 carries the direct term that the delay needs. The logic (dsm_ctrl) holds the integrators in reset for four cycles after RST_N rises and registers the bitstream.

The block is hard IP built from sg13_lv devices on 1.08 to 1.32 V. It has no trim.

2 Pins
======

The table lists the pins of the top cell ``modulator``.

=============  =========  ========================  ==================================================
Pin            Direction  Level                     Function
=============  =========  ========================  ==================================================
VDDA, VSSA     supply     1.08 to 1.32 V            integrators, CMFB, bias, DAC switches
VDDD, VSSD     supply     1.08 to 1.32 V            comparator, latches, clock phases, logic
INP, INN       input      VCM +- 0.25 V, 40 kOhm    differential input, full scale 1 V peak to peak
                          a side into a virtual     from a 50 ohm source a side (section 3)
                          ground
VREFP, VREFN   input      0.80 V, 0.30 V            DAC references
VCM            input      0.55 V                    common-mode reference of the CMFB and the input
IBIAS          input      10 uA into the pin        bias reference
CLK            input      VDDD logic, 50% duty      12.8 MHz (RANGE low) or 3.2 MHz (RANGE high)
RANGE          input      VDDD logic, static        speed; may change only while RST_N is low
RST_N          input      VDDD logic, active low    resets the integrators and the logic
BS             output     VDDD logic                bitstream, 1 is positive, registered on CLK rise
=============  =========  ========================  ==================================================

BS is valid from the fifth rising edge of CLK after RST_N rises. The first four rising edges release the reset synchroniser and hold the integrators in reset, and the DAC is held static during that time. range_slow follows RANGE with no clock, so the bias and the banks are defined from the moment RANGE is.

3 Operating conditions
======================

The table gives the conditions under which the figures of section 4 hold.

=========================  =================================================================
Condition                  Value
=========================  =================================================================
Supplies                   1.08 to 1.32 V, VDDA and VDDD from the same rail (section 9)
Temperature                -40 to 125 C
Clock                      12.8 MHz or 3.2 MHz, 50% duty; a duty error of 1% moves the DAC
                           edge by 0.01 of a period
IBIAS                      10 uA into the pin from a source with 0.3 V of compliance
                           (section 9)
References                 VREFP 0.80 V, VREFN 0.30 V, VCM 0.55 V, each from a low-impedance
                           source (the benches use 10 ohm for the references, 100 ohm for VCM)
Input source               50 ohm a side, as in the loop benches. Each input drives Rin, of rsil,
                           into integrator1's virtual ground. Rin is 40.0, 36.2 and 45.0 kOhm
                           at tt, ss_cold and ff_hot (noise bench of the model, CI run of
                           commit 92148c5) and 27.3 to 59.6 kOhm over the spread of section 6
                           (an operating point of one Rin with res_bcs at -40 C and res_wcs
                           at 125 C). A source of Rs a side scales the gain by
                           (Rin + 50 ohm)/(Rin + Rs), by 0.954 at 2 kOhm with Rin at 40 kOhm,
                           which alone moves the 0.5 FS bitstream average by 0.023
=========================  =================================================================

4 Performance
=============

The figures come from the continuous integration run of commit 327f1bd. In every simulation the OTA, the CMFB and the DAC switch are their extracted layouts (capacitance only) and every other block is its schematic. tt is typical at 1.2 V and 27 C; ss_cold is ss at 1.08 V and -40 C with wcs passives; ff_hot is ff at 1.32 V and 125 C with bcs passives. The CI corners pair the passives so that RC/Ts stays within 1% of nominal; section 6 covers the spread.

4.1 Rows of the specification
-----------------------------

The table lists every row of the specification with its lowest or highest figure.

===================================  ============  ==========================  ===========  =============
Row                                  Limit         tt / ss_cold / ff_hot       Source       Status
===================================  ============  ==========================  ===========  =============
SNDR at -6 dBFS, ideal clock         >= 76 dB      78.67 / 79.41 / 77.26 dB    model        met
SNDR, jitter 0.001 Ts                >= 63 dB      67.76 / 67.76 / 67.49 dB    model        met
SNDR, ideal clock (stretch)          >= 80 dB      78.67 / 79.41 / 77.26 dB    model        not met
SNDR, jitter 0.001 Ts (stretch)      >= 66 dB      67.76 / 67.76 / 67.49 dB    model        met
Model against reference, 0.001 Ts    <= 1.5 dB     0.029 dB                    model        met
Model against reference, 0.003 Ts    <= 1.5 dB     0.135 dB                    model        met
Model against transistors, average   <= 0.015      0.000 / 0.000 / 0.000       model, loop  met
OTA DC gain                          >= 60 dB      68.02 / 68.75 / 64.44 dB    extracted    met
Phase margin, 12.8 MHz               >= 60 deg     71.44 / 74.62 / 64.54 deg   extracted    met
Phase margin, 3.2 MHz                >= 60 deg     83.17 / 81.34 / 77.02 deg   extracted    met
CMFB settling, 100 mV step           <= 20 cycles  2 / 4 / 2                   extracted    met
Start-up                             <= 10 us      5.78 / 6.09 / 5.78 us       extracted    met
Bitstream error, 12.8 MHz            <= 0.02       0.000 / 0.000 / 0.000       extracted    met
Bitstream error, mismatch, ss_cold   <= 0.03       0.0078 (worst of 8)         extracted    met
Bitstream error, 3.2 MHz             <= 0.02       0.000 / 0.000 / 0.000       extracted    met
Power, 12.8 MHz                      <= 2 mW       1.480 mW at tt              extracted    met
Power, 3.2 MHz                       <= 0.6 mW     0.432 mW at tt              extracted    met
Logic bench failures                 0             0                           RTL          met
Outputs unknown after reset          0             0                           RTL          met
Setup slack, slow and fast           >= 0 ns       4.531 ns                    routed       met
Hold slack, slow and fast            >= 0 ns       0.128 ns                    routed       met
Routing and antenna violations       0             0                           routed       met
===================================  ============  ==========================  ===========  =============

The phase margins are read at the unity crossing of each integrator's loop gain, opened at its OTA gate, where ota_loop injects a voltage in series and a current into the gate and combines the two (Middlebrook's double injection). The bitstream rows are the 256-cycle average of BS for a 0.5 FS DC input against 0.5, from bs_valid. The model rows use a tone at 10 kHz (near fB/5, so that the second and third harmonics fall in band), eight records of 65536 samples and the .noise spectrum of integrator1 (Rin, Rd1 and OTA1), which is an estimate because ngspice has no periodic noise analysis. The SNDR counts noise and distortion from 781 Hz to 50 kHz (bins 4 to 256 of 195 Hz), so the flicker noise of OTA1 below 781 Hz is not in it. The logic rows come from Icarus (13704 compared outputs in the self-checking bench, 24 reads in the reset test), the timing rows from the kit's stock OpenROAD flow at the slow and fast corners with a 5% derate.

4.2 Rows of the project
-----------------------

The table lists the rows that the design adds to the specification.

===================================  ============  ==========================  ===========
Row                                  Limit         tt / ss_cold / ff_hot       Status
===================================  ============  ==========================  ===========
OTA gain across +-0.31 V a side      >= 60 dB      63.12 / 67.23 / 61.91 dB    met
DAC switch on-resistance             <= 100 ohm    41.5 / 53.4 / 32.2 ohm      met
DAC edges > 3 ns after CLK fall      0             0 at every corner, both     met
                                                   ranges, every sample
Integrator residue after reset       <= 20 mV      0.83 / 14.63 / 0.37 mV      met
                                                   fast, 0.74 / 13.33 / 0.20
                                                   mV slow
Integrator swing a side              <= 0.31 V     0.147 / 0.170 / 0.146 V     met
                                                   fast, 0.173 / 0.179 /
                                                   0.180 V slow
===================================  ============  ==========================  ===========

5 Clock jitter
==============

Clock jitter moves each DAC edge that carries a change of the bit, and the model enters it as the charge error of each such edge, (y[n-1] - y[n]) delta_n. The table gives the standard deviation of the DAC edges, as a fraction of the period, that keeps each SNDR at -6 dBFS (``make model-sweep`` with the block figures of the model run at tt of commit 88558bd, Model sweeps, section 3). The slow range takes the integrator bandwidths of the slow range from ota_loop (6.45 and 5.42 MHz at tt) and the noise spectrum of the fast range, which is not simulated at 3.2 MHz.

=============  ===============================  ===============================
SNDR           12.8 MHz                         3.2 MHz
=============  ===============================  ===============================
76 dB          3.0e-4 Ts (23 ps rms)            3.0e-4 Ts (95 ps rms)
63 dB          1.81e-3 Ts (142 ps rms)          1.84e-3 Ts (575 ps rms)
=============  ===============================  ===============================

.. image:: model_sndr_jitter.png

The model agrees with an event-driven simulation of the continuous-time loop, exact between the jittered edges, within 0.029 dB at 0.001 Ts and 0.135 dB at 0.003 Ts (16 records of 65536 samples each, with the same jitter draws in both).

6 SNDR against the RC spread
============================

rsil spreads from 6.02 to 7.98 ohm/sq and cap_cmim by 10%, and rsil rises by 3100 ppm/K. With no trim, RC/Ts (rho, against nominal) ranges from 0.61 (bcs passives at -40 C) to 1.63 (wcs passives at 125 C), and from 0.79 to 1.30 with typical passives. The loop's noise shaping falls as rho rises, and at rho 0.61 its states outgrow the amplifiers' swing. The table gives the SNDR at -6 dBFS (model, tt block figures with the RC products scaled; Model sweeps, sections 1 and 2).

===================  ======  ============  ============  ============
Passives, temp       rho     fB/5 (dB)     fB/3 (dB)     fB/2 (dB)
===================  ======  ============  ============  ============
bcs, -40 C           0.613   68.8          69.6          69.5
typical, -40 C       0.792   78.8          78.2          78.9
typical, 27 C        1.000   78.5          78.5          79.0
typical, 85 C        1.180   77.1          73.4          78.6
typical, 125 C       1.304   73.2          69.2          77.5
wcs, 27 C            1.254   75.0          70.6          77.6
wcs, 125 C           1.635   64.7          60.9          75.8
===================  ======  ============  ============  ============

.. image:: model_sndr_temperature.png

76 dB at fB/5 holds up to about 97 C with typical passives, above about -7 C with bcs passives and below about 18 C with wcs passives (linear interpolation between the temperatures of the sweep). At rho 0.61 integrator2 would swing 0.54 V a side unclipped, against 0.31 V, and the model clips it there. These are the rows of the project at the passive crossings, which stand unmet in the pending list. An RC-tuned mode, a ratio-preserving trim of C1, C2 and C0 from an RC count against CLK, would hold rho within 7%.

7 Dynamic range
===============

The table gives SNDR against input level at 10 kHz (model at tt, two records a point, so the figure at -6 dBFS differs from the eight-record row by the scatter of the estimate).

=========  ======  ======  ======  ======  ======  ======  ======  ======
dBFS       -80     -60     -40     -20     -9      -6      -3      -1
SNDR (dB)  4.6     23.2    42.4    64.5    75.0    79.0    81.0    72.1
=========  ======  ======  ======  ======  ======  ======  ======  ======

.. image:: model_sndr_amplitude.png

.. image:: model_spectrum.png

8 Comparator offset
===================

The comparator is not trimmed. Its offset enters after both integrators and is suppressed by their gain, so it does not move the bitstream average (a model test with 10 mV of comparator offset leaves it at 0.5). The table gives the offset of the comparator with its SR latch, retiming latch and DAC loads at tt in eight fixed-seed mismatch samples (``make comparator-offset`` on commit d0efdce, schematic, input ramps of +-24 mV in steps of 2 mV, so each figure is within 1 mV). The offset is the mean of the thresholds on the rising and the falling ramp.

=======  ==================
Sample   Offset (mV)
=======  ==================
1        1
2        5
3        -3
4        11
5        7
6        -5
7        -9
8        -1
=======  ==================

Over the eight samples the mean is 0.75 mV and the standard deviation 6.6 mV. The project's bound is 20 mV in each sample, half the 40 mV at which the model at tt still shows no SNDR loss. At the nominal corners the offset is zero to within the ramp's step.

9 Integration
=============

9.1 IBIAS pin
-------------

IBIAS sinks 10 uA into a cascode mirror whose reference device is a plain diode on the pin. The table gives the pin voltage and the headroom left to the current source feeding it from VDDA (startup bench, a PMOS mirror with 0.1 pF on the pin, CI run of commit 327f1bd).

=======  ==========  ============  ==========
Corner   Pin, fast   Headroom      Pin, slow
=======  ==========  ============  ==========
tt       0.353 V     0.847 V       0.272 V
ss_cold  0.421 V     0.659 V       0.355 V
ff_hot   0.270 V     1.050 V       0.166 V
=======  ==========  ============  ==========

The source must stay in compliance down to 0.6 V below VDDA.

9.2 Supplies and references
---------------------------

VDDA and VDDD must come from the same rail or track within 0.1 V: VDDD-driven gates sit on VDDA switches, and a difference of 0.24 V leaves them half on. VREFP, VREFN, VCM and the input must not be driven before VDDA is up, because a reference at 0.8 V on an unpowered VDDA forward-biases the wells of the DAC switches. Hold RST_N low until the supplies, IBIAS and the references have settled and the integrator outputs have reached VCM. The start-up figures (6.1 us from the start of a 5 us supply ramp, 5.8 us at tt; section 4.1, CI run of commit 327f1bd) were measured with VREFP and VREFN present from the start of the ramp and VCM rising with the supply, not in the order above. In the order above the common mode settles later, and at ss_cold RST_N released 6.1 us after the start of the ramp fails the bitstream rows. Each DAC edge pulls VREFP down by about 31 mV through a 10 ohm source, a signal-dependent error, so VREFP and VREFN want decoupling close to the block.

9.3 Power
---------

The table gives the supply power at tt, 1.2 V, 0.5 FS DC input (CI run of commit 327f1bd).

========  ========  ==========
Range     Power     Limit
========  ========  ==========
12.8 MHz  1.480 mW  2 mW
3.2 MHz   0.432 mW  0.6 mW
========  ========  ==========

10 Layout
=========

The first integrator's core is drawn: the OTA (163.4 x 80.4 um, with its Miller capacitors and the stage-two replica of cmref), its switched-capacitor CMFB (186.4 x 41.7 um) and the DAC switch (21.8 x 26.8 um). Each passes the kit's DRC and matches its schematic in netgen LVS, and every simulation above uses its extraction. Every part of their N+Activ outside NWell lies within the 20 um of the kit's latch-up rule LU.b from a substrate tie, at most 18.35 um in the OTA (``make latchup`` on commit d4e39b2). The rest of the modulator is schematic. The input pair is common-centroid, with dummies at the array ends.

.. image:: core_layout.png

11 Limitations
==============

- No trim: SNDR falls below 76 dB outside the temperature ranges of section 6.
- The noise is an estimate from .noise of integrator1; the slow range's noise is not simulated.
- At 1.08 V and 125 C, at every process, the OTA keeps at least 63 dB of gain at mid-scale but 58.4 dB across integrator1's outputs held at +0.38 and -0.36 V a side, past the 0.31 V of swing (Crossing corners, section 5).
- A loop run of the transistor bench costs about 9.5 minutes of CPU against the 6 aimed at.
