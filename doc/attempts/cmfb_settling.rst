.. ==============================================================================
.. cmfb_settling.rst             Attempts on the CMFB settling row
.. ==============================================================================

1 The miss
==========

cmfb_step steps VCM by 100 mV with the inputs held at 0.55 V and counts the clock cycles until each integrator's output common mode stays within 10 mV of VCM, the band that the loop benches check before their window opens. With the OTA and the CMFB simulated from their extracted layouts (signoff sim cmfb_step at each corner, commit 5928e68), tt and ss_cold give 4 cycles and ff_hot gives 38, against 20. The table gives each integrator's common mode against VCM, averaged over two clock periods, before the step and at the end of the run.

===========  ======  ==============  ==============  ==============  ==============
Corner       Range   integrator1     integrator1     integrator2     integrator2
                     before (mV)     after (mV)      before (mV)     after (mV)
===========  ======  ==============  ==============  ==============  ==============
tt           fast    0.06            -4.22           2.01            2.15
tt           slow    -0.29           -5.04           6.15            6.57
ss_cold      fast    3.89            0.88            6.40            3.60
ss_cold      slow    2.72            -1.39           9.11            8.56
ff_hot       fast    -4.97           -9.49           -3.52           -2.83
ff_hot       slow    -5.25           -10.52          1.09            1.61
===========  ======  ==============  ==============  ==============  ==============

The loop itself settles: integrator1's common mode at ff_hot in the slow range reaches -10.1 mV within 7 cycles of the step and then stays there, 0.1 mV outside the band, so the count runs to the end of the window. The miss is a static error.

2 Cause
=======

The switched-capacitor CMFB holds each output common mode at VCM plus the difference between the gate voltage that the stage-two sinks need and VBREF, the diode voltage of one sink unit fed with the unit current. A DC deck of the OTA schematic with an ideal CMFB of the same law, integrator1's resistive loads and the inputs at 0.55 V reproduces the transient figures of integrator1 within 1.3 mV:

===========  ======  ==============  ==============
Corner       Range   before (mV)     after (mV)
===========  ======  ==============  ==============
tt           fast    -0.45           -4.50
ss_cold      fast    5.23            1.37
ff_hot       fast    -6.24           -10.70
tt           slow    -1.33           -5.91
ss_cold      slow    2.37            -1.76
ff_hot       slow    -6.94           -12.23
===========  ======  ==============  ==============

Three terms make the spread, each read from the same deck:

- The supply. At tt the error is +2.63 mV at 1.08 V, -0.45 mV at 1.2 V and -2.96 mV at 1.32 V, about -23 mV per volt. At 1.08 V the stage-one outputs sit 16 mV below their target (0.527 V against 0.543 V), so M5 carries 217 uA in place of 207 uA and the sinks need more gate voltage. ss_cold runs at 1.08 V and ff_hot at 1.32 V, so most of the corner spread is this term. A cascode on MP1, the PMOS that feeds VBREF, left the slope unchanged, so it is not in the reference branch.
- The output common mode. The diode-connected VBREF unit sits at 0.15 to 0.42 V of drain voltage while the sinks sit at VCM, so channel-length modulation of the sinks and of M5 moves the error by -4 to -5 mV for each 100 mV that the outputs rise. Taking the 20 kOhm R12 load away changes this by under 0.7 mV.
- Integrator2 sits 2 mV (fast) and 6.4 mV (slow) above integrator1 before the step. This is seen in the transient runs only, as the DC deck has no DAC or C0; the series R0 lowered it by 1.3 mV in the slow range.

3 Attempt one: VBREF from a sink unit held at VCM
=================================================

The VBREF unit was given its drain at VCM instead of its gate voltage. MP1 feeds the unit's drain (node Y), a PMOS pair (40/1 um, 2.5 uA tail from the PMOS mirror) compares Y with VCM, and its NMOS mirror load (2/1 um) drives VBREF, which carries 2.4 pF of MIM capacitance. An rppd of about 30 kOhm (0.5/60 um) from Y to VCM sets the non-dominant pole near 50 MHz; it carries no current once Y equals VCM. VCM became a port of the bias block. In a scratch deck of the bias block alone, a 60 fC kick on VBREF moved it by 23 to 29 mV and recovered without overshoot, with time constants of 15 to 25 ns in the fast range and 100 to 300 ns in the slow range.

The DC deck gave these errors with the sink unit at its drawn width (4/1 um):

===========  ======  ==============  ==============
Corner       Range   before (mV)     after (mV)
===========  ======  ==============  ==============
tt           fast    7.60            7.02
ss_cold      fast    10.15           9.80
ff_hot       fast    6.95            6.17
tt           slow    9.78            8.31
ss_cold      slow    9.18            8.05
ff_hot       slow    12.60           10.67
===========  ======  ==============  ==============

The corner spread of integrator1 fell from 11.5 mV to 3.4 mV in the fast range, and the step no longer moves it. The offset of about +8 mV is the ratio of the sink units to M5 and would be centred by the unit's width (3.5 um moved it by -12 mV fast and -8 mV slow).

cmfb_step with this bias block (signoff sim at each corner, schematic bias, extracted OTA and CMFB) then gave:

===========  ======  ==============  ==============  ==============  ==============
Corner       Range   integrator1     integrator1     integrator2     integrator2
                     before (mV)     after (mV)      before (mV)     after (mV)
===========  ======  ==============  ==============  ==============  ==============
tt           fast    8.20            7.47            10.49           14.21
tt           slow    10.02           9.31            16.89           21.51
ss_cold      fast    9.01            9.28            11.47           11.05
ss_cold      slow    9.49            8.56            16.08           18.88
ff_hot       fast    8.28            7.53            10.35           14.90
ff_hot       slow    8.74            12.21           15.68           25.42
===========  ======  ==============  ==============  ==============  ==============

Integrator1 now lies within 4.7 mV across corners, ranges and the step. Integrator2 does not: it sits 2 to 7 mV above integrator1 before the step and rises by a further 3.7 to 9.7 mV after it. The step raises integrator1's outputs, and R12 carries about two thirds of that rise onto integrator2's summing nodes, so the input common mode of integrator2's OTA moves by about 67 mV. The channel-length modulation that the old reference had cancelled by chance now shows this input common-mode sensitivity of the OTA uncancelled. The values span 7.5 to 25.4 mV, 18 mV in all, which no single VBREF centres in a 20 mV band with any margin. The change was not taken into the product.

3.1 Mismatch
------------

The CI run of commit 5928e68 showed the same error under mismatch. In four of the eight ss_cold samples of loop_fast the output common mode lay 16.1, 13.5, 11.5 and 12.3 mV from VCM at the window start, against 1.8 to 8.8 mV in the other four and 6.0 mV in the nominal run, so those four stop at the window check. The DC deck above, run over the same eight seeded samples at ss_cold, gave integrator1 errors of 2.7 to 8.8 mV before the step (one sample gave no operating point), a spread of about 2.3 mV (one sigma) around the nominal 5.2 mV. Four VBREF units in parallel in place of one (same current density) left that spread unchanged (2.8 to 10.6 mV), so the mismatch comes from inside the OTA, where the stage-one target (MRN, MRP) and the sense pair (MS1, MS2, MR) are small devices, rather than from the VBREF unit.

4 Attempt two: VBREF from a replica of stage two
=================================================

Both terms that attempt one left are errors in the current that M5 and M6 deliver, not in the sinks. A reference that follows that current carries them with it, so the second attempt takes VBREF from a replica of the whole second stage instead of from a fixed unit current:

- MQ5 and MQ6 in the OTA are M5 and M6 scaled by 1/20 (two of their 3 um fingers each), with their gates on the stage-one outputs. Their summed drain current leaves the OTA at a new port, IREP. Whatever moves the stage-one outputs (the supply, the input common mode, the corner, mismatch in the stage-one loop) moves this current with M5's.
- A new leaf block, cmref, one for each integrator, sinks IREP in MQ7, the stage-two sinks scaled by 1/20, and holds the drain of MQ7 at VCM, where the sinks and M5 sit, so channel-length modulation of both devices is replicated. A small amplifier (an NMOS pair on IREP and VCM, 2.5 uA, with a 1.3 pF MIM capacitor as its dominant pole) drives MPX, whose current sets VBREF on the diode MQD. 5 kOhm from IREP to VCM, 20 kOhm in the slow range, damps the IREP node. The mirror MP1/MP2 runs at MPX's current density, so the amplifier balances with IREP at VCM.
- The bias block loses its VBREF branch, and each CMFB takes VBREF from its own cmref.

The first cut of the amplifier drove VBREF through a source follower; at ff_hot in the slow range VBREF (0.16 V) lay below what the pair's output could reach. A MOS capacitor on the amplifier's output leaked enough gate current at 125 C to move IREP by 11 mV, so the capacitor is MIM. A kick of 60 fC on VBREF (1.2 pF of CMFB capacitance on it) recovers within 20 to 60 ns in the fast range and 35 to 210 ns in the slow range, with 4 to 20% overshoot, at tt, ss_cold and ff_hot (scratch deck of cmref alone with an ideal IREP current).

The DC deck of section 2, with this OTA schematic and cmref, gives errors within 0.6 mV before the step at every corner and range, and -1.9 to -6.1 mV after it; the step term that remains is the current that the 20 kOhm load draws from the outputs once they sit 100 mV above its far end, which the deck holds at 0.55 V.

===========  ======  ==============  ==============
Corner       Range   before (mV)     after (mV)
===========  ======  ==============  ==============
tt           fast    0.31            -1.85
ss_cold      fast    -0.43           -2.02
ff_hot       fast    0.16            -2.55
tt           slow    -0.36           -4.58
ss_cold      slow    -0.39           -3.80
ff_hot       slow    -0.59           -6.09
===========  ======  ==============  ==============

cmfb_step (signoff sim at each corner, before the replica was drawn: OTA, cmref and bias from their schematics, CMFB and DAC switch extracted) then gave 2 cycles at tt and ff_hot and 4 at ss_cold, with every average within 5.9 mV of VCM:

===========  ======  ==============  ==============  ==============  ==============
Corner       Range   integrator1     integrator1     integrator2     integrator2
                     before (mV)     after (mV)      before (mV)     after (mV)
===========  ======  ==============  ==============  ==============  ==============
tt           fast    1.11            0.04            1.82            1.28
tt           slow    0.03            -0.70           4.27            4.29
ss_cold      fast    -1.56           -1.35           0.13            -5.18
ss_cold      slow    -1.80           -1.75           2.51            1.46
ff_hot       fast    2.66            1.62            3.13            3.25
ff_hot       slow    1.88            0.59            5.66            5.89
===========  ======  ==============  ==============  ==============  ==============

With the replica drawn into the OTA (DRC and LVS clean) and the OTA extracted, cmfb_step at ff_hot gives 2 cycles, and its averages differ from the schematic ones by at most 0.03 mV. loop_fast at ss_cold with the extracted OTA converts in the nominal run and in all eight mismatch samples (avg_error 0 to 0.0078), with the output common mode 0.8 to 5.4 mV from VCM at the window start, and no DAC edge outside its window. This attempt is taken into the product; the CI figures are in the README.

5 Readings before attempt two
=============================

After attempt one the remaining terms lay inside the OTA: the stage-one common-mode loop, which loses accuracy at 1.08 V and follows the input common mode, and integrator2's offset in the slow range. Holding the stage-one outputs at their target independently of the supply and the input common mode was the first plan. Attempt two (section 4) makes that accuracy irrelevant to the CMFB instead, because its reference follows the current that stage one actually sets in M5 and M6.

Two readings of the DC deck pointed to the stage-one loop. At ss_cold the stage-one outputs sit 20 mV below their target (0.470 V against 0.490 V): the sense tail MT has only 0.108 V across it and carries 32 uA in place of 40 uA, and MS1 and MS2 drain to VDDA while MR drains to the diode MPD, so at the same gate voltage the sense pair carries more current than MR. Draining MS1 and MS2 into a second diode like MPD moved every error by about -10 mV but left the supply slope near -20 mV per volt, so the slope has a further source that is not yet found. At tt the stage-one outputs move from 16 mV below their target at 1.08 V to 0.5 mV above it at 1.32 V, and with the second diode from 2.8 mV below to 14.9 mV above, about 65 mV per volt in both; over the same step the current of MRN, which sets the target, rises by 9%. The sense tail MT, whose drain follows the supply with the stage-one outputs, and the uncascoded MRN are the next suspects. Neither reading is an attempt on the row; no circuit was changed.

