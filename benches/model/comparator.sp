comparator: decision threshold of the comparator
* ==============================================================================
* comparator.sp                 Comparator offset from a slow ramp
* ==============================================================================
* The input ramps slowly up and back down across the threshold. The comparator
* drives its SR latch, the retiming latch and both DAC legs into their Rd
* loads, as in the loop.

.param fclk   = 12.8e6
.param tclk   = {1/fclk}
.param tramp  = 0.5u
.param tstart = {ceil(tramp/tclk + 4)*tclk}
.param tstop  = {tstart + 2*ramp_cycles*tclk}
.param vramp  = 24m
.param ramp_cycles = 24

* ------------------------------------------------------------------------------
* Supplies, references and clock
* ------------------------------------------------------------------------------
vddd   vddd 0 pwl(0 0 {tramp} {vddd})
vssd   vssd 0 0
vdda   vdda 0 pwl(0 0 {tramp} {vdd})
vssa   vssa 0 0
vrefp  vrefp_s 0 0.8
rrefp  vrefp_s vrefp 10
vrefn  vrefn_s 0 0.3
rrefn  vrefn_s vrefn 10
vvcm   vcm 0 0.55

vclk   clk_s 0 pulse(0 {vddd} {0.5*tclk} 1n 1n {0.5*tclk-1n} {tclk})
rclk   clk_s clk 50

* ------------------------------------------------------------------------------
* Comparator input
* ------------------------------------------------------------------------------
* The ramp rises by 2 vramp over ramp_cycles and falls back, changing 2 ns
* after each falling edge, where a DAC edge moves integrator2 in the loop.
.param tr0  = {tstart - 0.5*tclk + 2n}
.param tr1  = {tr0 + ramp_cycles*tclk}
.param tr2  = {tr1 + ramp_cycles*tclk}
vinp   inp_s 0 pwl(0 {0.55-vramp/2} {tr0} {0.55-vramp/2} {tr1} {0.55+vramp/2} {tr2} {0.55-vramp/2})
vinn   inn_s 0 pwl(0 {0.55+vramp/2} {tr0} {0.55+vramp/2} {tr1} {0.55-vramp/2} {tr2} {0.55+vramp/2})
rinp   inp_s o2p 1k
rinn   inn_s o2n 1k
vrst   rst 0 0

* ------------------------------------------------------------------------------
* Comparator, latches and DAC legs
* ------------------------------------------------------------------------------
xclk   clk ck ckb p1 p1b p2 p2b vddd vssd clock_phases
xcmp   o2p o2n ck setb rstb vddd vssd strongarm
xsr    setb rstb q qb vddd vssd sr_latch
xrt    q qb ck rst bit bitb vddd vssd retime_latch
xd1p   bitb d1p vrefp vrefn vdda vssa dac_switch
xd1n   bit  d1n vrefp vrefn vdda vssa dac_switch
xd2p   bitb d2p vrefp vrefn vdda vssa dac_switch
xd2n   bit  d2n vrefp vrefn vdda vssa dac_switch
xrd1p  d1p vcm vssa rsil w=0.5u l=2970u b=0
xrd1n  d1n vcm vssa rsil w=0.5u l=2970u b=0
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

* ------------------------------------------------------------------------------
* Forced time points
* ------------------------------------------------------------------------------
* A time point every 100 ps for 3 ns after every clock edge, rising and
* falling, so that no step spans a latch decision (PSP103 has no voltage
* limiting).
.include $ROOT/benches/forced_points.inc

.csparam tstop  = {tstop}
.csparam tstart = {tstart}
.csparam tclk   = {tclk}
.csparam tr0    = {tr0}
.csparam tr1    = {tr1}
.csparam tr2    = {tr2}
.csparam vramp  = {vramp}

* rshunt puts 100 GOhm from every node to ground, a DC path for the slow-range
* Miller nodes of the OTA, which the fast range reaches only through off
* switches (Design failures, 1.41 and 1.42).
.options method=gear reltol=1e-4 abstol=1e-10 klu rshunt=1e11
.save v(clk) v(q) v(o2p) v(o2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p $&tstop 0 2n
wrdata ramp.dat v(clk) v(q) v(o2p) v(o2n)
echo "clock $&tclk" > params.txt
echo "ramp_start $&tr0" >> params.txt
echo "ramp_turn $&tr1" >> params.txt
echo "ramp_stop $&tr2" >> params.txt
echo "ramp_amplitude $&vramp" >> params.txt
rusage time trantime totiter traniter tranpoints accept rejected
.endc
.end
