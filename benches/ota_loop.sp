ota_loop: integrator loop gain by injection and OTA gain from a ramp
* ==============================================================================
* ota_loop.sp                   Integrator loop gain and OTA gain, both stages
* ==============================================================================
* Both integrators run with their real loads and clocked CMFBs: integrator1
* drives R12 into integrator2, which carries DAC2, C0 and the comparator.

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

* ------------------------------------------------------------------------------
* Run selection
* ------------------------------------------------------------------------------
* mode 0 injects tones while the DACs alternate each cycle, so both integrators
* stay near mid-scale. mode 1 holds the DACs and ramps one integrator at a
* time across the output swing, with the other held in reset.
.param fclk   = 12.8e6
.param range  = 0
.param mode   = 0
.param tclk   = {1/fclk}
.param f0     = {fclk/64}
.param tramp  = 1u
.param tset   = {ceil(2.5u/tclk + 24*range)*tclk}
.param twin   = {64*tclk}
.param tpre   = {mode==0 ? 16*tclk : 0}
.param swing  = 0.31
.param cfb1   = {9.75p*(1+3*range)}
.param cfb2   = {11.7p*(1+3*range)}
.param iramp  = 0.6u
.param dramp  = {iramp*40k*(1+3*range)}
* The ramps overshoot the swing, so that it is still crossed with wcs
* capacitors and resistors, and past the step that C0 couples into integrator2
* when DAC2 turns.
.param tup1   = {1.35*swing*cfb1/iramp}
.param tdn1   = {2*tup1}
.param t1end  = {mode==0 ? 1 : tset + tup1 + tdn1}
.param t2on   = {mode==0 ? tset : t1end + 5*tclk}
.param tup2   = {1.8*swing*cfb2/6.25u}
.param tdn2   = {2*tup2}
.param tstop  = {mode==0 ? tset + tpre + twin + tclk : t2on + tup2 + tdn2 + tclk}
.param tmax   = {mode==0 ? 1/(25*f0*k1_7) : tclk/100}
.param ainj   = 1m
* A braced ternary in front of a B-source expression swallows the
* expression, so the amplitude is a parameter of its own.
.param ainj_on = {mode==0 ? ainj : 0}

* ------------------------------------------------------------------------------
* Tone plan
* ------------------------------------------------------------------------------
* Multiples of f0 = fclk/64. No two tones are a multiple of fclk/2 apart or
* mirror each other about one, so the clocked circuit cannot fold a tone onto
* another, and none falls on a clock or DAC line.
.param k1_0 = 30
.param k1_1 = 46
.param k1_2 = 70
.param k1_3 = 105
.param k1_4 = 161
.param k1_5 = 243
.param k1_6 = 369
.param k1_7 = 566
.param k2_0 = 37
.param k2_1 = 56
.param k2_2 = 85
.param k2_3 = 131
.param k2_4 = 196
.param k2_5 = 300
.param k2_6 = 455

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
* Input, DAC decisions and resets
* ------------------------------------------------------------------------------
vinp   inp_s 0 pwl(0 0 {tramp} {mode==0 ? 0.55 : 0.8} {tset} {mode==0 ? 0.55 : 0.8}
+             {tset+1n} {mode==0 ? 0.55 : 0.8+dramp} {tset+tup1} {mode==0 ? 0.55 : 0.8+dramp}
+             {tset+tup1+1n} {mode==0 ? 0.55 : 0.8-dramp})
rinp   inp_s inp 50
vinn   inn_s 0 pwl(0 0 {tramp} {mode==0 ? 0.55 : 0.3} {tset} {mode==0 ? 0.55 : 0.3}
+             {tset+1n} {mode==0 ? 0.55 : 0.3-dramp} {tset+tup1} {mode==0 ? 0.55 : 0.3-dramp}
+             {tset+tup1+1n} {mode==0 ? 0.55 : 0.3+dramp})
rinn   inn_s inn 50

.include $ROOT/benches/pads.inc

* Alternating decisions for mode 0, held ones for mode 1, chosen by resistance
vbalt  balt 0 pulse(0 {vddd} {0.75*tclk} 0.3n 0.3n {tclk-0.3n} {2*tclk})
vbaltb baltb 0 pulse({vddd} 0 {0.75*tclk} 0.3n 0.3n {tclk-0.3n} {2*tclk})
vbone  bone 0 pwl(0 0 {tramp} {vddd})
vbzero bzero 0 0
vb2    b2s 0 pwl(0 0 {t2on+tup2} 0 {t2on+tup2+0.3n} {vddd})
vb2b   b2bs 0 pwl(0 0 {tramp} {vddd} {t2on+tup2} {vddd} {t2on+tup2+0.3n} 0)
rb1a   balt  bit1  {mode==0 ? 50 : 1g}
rb1b   bone  bit1  {mode==0 ? 1g : 50}
rb1c   baltb bit1b {mode==0 ? 50 : 1g}
rb1d   bzero bit1b {mode==0 ? 1g : 50}
rb2a   balt  bit2  {mode==0 ? 50 : 1g}
rb2b   b2s   bit2  {mode==0 ? 1g : 50}
rb2c   baltb bit2b {mode==0 ? 50 : 1g}
rb2d   b2bs  bit2b {mode==0 ? 1g : 50}

vrst1  rst1_s 0 pwl(0 {vddd} {tset} {vddd} {tset+1n} 0 {t1end} 0 {t1end+1n} {vddd})
rrst1  rst1_s rst1 1k
vrst2  rst2_s 0 pwl(0 {vddd} {t2on} {vddd} {t2on+1n} 0)
rrst2  rst2_s rst2 1k

* ------------------------------------------------------------------------------
* Integrators, opened at the amplifier inputs
* ------------------------------------------------------------------------------
* The injection sits between each summing node and its OTA gate, where the gate
* is the high impedance side, so T = -V(s)/V(g) holds without a second run.
xint1  inp inn o1p o1n s1p s1n g1p g1n bit1 bit1b vrefp vrefn vcm vbn vbnc vbref
+      rng rngb rst1 p1 p1b p2 p2b vdda vssa integrator1
xint2  o1p o1n o2p o2n s2p s2n g2p g2n bit2 bit2b vrefp vrefn vcm vbn vbnc vbref
+      rng rngb rst2 p1 p1b p2 p2b vdda vssa integrator2
xcmp   o2p o2n ck setb rstb vddd vssa strongarm
xsr    setb rstb q qb vddd vssa sr_latch

binj1p g1p s1p v = ainj_on*(sin(2*pi*f0*k1_0*time) + sin(2*pi*f0*k1_1*time) + sin(2*pi*f0*k1_2*time) + sin(2*pi*f0*k1_3*time) + sin(2*pi*f0*k1_4*time) + sin(2*pi*f0*k1_5*time) + sin(2*pi*f0*k1_6*time) + sin(2*pi*f0*k1_7*time))
binj1n g1n s1n v = -ainj_on*(sin(2*pi*f0*k1_0*time) + sin(2*pi*f0*k1_1*time) + sin(2*pi*f0*k1_2*time) + sin(2*pi*f0*k1_3*time) + sin(2*pi*f0*k1_4*time) + sin(2*pi*f0*k1_5*time) + sin(2*pi*f0*k1_6*time) + sin(2*pi*f0*k1_7*time))
binj2p g2p s2p v = ainj_on*(sin(2*pi*f0*k2_0*time) + sin(2*pi*f0*k2_1*time) + sin(2*pi*f0*k2_2*time) + sin(2*pi*f0*k2_3*time) + sin(2*pi*f0*k2_4*time) + sin(2*pi*f0*k2_5*time) + sin(2*pi*f0*k2_6*time))
binj2n g2n s2n v = -ainj_on*(sin(2*pi*f0*k2_0*time) + sin(2*pi*f0*k2_1*time) + sin(2*pi*f0*k2_2*time) + sin(2*pi*f0*k2_3*time) + sin(2*pi*f0*k2_4*time) + sin(2*pi*f0*k2_5*time) + sin(2*pi*f0*k2_6*time))

.csparam tstop = {tstop}
.csparam tclk  = {tclk}
.csparam tmax  = {tmax}
.csparam f0    = {f0}
.csparam wst   = {tset+tpre}
.csparam wsp   = {tset+tpre+twin}
.csparam r1st  = {tset+tup1}
.csparam r1sp  = {tset+tup1+tdn1}
.csparam r2st  = {t2on+tup2}
.csparam r2sp  = {t2on+tup2+tdn2}
.csparam k1_0 = {k1_0}
.csparam k1_1 = {k1_1}
.csparam k1_2 = {k1_2}
.csparam k1_3 = {k1_3}
.csparam k1_4 = {k1_4}
.csparam k1_5 = {k1_5}
.csparam k1_6 = {k1_6}
.csparam k1_7 = {k1_7}
.csparam k2_0 = {k2_0}
.csparam k2_1 = {k2_1}
.csparam k2_2 = {k2_2}
.csparam k2_3 = {k2_3}
.csparam k2_4 = {k2_4}
.csparam k2_5 = {k2_5}
.csparam k2_6 = {k2_6}

.options method=gear reltol=1e-4 abstol=1e-10 klu
.save v(g1p) v(g1n) v(s1p) v(s1n) v(g2p) v(g2n) v(s2p) v(s2n)
+     v(o1p) v(o1n) v(o2p) v(o2n) v(xint1.cmfb) v(xint2.cmfb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "vcm 0.55" > params.txt
echo "swing 0.31" >> params.txt
echo "tone1_0 $&k1_0" >> params.txt
echo "tone1_1 $&k1_1" >> params.txt
echo "tone1_2 $&k1_2" >> params.txt
echo "tone1_3 $&k1_3" >> params.txt
echo "tone1_4 $&k1_4" >> params.txt
echo "tone1_5 $&k1_5" >> params.txt
echo "tone1_6 $&k1_6" >> params.txt
echo "tone1_7 $&k1_7" >> params.txt
echo "tone2_0 $&k2_0" >> params.txt
echo "tone2_1 $&k2_1" >> params.txt
echo "tone2_2 $&k2_2" >> params.txt
echo "tone2_3 $&k2_3" >> params.txt
echo "tone2_4 $&k2_4" >> params.txt
echo "tone2_5 $&k2_5" >> params.txt
echo "tone2_6 $&k2_6" >> params.txt

* fast range, tones then ramps
tran 0.1n $&tstop 0 $&tmax
let cmfb1 = v(xint1.cmfb)
let cmfb2 = v(xint2.cmfb)
wrdata tones_fast.dat v(g1p) v(g1n) v(s1p) v(s1n) v(g2p) v(g2n) v(s2p) v(s2n) v(o1p) v(o1n) v(o2p) v(o2n) cmfb1 cmfb2
echo "f0_fast $&f0" >> params.txt
echo "win_start_fast $&wst" >> params.txt
echo "win_stop_fast $&wsp" >> params.txt
destroy all
alterparam mode = 1
reset
tran 0.1n $&tstop 0 $&tmax
wrdata ramp_fast.dat v(s1p) v(s1n) v(s2p) v(s2n) v(o1p) v(o1n) v(o2p) v(o2n)
echo "ramp1_start_fast $&r1st" >> params.txt
echo "clock_fast $&tclk" >> params.txt
echo "ramp1_stop_fast $&r1sp" >> params.txt
echo "ramp2_start_fast $&r2st" >> params.txt
echo "ramp2_stop_fast $&r2sp" >> params.txt
destroy all

* slow range
alterparam mode = 0
alterparam range = 1
alterparam fclk = 3.2e6
reset
tran 0.4n $&tstop 0 $&tmax
let cmfb1 = v(xint1.cmfb)
let cmfb2 = v(xint2.cmfb)
wrdata tones_slow.dat v(g1p) v(g1n) v(s1p) v(s1n) v(g2p) v(g2n) v(s2p) v(s2n) v(o1p) v(o1n) v(o2p) v(o2n) cmfb1 cmfb2
echo "f0_slow $&f0" >> params.txt
echo "win_start_slow $&wst" >> params.txt
echo "win_stop_slow $&wsp" >> params.txt
destroy all
alterparam mode = 1
reset
tran 0.4n $&tstop 0 $&tmax
wrdata ramp_slow.dat v(s1p) v(s1n) v(s2p) v(s2n) v(o1p) v(o1n) v(o2p) v(o2n)
echo "ramp1_start_slow $&r1st" >> params.txt
echo "clock_slow $&tclk" >> params.txt
echo "ramp1_stop_slow $&r1sp" >> params.txt
echo "ramp2_start_slow $&r2st" >> params.txt
echo "ramp2_stop_slow $&r2sp" >> params.txt
rusage totcputime
.endc
.end
