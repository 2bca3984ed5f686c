.. ==============================================================================
.. failures.rst                  Design failures met, with cause and fix
.. ==============================================================================

1 Failures
==========

Each failure below gives the run where it was met, its cause and the fix.

1.1 OTA gain short of 60 dB
---------------------------

The first two-stage OTA gives 47 to 55 dB of DC gain in scratch integrators with ideal resistors and capacitors (tt and ss_cold). The kit's NMOS reaches a gm/gds of only 25 to 45 even at 1 to 4 um length, and the 20 kOhm R12 load caps the first integrator's second stage. The planned fix is a cascoded input pair with its gate referenced to the tail, and a cascoded stage-two sink on a separate low-voltage bias. It has not been tried yet.

1.2 Loop benches past their time-out
------------------------------------

The first loop_fast run at tt (schematic) did not finish in 30 minutes, and ota_loop and cmfb_step did not finish in 20. Each of the 70 capacitor units carried its own range T-switch of seven transistors, which made 490 of the roughly 1100 transistors in the loop, and the decks forced a 0.2 ns step at a relative tolerance of 1e-4. The capacitor bank now takes a units parameter, and its devices are multiplied by it (m on the kit's own capacitor and MOS devices), so each bank side is one instance. The reset chain of dsm_ctrl was cut from eight flip-flops to six by letting the synchroniser count towards the four reset cycles. The loop decks take their maximum step as Ts/16. A 3 us window of the fast loop then ran in 127 s in place of 267 s.

1.3 Trapezoidal integration stops at the end of the supply ramp
----------------------------------------------------------------

A loop_fast deck run with trapezoidal integration to save time stopped with "timestep too small" on node vdda at 5.1 us, where the supply ramp ends. Gear integration is kept in every deck.

1.4 CMFB reference pumped by the sampling capacitors
----------------------------------------------------

cmfb_step at tt (schematic) gave 26 to 28 cycles in the fast range with 0.22 pF sampling capacitors, and 46 cycles once they were raised to 0.6 pF, against a limit of 20. A run that saved the bias nodes showed that the step itself was barely visible. VBREF, fed from VBN through 120 kOhm, had been pumped to 0.63 V by the sampling capacitors during the supply ramp and reset, and recovered with a time constant near 1 us. The SC CMFB holds each output common mode at VCM plus the CMFB node minus VBREF, so the outputs followed VBREF down. The eight sampling capacitors of the two integrators load VBREF like 16 kOhm at 12.8 MHz, far below the isolating resistor. VBREF is now the diode of its own stage-two sink unit (MREF), fed by a cascoded copy of the bias current through a PMOS mirror, so it is a few kOhm and recovers within a few cycles.

1.5 Loop benches stop with "timestep too small"
-------------------------------------------------

To shorten the loop runs, loop_fast and loop_slow were tried at tt with a relative tolerance of 1e-3. Runs stopped at 5.2 us to 18.7 us with "timestep too small" on vdda, vrefp or ibias_pin, nodes held by a source through 0.2 Ohm to 10 MOhm. Board decoupling on the supplies or the references only moved the failure to another node. With the supplies driven directly and the absolute current tolerance raised from 1 pA to 100 pA, loop_fast ran to the end at tt in 1437 s of CPU. A startup run at tt still stopped on vrefp at 3.9 us and ran through once 1 pF of pad capacitance was put on each analog pin. At ss_cold the same decks still stopped on vrefp during the supply ramp (startup at 3.1 us, two mismatch samples of loop_fast at 4.0 us and 4.9 us), also with 100 pF on the references or a larger gmin. A startup deck at ss_cold whose references were held at their value from the start ran past the ramp, so the loop and startup decks now hold the references through the supply ramp, as a reference buffer that is up first would. ota_loop and cmfb_step keep a relative tolerance of 1e-4 and ramp the references, and they ran at every corner. The loop decks still stop on vrefp at ss_cold (loop_fast at 15.8 us and in seven of the eight mismatch samples, loop_slow at 62.0 us) and at ff_hot (22.0 us), after the supply ramp, each time the DAC switches turn. The PMOS and NMOS of each DAC leg are driven from the same node, so both can conduct for a moment on every edge and pull a spike of current through the 10 Ohm reference source. This is the suspected cause, not yet shown by a run, and a driver that breaks before it makes is the planned fix. A loop_fast deck at ss_cold at a relative tolerance of 1e-4 had not stopped after 9 minutes of CPU, where the same deck at 1e-3 stopped after 83 s, and it was not run to its end.

1.6 ota_loop tones carried no signal
------------------------------------

The first ota_loop runs returned a loop gain of exactly one at 180 degrees, so the phase margins read 0 deg for any amplifier. Each injection source was written as a braced ternary times the tone sum, and ngspice read the braced ternary as the whole expression, so the source held a constant 0.2 mV. The amplitude is now a parameter of its own. The same runs read the DC gain from a ramp with about 460 uV rms of clocked ripple on the summing nodes, which buried the error that 60 dB leaves. Both ramp signals are now averaged over one clock period before the slope is fitted.

1.7 Cascoded OTA slowed the common-mode settling
------------------------------------------------

The second attempt on the OTA gain cascoded the input pair and raised the stage-one common-mode sense resistors to 3.6 MOhm. In cmfb_step (schematic) the output common mode then took 56 cycles at tt, 88 at ss_cold and 60 at ff_hot to settle in the fast range, and the startup bench at ss_cold did not settle integrator1 by its end. The sense resistors and their bypass capacitors set a pole near 1 us in the stage-one common-mode loop. The amplifier of the first attempt was restored, and the gain row stays unmet.

1.8 Phase margin of integrator2
-------------------------------

ota_loop (schematic, CI run of commit dad2134) gives integrator2 a phase margin of 56.4 deg at tt and 54.6 deg at ff_hot in the fast range, and 51.6 deg at tt and 50.0 deg at ff_hot in the slow range, against 60 deg. Integrator1 gives 65.7 deg and 57.8 deg at tt. The second integrator's output carries C2 in series with C0 to the DAC node, and both scale by four in the slow range while the amplifier current falls by four. The compensation of the amplifier in integrator2 has not been reworked yet, so both rows are pending.

1.9 Integrator2 leaves its linear range in the ota_loop tone run
----------------------------------------------------------------

In the tone window of ota_loop at tt (schematic, CI run of commit dad2134), integrator2's differential output drifts up to +0.73 V, past the 0.62 V swing, and its summing node carries 0.47 V peak-to-peak. Integrator1 stays within -0.04 to +0.08 V with 33 mV on its summing node. In that run the DACs alternate with no loop around integrator2, so any imbalance in its input is integrated, and C0 kicks the summing node on every DAC edge. The phase margins of integrator2 are therefore read off a large-signal operating point. They are kept in the pending rows with this caveat. The planned fix is to centre integrator2 in the tone window, for instance by closing a slow DC loop around it, and then to repeat the run.
