ota_loop: integrator loop gain by pulse injection and OTA gain from a staircase
* ==============================================================================
* ota_loop.sp                   Integrator loop gain and OTA gain, both stages
* ==============================================================================
* Both integrators run with their real loads and clocked CMFBs: integrator1
* drives R12 into integrator2, which carries DAC2, C0 and the comparator. The
* comparator clock is held low for the staircases, where a DC gain needs no
* decisions.

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

* ------------------------------------------------------------------------------
* Run selection and timing
* ------------------------------------------------------------------------------
* mode 0 injects differential pulses at each amplifier input about a static
* operating point. mode 1 walks each integrator in turn over a staircase of
* held output levels.
.param fclk   = 12.8e6
.param range  = 0
.param mode   = 0
.param tclk   = {1/fclk}
.param tramp  = 1u
.param tset   = {ceil(2u/tclk + 6*range)*tclk}
.param trel   = {ceil(1.2u/tclk)*tclk}
.param tmax   = {mode==0 ? tclk/200 : tclk/50}

* ------------------------------------------------------------------------------
* Pulse plan, mode 0
* ------------------------------------------------------------------------------
* Both resets open at trel, and the common mode has settled by tset, six
* cycles later in the slow range. Each integrator gets four voltage pulses
* and later four current pulses, with signs + - - +, two cycles apart and at
* the same clock phase, so that the clocked ripple and a linear drift cancel
* in their sum. Each set of four starts once the responses of the one before
* have died out: voltage into integrator1 at cycle 0, into integrator2 at 8,
* current into integrator1 at 16 and into integrator2 at 24. 10 uA for 2.5 ns
* moves the gates about as far apart as the 4 mV voltage pulses do, 5 to
* 13 mV at ff_hot and at ff, 1.32 V, -40 C.
.param tp0    = {tset + 0.1*tclk}
.param tpw    = 2n
.param tpe    = 0.5n
.param ainj   = {mode==0 ? 4m : 0}
.param ainji  = {mode==0 ? 10u : 0}
.param tpstop = {tp0 + 32*tclk}

* ------------------------------------------------------------------------------
* Staircase plan, mode 1
* ------------------------------------------------------------------------------
* Held levels of the differential output: -0.72, -0.31, 0, 0.31 and 0.76 V,
* each held for four cycles, of which the last two are averaged. A move
* drives 12.5 uA into each summing node, kmove a volt: integrator1 falls with
* its inputs swapped and rises with DAC1 at zero. Integrator2 goes first, with
* integrator1 at zero: it holds with DAC2 at one against rbal2 and rises with
* DAC2 at zero. For its first move, down, integrator1 falls to -0.5 V and
* returns to zero once integrator2 has reached its lowest level. Integrator2
* is then reset and integrator1 walks its own staircase. The first move starts
* six cycles before tset, so that the first hold ends after it. kmove carries
* the 3% by which the RC of the drawn values exceeds the nominal one at tt,
* and krc the RC of Rd and a bank unit at the corner against tt, which the
* control section measures before the first run. Timed from the tt RC, the
* held levels reached +-0.45 V a side at -40 C with typical passives and fell
* short of +-0.31 V at 125 C.
.param krc    = 1
.param kmove1 = {krc*1.03*9.75p*(1+3*range)*40k}
.param kmove2 = {krc*1.03*11.7p*(1+3*range)*40k}
.param thold  = {4*tclk}
.param s0 = 0.72
.param s1 = 0.41
.param s2 = 0.31
.param s3 = 0.31
.param s4 = 0.45
* integrator1 falls to -0.5 V over tmid from a2_0 and rises back to zero from
* u1_0 to e2_0; each ramp gives integrator2 half its time of fall
.param a2_0 = {tset - 6*tclk}
.param tmid = {0.5*kmove1}
.param u1_0 = {a2_0 + s0*kmove2}
.param e2_0 = {u1_0 + tmid}
.param h2_0 = {e2_0 + thold + tclk}
.param e2_1 = {h2_0 + s1*kmove2}
.param h2_1 = {e2_1 + thold}
.param e2_2 = {h2_1 + s2*kmove2}
.param h2_2 = {e2_2 + thold}
.param e2_3 = {h2_2 + s3*kmove2}
.param h2_3 = {e2_3 + thold}
.param e2_4 = {h2_3 + s4*kmove2}
.param h2_4 = {e2_4 + thold}
* integrator1 moves end at e1_k, holds end at h1_k
.param a1_0 = {h2_4 + tclk}
.param e1_0 = {a1_0 + s0*kmove1}
.param h1_0 = {e1_0 + thold}
.param e1_1 = {h1_0 + s1*kmove1}
.param h1_1 = {e1_1 + thold}
.param e1_2 = {h1_1 + s2*kmove1}
.param h1_2 = {e1_2 + thold}
.param e1_3 = {h1_2 + s3*kmove1}
.param h1_3 = {e1_3 + thold}
.param e1_4 = {h1_3 + s4*kmove1}
.param h1_4 = {e1_4 + thold}
.param tsstop = {h1_4 + tclk}
.param tstop  = {mode==0 ? tpstop : tsstop}
.param tedge  = 0.3n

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
* The comparator clock is held low in mode 1, but the latches of the clock
* phases still switch on every CLK edge: without forced points there, a
* staircase run at tt stopped 0.4 ns after a rising edge.
.include $ROOT/benches/forced_points.inc

* ------------------------------------------------------------------------------
* Input and integrator1 moves
* ------------------------------------------------------------------------------
* The input sits 0.25 V above and below VCM and DAC1 holds a one, so the two
* currents into each summing node cancel. Swapping the inputs moves the output
* down; setting DAC1 to zero moves it up.
.param swap = {mode==0 ? 0 : 0.5}
vinp   inp_s 0 pwl(0 0 {tramp} 0.8 {a2_0} 0.8 {a2_0+tedge} {0.8-swap} {a2_0+tmid} {0.8-swap} {a2_0+tmid+tedge} 0.8
+  {a1_0} 0.8 {a1_0+tedge} {0.8-swap} {e1_0} {0.8-swap} {e1_0+tedge} 0.8)
rinp   inp_s inp 50
vinn   inn_s 0 pwl(0 0 {tramp} 0.3 {a2_0} 0.3 {a2_0+tedge} {0.3+swap} {a2_0+tmid} {0.3+swap} {a2_0+tmid+tedge} 0.3
+  {a1_0} 0.3 {a1_0+tedge} {0.3+swap} {e1_0} {0.3+swap} {e1_0+tedge} 0.3)
rinn   inn_s inn 50

.include $ROOT/benches/pads.inc

* ------------------------------------------------------------------------------
* DAC decisions
* ------------------------------------------------------------------------------
* Both DACs hold a one, so that no DAC edge kicks the summing nodes while a
* pulse is read. In mode 1 they drop to zero for the up moves of the
* staircases.
.param bmove  = {mode==0 ? vddd : 0}
.param bmoveb = {mode==0 ? 0 : vddd}
vb1    b1s 0 pwl(0 0 {tramp} {vddd}
+  {u1_0} {vddd} {u1_0+tedge} {bmove} {e2_0} {bmove} {e2_0+tedge} {vddd}
+  {h1_0} {vddd} {h1_0+tedge} {bmove} {e1_1} {bmove} {e1_1+tedge} {vddd}
+  {h1_1} {vddd} {h1_1+tedge} {bmove} {e1_2} {bmove} {e1_2+tedge} {vddd}
+  {h1_2} {vddd} {h1_2+tedge} {bmove} {e1_3} {bmove} {e1_3+tedge} {vddd}
+  {h1_3} {vddd} {h1_3+tedge} {bmove} {e1_4} {bmove} {e1_4+tedge} {vddd})
vb1b   b1bs 0 pwl(0 0 {tramp} 0
+  {u1_0} 0 {u1_0+tedge} {bmoveb} {e2_0} {bmoveb} {e2_0+tedge} 0
+  {h1_0} 0 {h1_0+tedge} {bmoveb} {e1_1} {bmoveb} {e1_1+tedge} 0
+  {h1_1} 0 {h1_1+tedge} {bmoveb} {e1_2} {bmoveb} {e1_2+tedge} 0
+  {h1_2} 0 {h1_2+tedge} {bmoveb} {e1_3} {bmoveb} {e1_3+tedge} 0
+  {h1_3} 0 {h1_3+tedge} {bmoveb} {e1_4} {bmoveb} {e1_4+tedge} 0)
rb1    b1s  bit1  50
rb1b   b1bs bit1b 50

vb2    b2s 0 pwl(0 0 {tramp} {vddd}
+  {h2_0} {vddd} {h2_0+tedge} {bmove} {e2_1} {bmove} {e2_1+tedge} {vddd}
+  {h2_1} {vddd} {h2_1+tedge} {bmove} {e2_2} {bmove} {e2_2+tedge} {vddd}
+  {h2_2} {vddd} {h2_2+tedge} {bmove} {e2_3} {bmove} {e2_3+tedge} {vddd}
+  {h2_3} {vddd} {h2_3+tedge} {bmove} {e2_4} {bmove} {e2_4+tedge} {vddd})
vb2b   b2bs 0 pwl(0 0 {tramp} 0
+  {h2_0} 0 {h2_0+tedge} {bmoveb} {e2_1} {bmoveb} {e2_1+tedge} 0
+  {h2_1} 0 {h2_1+tedge} {bmoveb} {e2_2} {bmoveb} {e2_2+tedge} 0
+  {h2_2} 0 {h2_2+tedge} {bmoveb} {e2_3} {bmoveb} {e2_3+tedge} 0
+  {h2_3} 0 {h2_3+tedge} {bmoveb} {e2_4} {bmoveb} {e2_4+tedge} 0)
rb2    b2s   bit2  50
rb2b   b2bs  bit2b 50

* ------------------------------------------------------------------------------
* Resets
* ------------------------------------------------------------------------------
* Both integrators leave reset at trel. Integrator2 returns to reset at the end
* of its staircase in mode 1.
.param r2on = {mode==0 ? tstop + 1u : h2_4}
vrst1  rst1_s 0 pwl(0 {vddd} {trel-1n} {vddd} {trel} 0)
rrst1  rst1_s rst1 1k
vrst2  rst2_s 0 pwl(0 {vddd} {trel-1n} {vddd} {trel} 0 {r2on} 0 {r2on+1n} {vddd})
rrst2  rst2_s rst2 1k

* ------------------------------------------------------------------------------
* Integrators, opened at the amplifier inputs
* ------------------------------------------------------------------------------
* The loop is opened between each summing node and its OTA gate. A voltage
* source in series there gives Tv = -V(s)/V(g), and a current into the gate
* side gives Ti from the currents into the gate and on into the summing node;
* measure.py combines them (Middlebrook's double injection). Near the crossing
* the summing node's impedance is not small against the gate's, so Tv alone
* leaves out the gate's load on the summing node and overstates the margin.
xint1  inp inn o1p o1n s1p s1n g1p g1n bit1 bit1b vrefp vrefn vcm vbn
+      rng rngb rst1 p1 p1b p2 p2b vdda vssa integrator1
xint2  o1p o1n o2p o2n s2p s2n g2p g2n bit2 bit2b vrefp vrefn vcm vbn
+      rng rngb rst2 p1 p1b p2 p2b vdda vssa integrator2
xcmp   o2p o2n ckc setb rstb vddd vssa strongarm
rckc   ck  ckc {mode==0 ? 1 : 1g}
rckl   ckc 0   {mode==0 ? 1g : 1}
xsr    setb rstb q qb vddd vssa sr_latch

* rbal2 cancels the current of the held DAC2, as a second leg of the opposite
* decision would. It is drawn as Rd2, so the two match at every corner.
xrbal2p vrefp s2p vssa rsil w=0.5u l=2970u b=0
xrbal2n vrefn s2n vssa rsil w=0.5u l=2970u b=0

* mode 0 only: a slow DC loop across each integrating capacitor holds both
* outputs near mid-scale, and at the lowest crossing (5 MHz, 39 pF) it is 50
* times the capacitor's impedance.
rdc1p  o1n s1p {mode==0 ? 40k : 1t}
rdc1n  o1p s1n {mode==0 ? 40k : 1t}
rdc2p  o2n s2p {mode==0 ? 40k : 1t}
rdc2n  o2p s2n {mode==0 ? 40k : 1t}

* Pulses: integrator1 at cycles 0, 2, 4, 6, integrator2 at 8, 10, 12, 14
.param pr = {tp0}
vinj1p g1p s1p pwl(0 0
+  {pr+0*tclk} 0 {pr+0*tclk+tpe} {ainj} {pr+0*tclk+tpe+tpw} {ainj} {pr+0*tclk+2*tpe+tpw} 0
+  {pr+2*tclk} 0 {pr+2*tclk+tpe} {-ainj} {pr+2*tclk+tpe+tpw} {-ainj} {pr+2*tclk+2*tpe+tpw} 0
+  {pr+4*tclk} 0 {pr+4*tclk+tpe} {-ainj} {pr+4*tclk+tpe+tpw} {-ainj} {pr+4*tclk+2*tpe+tpw} 0
+  {pr+6*tclk} 0 {pr+6*tclk+tpe} {ainj} {pr+6*tclk+tpe+tpw} {ainj} {pr+6*tclk+2*tpe+tpw} 0)
vinj1n s1n g1n pwl(0 0
+  {pr+0*tclk} 0 {pr+0*tclk+tpe} {ainj} {pr+0*tclk+tpe+tpw} {ainj} {pr+0*tclk+2*tpe+tpw} 0
+  {pr+2*tclk} 0 {pr+2*tclk+tpe} {-ainj} {pr+2*tclk+tpe+tpw} {-ainj} {pr+2*tclk+2*tpe+tpw} 0
+  {pr+4*tclk} 0 {pr+4*tclk+tpe} {-ainj} {pr+4*tclk+tpe+tpw} {-ainj} {pr+4*tclk+2*tpe+tpw} 0
+  {pr+6*tclk} 0 {pr+6*tclk+tpe} {ainj} {pr+6*tclk+tpe+tpw} {ainj} {pr+6*tclk+2*tpe+tpw} 0)
vinj2p g2p s2p pwl(0 0
+  {pr+8*tclk} 0 {pr+8*tclk+tpe} {ainj} {pr+8*tclk+tpe+tpw} {ainj} {pr+8*tclk+2*tpe+tpw} 0
+  {pr+10*tclk} 0 {pr+10*tclk+tpe} {-ainj} {pr+10*tclk+tpe+tpw} {-ainj} {pr+10*tclk+2*tpe+tpw} 0
+  {pr+12*tclk} 0 {pr+12*tclk+tpe} {-ainj} {pr+12*tclk+tpe+tpw} {-ainj} {pr+12*tclk+2*tpe+tpw} 0
+  {pr+14*tclk} 0 {pr+14*tclk+tpe} {ainj} {pr+14*tclk+tpe+tpw} {ainj} {pr+14*tclk+2*tpe+tpw} 0)
vinj2n s2n g2n pwl(0 0
+  {pr+8*tclk} 0 {pr+8*tclk+tpe} {ainj} {pr+8*tclk+tpe+tpw} {ainj} {pr+8*tclk+2*tpe+tpw} 0
+  {pr+10*tclk} 0 {pr+10*tclk+tpe} {-ainj} {pr+10*tclk+tpe+tpw} {-ainj} {pr+10*tclk+2*tpe+tpw} 0
+  {pr+12*tclk} 0 {pr+12*tclk+tpe} {-ainj} {pr+12*tclk+tpe+tpw} {-ainj} {pr+12*tclk+2*tpe+tpw} 0
+  {pr+14*tclk} 0 {pr+14*tclk+tpe} {ainj} {pr+14*tclk+tpe+tpw} {ainj} {pr+14*tclk+2*tpe+tpw} 0)

* Current pulses into each gate, through zero-volt sources that read them:
* integrator1 at cycles 16, 18, 20, 22, integrator2 at 24, 26, 28, 30
iinj1p 0 jz1p pwl(0 0
+  {pr+16*tclk} 0 {pr+16*tclk+tpe} {ainji} {pr+16*tclk+tpe+tpw} {ainji} {pr+16*tclk+2*tpe+tpw} 0
+  {pr+18*tclk} 0 {pr+18*tclk+tpe} {-ainji} {pr+18*tclk+tpe+tpw} {-ainji} {pr+18*tclk+2*tpe+tpw} 0
+  {pr+20*tclk} 0 {pr+20*tclk+tpe} {-ainji} {pr+20*tclk+tpe+tpw} {-ainji} {pr+20*tclk+2*tpe+tpw} 0
+  {pr+22*tclk} 0 {pr+22*tclk+tpe} {ainji} {pr+22*tclk+tpe+tpw} {ainji} {pr+22*tclk+2*tpe+tpw} 0)
vsz1p  jz1p g1p 0
iinj1n jz1n 0 pwl(0 0
+  {pr+16*tclk} 0 {pr+16*tclk+tpe} {ainji} {pr+16*tclk+tpe+tpw} {ainji} {pr+16*tclk+2*tpe+tpw} 0
+  {pr+18*tclk} 0 {pr+18*tclk+tpe} {-ainji} {pr+18*tclk+tpe+tpw} {-ainji} {pr+18*tclk+2*tpe+tpw} 0
+  {pr+20*tclk} 0 {pr+20*tclk+tpe} {-ainji} {pr+20*tclk+tpe+tpw} {-ainji} {pr+20*tclk+2*tpe+tpw} 0
+  {pr+22*tclk} 0 {pr+22*tclk+tpe} {ainji} {pr+22*tclk+tpe+tpw} {ainji} {pr+22*tclk+2*tpe+tpw} 0)
vsz1n  g1n jz1n 0
iinj2p 0 jz2p pwl(0 0
+  {pr+24*tclk} 0 {pr+24*tclk+tpe} {ainji} {pr+24*tclk+tpe+tpw} {ainji} {pr+24*tclk+2*tpe+tpw} 0
+  {pr+26*tclk} 0 {pr+26*tclk+tpe} {-ainji} {pr+26*tclk+tpe+tpw} {-ainji} {pr+26*tclk+2*tpe+tpw} 0
+  {pr+28*tclk} 0 {pr+28*tclk+tpe} {-ainji} {pr+28*tclk+tpe+tpw} {-ainji} {pr+28*tclk+2*tpe+tpw} 0
+  {pr+30*tclk} 0 {pr+30*tclk+tpe} {ainji} {pr+30*tclk+tpe+tpw} {ainji} {pr+30*tclk+2*tpe+tpw} 0)
vsz2p  jz2p g2p 0
iinj2n jz2n 0 pwl(0 0
+  {pr+24*tclk} 0 {pr+24*tclk+tpe} {ainji} {pr+24*tclk+tpe+tpw} {ainji} {pr+24*tclk+2*tpe+tpw} 0
+  {pr+26*tclk} 0 {pr+26*tclk+tpe} {-ainji} {pr+26*tclk+tpe+tpw} {-ainji} {pr+26*tclk+2*tpe+tpw} 0
+  {pr+28*tclk} 0 {pr+28*tclk+tpe} {-ainji} {pr+28*tclk+tpe+tpw} {-ainji} {pr+28*tclk+2*tpe+tpw} 0
+  {pr+30*tclk} 0 {pr+30*tclk+tpe} {ainji} {pr+30*tclk+tpe+tpw} {ainji} {pr+30*tclk+2*tpe+tpw} 0)
vsz2n  g2n jz2n 0

.csparam tstop = {tstop}
.csparam tclk  = {tclk}
.csparam tmax  = {tmax}
.csparam tp0   = {tp0}
.csparam h1_0 = {h1_0}
.csparam h1_1 = {h1_1}
.csparam h1_2 = {h1_2}
.csparam h1_3 = {h1_3}
.csparam h1_4 = {h1_4}
.csparam h2_0 = {h2_0}
.csparam h2_1 = {h2_1}
.csparam h2_2 = {h2_2}
.csparam h2_3 = {h2_3}
.csparam h2_4 = {h2_4}

* ------------------------------------------------------------------------------
* RC of Rd and one bank unit, apart from the circuit
* ------------------------------------------------------------------------------
* At tt the kit gives 39.999 kOhm and 0.65229 pF (0.5 V on the resistor).
vrct   rct 0 0.5
xrct   rct 0 0 rsil w=0.5u l=2970u b=0
xcct   rct 0 cap_cmim w=20.8u l=20.8u

* rshunt puts 100 GOhm from every node to ground, a DC path for the slow-range
* Miller nodes of the OTA, which the fast range reaches only through off
* switches (Design failures, 1.41 and 1.42).
.options method=gear reltol=1e-4 abstol=1e-10 klu rshunt=1e11
.save v(g1p) v(g1n) v(s1p) v(s1n) v(g2p) v(g2n) v(s2p) v(s2n)
+     v(o1p) v(o1n) v(o2p) v(o2n) v(xint1.cmfb) v(xint2.cmfb) v(clk)
+     i(vinj1p) i(vinj1n) i(vinj2p) i(vinj2n) i(vsz1p) i(vsz1n) i(vsz2p) i(vsz2n)
.save i(vrct)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
echo "vcm 0.55" > params.txt
echo "swing 0.31" >> params.txt

* RC at this corner against tt, for the staircase moves
op
let rrct = 0.5/(-i(vrct))
let crct = @c.xcct.c1[capacitance]
let krc = rrct*crct/(39.999e3*0.65229e-12)
echo "rc_ratio $&krc" >> params.txt
alterparam krc = $&krc
reset

* fast range: pulses, then the staircases
tran 0.1n $&tstop 0 $&tmax
let cmfb1 = v(xint1.cmfb)
let cmfb2 = v(xint2.cmfb)
* differential currents, p less n: injected into each gate, and on from the
* gate side into the summing node
let iz1 = i(vsz1p) + i(vsz1n)
let is1 = i(vinj1p) + i(vinj1n)
let iz2 = i(vsz2p) + i(vsz2n)
let is2 = i(vinj2p) + i(vinj2n)
wrdata pulses_fast.dat v(clk) v(g1p) v(g1n) v(s1p) v(s1n) v(g2p) v(g2n) v(s2p) v(s2n) v(o1p) v(o1n) v(o2p) v(o2n) cmfb1 cmfb2 iz1 is1 iz2 is2
echo "clock_fast $&tclk" >> params.txt
echo "pulse_fast $&tp0" >> params.txt
rusage time trantime totiter traniter tranpoints accept rejected
destroy all
alterparam mode = 1
reset
tran 0.1n $&tstop 0 $&tmax
wrdata stair_fast.dat v(clk) v(s1p) v(s1n) v(s2p) v(s2n) v(o1p) v(o1n) v(o2p) v(o2n)
echo "hold1_0_fast $&h1_0" >> params.txt
echo "hold1_1_fast $&h1_1" >> params.txt
echo "hold1_2_fast $&h1_2" >> params.txt
echo "hold1_3_fast $&h1_3" >> params.txt
echo "hold1_4_fast $&h1_4" >> params.txt
echo "hold2_0_fast $&h2_0" >> params.txt
echo "hold2_1_fast $&h2_1" >> params.txt
echo "hold2_2_fast $&h2_2" >> params.txt
echo "hold2_3_fast $&h2_3" >> params.txt
echo "hold2_4_fast $&h2_4" >> params.txt
rusage time trantime totiter traniter tranpoints accept rejected
destroy all

* slow range
alterparam mode = 0
alterparam range = 1
alterparam fclk = 3.2e6
reset
tran 0.4n $&tstop 0 $&tmax
let cmfb1 = v(xint1.cmfb)
let cmfb2 = v(xint2.cmfb)
let iz1 = i(vsz1p) + i(vsz1n)
let is1 = i(vinj1p) + i(vinj1n)
let iz2 = i(vsz2p) + i(vsz2n)
let is2 = i(vinj2p) + i(vinj2n)
wrdata pulses_slow.dat v(clk) v(g1p) v(g1n) v(s1p) v(s1n) v(g2p) v(g2n) v(s2p) v(s2n) v(o1p) v(o1n) v(o2p) v(o2n) cmfb1 cmfb2 iz1 is1 iz2 is2
echo "clock_slow $&tclk" >> params.txt
echo "pulse_slow $&tp0" >> params.txt
rusage time trantime totiter traniter tranpoints accept rejected
destroy all
alterparam mode = 1
reset
tran 0.4n $&tstop 0 $&tmax
wrdata stair_slow.dat v(clk) v(s1p) v(s1n) v(s2p) v(s2n) v(o1p) v(o1n) v(o2p) v(o2n)
echo "hold1_0_slow $&h1_0" >> params.txt
echo "hold1_1_slow $&h1_1" >> params.txt
echo "hold1_2_slow $&h1_2" >> params.txt
echo "hold1_3_slow $&h1_3" >> params.txt
echo "hold1_4_slow $&h1_4" >> params.txt
echo "hold2_0_slow $&h2_0" >> params.txt
echo "hold2_1_slow $&h2_1" >> params.txt
echo "hold2_2_slow $&h2_2" >> params.txt
echo "hold2_3_slow $&h2_3" >> params.txt
echo "hold2_4_slow $&h2_4" >> params.txt
rusage time trantime totiter traniter tranpoints accept rejected
.endc
.end
