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
