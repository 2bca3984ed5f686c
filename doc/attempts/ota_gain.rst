.. ==============================================================================
.. ota_gain.rst                  Attempts on the OTA gain row
.. ==============================================================================

1 Attempt one
=============

A plain two-stage Miller OTA (input pair 48/1.5 um, PMOS loads 24/1 um, stage-two sink 68/1 um) gave 49.9 dB in integrator1 and 53.7 dB in integrator2 at tt. These figures come from scratch schematic runs with ideal passives, not from the ota_loop bench. The row needs 60 dB.

2 Attempt two
=============

The input pair is cascoded, because the kit's NMOS reaches a gm/gds of only about 30 at 40 uA, which set the first-stage gain. The cascodes M1C and M2C (48/1 um) take their gate from a diode MD (1/2 um) that stands on the tail node and is fed by M9, one finger of the stage-one load. The gate then follows the tail, so the input pair keeps about 0.17 V of drain-source voltage in the fast range and 0.12 V in the slow range. VBNC was tried first as the cascode gate and was dropped, because it falls with the slow-range bias and pushed the input pair into triode there. The PMOS loads go to 48/2 um, and the stage-one CM sense resistors go to about 3.6 Mohm (rhigh, 0.5/1200 um), so that neither loads the cascoded node. A 0.29 pF MIM capacitor across each sense resistor keeps the stage-one CM loop fast now that the sense node is slower. Stage two and the compensation network are unchanged.

The figures below come from a scratch schematic deck with an ideal common-mode loop, ideal load resistors and the first integrator's 20 kohm R12 load to an ideal virtual ground (tt, 1.2 V, 27 C).

=====================  ===========  ===========
Figure                 Fast range   Slow range
=====================  ===========  ===========
Gain, integrator1      67.3 dB      63.5 dB
Gain, integrator2      71.3 dB      71.6 dB
Stage-one gain         45.3 dB      44.2 dB
Supply current         434 uA       123 uA
=====================  ===========  ===========

The supply current includes the 10 uA reference of the bias block. Attempt one drew 464 uA in the fast range in the same deck.

The ramp of the ota_loop bench (tt, schematic) gave 59.8 dB in integrator1 and 56.4 dB in integrator2 in the fast range. Both readings are suspect. The clocked CMFB and the DAC switches leave about 460 uV rms of ripple on the summing nodes, while the error that the fitted slope accounts for across the 0.2 V centre bin is 200 to 300 uV, so the fit is noise-bound near 60 dB. The slow-range ramp was not run. The tone runs of the same bench returned no loop gain, because the injection sources carried a constant 0.2 mV in place of the tone sum, so pm_deg and pm_slow_deg read 0 deg and have no meaning.

Phase margin was therefore taken from a scratch AC deck instead, with an ideal common-mode loop, ideal passives and the injection between summing node and gate (tt, schematic).

=============  ================  ================
Integrator     Fast range        Slow range
=============  ================  ================
integrator1    79 deg, 42 MHz    103 deg, 21 MHz
integrator2    66 deg, 38 MHz    63 deg, 14 MHz
=============  ================  ================

At ss, 1.08 V and -40 C the same gain deck gave 69.1 dB at mid-scale and 67.2 dB at -0.31 V per output side for integrator1 in the fast range. The +0.31 V point did not reach an operating point in that deck.

The row is met in the scratch schematic decks. It is not yet shown by the ota_loop bench, whose ramp readout cannot resolve 60 dB and whose tone runs carry no tones.

The cascoded amplifier was then run in the whole set of benches and taken out again. Its stage-one common-mode loop now closes through 3.6 Mohm sense resistors, and it settled far more slowly than before. cmfb_step (schematic) gave 56 cycles at tt, 88 cycles at ss_cold and 60 cycles at ff_hot in the fast range, against a limit of 20, where the amplifier of attempt one gives 0 cycles at tt. The startup bench at ss_cold did not settle the common mode of integrator1 by the end of its run. The amplifier of attempt one is kept, and the row stays unmet. A third attempt must keep a fast stage-one common-mode loop, for instance with a low-impedance sense such as a replica or a differential-difference stage in place of the resistors.

3 Attempt three
===============

The amplifier keeps the cascoded input pair of attempt two and senses the common mode of stage one at transistor gates. MS1 and MS2 (8/2 um) take the two stage-one outputs at their gates and share a tail (MT, four VBN units) with MR (16/2 um). MR's gate sits on MRP, a copy of the stage-two PMOS scaled to one sink unit and fed by one VBN unit (MRN), and MR drains into the diode MPD, which mirrors into the loads and into M9. Stage one therefore settles where M5 carries the current of the nineteen sink units at VBREF, and the switched-capacitor CMFB acts on those sinks (M7, M8) as before. Nothing resistive loads the stage-one outputs. The tail diode MD that sets the cascode gate is 1/4 um, so that the input pair keeps 0.11 V of drain-source voltage in the slow range at ss, 1.08 V and -40 C. In the slow range a transmission gate at the stage-one level adds CC2P and CC2N (2.65 pF each, with 5.5 kOhm) to the 1.7 pF Miller capacitors, because the output pole falls sixteen times there while the bandwidth falls four times. At tt the amplifier draws 552 uA in the fast range and 156 uA in the slow range, 98 uA and 31 uA more than the amplifier of attempt one (operating point of the scratch AC deck).

3.1 Candidates
--------------

Three ways to close the common-mode loop of stage one were weighed: (a) the CMFB acting on the stage-one loads through an NMOS and a PMOS diode, with the stage-two sinks on VBN; (b) a gate-sensing common-mode amplifier for stage one; (c) the CMFB acting on the tail or on an added sink at the stage-one outputs. The figures of (a) and (b) in the table below come from a scratch AC deck at tt with the switched-capacitor CMFB replaced by an ideal source of the same DC law (schematic, first integrator in the fast range). Candidate (b) was then run in the benches.

=========  ==============================================  ==============================================
Candidate  Deciding figures                                Outcome
=========  ==============================================  ==============================================
(a)        gain 67.1 dB; the common-mode loop crosses 20   ruled out: unstable common-mode loop and a
           MHz with -33 deg; output common mode -18 mV     static error near 20 mV
           (tt) and -24 mV (ff_hot)
(b)        section 3.2                                     kept
(c)        by analysis                                     ruled out: a higher output common mode pulls
                                                           stage one down and raises the output further,
                                                           so the loop is positive without the inverting
                                                           branch of (a)
=========  ==============================================  ==============================================

Candidate (a) has one common-mode loop through both stages. With the loop broken at the CMFB node its phase rises with frequency as a right-half-plane pole would, most likely because the input common mode reaches the stage-one outputs through the tail and no local loop holds them. Its static error is set by the balance between the tail (VBN) and the CMFB branch (VBREF) over the transconductance of that branch alone.

In candidate (b) the local loop of stage one crossed 8.8 MHz with 43 to 49 deg in the fast range while MR carried 10 uA, because the pole at the load gates (1.3 pF) sat near 12 MHz. At 20 uA in MR the margin is 60 to 66 deg (AC deck, tt, ss_cold and ff_hot). A 4 um long sensing pair lowered the crossing but lost its tail headroom at ss_cold, where the output common mode moved 20 to 212 mV.

For the slow range, an NMOS switch alone in series with the added Miller capacitor barely lowered the crossing, because at the stage-one level it sits at 0.6 to 0.75 V with its body at VSSA. A second capacitor taken to the cascode node instead gave 44 to 53 deg for integrator2 at ff_hot (AC deck), and a larger zero resistor alone gave at most 58 to 60 deg, so the transmission gate at the stage-one level was kept.

3.2 Figures of the bench
------------------------

The ota_loop bench now reads the DC gain from held output levels. Each integrator is walked over five levels from -0.72 to +0.76 V differential, every level is held with no net current into the summing nodes for four cycles, and output and summing-node error are averaged over the last three (the last two since Design failures, 1.30), which removes the clocked ripple. The loop gain comes from four short pulses injected at each amplifier input about a static operating point, combined with signs + - - + so that the ripple and a linear drift cancel, and Fourier transformed. The readout was checked on an ideal amplifier of known gain in place of the OTA, with the same bench, passives, switches and clocked CMFB: 60.0 dB read as 60.21 dB (integrator1) and 60.35 dB (integrator2), and 70.0 dB as 70.39 and 70.49 dB. The held levels read high by 0.2 to 0.5 dB, mostly because the summing node leaks through Rin during a hold and the amplifier's own bandwidth then adds to the error it reads. The pulse readout agreed with an AC analysis of the scratch integrator within 0.2 deg and 1% in crossing.

The table gives the figures of the schematic (signoff sim of ota_loop at each corner). The gain is the lowest of both integrators and both ranges, the gain across the swing the lowest secant between held levels out to about +-0.36 V a side, and the margins the lower integrator of each range.

============================  =========  =========  =========
Figure                        tt         ss_cold    ff_hot
============================  =========  =========  =========
gain_db                       67.46 dB   68.53 dB   64.33 dB
gain_swing_db                 65.16 dB   65.82 dB   61.95 dB
pm_deg                        73.15 deg  71.78 deg  65.10 deg
pm_slow_deg                   76.05 deg  79.05 deg  70.70 deg
ugbw_mhz                      40.37 MHz  58.91 MHz  31.89 MHz
ugbw_slow_mhz                 5.60 MHz   9.03 MHz   5.03 MHz
============================  =========  =========  =========

The gain row is met at every corner on the schematic. It is not yet shown on an extracted layout.

3.3 Common-mode settling
------------------------

The stage-one common-mode loop of attempt two was what took it out, so the cmfb_step bench was run with this amplifier too. It steps VCM by 100 mV and counts the cycles until both output common modes stay within 10 mV of VCM. The table gives settle_cycles (the worse integrator and range) for the clean schematic and for a copy of the project with the planted CMFB reference fault applied (signoff sim of cmfb_step at each corner).

================  =====  =======  ======
Case              tt     ss_cold  ff_hot
================  =====  =======  ======
clean             4      4        6
reference fault   38     not run  26
================  =====  =======  ======

With the DACs alternating every cycle, the output common mode of integrator2 sits 4 to 10 mV above VCM in the slow range (3.6 mV at ff_hot, 7.9 mV at tt, 10.4 mV at ss_cold, before the step). The ota_loop operating point, with the DACs held, shows no such shift, so the likely cause is the class-A output stage rectifying the large excursions that each DAC step through C0 causes. After the step the error is 8.2 mV at ss_cold, inside the band but close to its edge, and the loop benches hold the same 10 mV at the start of their window.

