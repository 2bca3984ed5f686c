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
