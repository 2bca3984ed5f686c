# hoprate-modulator

Second-order continuous-time delta-sigma modulator, hard IP on IHP SG13G2, for phase-current sensing in a motor drive. It converts a 1 V peak-to-peak differential input at 12.8 MHz (50 kHz band) or, with RANGE high, at 3.2 MHz (12.5 kHz band). A one-bit NRZ DAC delayed by half a clock feeds two active-RC integrators, and a capacitor C0 from the second DAC node into the second integrator restores the full second-order noise transfer function.

## 1 Block diagram

The diagram shows one side of the differential path.

```
 INP --Rin--+--[OTA1+CMFB]--C1--+--R12--+--[OTA2+CMFB]--C2--+--[StrongARM]--[SR latch]--+
            |                          |  (C0 from DAC2)                                |
 DAC1 --Rd1-+              DAC2 --Rd2--+                      [retime latch, CLK low]<---+
   ^                         ^                                        |
   +-------- complementary DAC switches <-----------------------------+
 IBIAS -> cascode bias (/4 slow)    CLK, RST_N, RANGE -> clock phases, dsm_ctrl -> BS
```

## 2 Results

No figure has been measured by a sign-off run yet. The table will list each figure with the run that made it and whether it comes from the schematic, an extracted layout or the model.

## 3 Commands

Both commands do all set-up on a fresh machine.

| Command | Does |
|---|---|
| `make loop` | builds the netlists and runs the whole modulator at typical in both ranges |
| `make test` | runs the tests of the bench measurements |

The project needs the sign-off command `signoff`, installed on the machine. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Open items are listed in signoff/pending.

## 4 Status

The first cut is incomplete. The integrators, the top cell, the benches and their measurement code are written, and the leaf schematics are in progress. Nothing has been run through `signoff` yet, and CI has not been run.
