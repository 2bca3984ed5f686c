# hoprate-modulator

Second-order continuous-time delta-sigma modulator, hard IP on IHP SG13G2, for phase-current sensing in an automotive motor drive. It converts a 1 V peak-to-peak differential input at 12.8 MHz (50 kHz band, 76 dB SNDR targeted) or, with RANGE high, at 3.2 MHz (12.5 kHz band). Two fully differential active-RC integrators form a cascade of integrators with distributed feedback. A StrongARM comparator with an SR latch samples the second integrator on the rising edge of CLK, and a retiming latch, transparent while CLK is low, hands the decision to the one-bit NRZ DAC at the falling edge. Every feedback pulse therefore runs from 0.5 Ts to 1.5 Ts, and a capacitor C0 from the second DAC node into the second integrator restores the second-order noise transfer function.

## 1 Block diagram

The diagram shows one side of the differential path.

```
 INP --Rin--+--[OTA1+CMFB]--C1--+--R12--+--[OTA2+CMFB]--C2--+--[StrongARM]--[SR latch]--+
            |                          |  (C0 from DAC2)                                |
 DAC1 --Rd1-+              DAC2 --Rd2--+                      [retime latch, CLK low]<---+
   ^                         ^                                        |
   +-------- complementary DAC switches <-----------------------------+
 IBIAS -> cascode bias (/4 slow)    cmref: VBREF of each CMFB from its OTA's stage-two replica
 CLK, RST_N, RANGE -> clock phases, dsm_ctrl -> BS
```

Each block is one file. The leaf blocks are xschem schematics in xschem/ (bias, ota, cmfb, cmref, cap_bank, dac_switch, strongarm, sr_latch, retime_latch, clock_phases). The integrators and the top cell `modulator` are hand-written SPICE in spice/. The control logic is rtl/dsm_ctrl.sv, which Yosys maps to the kit's sg13g2 standard cells. spice/dsm_ctrl.spice is generated from it by synth/json_to_spice.py and is committed so that it can be read, and CI checks it against a fresh build.

## 2 Results

The table lists every row of the specification that has a transistor bench, and the rows of the project's own. Every figure comes from the CI run of commit 8568a38, in which the OTA, the CMFB and the DAC switch are simulated from their extracted layouts (capacitance only, parallel fingers merged) and every other block, cmref included, from its schematic; none comes from the model, which is not built yet. tt is typical at 1.2 V and 27 C, ss_cold ss at 1.08 V and -40 C with wcs passives, ff_hot ff at 1.32 V and 125 C with bcs passives.

| Row | Limit | Figure (tt / ss_cold / ff_hot) | Status |
|---|---|---|---|
| bitstream_fast_typical (avg_error) | at most 0.02 | 0.000 at tt | met |
| bitstream_fast | at most 0.02 | 0.000 / 0.000 / 0.000 | met |
| bitstream_fast_mismatch | at most 0.03 | 0.0078 at worst (samples 2 and 7), 0.000 in the other six; common mode 0.8 to 5.5 mV from VCM at the window start | met |
| bitstream_slow_typical (avg_error) | at most 0.02 | 0.000 at tt | met |
| bitstream_slow | at most 0.02 | 0.000 / 0.000 / 0.000 | met |
| power_fast | at most 2.0 mW | 1.465 mW at tt | met |
| power_slow | at most 0.6 mW | 0.432 mW at tt | met |
| ota_gain | at least 60 dB | 67.41 / 68.24 / 64.57 dB | met |
| ota_phase_margin | at least 60 deg | 73.47 / 75.35 / 66.86 deg | met |
| ota_phase_margin_slow | at least 60 deg | 79.66 / 85.28 / 73.86 deg | met |
| cmfb_settling | at most 20 cycles | 2 / 4 / 2 cycles | met |
| startup (ready_us) | at most 10 us | 5.78 / 5.78 / 5.78 us | met |
| ota_gain_swing (own) | at least 60 dB | 61.39 / 66.31 / 61.27 dB | met |
| dac_switch_ron (own) | at most 100 ohm | 41.5 / 53.4 / 32.2 ohm | met |
| dac_edges_fast, dac_edges_slow (own) | 0 | 0 at every corner | met |
| dac_edges_fast_mismatch (own) | 0 | 0 in every sample | met |
| reset_residue_fast, _slow (own) | at most 20 mV | 0.82 / 14.62 / 0.37 mV fast, 0.73 / 12.79 / 0.21 mV slow | met |
| swing_fast, swing_slow (own) | at most 0.31 V | 0.148 / 0.176 / 0.155 V fast, 0.189 / 0.187 / 0.186 V slow | met |

The drawn leaves have sign-off configurations of their own, each with a row on the block alone from its extracted layout, in the same CI run: the OTA's gain across the held swing with integrator1's load (66.64 / 67.43 / 62.89 dB, against 60 dB), the CMFB node's settling after an output common-mode step (6 / 5 / 6 cycles, against 10) and the DAC switch's Ron. All three pass DRC with the kit's deck and LVS against their schematics. doc/ota_layout.png, doc/cmfb_layout.png and doc/dac_switch_layout.png show the layouts.

Two faults are planted as patches on copies of the project, and both are caught in the same CI run. A via of the DAC switch's layout placed 0.11 um from a source strip fails DRC (`signoff run signoff/dac_switch.toml`). The replica sink of cmref entered with one finger's width as its total width (cmfb_replica_width) fails cmfb_settling with 38 cycles at every corner, where the product gives 2 to 4 (`signoff run signoff/modulator.toml`).

Each CMFB takes VBREF from its own cmref, which holds a 1/20 replica of the OTA's second stage at VCM, so the reference follows the current that stage one sets in the output devices at every corner, supply and sample (Attempts on the CMFB settling row, section 4). CI took 2879 s of wall time, inside the 60 minutes and above the 30 aimed at. The CI run of commit 13ce373, which changes only the behavioural loop script and its tests, gave every figure of the table unchanged in 2459 s. Rows that are not met, and parts not built yet, stand in signoff/pending with their figures, which CI prints: among them the CPU time of a loop run (Attempts on the CPU time of a loop run) and two cases of the crossing corners, outside CI, recorded in Crossing corners: the OTA's gain at ff, 1.08 V and 125 C (50.2 dB, with three attempts recorded in Attempts on the OTA gain at ff, 1.08 V, 125 C) and the integrator swing at rho 0.61 (0.347 V a side).

## 3 Commands

Both commands do all set-up on a fresh machine that carries the tools and the kit.

| Command | Does |
|---|---|
| `make loop` | builds the netlists and the logic, and runs the whole modulator at typical in both ranges |
| `make test` | runs the tests of the bench measurements |

The project needs the sign-off command `signoff`, installed on the machine. `make signoff` runs it whole. Only a last line of SIGNOFF PASS from `signoff run` is signed off, and SIGNOFF OPEN means that what failed is on the pending list. Open items, with their reasons and measured figures, are listed in signoff/pending, which CI prints.

## 4 Status

The whole modulator runs on transistors at tt, ss_cold and ff_hot in both ranges and in eight mismatch samples at ss_cold, and every transistor row of the specification is met there. The first integrator's core is drawn in Magic from one Tcl script a leaf (layout/ota.tcl, layout/cmfb.tcl, layout/dac_switch.tcl): a common-centroid input pair, interdigitated cascodes, loads and stage-two pairs with dummies at the array ends, the stage-two replica, and a symmetric differential path. `make netlist` builds the schematics, the layouts and their capacitance-only extraction from source, and every bench simulates the extracted OTA, CMFB and DAC switch. In the loop benches dsm_ctrl runs through ngspice's d_cosim and Icarus; the startup bench keeps its standard cells as transistors. `make crossings` runs each block's shortest bench at the crossing corners outside CI, and the results are recorded in Crossing corners.

Open: the OTA's gain at ff, 1.08 V and 125 C, the swing at rho 0.61, the CPU time of a loop run, the 32-bit comparison with a behavioural loop (design review finding 14), and the discrete-time model with its event-driven reference, the logic bench, the flow of dsm_ctrl, the model-moving and logic faults and the datasheet, whose rows stand in signoff/pending. The design failures met so far are described in Design failures, the design review coverage in Design review findings and their coverage, and the attempts on rows in Attempts on the OTA gain row, Attempts on the OTA gain at ff, 1.08 V, 125 C, Attempts on the CMFB settling row and Attempts on the CPU time of a loop run, all in doc/.
