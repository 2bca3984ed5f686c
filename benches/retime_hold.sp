retime_hold: hold race of the retiming latch against the comparator
* ==============================================================================
* retime_hold.sp                Retiming latch hold against a fast decision
* ==============================================================================
* The comparator input swings to the full integrator range and changes sign
* every cycle, so a new decision reaches the retiming latch right after every
* rising edge, which is the hold race of architecture section 6.

.param fclk   = 12.8e6
.param tclk   = {1/fclk}
.param tramp  = 0.5u
.param cycles = 16
.param tstart = {ceil(tramp/tclk + 4)*tclk}
.param tstop  = {tstart + cycles*tclk}
.param vdiff  = 0.3

* ------------------------------------------------------------------------------
* Supplies, clock and comparator input
* ------------------------------------------------------------------------------
vddd   vddd 0 pwl(0 0 {tramp} {vddd})
vssd   vssd 0 0
vdda   vdda 0 pwl(0 0 {tramp} {vdd})
vssa   vssa 0 0
vrefp  vrefp 0 0.8
vrefn  vrefn 0 0.3

vclk   clk_s 0 pulse(0 {vddd} {0.5*tclk} 1n 1n {0.5*tclk-1n} {tclk})
rclk   clk_s clk 50

* The sign changes 2 ns after each falling edge, where a DAC edge moves the
* second integrator in the loop.
vinp   inp_s 0 pulse({0.55-vdiff} {0.55+vdiff} {tclk+2n} 1n 1n {tclk-1n} {2*tclk})
vinn   inn_s 0 pulse({0.55+vdiff} {0.55-vdiff} {tclk+2n} 1n 1n {tclk-1n} {2*tclk})
rinp   inp_s o2p 1k
rinn   inn_s o2n 1k
vrst   rst 0 0

* ------------------------------------------------------------------------------
* Clock buffer, comparator, latches and DAC switch loads
* ------------------------------------------------------------------------------
xclk   clk ck ckb p1 p1b p2 p2b vddd vssd clock_phases
xcmp   o2p o2n ck setb rstb vddd vssd strongarm
xsr    setb rstb q qb vddd vssd sr_latch
xrt    q qb ck rst bit bitb vddd vssd retime_latch
xd1p   bitb d1p vrefp vrefn vdda vssa dac_switch
xd1n   bit  d1n vrefp vrefn vdda vssa dac_switch
xd2p   bitb d2p vrefp vrefn vdda vssa dac_switch
xd2n   bit  d2n vrefp vrefn vdda vssa dac_switch
rd1p   d1p vcm 40k
rd1n   d1n vcm 40k
rd2p   d2p vcm 40k
rd2n   d2n vcm 40k
vvcm   vcm 0 0.55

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
.csparam vsupd  = {vddd}

.options method=gear reltol=1e-4 abstol=1e-10 klu
.save v(ck) v(q) v(bit) v(xrt.clkb) v(xrt.xa) v(xrt.xb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p $&tstop 0 0.5n
rusage all
let clkb = v(xrt.clkb)
let xa = v(xrt.xa)
let xb = v(xrt.xb)
wrdata hold.dat v(ck) v(q) v(bit) clkb xa xb
echo "vddd $&vsupd" > params.txt
echo "window_start $&tstart" >> params.txt
.endc
.end
