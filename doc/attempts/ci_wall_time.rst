.. ==============================================================================
.. ci_wall_time.rst              Attempts on the wall time of CI
.. ==============================================================================

1 The miss
==========

CI must finish within 60 minutes of wall time on the machine's eight cores. The CI run of commit f0be7ac took 4108 s and the CI run of commit 89f0d7d took 3820 s. The run of commit 10c1c58, before the model, agreement, logic and flow benches, took 2629 s. The CI run of commit 327f1bd took 4284 s (modulator spec check 2938 s, planted faults 1072 s), with one ngspice run of the crossing corners beside it at low priority for most of the run, after the pulse run of ota_loop grew from 16 to 32 cycles for the double injection (Design failures, 1.43): the model's ota_loop run took 165 to 317 s of CPU in the fault run of c0_three_units. The CI run of commit 92148c5, which changed only documents and the pending list, took 3622 s with nothing beside it (modulator spec check 2627 s, planted faults 615 s). The CI run of commit 5d948f3, which also changed only documents, took 3434 s with nothing beside it (modulator spec check 2619 s, planted faults 599 s). The sign-off parts of the two runs differ by 24 s and the rest of .ci/run (packages, tests, netlists, layouts and extraction) by 164 s, so a run of the same benches lands on either side of 60 minutes. A clean clone of commit 1631ec3 took 3712 s here with nothing beside it (modulator spec check 2823 s, planted faults 681 s), and one of commit 9d3cc0b, which forces time points after every clock edge in every clocked bench (Design failures, 1.46), took 3905 s (modulator spec check 2911 s, planted faults 736 s); commit 0e48177, with the same benches, took 4211 s (3082 s and 889 s). On another machine, CI took 3908 s for commit 60c8fd5 and 4182 s for commit 1631ec3, both runs failing (Design failures, 1.45 and 1.46).

2 Analysis
==========

Sign-off starts the runs of a configuration in the order of the rows of the locked limits, on as many workers as the machine has cores. That order puts the model, the agreement and the amplifier benches first, then the startup bench (about 16 minutes a corner under load), and the loop benches last: eleven loop_fast runs and three loop_slow runs of 10 to 13 minutes each, with the three agreement runs, which each hold a whole loop_fast run, at the start. With 23 runs of 10 to 16 minutes on eight cores the spec check cannot end in under about 40 minutes, and the last loop_slow run starts when most of the machine is idle. The planted faults run one after another once the spec check ends: cmfb_replica_width rebuilds the netlists and layouts before its three cmfb_step runs, and c0_three_units reruns the model bench at three corners. The four configurations run one after another in .ci/run.

The table gives the duration of each part in the CI run of commit 89f0d7d, from the folders' times.

=====================================  ==========
Part                                   Time (s)
=====================================  ==========
modulator, spec check                  2899
modulator, three planted faults        682
cmfb, spec check                       108
ota, spec check                        77
=====================================  ==========

The rest of the run is the packages, the tests, the netlists, layouts and extraction, and the DRC and LVS of the three drawn cells.

3 Attempts
==========

3.1 Block benches side by side (commit 89f0d7d)
-----------------------------------------------

The model command ran its six block benches one after another on one core, about five and a half minutes a corner, and the agreement bench ran its block benches before its transistor loop. The model command now runs them three at a time, each ngspice on one thread in its own folder, with a comparator ramp of 8 cycles a side in place of 24, and the agreement bench runs its block benches beside its transistor loop. A model run at tt took 147 s of wall time in place of about 330 s (``signoff sim`` with other runs beside it). The CI run of commit 89f0d7d took 3820 s, against 4108 s for commit f0be7ac, whose agreement runs also hung on a co-simulation file that ngspice could not open (Design failures, 1.37 and 1.38).

4 Levers not yet tried
======================

The configurations cmfb, dac_switch and ota take about four minutes in .ci/run and could run beside the modulator's, whose fault runs leave most cores idle. The startup bench spends about 16 minutes a corner at a relative tolerance of 1e-4 (Design failures, 1.26). The loop runs themselves stand above their own CPU budget (Attempts on the CPU time of a loop run).
