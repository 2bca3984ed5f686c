.. ==============================================================================
.. design_review.rst             Design review findings and their coverage
.. ==============================================================================

1 Findings
==========

The table lists each finding of the plan's design review and of the second review, with its coverage. None has been run yet.

=====  ==========================================  ========  =============================================  ======
No.    Failing case                                Severity  Fix and test or run                            Status
=====  ==========================================  ========  =============================================  ======
1      SNDR falls with the RC spread               high      model sweep over rho, rows listed in pending   open
2      integrators overload at rho 0.61            high      a1 0.2, stage 2 scaled by 6; ota_loop swing    open
3      excess delay leaves out OTA and rsil        high      k0 set for every delay; ota_loop prints UGBW    open
4      SC CMFB has no DC operating point           high      transient injection in ota_loop; loop CM gate  open
5      switch resistance breaks accuracy           medium    Ron row on dac_switch bench                    open
6      range output unknown during reset           medium    range_slow combinational in dsm_ctrl          open
7      CI time does not close                      high      loop runs timed with rusage                    open
R2.1   series input switch distorts the input      high      switch removed from integrator1               open
R2.2   PM shown on one integrator only             high      ota_loop measures both stages, both ranges     open
=====  ==========================================  ========  =============================================  ======
