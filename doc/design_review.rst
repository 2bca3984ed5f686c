.. ==============================================================================
.. design_review.rst             Design review findings and their coverage
.. ==============================================================================

1 Findings
==========

The table lists each finding of the design review of the modulator plan (numbered as there, findings 1 to 8 from the review of the plan, 9 to 16 from the review of the first cut and 20 from the third review), each case of the second review that the project had already answered (R2), and the lesser remarks, with the run or test that covers it. "CI run" means the CI run of commit 327f1bd, in which the OTA, the CMFB and the DAC switch are simulated from their extracted layouts and every other block from its schematic. A finding is marked done only where its run has been made in full.

=====  =============================================  ========  ====================================================  ======
No.    Failing case                                   Severity  Fix, and the test or run that covers it               Status
=====  =============================================  ========  ====================================================  ======
1      SNDR falls with the RC spread                  high      no fix inside the specification; make model-sweep     done
                                                                runs the model over rho 0.61 to 1.63 and over
                                                                temperature with bcs, typical and wcs passives at
                                                                fB/5, fB/3 and fB/2 (Model sweeps); the rows at
                                                                typical passives and 125 C (73.2 dB), bcs at -40 C
                                                                (68.8 dB) and wcs at 125 C (64.7 dB) stand unmet
                                                                in the pending list with those figures
2      integrators overload at rho 0.61               high      a1 0.2 and stage 2 scaled by 6 in the banks; the      done
                                                                OTA gain row reads held outputs out to +-0.36 V a
                                                                side (61.91 dB lowest, CI run); loop_fast at ss,
                                                                1.08 V, -40 C with bcs passives prints both
                                                                swings (Crossing corners), 0.347 V on integrator2;
                                                                the model clips every state at 0.31 V a side, and
                                                                at rho 0.61 integrator2 would reach 0.54 V a side
                                                                unclipped (Model sweeps); the swing row at that
                                                                crossing stands unmet in the pending list
3      excess delay leaves out OTA and rsil           high      ota_loop prints the unity-gain bandwidth (31.8 to     done
                                                                52.7 MHz, CI run); the model bench measures each
                                                                integrator's bandwidth and the DAC edge that
                                                                integrator1's output shows, and prints the alpha
                                                                it used (0.5615, 0.5662 and 0.5638 at tt, ss_cold
                                                                and ff_hot); the model at rho 0.61 with the
                                                                ss_cold figures gives 69.3 dB (section 7)
4      SC CMFB has no DC operating point              high      ota_loop injects in transient after the common        done
                                                                mode settles and prints the CMFB node; the loop
                                                                benches start at bs_valid and fail beyond 10 mV;
                                                                pre-roll of 4 and 40 cycles (section 2)
5      switch resistance breaks accuracy              medium    dac_switch row of at most 100 ohm: 41.5, 53.4 and     done
                                                                32.2 ohm at tt, ss_cold and ff_hot, extracted (CI
                                                                run); the input switch is removed (R2.1); the
                                                                agreement bench takes Ron, the OTA offset, the
                                                                DAC edge and the passives at each corner and
                                                                gives avg_gap 0.000, 0.000 and 0.000
                                                                at tt, ss_cold and ff_hot (section 7); a model
                                                                test moves the average by 0.005 for 400 ohm,
                                                                within 4/65536
6      range output unknown during reset              medium    range_slow is a buffer of RANGE in dsm_ctrl; the      done
                                                                reset test reads every output 1 ns after RST_N
                                                                falls with CLK stopped and after RANGE changes
                                                                both ways in reset, from a high RST_N and from
                                                                power-up (24 reads, 0 unknown, logic bench); a
                                                                RANGE register in asynchronous reset gives 6
7      CI time does not close                         high      superseded by finding 15                              done
8      smaller corrections                            low       the model bench puts its tone at 10 kHz, near fB/5;   done
                                                                rsil is one instance a side; switch leakage: see
                                                                finding 11
9      range switches load the summing nodes          high      switches 24/0.35 um; ota_loop before and after at     done
                                                                tt (Design failures, section 1.10); range net
                                                                6.8 pF, 43 ns rise
10     IBIAS input loop and pin compliance            med-high  MB0 a plain diode on the pin, RC filter on the        done
                                                                mirrored gates only; the startup bench feeds IBIAS
                                                                from a PMOS mirror with 0.1 pF on the pin at every
                                                                corner (section 5)
11     idle /4 bias copies leak at ff_hot             medium    idle copies off at their gates; MB0 carries 0.99969   done
                                                                of IBIAS at ff_hot in the fast range against 0.99998
                                                                at tt (startup bench, CI run)
12     integrator2 not cleared during reset           low       retiming latch holds bit low during reset, 80 um      done
                                                                reset switch pairs; largest differential output in
                                                                the last reset cycle at most 14.6 mV fast and 13.3
                                                                mV slow (rows reset_residue_fast and _slow, CI run)
13     cmfb_step does not exercise the CMFB loop      medium    cmfb_step steps VCM by 100 mV and judges each         done
                                                                output common mode against VCM: 2, 4 and 2 cycles
                                                                at tt, ss_cold and ff_hot (CI run), with VBREF from
                                                                a replica of stage two held at VCM (Attempts on
                                                                the CMFB settling row, section 4); the planted
                                                                fault cmfb_replica_width fails it with 38 cycles
                                                                at every corner (CI run)
14     function rows cannot see the loop filter       medium    rows swing_fast and swing_slow hold each              done
                                                                integrator's peak under 0.31 V (0.180 V at most, CI
                                                                run); the model with the tt block figures follows
                                                                the transistor bits for 32 cycles from 10 of 13
                                                                start edges, and from the end of reset to bit 8
                                                                (section 6); the model carries the filter into
                                                                sndr_model, which the planted C0 fault fails
15     a loop run costs 2.4 times its budget          high      short start, dsm_ctrl through d_cosim and Icarus,     open
                                                                merged extraction; statistics of every loop run
                                                                (section 3); the 6-minute target is missed, with
                                                                three attempts recorded (Attempts on the CPU time
                                                                of a loop run)
16     Newton runs away inside a latch decision       high      time points every 100 ps for 3 ns after each clock    done
                                                                edge; every loop run of the CI run completes to
                                                                its window check, and every run that passes it
                                                                counts 0 DAC edges outside the window
20     start-up row runs a sequence that the          med-low   the datasheet (section 9.2) says in which order       open
       datasheet forbids                                        the start-up figures were measured and holds
                                                                RST_N until the outputs reach VCM; no startup run
                                                                in the required order
R2.1   series input switch distorts the input         high      the always-on input switch is removed, so Rin         done
                                                                meets the summing node directly; the 0.5 Ron/Rin
                                                                shift it would have matched is under 0.00125
R2.2   phase margin shown on one integrator only      high      ota_loop opens both integrators, integrator2 with     done
                                                                DAC2 and C0, in both ranges, and the rows take the
                                                                lowest figure: 64.5 deg fast and 77.0 deg slow at
                                                                worst, at ff_hot (CI run)
L1     vrefp dips 31 mV on each DAC edge              low       not changed on chip; the datasheet (section 9.2)      open
                                                                asks for decoupling of VREFP and VREFN close to
                                                                the block; on-chip decoupling waits for the top
                                                                layout
L2     retiming latch hold margin not run             low       retime_hold at ff, 1.32 V, -40 C with a large         done
                                                                comparator input (Crossing corners)
L3     CK and CKB from paths of different depth       low       not changed yet                                       open
L4     supply sequencing and tie                      low       the datasheet, section 9.2, ties VDDA and VDDD and    done
                                                                holds the references off until VDDA is up
L5     OTA gain 49 to 51 dB at 1.08 V, 125 C          medium    stage two at half its density, shorter cascode-gate   done
                                                                diode; crossing row ota_gain_fast at tt, ss and ff
                                                                there (Crossing corners, section 5)
L6     margin read from a voltage injection alone     medium    ota_loop injects a voltage and a current at each      done
                                                                gate and combines them (double injection), and
                                                                runs at ff, 1.32 V, -40 C too (Crossing corners,
                                                                section 6)
=====  =============================================  ========  ====================================================  ======

2 Pre-roll of the loop window
=============================

The loop window starts at bs_valid plus a pre-roll. One loop_fast run at tt (schematic, first cut) was made with 40 cycles of pre-roll and 296 cycles after bs_valid, and its bitstream was read with a pre-roll of 4 and of 40 cycles from the same waveform. A run with a pre-roll of 4 is the same simulation cut shorter, so no second run was made.

========  =========  =========
Pre-roll  Bit mean   avg_error
========  =========  =========
4         0.500000   0.000000
40        0.492188   0.007812
========  =========  =========

The two differ by one step of the 256-cycle window (2/256), a shift of the window across the loop's limit cycle, and both lie well inside the 0.02 row.

3 Simulation time of the loop runs
==================================

3.1 Every loop run of the CI run
--------------------------------

The table gives ngspice's statistics of every loop run of the CI run of commit 8568a38 (Gear integration, KLU, relative tolerance 1e-3, time points forced through each decision, dsm_ctrl through d_cosim and Icarus, OTA, CMFB and DAC switch extracted, cmref and the other blocks from their schematics). Up to fourteen loop runs and the other benches ran side by side on eight cores, so the CPU times (total analysis time) are stretched by the load; the iteration counts are within 0.1% of those of the CI run of commit 5928e68, before cmref was added.

=================  =======  ========  ========  ==========  =========  =======  ==========  ========  =======
Run                CPU (s)  Accepted  Rejected  Iterations  avg_error  CM (mV)  Reset (mV)  Peak (V)  Edges
=================  =======  ========  ========  ==========  =========  =======  ==========  ========  =======
loop_fast tt       775.5    99708     4765      313346      0.000000   2.898    0.815       0.1482    0
loop_fast ss_cold  771.5    98102     3466      320128      0.000000   2.190    14.624      0.1758    0
loop_fast ff_hot   659.9    100075    4669      300565      0.000000   4.243    0.371       0.1547    0
ss_cold sample 1   679.9    98538     3291      319289      0.000000   2.599    15.003      0.1726    0
ss_cold sample 2   666.6    98059     3550      320414      0.007812   3.008    13.835      0.1734    0
ss_cold sample 3   629.4    97998     3561      318745      0.000000   3.364    13.956      0.1781    0
ss_cold sample 4   606.3    98104     3227      319494      0.000000   4.833    13.863      0.1554    0
ss_cold sample 5   676.1    98865     3825      322524      0.000000   5.526    13.113      0.1742    0
ss_cold sample 6   685.4    98287     3710      322251      0.000000   0.824    15.406      0.1719    0
ss_cold sample 7   635.0    97617     3426      316856      0.007812   1.801    15.641      0.1703    0
ss_cold sample 8   677.4    98189     3753      321879      0.000000   1.189    14.466      0.1608    0
loop_slow tt       616.6    93467     4337      292092      0.000000   6.103    0.734       0.1891    0
loop_slow ss_cold  656.8    92477     3842      303544      0.000000   3.961    12.788      0.1866    0
loop_slow ff_hot   605.2    93743     4310      281314      0.000000   8.258    0.205       0.1855    0
=================  =======  ========  ========  ==========  =========  =======  ==========  ========  =======

CM is the output common mode against VCM at the window start; Reset the largest differential integrator output in the last reset cycle; Peak the largest integrator output per side about VCM over the window; Edges the DAC edges more than 3 ns after a falling clock edge.

3.2 A loop run alone
--------------------

loop_fast at tt was run alone on the machine, one ngspice and nothing beside it, with ``signoff sim`` in a clean clone of commit 5928e68 after its CI run. It took 484.0 s of CPU (total analysis time), of which 429.5 s went to loading the matrix (device evaluation), 21.3 s to factoring and 6.1 s to solving, for 99631 accepted and 4713 rejected time points and 313689 iterations, the same counts as in the CI run. The target of 6 minutes (360 s) is missed by 34%. Nine tenths of the time is the evaluation of the PSP devices, about 150 time points a clock period, most of them forced through the decisions (finding 16) and on the DAC edges. The same run of commit 8568a38, which adds the two cmref blocks and the OTA's replica, took 572.5 s (508.9 s of matrix load, 24.0 s of factoring, 7.1 s of solving) for 99708 accepted and 4765 rejected time points and 313346 iterations, alone on the machine in a clean clone after its CI run; it was made in a later session, so the two CPU times are not compared (Attempts on the CPU time of a loop run). The row stands in the pending list as loop_run_cpu.

3.3 Levers
----------

These were measured on 40-cycle loop_fast windows at tt, each pair under the same load.

=========================================================  ===================================================
Lever                                                      Effect
=========================================================  ===================================================
short start and dsm_ctrl through d_cosim and Icarus        taken (finding 15); the startup bench keeps the
                                                           5 us ramp and the cells as transistors
extraction with parallel fingers merged                    191.6 s against 135.9 s of CPU, same iterations
                                                           (81356 and 81402); taken (Design failures, 1.16)
forced points in a 0.9 ns window after each falling edge   13% fewer iterations; not taken, as finding 16
only                                                       asks for the decision points as described
forced points from a sine source, step set by the          4% less CPU at the same load; not taken
truncation error
=========================================================  ===================================================

CI took 2879 s of wall time in the run of commit 8568a38, inside the 60 minutes and above the 30 aimed at; it was 2065 s in the run of commit 5928e68, and the startup bench, now at a relative tolerance of 1e-4 (Design failures, 1.26), spends 790 to 888 s of CPU on its fast-range run at each corner of the later run.

4 Amplifier gain across the swing
=================================

The gain rows read held output levels of each integrator in both ranges, out to +-0.36 V a side, past the +-0.31 V of architecture section 7. The CI run of commit 327f1bd gives these lowest figures (OTA and CMFB extracted):

=======  ================  ===================  ==================
Corner   ota_gain (dB)     ota_gain_swing (dB)  ugbw (MHz)
=======  ================  ===================  ==================
tt       68.02             63.12                39.40
ss_cold  68.75             67.23                52.68
ff_hot   64.44             61.91                31.82
=======  ================  ===================  ==================

The OTA alone, with integrator1's 20 kOhm load, gives at least 62.49 dB at ff_hot across the same held levels (row ota_alone_gain of the OTA's own sign-off, extracted layout, CI run of commit 327f1bd). At 1.08 V and 125 C the amplifier keeps 63.05 dB at mid-scale at tt, ss and ff, and 58.35 to 58.81 dB across the held levels of integrator1 in the fast range (Crossing corners, section 5).

5 IBIAS pin compliance
======================

The startup bench feeds IBIAS from a PMOS mirror on VDDA with 0.1 pF on the pin. The CI run of commit 327f1bd gives:

=======  ===========  ==============  ============  =====================
Corner   Pin, fast    Headroom, fast  Pin, slow     MB0 share, fast
=======  ===========  ==============  ============  =====================
tt       0.3526 V     0.8474 V        0.2720 V      0.99998
ss_cold  0.4213 V     0.6587 V        0.3551 V      0.99999
ff_hot   0.2699 V     1.0501 V        0.1655 V      0.99969
=======  ===========  ==============  ============  =====================

Headroom is VDDA less the pin voltage, what the current source feeding the pin has to work with. The MB0 share is MB0's current over IBIAS in the fast range, where the idle slow-range copies must take nothing (finding 11).

6 Loop filter against a behavioural loop
========================================

benches/behavioural_loop.py takes the coefficients from the netlist values (r1 0.998, r2 0.398, k0 0.667, a1 0.1996) and runs the continuous-time loop exactly between DAC edges from the integrator state measured at a sampling edge of the transistor run, and compares the decisions with the bits of that run. It was run on the loop_fast run at tt of the CI run of commit 8568a38.

The DAC edge that the integrators see comes later than the retimed bit. The bit crosses mid-supply 0.509 periods after the sampling edge, but integrator1's steps over the compared cycles, fitted for the DAC level before and after the edge, put the edge of its current at 0.561 to 0.564 periods, 4.1 to 4.3 ns later: the DAC driver, the switch and the settling of OTA1. The script now times the DAC by that fit (alpha_dac), and keeps the timing by the bit as an option. With the bit's timing and the state at the end of reset, bits 0 to 11 agree and bit 12 differs, as in the first comparison (run of commit 5928e68). Bits are numbered from 0 at the start edge.

The table gives the first difference within 32 bits, with the netlist coefficients and alpha_dac, for each sampling edge after the reset ends whose state starts the model.

=================  ================  ===================================
Start edge         First difference  Model x2 there
=================  ================  ===================================
0 (reset ends)     bit 9             +10.3 mV
1                  bit 11            +4.1 mV
2, 3, 4            none              
5                  bit 27            -7.7 mV
6 to 12            none              
=================  ================  ===================================

From 10 of the 11 edges from the second on, all 32 bits agree. The differences fall on decisions near zero (integrator2 at -4.5 mV in the transistor run at cycle 12 after the reset, where the runs from edges 0 and 1 part), so the model must hold integrator2 within a few millivolts over ten cycles to follow the run. The comparison sees the filter: from edge 2, with C0 removed, halved or scaled by 1.5, the first difference moves to bit 1, 1 and 6; with R12, Rd2 or Rd1 20% high, to bit 6, 7 and 7.

A least-squares fit of the integrator steps over 250 cycles of the same run (run once, with the DAC level before and after each edge) gives integrator1's rates 2% and integrator2's 4% below the netlist values (a1 0.1951 against 0.1996, R12 and Rd2 rates 0.3187 and 0.1591 against 0.3326 and 0.1664) and C0/C2 at 0.107 against 0.111, with 0.56 and 0.43 mV rms of residual a cycle. Integrator2 has the lower feedback factor (C2 against C2, C0 and the summing-node parasitics) and so the slower closed loop, which delays the C0 kick and the resistor currents at the sampling edge.

The discrete-time model takes that closed loop as a lag of each integrator's output at its measured loop bandwidth, with the DAC edge that integrator1's output shows. With the block figures of the model bench at tt (``signoff sim`` on commit 88558bd: DAC edge 0.5615 of a period, bandwidths 45.19 and 37.91 MHz, gain 67.35 dB), started from the measured state of the loop_fast run at tt of the CI run of commit 10c1c58, the model follows the transistor bits:

=================  ================
Start edge         First difference
=================  ================
0 (reset ends)     bit 9
1                  bit 11
2 to 8             none
9                  bit 11
10, 11, 12         none
=================  ================

Over the 256 cycles from the end of reset 196 bits are equal and both averages are 0.5. Timed by the DAC legs instead (0.513 of a period), the model followed 32 bits from only 2 of the 13 edges (Design failures, 1.32). The bit-by-bit comparison from the end of reset still parts within ten cycles, where integrator2 sits within a few millivolts of zero, so it is kept as a record and not as a row. The filter is carried by sndr_model instead: three C0 units a side in place of two (the planted fault c0_three_units) leave the DC average to the charge balance at integrator1, and take the model's SNDR below 76 dB.

7 Model and agreement runs
==========================

The model bench simulates, at each corner, integrator1's noise and the passives (benches/model/noise.sp), the comparator's threshold to 3 mV (benches/model/comparator.sp with a ramp of 8 cycles a side), the DAC edge through integrator1 (benches/model/dac_edge.sp), the DAC switch (benches/dac_switch.sp), the OTA with integrator1's load (the fast-range run of benches/ota_alone.sp) and both integrators' loop bandwidths (the fast-range pulse run of benches/ota_loop.sp), three at a time, then runs the model. The agreement bench runs the noise and passives, DAC switch, DAC edge and OTA benches beside the whole loop_fast deck, and runs the model from the state and DAC level that the transistor run has when the reset ends, for the same 256 cycles. The table gives the figures of the CI run of commit 327f1bd.

=========  =======  ===========  ===========  =============  ========  ==========  ===========
Corner     alpha    UGBW (MHz)   Noise (uV)   sndr_db        jitter    avg_gap     Loop CPU (s)
=========  =======  ===========  ===========  =============  ========  ==========  ===========
tt         0.5615   45.9, 39.4   21.27        78.67          67.76     0.000       880.7
ss_cold    0.5662   68.9, 52.7   18.38        79.41          67.76     0.000       902.9
ff_hot     0.5638   36.6, 31.8   25.91        77.26          67.49     0.000       874.8
=========  =======  ===========  ===========  =============  ========  ==========  ===========

The transistor and model averages are 0.5000 and 0.5000, 0.5000 and 0.5000, 0.5000 and 0.5000 at tt, ss_cold and ff_hot, and 182, 192, 198 of the 256 bits are equal. Loop CPU is the total analysis time of the transistor loop inside the agreement bench, beside the other runs of the CI. Noise is the input-referred noise of Rin, Rd1 and OTA1 from 100 Hz to 50 kHz (.noise, an estimate); OTA1's flicker noise is most of it, and the model shapes its seeded noise to the whole spectrum. With the block figures of the model run at ss_cold of commit 88558bd and the RC products scaled to rho 0.61, the model gives 69.3 dB at fB/5 (two records).
