cmfb_step: output common-mode settling after a 100 mV step of VCM
* ==============================================================================
* cmfb_step.sp                  CMFB settling after a VCM step
* ==============================================================================
* Both integrators run with their real loads and the DACs alternating each
* cycle, so the outputs stay near mid-scale while the common mode moves. VCM
* steps up by 100 mV with the inputs held at 0.55 V, so the outputs of
* integrator1 then drive current through R12 into integrator2's summing
* nodes, and the DAC kicks through C0 raise the common mode of integrator2
* in the slow range by a few mV.

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

.param fclk   = 12.8e6
.param range  = 0
.param tclk   = {1/fclk}
.param tramp  = 1u
.param tstep  = {ceil(2.5u/tclk + 8*range)*tclk + 0.3*tclk}
.param tstop  = {tstep + 40*tclk}
.param tmax   = {tclk/16}

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
* Driven directly: through 0.2 ohm, vdda stopped the solver with a timestep
* too small.
vdda   vdda 0 pwl(0 0 {tramp} {vdd})
vddd   vddd 0 pwl(0 0 {tramp} {vddd})
vssa   vssa 0 0
vrefp  vrefp_s 0 pwl(0 0 {tramp} 0.80)
rrefp  vrefp_s vrefp 10
vrefn  vrefn_s 0 pwl(0 0 {tramp} 0.30)
rrefn  vrefn_s vrefn 10
vvcm   vcm_s 0 pwl(0 0 {tramp} 0.55 {tstep} 0.55 {tstep+2n} 0.65)
rvcm   vcm_s vcm 100
ibias  vdda ibias_pin 10u
rbias  vdda ibias_pin 10meg
vrng   rng_s 0 pwl(0 0 {tramp} {range*vddd})
rrng   rng_s rng 1k
vrngb  rngb_s 0 pwl(0 0 {tramp} {(1-range)*vddd})
rrngb  rngb_s rngb 1k

xbias  ibias_pin rng rngb vbn vbnc vdda vssa bias
xclk   clk ck ckb p1 p1b p2 p2b vddd vssa clock_phases
vclk   clk_s 0 pulse(0 {vddd} {0.5*tclk} 1n 1n {0.5*tclk-1n} {tclk})
rclk   clk_s clk 50

* ------------------------------------------------------------------------------
* Forced time points
* ------------------------------------------------------------------------------
* A time point every 100 ps for 3 ns after every clock edge, rising and
* falling, so that no step spans a latch decision (PSP103 has no voltage
* limiting).
.include $ROOT/benches/forced_points.inc

* ------------------------------------------------------------------------------
* Input, alternating decisions, resets released after the ramp
* ------------------------------------------------------------------------------
vinp   inp_s 0 pwl(0 0 {tramp} 0.55)
rinp   inp_s inp 50
vinn   inn_s 0 pwl(0 0 {tramp} 0.55)
rinn   inn_s inn 50

.include $ROOT/benches/pads.inc

* Decisions change 1 ns after the falling clock edge, as the retiming latch
* makes them.
vbit   bit_s 0 pulse(0 {vddd} {tclk+1n} 0.3n 0.3n {tclk-0.3n} {2*tclk})
rbit   bit_s bit 50
vbitb  bitb_s 0 pulse({vddd} 0 {tclk+1n} 0.3n 0.3n {tclk-0.3n} {2*tclk})
rbitb  bitb_s bitb 50
* The resets open in the middle of a decision, so that integrator1's output
* swings about zero. Opened on a decision edge, its mean sat half a DAC step
* off zero, and integrator2 integrated that through R12 until it left its
* swing (0.42 V a side after 38 cycles at ss, 1.08 V, -40 C).
.param trel   = {(ceil((tramp + 0.5u)/tclk) + 0.5)*tclk + 1.15n}
vrst   rst_s 0 pwl(0 {vddd} {trel} {vddd} {trel+1n} 0)
rrst   rst_s rst 1k

xint1  inp inn o1p o1n s1p s1n s1p s1n bit bitb vrefp vrefn vcm vbn
+      rng rngb rst p1 p1b p2 p2b vdda vssa integrator1
xint2  o1p o1n o2p o2n s2p s2n s2p s2n bit bitb vrefp vrefn vcm vbn
+      rng rngb rst p1 p1b p2 p2b vdda vssa integrator2
xcmp   o2p o2n ck setb rstb vddd vssa strongarm
xsr    setb rstb q qb vddd vssa sr_latch

.csparam tstop = {tstop}
.csparam tstep = {tstep}
.csparam tmax  = {tmax}

* rshunt puts 100 GOhm from every node to ground, a DC path for the slow-range
* Miller nodes of the OTA, which the fast range reaches only through off
* switches (Design failures, 1.41 and 1.42).
.options method=gear reltol=1e-4 abstol=1e-10 klu rshunt=1e11
.save v(clk) v(vcm) v(o1p) v(o1n) v(o2p) v(o2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
* settled is within 10 mV of VCM, the condition that the loop benches check
* before their window opens
echo "tolerance 1e-2" > params.txt

tran 0.1n $&tstop 0 $&tmax
wrdata step_fast.dat v(clk) v(vcm) v(o1p) v(o1n) v(o2p) v(o2n)
echo "step_fast $&tstep" >> params.txt
rusage time trantime totiter traniter tranpoints accept rejected
destroy all

alterparam range = 1
alterparam fclk = 3.2e6
reset
tran 0.4n $&tstop 0 $&tmax
wrdata step_slow.dat v(clk) v(vcm) v(o1p) v(o1n) v(o2p) v(o2n)
echo "step_slow $&tstep" >> params.txt
rusage time trantime totiter traniter tranpoints accept rejected
.endc
.end
