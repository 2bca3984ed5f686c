.. ==============================================================================
.. failures.rst                  Design failures met, with cause and fix
.. ==============================================================================

1 Failures
==========

No bench has been run on the whole circuit yet. The failure below was met in scratch runs of one block.

1.1 OTA gain short of 60 dB
---------------------------

The first two-stage OTA gives 47 to 55 dB of DC gain in scratch integrators with ideal resistors and capacitors (tt and ss_cold). The kit's NMOS reaches a gm/gds of only 25 to 45 even at 1 to 4 um length, and the 20 kOhm R12 load caps the first integrator's second stage. The planned fix is a cascoded input pair with its gate referenced to the tail, and a cascoded stage-two sink on a separate low-voltage bias. It has not been tried yet.
