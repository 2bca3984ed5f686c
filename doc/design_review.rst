.. ==============================================================================
.. design_review.rst             Design review findings and their coverage
.. ==============================================================================

1 Findings
==========

The table lists each finding of the plan's design review (numbered as there) and each case of the second review (R2), with the run or test that covers it. Runs named here are schematic runs at tt through ``signoff sim``, unless a corner is given. A finding is marked done only where its run has been made in full.

=====  =============================================  ========  ====================================================  ======
No.    Failing case                                   Severity  Fix, and the test or run that covers it               Status
=====  =============================================  ========  ====================================================  ======
1      SNDR falls with the RC spread                  high      no fix inside the specification; model sweep over     open
                                                                rho and the rows at typical passives, 125 C and
                                                                both passive crossings are listed in pending
2      integrators overload at rho 0.61               high      a1 0.2 and stage 2 scaled by 6 in the banks;          open
                                                                ota_loop reads the gain across +-0.31 V per side
                                                                (section 4); the crossing run is not made yet
3      excess delay leaves out OTA and rsil           high      ota_loop prints the unity-gain bandwidth; the         open
                                                                model that takes it is not built yet
4      SC CMFB has no DC operating point              high      ota_loop injects in transient after the common        done
                                                                mode settles and prints the CMFB node; the loop
                                                                benches hold RST_N past 10 us, start at bs_valid
                                                                and fail beyond 10 mV; loop_fast pre-roll of 4
                                                                and 40 cycles (section 2)
5      switch resistance breaks accuracy              medium    dac_switch row of at most 100 ohm; the input          open
                                                                switch is removed (R2.1); the agreement bench
                                                                and model test are not built yet
6      range output unknown during reset              medium    range_slow is a buffer of RANGE in dsm_ctrl; the      open
                                                                Icarus reset test is not built yet
7      CI time does not close                         high      loop runs timed with ngspice statistics (section 3);  open
                                                                the 6-minute target is missed
R2.1   series input switch distorts the input         high      the always-on input switch is removed, so Rin         done
                                                                meets the summing node directly; the 0.5 Ron/Rin
                                                                shift it would have matched is under 0.00125
R2.2   phase margin shown on one integrator only      high      ota_loop opens both integrators, integrator2 with     open
                                                                DAC2 and C0, in both ranges, and the rows take the
                                                                lowest figure; integrator2 misses 60 deg in both
                                                                ranges, so both rows are pending
=====  =============================================  ========  ====================================================  ======

2 Pre-roll of the loop window
=============================

The loop window starts at bs_valid plus a pre-roll. One loop_fast run at tt (schematic, before the pad capacitance and held references of the present decks) was made with 40 cycles of pre-roll and 296 cycles after bs_valid, and its bitstream was read with a pre-roll of 4 and of 40 cycles from the same waveform. A run with a pre-roll of 4 is the same simulation cut shorter, so no second run was made.

The table gives the two readings.

========  =========  =========
Pre-roll  Bit mean   avg_error
========  =========  =========
4         0.500000   0.000000
40        0.492188   0.007812
========  =========  =========

The two differ by one step of the 256-cycle window (2/256), which is a shift of the window across the loop's limit cycle, and both lie well inside the 0.02 row.

3 Simulation time of the loop runs
==================================

The loop_fast run at tt of the CI run of commit dad2134 (schematic, Gear integration, KLU, relative tolerance 1e-3, absolute current tolerance 100 pA) was timed with ngspice's own statistics, and so was a loop_slow run at tt made with ``signoff sim`` on the same commit. The table gives them. The machine ran eight to eleven other simulations at the same time during both runs, which stretches the CPU time somewhat.

=================================  ==========  ==========
Statistic                          loop_fast   loop_slow
=================================  ==========  ==========
Total analysis time (CPU)          1464 s      1528 s
Matrix load (device evaluation)    1337 s      1394 s
Time points, accepted              43095       35697
Time points, rejected              14203       11727
Newton iterations                  243993      199631
=================================  ==========  ==========

The 6-minute target of the plan is missed by a factor of four. About 150 time points are taken in each clock period, most of them on the clock and DAC edges, and evaluating the PSP devices takes 91% of the time. The same decks stop with a timestep too small at ss_cold (both ranges) and at ff_hot (fast range) (Design failures, section 1.5), so their times are not known. The reset chain of dsm_ctrl was cut to six flip-flops and every capacitor bank side is one instance, and a relative tolerance of 1e-3 was kept because 1e-4 ran past 37 minutes without finishing. CI prints the same statistics for every bench run at every corner, and those are the figures of record.

4 Amplifier gain across the swing
=================================

The ramp of ota_loop in the CI run of commit dad2134 (schematic, fast range) was read in six bins across +-0.31 V per side with the clock-period average of the bench. The table gives the lowest and highest bin.

===========  =========  ============================  =====================
Integrator   Corner     Gain across the swing         Centre bin
===========  =========  ============================  =====================
integrator1  tt         49.0 to 49.6 dB               49.6 dB
integrator2  tt         52.1 to 53.6 dB               52.9 dB
integrator1  ss_cold    48.7 to 50.0 dB               50.1 dB
integrator2  ss_cold    not read                      not read
===========  =========  ============================  =====================

At ss, 1.08 V and -40 C the first amplifier holds its gain across the swing, which is still 10 dB short of the row. The ramp of integrator2 at ss_cold reached only +0.45 V differential, starting from -0.39 V after C0 coupled the DAC step, so the upper bin had no points and the bench could not give a figure. Whether the amplifier clips there or the ramp falls short with wcs passives has not been settled.
