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

The table lists the rows of the specification that have a transistor bench. Every figure comes from schematic netlists with estimated wire loads; none comes from an extracted layout or from the model. The run that made each figure is named beside it.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| bitstream_fast_typical (avg_error) | at most 0.02 | 0.0078 | tt | CI run of commit dad2134 |
| power_fast | at most 2.0 mW | 1.154 mW | tt | same CI run |
| bitstream_fast | at most 0.02 | no figure at ss_cold or ff_hot (the simulator stops) | ss_cold, ff_hot | same CI run |
| bitstream_fast_mismatch | at most 0.03 | 0.000 in sample 3, no figure in the other seven (the simulator stops) | ss_cold, 8 samples | CI run of commit dad2134 |
| bitstream_slow_typical (avg_error) | at most 0.02 | 0.0078 | tt | signoff sim loop_slow of commit dad2134 |
| power_slow | at most 0.6 mW | 0.332 mW | tt | same run |
| bitstream_slow | at most 0.02 | 0.0078 / no figure (the simulator stops) | ff_hot / ss_cold | signoff sim loop_slow of commit dad2134 |
| cmfb_settling | at most 20 cycles | 0 / 6 / 32 cycles | tt / ss_cold / ff_hot | CI run of commit dad2134 |
| startup (ready_us) | at most 10 us | 5.78 / 5.47 / 5.47 us | tt / ss_cold / ff_hot | CI run of commit dad2134 |
| ota_gain | at least 60 dB | 47.4 / no figure / 46.0 dB | tt / ss_cold / ff_hot | CI run of commit dad2134 |
| ota_phase_margin | at least 60 deg | 56.4 / no figure / 54.6 deg | tt / ss_cold / ff_hot | same CI run |
| ota_phase_margin_slow | at least 60 deg | 51.6 / no figure / 50.0 deg | tt / ss_cold / ff_hot | same CI run |
| dac_switch_ron | at most 100 ohm | 41.5 / 53.4 / 32.2 ohm | tt / ss_cold / ff_hot | CI run of commit dad2134 |

The phase margins of integrator2 were read while its output had drifted past the swing in the tone run, so they are not trusted yet (Design failures, section 1.9).

Rows that are not met stand in signoff/pending with their figures.

## 3 Commands

Both commands do all set-up on a fresh machine that carries the tools and the kit.

| Command | Does |
|---|---|
| `make loop` | builds the netlists and the logic, and runs the whole modulator at typical in both ranges |
| `make test` | runs the tests of the bench measurements |

The project needs the sign-off command `signoff`, installed on the machine. `make signoff` runs it whole. Only a last line of SIGNOFF PASS from `signoff run` is signed off, and SIGNOFF OPEN means that what failed is on the pending list. Open items, with their reasons and measured figures, are listed in signoff/pending, which CI prints.

## 4 Status

The whole modulator is a first cut on transistors, simulated from schematics with estimated wire loads. No block is drawn yet. The discrete-time model and its event-driven reference, the logic bench, the flow of dsm_ctrl and the layout are not built, and their rows are pending. Design failures met so far are described in doc/failures.rst, the design review coverage in doc/design_review.rst, and the attempts on the OTA gain in doc/attempts/ota_gain.rst.
