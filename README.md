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
 IBIAS -> cascode bias (/4 slow), VBREF    CLK, RST_N, RANGE -> clock phases, dsm_ctrl -> BS
```

Each block is one file. The leaf blocks are xschem schematics in xschem/ (bias, ota, cmfb, cap_bank, dac_switch, strongarm, sr_latch, retime_latch, clock_phases). The integrators and the top cell `modulator` are hand-written SPICE in spice/. The control logic is rtl/dsm_ctrl.sv, which Yosys maps to the kit's sg13g2 standard cells. spice/dsm_ctrl.spice is generated from it by synth/json_to_spice.py and is committed so that it can be read, and CI checks it against a fresh build.

## 2 Results

The table lists every row of the specification that has a transistor bench, and the rows of the project's own. Every figure comes from the CI run of commit 5928e68, in which the OTA, the CMFB and the DAC switch are simulated from their extracted layouts (capacitance only, parallel fingers merged) and every other block from its schematic; none comes from the model, which is not built yet. tt is typical at 1.2 V and 27 C, ss_cold ss at 1.08 V and -40 C with wcs passives, ff_hot ff at 1.32 V and 125 C with bcs passives.

| Row | Limit | Figure (tt / ss_cold / ff_hot) | Status |
|---|---|---|---|
| bitstream_fast_typical (avg_error) | at most 0.02 | 0.000 at tt | met |
| bitstream_fast | at most 0.02 | 0.000 / 0.000 / 0.000 | met |
| bitstream_fast_mismatch | at most 0.03 | 0.000 in samples 1, 5, 6, 7; samples 2, 3, 4, 8 stop at the 10 mV common-mode check (16.1, 13.5, 11.5, 12.3 mV) | not met, pending |
| bitstream_slow_typical (avg_error) | at most 0.02 | 0.000 at tt | met |
| bitstream_slow | at most 0.02 | 0.000 / 0.000 / 0.000 | met |
| power_fast | at most 2.0 mW | 1.407 mW at tt | met |
| power_slow | at most 0.6 mW | 0.415 mW at tt | met |
| ota_gain | at least 60 dB | 67.27 / 68.20 / 64.61 dB | met |
| ota_phase_margin | at least 60 deg | 74.14 / 75.81 / 67.51 deg | met |
| ota_phase_margin_slow | at least 60 deg | 79.88 / 85.63 / 74.06 deg | met |
| cmfb_settling | at most 20 cycles | 4 / 4 / 38 cycles | not met, pending |
| startup (ready_us) | at most 10 us | 5.78 / 5.47 / 6.09 us | met |
| ota_gain_swing (own) | at least 60 dB | 61.49 / 65.51 / 61.49 dB | met |
| dac_switch_ron (own) | at most 100 ohm | 41.5 / 53.4 / 32.2 ohm | met |
| dac_edges_fast, dac_edges_slow (own) | 0 | 0 at every corner | met |
| dac_edges_fast_mismatch (own) | 0 | 0 in samples 1, 5, 6, 7; no count in 2, 3, 4, 8 | not met, pending |
| reset_residue_fast, _slow (own) | at most 20 mV | 0.81 / 16.44 / 0.38 mV fast, 0.71 / 15.70 / 0.20 mV slow | met |
| swing_fast, swing_slow (own) | at most 0.31 V | 0.147 / 0.167 / 0.154 V fast, 0.179 / 0.172 / 0.180 V slow | met |

The drawn leaves have sign-off configurations of their own, each with a row on the block alone from its extracted layout, in the same CI run: the OTA's gain across the held swing with integrator1's load (62.89 dB at worst, ff_hot, against 60 dB), the CMFB node's settling after an output common-mode step (6, 7 and 7 cycles, against 10) and the DAC switch's Ron. All three pass DRC with the kit's deck and LVS against their schematics. doc/ota_layout.png, doc/cmfb_layout.png and doc/dac_switch_layout.png show the layouts.

Two faults are planted as patches on copies of the project. A via of the DAC switch's layout placed 0.11 um from a source strip fails DRC (`signoff run signoff/dac_switch.toml`, passed in the same CI run). A 120 kOhm feed in place of the VBREF branch is aimed at cmfb_settling, which already misses at ff_hot without it, so its catch cannot be judged yet and it stands in the pending list.

The static common-mode error of the OTA and CMFB is the open design problem behind both misses: integrator1 settles 10.1 to 10.5 mV below VCM after the 100 mV step at ff_hot, and mismatch adds a few mV at ss_cold (Attempts on the CMFB settling row). A loop run at tt takes 484 s of CPU alone on the machine against the 6 minutes aimed at; CI took 2065 s of wall time. Rows that are not met stand in signoff/pending with their figures, which CI prints. A second CI run, of commit 912d2c1 (documents changed only), gave the same figures except ota_gain 67.26 dB at tt and ota_gain_swing 61.47 dB at ff_hot, 0.01 and 0.02 dB from the first: the ota_loop figures are not repeated bit for bit between runs, for a reason not yet found, while every loop, startup and cmfb_step figure was. It took 1812 s of wall time.

## 3 Commands

Both commands do all set-up on a fresh machine that carries the tools and the kit.

| Command | Does |
|---|---|
| `make loop` | builds the netlists and the logic, and runs the whole modulator at typical in both ranges |
| `make test` | runs the tests of the bench measurements |

The project needs the sign-off command `signoff`, installed on the machine. `make signoff` runs it whole. Only a last line of SIGNOFF PASS from `signoff run` is signed off, and SIGNOFF OPEN means that what failed is on the pending list. Open items, with their reasons and measured figures, are listed in signoff/pending, which CI prints.

## 4 Status

The whole modulator runs on transistors at tt, ss_cold and ff_hot in both ranges and in eight mismatch samples at ss_cold. The first integrator's core is drawn in Magic from one Tcl script a leaf (layout/ota.tcl, layout/cmfb.tcl, layout/dac_switch.tcl): a common-centroid input pair, interdigitated cascodes, loads and stage-two pairs with dummies at the array ends, and a symmetric differential path. `make netlist` builds the schematics, the layouts and their capacitance-only extraction from source, and every bench simulates the extracted OTA, CMFB and DAC switch. In the loop benches dsm_ctrl runs through ngspice's d_cosim and Icarus; the startup bench keeps its standard cells as transistors. `make crossings` runs each block's shortest bench at the crossing corners outside CI, and the results are recorded in Crossing corners.

Open: the common-mode error behind cmfb_settling and bitstream_fast_mismatch, the CPU time of a loop run, and the discrete-time model with its event-driven reference, the logic bench, the flow of dsm_ctrl, the model-moving and logic faults and the datasheet, whose rows stand in signoff/pending. The design failures met so far are described in Design failures, the design review coverage in Design review findings and their coverage, and the attempts on open rows in Attempts on the OTA gain row and Attempts on the CMFB settling row, all in doc/.
