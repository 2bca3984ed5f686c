cmfb_step: output common-mode settling after a 100 mV input step
* ==============================================================================
* cmfb_step.sp                  CMFB settling after an input common-mode step
* ==============================================================================
* Both integrators run with their real loads and the DACs alternating each
* cycle, so the outputs stay near mid-scale while the common mode recovers.

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

.param fclk   = 12.8e6
.param range  = 0
.param tclk   = {1/fclk}
.param tramp  = 1u
.param tstep  = {ceil(3u/tclk + 36*range)*tclk + 0.3*tclk}
.param tstop  = {tstep + 100*tclk}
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
vvcm   vcm_s 0 pwl(0 0 {tramp} 0.55)
rvcm   vcm_s vcm 100
ibias  vdda ibias_pin 10u
rbias  vdda ibias_pin 10meg
vrng   rng_s 0 pwl(0 0 {tramp} {range*vddd})
rrng   rng_s rng 1k
vrngb  rngb_s 0 pwl(0 0 {tramp} {(1-range)*vddd})
rrngb  rngb_s rngb 1k

xbias  ibias_pin rng rngb vbn vbnc vbref vdda vssa bias
xclk   clk ck ckb p1 p1b p2 p2b vddd vssa clock_phases
vclk   clk_s 0 pulse(0 {vddd} {0.5*tclk} 1n 1n {0.5*tclk-1n} {tclk})
rclk   clk_s clk 50

* ------------------------------------------------------------------------------
* Input step, alternating decisions, resets released after the ramp
* ------------------------------------------------------------------------------
vinp   inp_s 0 pwl(0 0 {tramp} 0.55 {tstep} 0.55 {tstep+2n} 0.65)
rinp   inp_s inp 50
vinn   inn_s 0 pwl(0 0 {tramp} 0.55 {tstep} 0.55 {tstep+2n} 0.65)
rinn   inn_s inn 50

.include $ROOT/benches/pads.inc
vbit   bit_s 0 pulse(0 {vddd} {0.75*tclk} 0.3n 0.3n {tclk-0.3n} {2*tclk})
rbit   bit_s bit 50
vbitb  bitb_s 0 pulse({vddd} 0 {0.75*tclk} 0.3n 0.3n {tclk-0.3n} {2*tclk})
rbitb  bitb_s bitb 50
vrst   rst_s 0 pwl(0 {vddd} {2*tramp} {vddd} {2*tramp+1n} 0)
rrst   rst_s rst 1k

xint1  inp inn o1p o1n s1p s1n s1p s1n bit bitb vrefp vrefn vcm vbn vbnc vbref
+      rng rngb rst p1 p1b p2 p2b vdda vssa integrator1
xint2  o1p o1n o2p o2n s2p s2n s2p s2n bit bitb vrefp vrefn vcm vbn vbnc vbref
+      rng rngb rst p1 p1b p2 p2b vdda vssa integrator2
xcmp   o2p o2n ck setb rstb vddd vssa strongarm
xsr    setb rstb q qb vddd vssa sr_latch

.csparam tstop = {tstop}
.csparam tstep = {tstep}
.csparam tmax  = {tmax}

.options method=gear reltol=1e-4 abstol=1e-10 klu
.save v(clk) v(o1p) v(o1n) v(o2p) v(o2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "tolerance 1e-3" > params.txt

tran $&tmax $&tstop
wrdata step_fast.dat v(clk) v(o1p) v(o1n) v(o2p) v(o2n)
echo "step_fast $&tstep" >> params.txt
destroy all

alterparam range = 1
alterparam fclk = 3.2e6
reset
tran $&tmax $&tstop
wrdata step_slow.dat v(clk) v(o1p) v(o1n) v(o2p) v(o2n)
echo "step_slow $&tstep" >> params.txt
rusage totcputime
.endc
.end
