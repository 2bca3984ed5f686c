ota_alone: OTA DC gain across the swing with the DC load of integrator1
* ==============================================================================
* ota_alone.sp                  OTA alone, held output levels, both ranges
* ==============================================================================
* The OTA closes a resistive loop with a gain of five and its clocked CMFB.
* Each output carries the 20 kOhm that R12 puts on integrator1: 22.2 kOhm to
* VCM in parallel with the 200 kOhm feedback. The input steps the outputs to
* -0.36, 0 and +0.36 V a side, and every level is held long enough to settle.

.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/clock_phases.spice
.include $ROOT/build/xschem/cmfb.spice
.include $ROOT/build/xschem/cmref.spice

* ------------------------------------------------------------------------------
* Run selection and timing
* ------------------------------------------------------------------------------
* h0 ends the hold at mid-scale that the start-up ends in, h1 the hold low and
* h2 the hold high, which follows a step twice as large. In the slow range the
* amplifier of cmref, at a quarter of its fast-range current, takes about
* 3 us after the ramp to pull the output common mode within 10 mV of VCM
* (ss_cold), so h0 comes 8 cycles later there.
.param fclk   = 12.8e6
.param range  = 0
.param tclk   = {1/fclk}
.param tramp  = 1u
.param hold   = {12 - 2*range}
.param h0     = {ceil(2u/tclk + 14*range)*tclk}
.param h1     = {h0 + hold*tclk}
.param h2     = {h1 + (hold + 2)*tclk}
.param tstop  = {h2 + 0.2*tclk}
.param tmax   = {tclk/50}
.param tedge  = 1n
.param vstep  = 0.144

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

vdda   vdda 0 pwl(0 0 {tramp} {vdd})
vddd   vddd 0 pwl(0 0 {tramp} {vddd})
vssa   vssa 0 0
vvcm   vcm_s 0 pwl(0 0 {tramp} 0.55)
rvcm   vcm_s vcm 100
cpadcm vcm 0 1p
ibias  vdda ibias_pin 10u
rbias  vdda ibias_pin 10meg
cpadib ibias_pin 0 1p
vrng   rng_s 0 pwl(0 0 {tramp} {range*vddd})
rrng   rng_s rng 1k
vrngb  rngb_s 0 pwl(0 0 {tramp} {(1-range)*vddd})
rrngb  rngb_s rngb 1k
xbias  ibias_pin rng rngb vbn vbnc vdda vssa bias

* ------------------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------------------

vclk   clk_s 0 pulse(0 {vddd} {0.5*tclk} 1n 1n {0.5*tclk-1n} {tclk})
rclk   clk_s clk 50
xclk   clk ck ckb p1 p1b p2 p2b vddd vssa clock_phases

* ------------------------------------------------------------------------------
* Forced time points
* ------------------------------------------------------------------------------
* A time point every 100 ps for 3 ns after every clock edge, rising and
* falling, where the divider latches of the clock phases and the CMFB's
* switches move, so that no step spans a latch decision (PSP103 has no
* voltage limiting).
.include $ROOT/benches/forced_points.inc

* ------------------------------------------------------------------------------
* Input: mid-scale, then low, then high
* ------------------------------------------------------------------------------
* A differential input of vstep moves the outputs by five times as much.

vinp   inp_s 0 pwl(0 0 {tramp} 0.55 {h0} 0.55 {h0+tedge} {0.55-vstep/2}
+      {h1} {0.55-vstep/2} {h1+tedge} {0.55+vstep/2})
rinp   inp_s inp 50
vinn   inn_s 0 pwl(0 0 {tramp} 0.55 {h0} 0.55 {h0+tedge} {0.55+vstep/2}
+      {h1} {0.55+vstep/2} {h1+tedge} {0.55-vstep/2})
rinn   inn_s inn 50
cpadip inp 0 1p
cpadin inn 0 1p

* ------------------------------------------------------------------------------
* OTA, feedback and load
* ------------------------------------------------------------------------------
* Input and feedback resistors are rppd, whose ratio holds at every corner
* and whose small area keeps their capacitance off the summing nodes. As
* rsil, the feedback put 0.7 pF on each summing node, and the loop rang for
* ten cycles after each step in the fast range.

xdut   sump sumn outp outn cmfb irep vbn rng rngb vdda vssa ota
xcmfb  outp outn cmfb vcm vbref p1 p1b p2 p2b vdda vssa cmfb
xcmref irep vcm vbref vbn rngb vdda vssa cmref
xrinp  inp  sump vssa rppd w=0.5u l=77u b=0
xrinn  inn  sumn vssa rppd w=0.5u l=77u b=0
xrfp   outn sump vssa rppd w=0.5u l=385u b=0
xrfn   outp sumn vssa rppd w=0.5u l=385u b=0
xrlp   outp vcm  vssa rsil w=0.5u l=1650u b=0
xrln   outn vcm  vssa rsil w=0.5u l=1650u b=0

.csparam tclk  = {tclk}
.csparam tstop = {tstop}
.csparam tmax  = {tmax}
.csparam h0    = {h0}
.csparam h1    = {h1}
.csparam h2    = {h2}

* rshunt puts 100 GOhm from every node to ground, a DC path for the slow-range
* Miller nodes of the OTA, which the fast range reaches only through off
* switches (Design failures, 1.41 and 1.42).
.options method=gear reltol=1e-4 abstol=1e-10 klu rshunt=1e11
.save v(clk) v(sump) v(sumn) v(outp) v(outn) v(vcm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
echo "vcm 0.55" > params.txt
echo "swing 0.31" >> params.txt

* fast range
tran $&tmax $&tstop 0 $&tmax
wrdata hold_fast.dat v(clk) v(sump) v(sumn) v(outp) v(outn) v(vcm)
echo "clock_fast $&tclk" >> params.txt
echo "hold0_fast $&h0" >> params.txt
echo "hold1_fast $&h1" >> params.txt
echo "hold2_fast $&h2" >> params.txt
rusage time trantime totiter traniter tranpoints accept rejected
destroy all

* slow range
alterparam range = 1
alterparam fclk = 3.2e6
reset
tran $&tmax $&tstop 0 $&tmax
wrdata hold_slow.dat v(clk) v(sump) v(sumn) v(outp) v(outn) v(vcm)
echo "clock_slow $&tclk" >> params.txt
echo "hold0_slow $&h0" >> params.txt
echo "hold1_slow $&h1" >> params.txt
echo "hold2_slow $&h2" >> params.txt
rusage time trantime totiter traniter tranpoints accept rejected
.endc
.end
