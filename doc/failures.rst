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

1.5 Loop benches stop with "timestep too small" at a relative tolerance of 1e-3
--------------------------------------------------------------------------------

To shorten the loop runs, loop_fast and loop_slow were tried at tt with a relative tolerance of 1e-3. Runs stopped at 5.2 us to 18.7 us with "timestep too small" on vdda, vrefp or ibias_pin, nodes held by a source through 0.2 Ohm to 10 MOhm. Board decoupling on the supplies or the references only moved the failure to another node. With the supplies driven directly and the absolute current tolerance raised from 1 pA to 100 pA, loop_fast ran to the end in 1276 s of CPU.

1.6 ota_loop tones carried no signal
------------------------------------

The first ota_loop runs returned a loop gain of exactly one at 180 degrees, so the phase margins read 0 deg for any amplifier. Each injection source was written as a braced ternary times the tone sum, and ngspice read the braced ternary as the whole expression, so the source held a constant 0.2 mV. The amplitude is now a parameter of its own. The same runs read the DC gain from a ramp with about 460 uV rms of clocked ripple on the summing nodes, which buried the error that 60 dB leaves. Both ramp signals are now averaged over one clock period before the slope is fitted.
