dac_edge: DAC edge timing as integrator1's output shows it
* ==============================================================================
* dac_edge.sp                   DAC edges seen through integrator1
* ==============================================================================
* The comparator path drives the DAC legs of integrator1 with the decision
* pattern 1 1 0 1, whose average matches the 0.5 FS input, so integrator1
* steps up and down about a fixed level. Its output at each sampling edge,
* fitted against the DAC level before and after each edge, gives the moment
* at which the DAC current acts on it: the retiming latch, the switch driver,
* the switch, Rd1 and the settling of OTA1 together. Integrator2's DAC legs
* load the bit lines as in the loop.

.include $ROOT/spice/integrator1.spice

.param fclk   = 12.8e6
.param tclk   = {1/fclk}
.param tramp  = 1u
.param trel   = {ceil(2u/tclk)*tclk}
.param cycles = 16
.param tstop  = {trel + (cycles + 0.5)*tclk}
.param vpat   = 0.1

* ------------------------------------------------------------------------------
* Supplies, references, bias and clock
* ------------------------------------------------------------------------------
vdda   vdda 0 pwl(0 0 {tramp} {vdd})
vddd   vddd 0 pwl(0 0 {tramp} {vddd})
vssa   vssa 0 0
vssd   vssd 0 0
vrefp  vrefp_s 0 pwl(0 0 {tramp} 0.80)
rrefp  vrefp_s vrefp 10
vrefn  vrefn_s 0 pwl(0 0 {tramp} 0.30)
rrefn  vrefn_s vrefn 10
vvcm   vcm_s 0 pwl(0 0 {tramp} 0.55)
rvcm   vcm_s vcm 100
ibias  vdda ibias_pin 10u
rbias  vdda ibias_pin 10meg
vrng   rng 0 0
vrngb  rngb_s 0 pwl(0 0 {tramp} {vddd})
rrngb  rngb_s rngb 1k
xbias  ibias_pin rng rngb vbn vbnc vdda vssa bias

vclk   clk_s 0 pulse(0 {vddd} {0.5*tclk} 1n 1n {0.5*tclk-1n} {tclk})
rclk   clk_s clk 50
xclk   clk ck ckb p1 p1b p2 p2b vddd vssd clock_phases

* ------------------------------------------------------------------------------
* Input at 0.5 FS and the decision pattern
* ------------------------------------------------------------------------------
vinp   inp_s 0 pwl(0 0 {tramp} 0.675)
rinp   inp_s inp 50
vinn   inn_s 0 pwl(0 0 {tramp} 0.425)
rinn   inn_s inn 50

* The comparator input repeats + + - + over four cycles and changes 2 ns
* after each falling edge. Integrator1 leaves reset at trel, on a falling
* edge, and the retiming latch with it.
vpat   pat 0 pwl(0 {vpat} {trel+2n} {vpat} {trel+2n+1n} {vpat}
+  {trel+2*tclk+2n} {vpat} {trel+2*tclk+3n} {-vpat} {trel+3*tclk+2n} {-vpat} {trel+3*tclk+3n} {vpat}
+  {trel+4*tclk+2n} {vpat}) r={trel+2n}
bcp    cp_s 0 v = 0.55 + 0.5*v(pat)
bcn    cn_s 0 v = 0.55 - 0.5*v(pat)
rcp    cp_s o2p 1k
rcn    cn_s o2n 1k

vrst   rst_s 0 pwl(0 {vddd} {trel-1n} {vddd} {trel} 0)
rrst   rst_s rst 1k

* ------------------------------------------------------------------------------
* Quantizer path and integrator1
* ------------------------------------------------------------------------------
xcmp   o2p o2n ck setb rstb vddd vssd strongarm
xsr    setb rstb q qb vddd vssd sr_latch
xrt    q qb ck rst bit bitb vddd vssd retime_latch
xint1  inp inn o1p o1n s1p s1n s1p s1n bit bitb vrefp vrefn vcm vbn
+      rng rngb rst p1 p1b p2 p2b vdda vssa integrator1
xd2p   bitb d2p vrefp vrefn vdda vssa dac_switch
xd2n   bit  d2n vrefp vrefn vdda vssa dac_switch
xrd2p  d2p vcm vssa rsil w=0.5u l=2970u b=0
xrd2n  d2n vcm vssa rsil w=0.5u l=2970u b=0

* Wire loads of the top cell
cwck   ck   vssd 80f
cwbit  bit  vssd 60f
cwbitb bitb vssd 60f
cwsetb setb vssd 10f
cwrstb rstb vssd 10f
cwq    q    vssd 10f
cwqb   qb   vssd 10f
cwo1p  o1p  vssa 30f
cwo1n  o1n  vssa 30f

* ------------------------------------------------------------------------------
* Forced time points
* ------------------------------------------------------------------------------
* A time point every 100 ps for 3 ns after every clock edge, rising and
* falling, so that no step spans a latch decision (PSP103 has no voltage
* limiting).
.include $ROOT/benches/forced_points.inc

.csparam tstop = {tstop}
.csparam tclk  = {tclk}
.csparam trel  = {trel}
.csparam vsupd = {vddd}

* rshunt puts 100 GOhm from every node to ground, a DC path for the slow-range
* Miller nodes of the OTA, which the fast range reaches only through off
* switches (Design failures, 1.41 and 1.42).
.options method=gear reltol=1e-4 abstol=1e-10 klu rshunt=1e11
.save v(clk) v(bit) v(o1p) v(o1n) v(vcm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p $&tstop 0 2n
wrdata edges.dat v(clk) v(bit) v(o1p) v(o1n) v(vcm)
echo "clock $&tclk" > params.txt
echo "release $&trel" >> params.txt
echo "vddd $&vsupd" >> params.txt
rusage time trantime totiter traniter tranpoints accept rejected
.endc
.end
