.. ==============================================================================
.. loop_run_cpu.rst              Attempts on the CPU time of a loop run
.. ==============================================================================

1 The miss
==========

Design review finding 15 asks for a loop run under 6 minutes (360 s) of CPU at tt on a quiet machine. loop_fast at tt, run alone with ``signoff sim`` in a clean clone of commit 5928e68, took 484.0 s: 429.5 s of matrix load (device evaluation), 21.3 s of factoring and 6.1 s of solving, for 99631 accepted and 4713 rejected time points and 313689 iterations (Design review findings and their coverage, section 3.2).

2 Analysis
==========

Nine tenths of the CPU is the evaluation of the PSP devices, so the time scales with the number of MOS devices times the number of Newton iterations. The run covers about 290 clock periods (the short start, four reset cycles and the 256 cycles of the window), at about 340 accepted time points a period. Finding 16 fixes a large share of them: a time point every 100 ps for 3 ns after each clock edge, rising and falling, 60 a period, through the StrongARM, SR latch and divider latch decisions, without which the runs stop or silently flip the latch, and every DAC edge after the falling edge is resolved as finely by the truncation error. The looser relative tolerances, trapezoidal integration and larger trtol or chgtol stop the loop (finding 15), so they are not levers. The 256-cycle window and the transistor-level blocks are what the rows measure.

3 Attempts
==========

Each was measured on a 40-cycle loop_fast window at tt, the two runs of a pair side by side under the same load.

3.1 Extraction with parallel fingers merged
-------------------------------------------

The extracted OTA, CMFB and DAC switch first came out with every finger as a device of its own. Merging parallel fingers into one device with M (layout/extract.tcl) took the window from 191.6 s to 135.9 s of CPU with the same iterations (81356 and 81402). It is in the product (Design failures, 1.16).

3.2 Forced points after the falling edge only
---------------------------------------------

Forcing points only in a 0.9 ns window after each falling edge, where the DAC edges fall, and leaving the rising-edge decisions to the truncation error, gave 13% fewer iterations. It was not taken, because the runs that finding 16 describes stop inside the rising-edge decisions without their forced points.

3.3 Forced points from one sine source
--------------------------------------

One sine source whose period set the point spacing, in place of the eight pulse sources, and the step left to the truncation error elsewhere, gave 4% less CPU at the same load. It was not taken: the gain does not close the gap, and the pulse sources place every point where the finding asks for it.

4 Result
========

With the short start and dsm_ctrl through d_cosim, which finding 15 named and which the loop benches carry, and the merged extraction of section 3.1, the best figure is the quiet run of section 1. The same run of commit 8568a38, which adds the two cmref blocks (24 MOS devices) and the OTA's replica, took 572.5 s of CPU (508.9 s of matrix load, 24.0 s of factoring, 7.1 s of solving) for 99708 accepted and 4765 rejected time points and 313346 iterations, in a clean clone after its CI run with no other simulation beside it. The iterations are those of commit 5928e68 within 0.1%, so the difference in CPU lies in the device count and in the state of the machine, which was not the same session; the two CPU times are not compared. An earlier session measured 810.6 s for the same circuits and benches on another machine, which shows how far the machine state alone moves the figure. The row stands unmet in the pending list as loop_run_cpu, with that figure; CI, which runs every loop run side by side, stays inside its 60 minutes of wall time.
