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

Each block is one file. The leaf blocks are xschem schematics in xschem/ (bias, ota, cmfb, cmref, cap_bank, dac_switch, strongarm, sr_latch, retime_latch, clock_phases). The integrators and the top cell `modulator` are hand-written SPICE in spice/. The control logic is rtl/dsm_ctrl.sv, which Yosys maps to the kit's sg13g2 standard cells. spice/dsm_ctrl.spice is generated from it by synth/json_to_spice.py and is committed so that it can be read, and CI checks it against a fresh build. The discrete-time model of the loop, its event-driven reference and the benches behind them are Python in model/, with their decks in benches/model/. The datasheet is doc/datasheet.rst.

## 2 Results

The table lists every row of the specification and of the project. Every figure comes from the CI run of commit 327f1bd. In every simulation the OTA, the CMFB and the DAC switch are their extracted layouts (capacitance only, parallel fingers merged) and every other block is its schematic. tt is typical at 1.2 V and 27 C, ss_cold ss at 1.08 V and -40 C with wcs passives, ff_hot ff at 1.32 V and 125 C with bcs passives.

| Row | Limit | Figure (tt / ss_cold / ff_hot) | Source | Status |
|---|---|---|---|---|
| sndr_model | at least 76 dB | 78.67 / 79.41 / 77.26 dB | model | met |
| sndr_model_stretch | at least 80 dB | 78.67 / 79.41 / 77.26 dB | model | not met (stretch) |
| sndr_jitter (0.001 Ts) | at least 63 dB | 67.76 / 67.76 / 67.49 dB | model | met |
| sndr_jitter_stretch | at least 66 dB | 67.76 / 67.76 / 67.49 dB | model | met (stretch) |
| jitter_reference_1m, _3m | at most 1.5 dB | 0.029 and 0.135 dB | model and event-driven reference | met |
| model_agreement (avg_gap) | at most 0.015 | 0.000 / 0.000 / 0.000 | model and transistors | met |
| bitstream_fast_typical, bitstream_fast | at most 0.02 | 0.000 / 0.000 / 0.000 | extracted | met |
| bitstream_fast_mismatch | at most 0.03 | 0.0078 at worst (sample 7), 0.000 in the other seven | extracted | met |
| bitstream_slow_typical, bitstream_slow | at most 0.02 | 0.000 / 0.000 / 0.000 | extracted | met |
| power_fast | at most 2.0 mW | 1.480 mW at tt | extracted | met |
| power_slow | at most 0.6 mW | 0.432 mW at tt | extracted | met |
| ota_gain | at least 60 dB | 68.02 / 68.75 / 64.44 dB | extracted | met |
| ota_phase_margin | at least 60 deg | 71.44 / 74.62 / 64.54 deg | extracted | met |
| ota_phase_margin_slow | at least 60 deg | 83.17 / 81.34 / 77.02 deg | extracted | met |
| cmfb_settling | at most 20 cycles | 2 / 4 / 2 cycles | extracted | met |
| startup (ready_us) | at most 10 us | 5.78 / 6.09 / 5.78 us | extracted | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL in Icarus | met |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 4.531 ns (slow), 0.128 ns (fast) | routed | met |
| flow_violations | 0 | 0 | routed | met |
| ota_gain_swing (own) | at least 60 dB | 63.12 / 67.23 / 61.91 dB | extracted | met |
| dac_switch_ron (own) | at most 100 ohm | 41.5 / 53.4 / 32.2 ohm | extracted | met |
| dac_edges_fast, _slow, _fast_mismatch (own) | 0 | 0 at every corner and sample | extracted | met |
| reset_residue_fast, _slow (own) | at most 20 mV | 0.83 / 14.63 / 0.37 mV fast, 0.74 / 13.33 / 0.20 mV slow | extracted | met |
| swing_fast, swing_slow (own) | at most 0.31 V | 0.147 / 0.170 / 0.146 V fast, 0.173 / 0.179 / 0.180 V slow | extracted | met |

The model takes, at each corner, the passives of both integrators from the kit at that corner and the netlists' sizes, the DAC switch resistance, the DAC edge as integrator1's output shows it (0.5615, 0.5662 and 0.5638 of a period), the OTA's gain and offset, each integrator's loop bandwidth, the comparator's offset and the .noise spectrum of integrator1, and runs the exact discretisation of the continuous-time loop with a tone at -6 dBFS near fB/5. The SNDR counts noise and distortion from 781 Hz to 50 kHz, so the flicker noise of OTA1 below 781 Hz is not in it. Its coefficients agree with the hand-worked impulse-invariant terms of the 0.5 to 1.5 pulse and of a second pulse in the tests. The SNDR falls with the RC spread, which the specification leaves untrimmed: 73.2 dB at typical passives and 125 C, 68.8 dB at bcs passives and -40 C and 64.7 dB at wcs passives and 125 C (`make model-sweep` with the block figures of a model run at tt of commit 88558bd, doc/model_sweep.rst); these rows of the project stand unmet in signoff/pending.

The phase margins are read at the unity crossing of each integrator's loop gain, opened at its OTA gate, where ota_loop injects a voltage in series and a current into the gate and combines the two (Middlebrook's double injection).

The drawn leaves have sign-off configurations of their own, each with a row on the block alone from its extracted layout: the OTA's gain across the held swing with integrator1's load (66.90 / 69.02 / 62.49 dB, against 60 dB), the CMFB node's settling after an output common-mode step (6 / 5 / 6 cycles, against 10) and the DAC switch's Ron. All three pass DRC with the kit's deck and LVS against their schematics. The kit's deck passes an N+Activ outside NWell if any part of it lies within 20 um of a substrate tie (LU.b), so `make latchup` (layout/latchup.py, run in CI) measures every part. In the OTA the farthest part, the middle of the top edge of the stage-one common-mode amplifier row, lies 18.35 um from a tie (`make latchup` on commit d4e39b2).

Four faults are planted as patches on copies of the project, and the same CI run catches each. A via of the DAC switch's layout placed 0.11 um from a source strip fails DRC (`signoff run signoff/dac_switch.toml`). The replica sink of cmref entered with one finger's width as its total width (cmfb_replica_width) fails cmfb_settling with 38 cycles at tt, ss_cold and ff_hot, where the product gives 2 to 4. Integrator2's C0 banks with three units a side in place of two (c0_three_units), which puts k0 at 1.0 in place of 0.67, fail sndr_model with 73.94, 74.29 and 73.32 dB at tt, ss_cold and ff_hot, where the product gives 78.67, 79.41 and 77.26 dB. int_reset released one clock edge early (int_reset_early) fails logic_bench with 169 mismatches.

CI took 4284 s of wall time in that run, with one ngspice run of the crossing corners beside it at low priority for most of the run, and, with nothing beside it, 3622 s in the CI run of commit 92148c5, 3434 s in that of commit 5d948f3, whose benches are the same, 3712 s in that of commit 1631ec3, 3905 s in that of commit 9d3cc0b and 4211 s in that of commit 0e48177, whose benches are those of 9d3cc0b. On another machine CI took 3908 s for commit 60c8fd5 and 4182 s for commit 1631ec3. The 60 minutes that CI must take at most are met by 166 s at best and missed by 611 s at worst, so the row stays open (Attempts on the wall time of CI; row ci_wall_time of signoff/pending). Rows that are not met stand in signoff/pending with their figures, which CI prints: the CPU time of a loop run (Attempts on the CPU time of a loop run), the OTA's gain across integrator1's held levels at 1.08 V and 125 C and the integrator swing at rho 0.61, two crossing cases outside CI (Crossing corners), the model's SNDR at the three points of the RC spread above, and the wall time of CI.

## 3 Commands

Both commands do all set-up on a fresh machine that carries the tools and the kit.

| Command | Does |
|---|---|
| `make loop` | builds the netlists and the logic, and runs the whole modulator at typical in both ranges |
| `make test` | runs the tests of the bench measurements, the model, the reference, the logic bench and the flow script |

The project needs the sign-off command `signoff`, installed on the machine. `make signoff` runs it whole. Only a last line of SIGNOFF PASS from `signoff run` is signed off, and SIGNOFF OPEN means that what failed is on the pending list. Open items, with their reasons and measured figures, are listed in signoff/pending, which CI prints.

Further targets run outside CI and record their results in doc/: `make model-sweep` (the model over rho, temperature, input level and clock jitter), `make datasheet-plots` (the plots of the datasheet), `make comparator-offset` (the comparator in eight mismatch samples), `make crossings` (each block's shortest bench at the crossing corners), `make logic` and `make flow` (the logic bench and the stock OpenROAD flow of dsm_ctrl on their own). The flow's `make lvs` fails as installed, so the flow script stops at the routed design and its reports.

## 4 Status

Every row of the specification is met at the three CI corners, on transistors with the first integrator's core extracted or from the model, and the stretch row of the model's SNDR with an ideal clock is not (80 dB). The first integrator's core is drawn in Magic from one Tcl script a leaf (layout/ota.tcl, layout/cmfb.tcl, layout/dac_switch.tcl). `make netlist` builds the schematics, the layouts and their capacitance-only extraction from source. In the loop benches dsm_ctrl runs through ngspice's d_cosim and Icarus; the startup bench keeps its standard cells as transistors.

Open: the OTA's gain across the held levels at 1.08 V and 125 C, the swing and SNDR at the passive crossings of the RC spread, the CPU time of a loop run and the wall time of CI, each in signoff/pending with its figure. The design failures met so far are described in Design failures, the design review coverage in Design review findings and their coverage, and the attempts on rows in Attempts on the OTA gain row, Attempts on the OTA gain at 1.08 V, 125 C, Attempts on the CMFB settling row, Attempts on the CPU time of a loop run and Attempts on the wall time of CI, all in doc/.
