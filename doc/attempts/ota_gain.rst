.. ==============================================================================
.. ota_gain.rst                  Attempts on the OTA gain row
.. ==============================================================================

1 Attempt one
=============

A plain two-stage Miller OTA (input pair 48/1.5 um, PMOS loads 24/1 um, stage-two sink 68/1 um) gave 49.9 dB in integrator1 and 53.7 dB in integrator2 at tt. These figures come from scratch schematic runs with ideal passives, not from the ota_loop bench. The row needs 60 dB.
