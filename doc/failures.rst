.. ==============================================================================
.. failures.rst                  Design failures met, with cause and fix
.. ==============================================================================

1 Failures
==========

Each failure below gives the run where it was met, its cause and the fix. Runs are schematic runs through ``signoff sim`` unless the text says otherwise.

1.1 OTA gain short of 60 dB
---------------------------

The first two-stage OTA gave 47 to 55 dB of DC gain, because the kit's NMOS reaches a gm/gds of only 25 to 45 even at 1 to 4 um length and the 20 kOhm R12 load caps the first integrator's second stage. A cascoded input pair (attempt two) reached the gain but slowed the stage-one common-mode loop. The amplifier of attempt three keeps the cascoded pair and senses the stage-one common mode at transistor gates, and ota_loop gives 67.5, 68.5 and 64.3 dB at tt, ss_cold and ff_hot. The attempts are recorded in Attempts on the OTA gain row.

1.2 Loop benches past their time-out
------------------------------------

The first loop_fast run at tt did not finish in 30 minutes, and ota_loop and cmfb_step did not finish in 20. Each of the 70 capacitor units carried its own range T-switch of seven transistors, which made 490 of the roughly 1100 transistors in the loop, and the decks forced a 0.2 ns step at a relative tolerance of 1e-4. The capacitor bank now takes a units parameter, and its devices are multiplied by it (m on the kit's own capacitor and MOS devices), so each bank side is one instance. The reset chain of dsm_ctrl was cut from eight flip-flops to six by letting the synchroniser count towards the four reset cycles. The loop decks take their maximum step as Ts/16. A 3 us window of the fast loop then ran in 127 s in place of 267 s.

1.3 Trapezoidal integration stops at the end of the supply ramp
----------------------------------------------------------------

A loop_fast deck run with trapezoidal integration to save time stopped with "timestep too small" on node vdda at 5.1 us, where the supply ramp ends. Gear integration is kept in every deck.

1.4 CMFB reference pumped by the sampling capacitors
----------------------------------------------------

cmfb_step at tt gave 26 to 28 cycles in the fast range with 0.22 pF sampling capacitors, and 46 cycles once they were raised to 0.6 pF, against a limit of 20. VBREF, fed from VBN through 120 kOhm, had been pumped to 0.63 V by the sampling capacitors during the supply ramp and reset, and recovered with a time constant near 1 us. The SC CMFB holds each output common mode at VCM plus the CMFB node minus VBREF, so the outputs followed VBREF down. VBREF became the diode of its own stage-two sink unit (MREF), fed by a cascoded copy of the bias current through a PMOS mirror, a few kOhm that recovers within a few cycles; the first planted CMFB fault put the 120 kOhm feed back. VBREF now comes from the diode MQD of each integrator's cmref (section 1.22), which is as low in impedance.

1.5 Loop benches stop with "timestep too small"
-------------------------------------------------

The first loop decks stopped at ss_cold (loop_fast at 15.8 us and in seven of the eight mismatch samples, loop_slow at 62.0 us) and at ff_hot (loop_fast at 22.0 us), with "timestep too small" on vrefp. Shoot-through of the DAC switch pair was suspected first. The plan's second review (Design review of the modulator plan, finding 16) showed the real cause on copies of the decks: Newton runs away inside a latch decision. A time step of 0.44 ns spans the whole regeneration of the StrongARM, the latch nodes wander to hundreds of volts, the kit's PSP103, which has no voltage limiting, returns NaN, and every retry starts from it. vrefp is only the first node that no source holds. The same wide steps once flipped the SR latch at ff_hot with no message. Shoot-through was ruled out there (at most 0.14 uA of overlap). Every deck with a latch decision (loop_fast, loop_slow, ota_loop, cmfb_step, startup, retime_hold) now forces a time point every 100 ps for 3 ns after each clock edge, from PULSE sources that drive nothing. The loop decks also count the DAC edges that fall more than 3 ns after a falling clock edge, which a retiming race or a wrong numerical solution would show. After the change, loop_fast and loop_slow ran to the end at tt, ss_cold and ff_hot and in all eight samples at ss_cold, with no DAC edge outside the window.

1.6 ota_loop tones carried no signal
------------------------------------

The first ota_loop runs returned a loop gain of exactly one at 180 degrees, so the phase margins read 0 deg for any amplifier. Each injection source was written as a braced ternary times the tone sum, and ngspice read the braced ternary as the whole expression, so the source held a constant 0.2 mV. The amplitude was made a parameter of its own. The same runs read the DC gain from a ramp with about 460 uV rms of clocked ripple on the summing nodes, which buried the error that 60 dB leaves. The bench now reads gain from held levels and loop gain from injected pulses (Attempts on the OTA gain row, section 3.2).

1.7 Cascoded OTA slowed the common-mode settling
------------------------------------------------

The second attempt on the OTA gain cascoded the input pair and raised the stage-one common-mode sense resistors to 3.6 MOhm. In cmfb_step the output common mode then took 56 cycles at tt, 88 at ss_cold and 60 at ff_hot to settle in the fast range, and the startup bench at ss_cold did not settle integrator1 by its end. The sense resistors and their bypass capacitors set a pole near 1 us in the stage-one common-mode loop. The amplifier of the third attempt senses the stage-one outputs at transistor gates, and cmfb_step gives 4 to 6 cycles.

1.8 Phase margin of integrator2
-------------------------------

ota_loop (CI run of commit dad2134) gave integrator2 a phase margin of 56.4 deg at tt and 54.6 deg at ff_hot in the fast range, and 51.6 deg at tt and 50.0 deg at ff_hot in the slow range, against 60 deg. The range switches of the capacitor banks were the main cause (section 1.10). Once they were narrowed, the same bench gave 62.9 deg and 67.0 deg at tt before any change to the compensation. The amplifier of attempt three, with a second Miller branch switched in for the slow range, gives at least 65.1 deg (fast) and 70.7 deg (slow) at every corner.

1.9 Integrator2 left its linear range in the ota_loop tone run
--------------------------------------------------------------

In the tone window of ota_loop at tt (CI run of commit dad2134), integrator2's differential output drifted up to +0.73 V, past the 0.62 V swing, because the DACs alternated with no loop around it and C0 kicked its summing node on every DAC edge. Its phase margins were read off a large-signal operating point. The bench now holds both DACs at a static, balanced state, with a bench DC loop of 40 kOhm across each integrating capacitor and a matched balancing leg, and both outputs stay within 9.2 mV a side of their centre during the pulses at every corner. A version with the DACs still alternating read integrator2 at 97 deg against 75 deg in an AC deck, and its held levels at 53 dB against 71.5 dB, because the C0 kicks drove the amplifier in large signal every cycle.

1.10 Range switches of the capacitor banks loaded the summing nodes
--------------------------------------------------------------------

Each 0.65 pF unit carried two 144/0.35 um NMOS range switches, about 0.8 pF of gate and channel capacitance each, which hung on the summing nodes and tripled the load of the second amplifier in the slow range (Design review of the modulator plan, finding 9). The range net, driven by one sg13g2_buf_1 cell, carried about 39 pF at tt and rose in about 260 ns. The switches are now 24/0.35 um, which gives 733 Ohm for the two in series at ss_cold and 1.43 ns with the 1.95 pF extension (scratch DC sweep). The range net now carries 6.8 pF and rises in 43 ns at tt.

1.11 Integrator reset switches nearly off at ss_cold
----------------------------------------------------

The first reset switches (1/0.13 um NMOS with 2/0.13 um PMOS) measure 115 kOhm at 0.55 V at ss, 1.08 V and -40 C, against 4.7 kOhm at tt (DC sweep of the kit's models), because both devices sit near threshold at mid-rail there. With the DAC toggling through the reset hold, integrator2 swung +-0.2 V, and the loop started from an arbitrary state (Design review of the modulator plan, finding 12). The retiming latch now has a reset input that holds bit low while intrst is high, so the DAC is static, and the reset switches are 80 um pairs in 10 um fingers (0.72 kOhm at ss_cold). The largest differential output in the last reset cycle is 0.37 mV at tt and at most 16.1 mV at ss_cold, against the project's limit of 20 mV.

1.12 Reset switch driver of the wrong polarity
----------------------------------------------

In the first version of the larger reset switches, RESETB was driven from the same stage as RESETD, so the PMOS switches stayed on after the reset. A 40-cycle loop_fast run at tt gave a bit mean of 0.05 and a 1010 pattern with the integrators at +-8 mV, which the waveform showed. RESETB is now driven from RESETD.

1.13 d_cosim time reversal
--------------------------

With the clock-to-output delays inside the Verilog wrapper of dsm_ctrl and the d_cosim delay at 1 ps, ngspice sometimes rejected a time point after Icarus had already moved past it, and Icarus printed "time reversal" four times in 48 cycles of loop_fast, which voids the run. The wrapper now has no delays, and the 200 ps clock-to-output delay is d_cosim's own delay parameter.

1.14 Low-voltage cascode at the IBIAS pin
-----------------------------------------

A low-voltage cascode at the IBIAS pin, tried to lower the pin voltage and to take the resistor out of the diode loop (Design review of the modulator plan, finding 10), left MB0 at a drain voltage of 0.16 V instead of its gate voltage. VBN rose by 10 mV at tt, the amplifier currents rose by about 15%, and the output common mode at the end of start-up reached +9.9 mV, so the startup row failed at tt. Feeding VBN from a diode replica instead left +5.9 mV at ff_hot, from the squeezed cascode (the pin is only 0.275 V there) and the drain-voltage mismatch of the PMOS mirror. MB0 is now a plain diode on the pin, with the RC filter on the mirrored gates only, and VBN lies within 0.3 mV of the first cut at every corner.

1.15 First CMFB layout
----------------------

The first CMFB layout gave 64 M1.b spacing errors in the kit's DRC deck, where gate wires ended 0.09 um from the diffusion strips. The wires now end at the pad edges. A gap in the VSSA riser of the dummy capacitors left them floating, which LVS showed, and it was closed.

1.16 Extracted fingers as separate devices
------------------------------------------

Magic's extraction, as signoff makes it for its checks, writes every finger of a drawn transistor as a device of its own, so the drawn DAC switch became 31 devices in place of 10. A 40-cycle loop_fast run at tt took 191.6 s of CPU with that netlist against 135.9 s with the fingers merged, for the same number of iterations (81356 and 81402), because the cost follows the number of PSP devices. The benches now simulate the project's own capacitance-only extraction, with parallel fingers merged (layout/extract.tcl), which signoff checks against the schematic and against its own extracted capacitance.

1.17 Stage-one common-mode loop of the third OTA
------------------------------------------------

The local common-mode loop of stage one first crossed 8.8 MHz with 43 to 49 deg (scratch AC deck, fast range), because 10 uA in the sensing pair left the pole at the load gates near 12 MHz. Four VBN units in its tail (20 uA in MR) give 60 to 66 deg at tt, ss_cold and ff_hot. In the slow range, integrator2 reached only about 55 deg at ff_hot with the extra Miller capacitor switched by an NMOS alone, whose body effect at the stage-one level kept it nearly off. A transmission gate at the stage-one level with 2.65 pF and 5.5 kOhm gives 70.7 deg.

1.18 Duplicate time stamps in wrdata files
------------------------------------------

At wrdata's default precision two close time points of ota_loop were printed with the same time, and the waveform reader rejected the file, as it must. ota_loop and cmfb_step now set numdgt to 12. The loop benches, which kept the default, met the same failure in a CI run of the circuits of commit 46bb425 before this fix (loop_fast at ss_cold in sample 3, loop_slow at ff_hot: two points under 1e-15 s apart near 41.56 us); they now set numdgt to 15.

1.19 C0 kicked integrator2's summing node
-----------------------------------------

With C0 tied straight to the DAC2 node, each 0.1 ns DAC edge put the whole C0 charge onto integrator2's summing node at once, faster than the amplifier could answer, and the output spiked to 0.26 V a side, 0.2 V past its settled step (40-cycle loop_fast run at tt, schematic amplifier, extracted DAC switch and CMFB). 3 kOhm of rsil in series with C0 spreads the charge over about 4 ns (16 ns in the slow range), well inside the half period, so k0 is unchanged. The same run gave a peak of 0.1985 V with 1 kOhm and 0.1577 V with 3 kOhm.

1.20 CMFB switches near threshold at ss_cold
--------------------------------------------

The first CMFB used transmission gates of a 1 um NMOS and a 2 um PMOS for every switch. At ss, 1.08 V and -40 C both devices sit near threshold at mid-rail, as the first reset switches did (section 1.11), and the CMFB node alone took 16 cycles to settle after an output common-mode step in cmfb_alone at ss_cold, against the project's limit of 10. Each switch now uses the device that is strongly on at its node: NMOS alone on VBREF and on the CMFB node (2.3 kOhm at ss_cold), PMOS alone on VCM with its well at VCM (12 kOhm), and both on the output side, which swings from 0.24 to 0.86 V. The VBREF switches are as wide as the CMFB-node switches, so that their charge injection cancels while the CMFB node is near VBREF. cmfb_alone now gives 6, 7 and 7 cycles at tt, ss_cold and ff_hot (extracted layout).

1.21 cmfb_alone counted from stale measurements
-----------------------------------------------

A cmfb_alone run at tt stopped with a timestep too small on vcm at a clock edge, and the post script still printed a settling count, read from measurements of the part that had run. The deck now forces time points through each clock edge, as the loop decks do, and the script fails when the transient ends before its stop time.

1.22 Common-mode error after the VCM step at ff_hot
---------------------------------------------------

With the OTA and the CMFB extracted, cmfb_step at ff_hot gave 38 cycles, against 20, because integrator1's output common mode settled within about 7 cycles to 10.1 to 10.5 mV below VCM, just outside the 10 mV band that the bench judges, and four of the eight ss_cold samples of loop_fast stopped at the window check with 11.5 to 16.1 mV (CI run of commit 5928e68). The SC CMFB holds each output at VCM plus the difference between the gate voltage that the sinks need and VBREF, and VBREF was the diode of one sink unit at a fixed unit current: it followed neither the current that stage one set in M5 and M6 (which moved with the supply, the input common mode and mismatch in the stage-one loop) nor the drain voltage of the sinks (Attempts on the CMFB settling row, sections 2 and 3). VBREF now comes from a replica of the second stage held at VCM, one for each integrator (the same document, section 4): cmfb_step gives 2, 4 and 2 cycles at tt, ss_cold and ff_hot with the OTA extracted, and all eight ss_cold samples pass the window check (0.8 to 5.5 mV), in the CI run of commit 8568a38.

1.23 Floating resistor bodies in the OTA extraction
---------------------------------------------------

Every loop run of the CI run of commit 5928e68 warned six times of a singular matrix at node xint2.xota.rz2p/a_n100_n2000#, and signoff noted that the operating point converged only through ngspice's transient fallback. In the OTA's extracted netlist the poly body of each rppd resistor (RZP, RZN, RZ2P and RZ2N) comes out as a net of its own that touches only coupling capacitors, 4.4 fF at most, with no conductive path, so the operating point is singular there until gmin ties it. The capacitance moves no figure, and the node is not a real one: the Makefile now drops the capacitors on these body nets from the extraction of each cell that carries resistors.

1.24 Resistors of the drawn OTA without EXTBlock
------------------------------------------------

Magic's rppd generator writes the resistor body without the EXTBlock layer (111/0), which the kit's rules need in order to recognise a resistor, so the drawn OTA's four rppd resistors came out of Magic without it. layout/extblock.py now covers each resistor's poly with EXTBlock, 0.18 um to spare, after Magic writes the GDS, and the build fails when a cell listed as carrying resistors has none.

1.25 First amplifier of the CMFB reference
------------------------------------------

The first cmref drove VBREF from its amplifier through an NMOS source follower. At ff_hot in the slow range VBREF sits at 0.16 V, so the follower's gate had to sit near 0.41 V, below the source of the amplifier's input pair (0.42 V), and the output common mode came out 77 to 111 mV low in a DC deck. The amplifier now sets the current of MPX into the diode MQD, so its output sits near VDDA minus one PMOS gate voltage at every corner. The compensation capacitor on that output was first an NMOS gate of 10 x 10 um: at 125 C its gate current (about 0.09 uA) unbalanced the 0.3 uA halves of the pair in the slow range and left IREP 11 mV from VCM, which put a tenth of the replica current through the 20 kOhm damping resistor. It is now a 1.3 pF MIM capacitor, and IREP sits within 0.3 mV of VCM there (scratch deck of cmref alone).

1.26 Startup stopped inside a decision at ff_hot
------------------------------------------------

With the replica reference in place, the startup bench at ff_hot stopped in the fast range at 5.743 us, 1 ns after a rising clock edge, with a timestep too small (signoff sim startup at ff_hot). Through the reset hold the comparator decides on inputs near 0 V, and Newton ran away inside the regeneration although the time points there are forced every 100 ps (Design review of the modulator plan, finding 16); the run stopped at the same time again when repeated, and 4.9 us later with a largest step of 2 ns, so it is a numerical failure rather than a circuit event. The bench ran at a relative tolerance of 1e-3, against 1e-4 in every other bench but the loop runs; at 1e-4 it passes at tt, ss_cold and ff_hot in both ranges (ready 5.04 to 5.78 us). The loop benches keep 1e-3, with the window check and the DAC-edge count to catch a wrong decision.

1.27 ota_loop staircase stopped at a clock edge
-----------------------------------------------

In a CI run of the circuits of commit 46bb425 before this fix, the staircase run of ota_loop at tt stopped with a timestep too small 0.4 ns after a rising clock edge (5.664 us). The staircase holds the comparator clock low, so its runs had no forced time points, but the latches of the clock phases still switch on every rising edge; the corner RC factor of the staircase (krc, 0.999992 at tt) had moved the moves by a few ps, enough to land a wide step on that edge. The staircase runs now carry the same forced points as the pulse runs, every 100 ps for 3.1 ns after each rising edge.

1.28 Slow-range start of the CMFB reference in ota_alone
--------------------------------------------------------

ota_alone at ss_cold in the slow range read the output common mode 29.0 mV below VCM at the end of its mid-scale hold, 4.06 us into the run (a CI run of the circuits of commit 46bb425 before this fix). At power-up the compensation capacitor of cmref's amplifier is empty, so MPX is fully on, VBREF is high and the outputs are pulled down by up to 172 mV; the amplifier then charges the capacitor with its tail current, which is a quarter in the slow range, and the common mode comes within 10 mV of VCM about 3 us after the 1 us ramp. The bench now ends that hold 8 slow cycles later (6.56 us), and reads -0.36 mV there (signoff sim ota_alone at ss_cold). The startup row, with its 5 us ramp, is met at 5.78 us in both ranges, and the loop benches release RST_N once the common mode has settled.

1.29 cmfb_step: integrator2 ran out of swing at ss, 1.08 V, -40 C
-----------------------------------------------------------------

At the crossing corner ss_typ_cold (typical passives) cmfb_step gave 38 cycles for integrator2 in the fast range, with its common mode 46 mV below VCM at the end, against 4 cycles in the crossing run of commit 5928e68 (``signoff sim crossings/crossings.toml cmfb_step --corner ss_typ_cold`` on commit bb95af0). The common-mode loop was not at fault. The bench runs both integrators open, with the DACs alternating each cycle, and its resets opened on a decision edge, so integrator1's output swung between zero and one DAC step and its mean sat about half a step (46 mV differential) off zero. Integrator2 integrated that mean through R12, its differential output reached -0.85 V, and the low output pulled the common mode down. At the CI corners the same drift was slower and stayed inside the swing for the 40 cycles read. The resets now open in the middle of a decision, which leaves integrator1's mean at 0.6 mV at tt and 10.7 mV at ss_typ_cold, and cmfb_step gives 2 cycles at tt and 4 cycles at ss_typ_cold (signoff sim of each on commit 554b1cb).

1.30 ota_loop averaged its holds over three cycles
--------------------------------------------------

The CMFB swaps its sampling capacitors every cycle, and at a held output level its charge sharing pulls the outputs together once a cycle, so the held outputs ripple by 20 to 170 mV peak to peak and the ripple repeats every two cycles. ota_loop averaged each hold over its last three cycles, which takes one phase of the CMFB twice; in the staircase of the ota_loop run at tt (schematic OTA, commit bb95af0) the input error of integrator1 read 143.6, 127.4 and 143.4 uV over the three cycles of one hold. Read again from the waveforms of the crossing runs, the swing figures move by up to 0.9 dB between a three-cycle and a two-cycle average (66.00 and 65.11 dB at ss_typ_cold in the fast range). ota_alone already averaged an even number of cycles. ota_loop now averages the last two cycles of every hold, and its test staircase carries a ripple at half the clock rate, which a three-cycle average misreads.

1.31 Behavioural loop timed by the logic edge
---------------------------------------------

The behavioural loop took the DAC edge from the retimed bit crossing mid-supply, 0.509 periods after the sampling edge, while the DAC current that integrator1 integrates changes 4.1 to 4.3 ns later (0.561 to 0.564 periods), after the DAC driver, the switch and OTA1's settling (loop_fast at tt, CI run of commit 8568a38). With the logic timing the model's integrator2 ran 10 to 20 mV away from the transistor run within the first ten cycles. The script now fits the edge from integrator1's steps over the compared cycles and prints both delays (Design review findings and their coverage, section 6).

1.32 Model timed by the DAC leg
-------------------------------

The first model bench took the DAC edge from the DAC leg voltages crossing each other, 0.513 periods after the sampling edge at tt, and lagged each integrator by its loop bandwidth from ota_loop. Started from the measured state of the loop_fast run at tt (CI run of commit 10c1c58), it followed the transistor bits for all 32 cycles from only 2 of 13 start edges. The integrators act on the DAC current later than the leg moves: with the edge at 0.56 periods and the same lags the model follows 32 bits from 10 of 13 start edges. The model bench now fits the edge from integrator1's output (benches/model/dac_edge.sp, 0.5615 periods at tt), as the behavioural loop does.

1.33 ota_alone's settling check in the model bench
--------------------------------------------------

Run inside the model bench at ss_cold, the fast-range run of the ota_alone deck failed its check that each hold has settled (9.4 uV of drift over the averaged cycles). That deck is judged in the OTA's own configuration with the CMFB from its schematic; the model bench takes every leaf from the modulator's netlist, where the CMFB is extracted. The model needs the gain to a few per cent, so the bench reads the lowest secant without that check and prints the drift.

1.34 Nested includes in the model's decks
-----------------------------------------

The agreement bench first handed the loop_fast deck to ngspice with its own includes, and ngspice stopped with "Cannot read environmental variable ROOT" at the includes inside benches/loop_core.inc. The model's deck writer now puts every included project file in place and spells out $ROOT, as the sign-off run does for a deck.

1.35 Flicker noise counted as white
-----------------------------------

The first model bench entered the .noise estimate as white noise of the same power from 100 Hz to 50 kHz. OTA1's flicker noise dominates (21.1 uV at tt and 25.7 uV at ff_hot against 11.5 and 14.1 uV of Rin and Rd1), and spreading it over the band put in-band power where the spectrum has none, while the SNDR measurement does not count the bins below 781 Hz at all. ff_hot read 75.93 dB. The model now shapes its seeded noise to the .noise spectrum.

1.36 Comparator bench cost
--------------------------

The first comparator deck forced time points after both clock edges with a largest step of 0.5 ns, and its ramp of 128 cycles took 230 s of CPU at tt. It now forces points after the rising edge alone with a largest step of 2 ns. Its ramp of +-24 mV takes 48 cycles and about 100 s in the mismatch runs of the datasheet, and 16 cycles and 30 s in the model bench (section 1.38).

1.37 Co-simulation file lost to lower case
------------------------------------------

In the CI run of commit f0be7ac, in a clone whose path holds capitals, the agreement bench stopped at every corner with "integrator reset changes 0 times after the ramp". ngspice lowers the case of a .model line, so the path of the Icarus file in the d_cosim model no longer named it, Icarus ran nothing and dsm_ctrl never left reset. The runs in scratch copies had lower-case paths and passed. The model's deck writer now links each co-simulation file into the run folder under a lower-case name, as the sign-off run does for a deck.

1.38 CI past its hour
---------------------

The CI run of commit f0be7ac took 4108 s against the bar of 60 minutes. Sign-off runs the benches in the order of the rows of the locked limits, which puts the model and agreement benches first and the loop benches last, so the tail of the run is the three loop_slow runs. It runs the planted faults one after another, and the C0 fault added the model bench at three corners (721 s for the three faults, against 322 s before). The hung co-simulation of section 1.37 also held one core for 33 minutes. The model command now runs its block benches three at a time, each ngspice on one thread in its own folder, with a comparator ramp of 8 cycles a side (the model reads the threshold to 3 mV, and 40 mV moves neither its SNDR nor its average); the agreement bench runs its transistor loop beside its block benches.

1.39 OTA gain at 1.08 V and 125 C at every process
---------------------------------------------------

The crossing runs took ff alone at 1.08 V and 125 C, where ota_loop gave 50.17 dB. Run at tt and ss there (commit 189fda5, typical passives), it gave 49.35 and 48.49 dB in the fast range against 60. The stage-one outputs sit one M5 source-gate voltage below VDDA, and the tail sits one input-pair gate voltage below VCM. Both voltages move together with process, so the room left for M1 and M1C, 0.27 to 0.29 V, is set by supply and temperature, and M1C had 30 to 37 mV of drain voltage at every process. M5 and M6 now run at half their former density (180/0.75 um against 120/1 um), which lifts the stage-one outputs by 0.07 V, and the cascode-gate diode MD is 1/1.5 um in place of 1/4 um, which moves the cascode gate 0.14 V closer to the tail. The shorter M5 keeps the gate capacitance of the stage-one outputs, and the Miller zero resistors fall to about 1.8 kOhm. ota_loop gives 63.05 to 63.72 dB at the three corners with the OTA extracted (Attempts on the OTA gain at 1.08 V, 125 C, section 5).

1.40 Noise bench operating point at ss_cold
-------------------------------------------

In the CI run of commit 63e1379 the model and agreement benches stopped at ss_cold with "noise bench output common mode -9.7 mV from VCM", and an earlier run of the same tree read 2.7 mV there. In the fast range the slow-range Miller nodes of the OTA are reached only by switches that are off, so they have no DC path. At ss_cold with the OTA of commit e68ba1d, gmin stepping then failed, ngspice fell back to a transient start, and the outputs were left 10 to 130 mV off VCM, by a different amount from run to run. The noise deck now sets rshunt to 100 GOhm, which gives every node a DC path. The operating point then converges by gmin stepping at every corner. The cells of that CI run give -0.04, -0.49 and -1.20 mV of common-mode error at tt, ss_cold and ff_hot, and input noise of 21.27, 18.38 and 25.91 uV. tt and ff_hot read the same input noise as before, to the printed digits.

1.41 Loop run stopped in the supply ramp
----------------------------------------

In the CI run of commit 1d07837, loop_fast at ss_cold, mismatch sample 8, stopped at 0.675 us, during the supply ramp, with "timestep too small". The same sample had run in the CI run of commit 63e1379, where the extracted OTA netlist was the same but for the order of its capacitors, which Magic does not hold from run to run. A rerun of the failed deck stopped at the same time point. The slow-range Miller nodes of both OTAs, which in the fast range are reached only by switches that are off, are the cause: 100 GOhm from those two nodes of each OTA to VSSA, and nothing else, let the failed deck run past that point to 0.9 us, where that trial stopped; a gmin of 1e-11 or rshunt did the same, and more Newton iterations (itl4 100) or a second-order limit on Gear (maxord 2) did not. The loop decks now set rshunt to 100 GOhm, as the noise deck does (section 1.40). With it, the failed sample ran to its end in 624 s of CPU and 102410 time points. It gave a bitstream error of 0, 1.4255 mW and a reset residue of 14.455 mV, against 0, 1.4255 mW and 14.459 mV for the same sample without it in the run of commit 63e1379.

1.42 Start-up run stopped in the supply ramp
--------------------------------------------

In the CI run of commit 996d32a, the fast-range start-up run at tt stopped at 2.856 us, during the supply ramp, with "timestep too small"; the same run had gone through in earlier CI runs of the same circuit, whose extractions differed in the order of their capacitors. A rerun of the failed deck stopped at the same time point after 86.8 s of CPU. It is the fault of section 1.41: the start-up deck, like every deck that holds the OTA but the noise and loop decks, gave the slow-range Miller nodes no DC path. With rshunt at 100 GOhm the failed deck ran to its end (690.7 s of CPU, 53604 accepted time points in the fast range) and gave 5.040 us ready in the fast range, 5.782 us in the slow range and 0.3526 V on the IBIAS pin, as in earlier runs. Every deck that holds the OTA now sets rshunt to 100 GOhm: the start-up, ota_loop, cmfb_step, ota_alone, comparator and DAC edge decks. ota_loop at tt with it (signoff sim on the extraction of that CI run) gave the same gains and margins to within 0.06 dB and 0.04 deg. In the CI run of commit 327f1bd, with rshunt in every deck, the start-up bench at ss_cold read the slow range ready one slow clock period later than before, at 6.094 us against 5.782 us: integrator1's negative output came within 10 mV of VCM just after the earlier sample (waveform read).

1.43 Loop gain read from a voltage injection alone
--------------------------------------------------

ota_loop opened each integrator between its summing node and its OTA gate and read T = -V(s)/V(g) from voltage pulses in series there, on the grounds that the gate is the high-impedance side. At the crossings, 32 to 66 MHz, the impedance looking back into the summing node is 0.08 to 0.13 of the gate's, at 44 to 53 degrees (both integrators at tt, ff_hot and ff at 1.32 V, -40 C, from the ratio (Tv + 1)/(Ti + 1) of the new runs). The voltage alone therefore left out the gate's load on the summing node, a divider and a pole in the real loop, and overstated every margin. ota_loop now also injects current pulses into each gate, reads the current that flows on into the summing node, and combines the two readings (Middlebrook's double injection), which the tests check on a synthetic loop with a known answer. ff at 1.32 V and -40 C had run retime_hold alone; it is now a corner of ota_loop in the crossing runs. In the fast range integrator1, the lower of the two, gives 71.44 deg against 78.49 deg from the voltage alone at tt, 74.62 against 86.01 at ss_cold, 64.54 against 70.81 at ff_hot and 64.52 against 73.97 at ff, 1.32 V, -40 C; the slow range loses 0.8 to 2.1 deg (``signoff sim`` of ota_loop at each corner on the sources of commit 327f1bd, OTA, CMFB and DAC switch extracted). The compensation of commit e68ba1d, with its 1.8 kOhm Miller zero resistors, holds 60 deg at every corner run (Crossing corners, section 6), so it was not changed.

1.44 Stage-one common-mode amplifier beyond reach of a substrate tie
--------------------------------------------------------------------

In the OTA layout of commit 58c943d, which passes the kit's DRC, the middle of the top edge of row E (MS1, MR and MS2, N+Activ from y = 25 to 33 um) lay 20.97 um from the nearest substrate tie (``make latchup``), beyond the 20 um of LU.b. The kit's deck checks only that some part of each diffusion is within reach, and row E's bottom corners are. The substrate straps beside rows B to D now climb to y = 32 um, which puts every part of row E within 18.35 um of a tie, and ``make latchup`` measures every part of every drawn leaf in CI. ``signoff run signoff/ota.toml`` on the new layout gave 66.90, 69.02 and 62.49 dB of gain, as before.

1.45 CMFB step run stopped at a falling clock edge
--------------------------------------------------

On another machine, the CI run of the sources of commit 60c8fd5 stopped cmfb_step at ss_cold, under the planted fault cmfb_replica_width, with a timestep too small on vrefp at 5.31298 us. That is 0.48 ns after a falling clock edge in either range, while the clock input is halfway down. cmfb_step forced time points only after each rising edge, for the StrongARM and SR latch decisions. The divider slave of the clock phases toggles on each falling edge, and PSP103 has no voltage limiting, so a wide step there can leave Newton on a NaN (Design review of the modulator plan, finding 16). The loop benches and cmfb_alone already force points after both edges. On this machine the same deck ran to the end, as did eleven copies with the relative or absolute tolerance, the largest step, the forced points or the clock edges moved slightly, or with one extra breakpoint near 5.313 us, so the stop was not reproduced here. cmfb_step then forced a time point every 100 ps for 3.1 ns after every clock edge, rising and falling, and now takes the shared forced points of section 1.46. With the fault at ss_cold it gave 38 cycles, as before. Without it at tt it gave 2 cycles, as before, for 20% more time points (35503 and 28757 in the fast and slow runs, ``signoff sim`` on the sources of commit 1631ec3, against 29640 and 24027 in this machine's CI run of commit 60c8fd5) and 15% more iterations (200076 against 173737).

1.46 Amplifier-gain run of the model failed at ss_cold
------------------------------------------------------

On another machine, in the CI run of the sources of commit 1631ec3, the model's amplifier-gain run (the ota_alone deck with integrator1's load, fast range) failed at ss_cold, so sndr_model had no value there and the planted fault c0_three_units could not be judged. The report gave only that the run had failed; its log was not seen here. On this machine the same deck, taken from this machine's CI run of that commit, ran to the end twice with the same output, bit for bit, and twice more with glibc's FMA and AVX2 code paths turned off (``GLIBC_TUNABLES``), which changed the output from its twelfth line on but not the outcome; so the stop was not reproduced here. It rejected 3332 of its 13499 time points. The ota_alone deck forced no time points at all, and its largest step, Ts/50 or 1.56 ns, spans the divider latches of the clock phases and the CMFB switches at every edge: the mechanism of section 1.45 (Design review of the modulator plan, finding 16), in a deck with no forced points. The start-up, ota_loop, comparator and DAC-edge decks forced points after rising edges only.

Every clocked bench now takes the same forced points from one include, ``benches/forced_points.inc``: a time point every 100 ps for 3 ns after each clock edge, rising and falling. These are the points that the loop runs and retime_hold already had, so they force the same points as before. ``signoff sim signoff/modulator.toml model --corner ss_cold --samples 0`` on the sources of commit 9d3cc0b, against this machine's CI run of commit 1631ec3: ota_alone rejected 1809 of 23016 time points, for 69638 iterations against 48137; ota_loop 2298 of 33937 (3241 of 29657 before); the comparator deck 1373 of 12472 (1766 of 10321); the DAC-edge deck 2024 of 19536 (2679 of 16298). The amplifier gain read 3197 V/V against 3198, the DAC edge 0.5662 Ts as before, and sndr_model 79.27 dB against 79.44 dB. The waveforms of the four decks, new over old, overlie.

1.47 Runs stopped during the supply ramp, by the order of extracted capacitors
-------------------------------------------------------------------------------

In the CI run of commit 309fc30 on this machine, two runs stopped with "timestep too small", both during the supply ramp at ss_cold: the start-up run in the fast range at 3.358 us of its 5 us ramp, with the supply near 0.73 V (on node vrefp), and loop_fast, mismatch sample 7, at 0.719 us of its 1 us ramp, near 0.78 V. Neither stop is within 3 ns of a clock edge. The same benches, with the same mismatch seeds, ran to the end in the CI runs of commits 9d3cc0b and 0e48177. Their decks and the non-capacitor lines of their cell netlists are the same as in the failed run. Only the order of the capacitors that Magic extracts differs from run to run (section 1.41). Three copies of the failed loop deck, rerun by hand, stopped at the same time point, so the stop follows the netlist and not chance. The extraction order sets the element order and so the rounding of every solution, and the supply ramp near 0.7 V is the same weak point as in sections 1.41 and 1.42. No fix is made yet. This failure is open: until it is fixed, a CI run can stop on one of these runs, depending on the extraction it draws.
