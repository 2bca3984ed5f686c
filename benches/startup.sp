startup: supply ramp to settled bias and common mode
* ==============================================================================
* startup.sp                    Start-up from a 5 us supply ramp
* ==============================================================================
* IBIAS and CLK run from the start and RST_N stays low, as at power-up.

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/modulator.spice
.include $ROOT/build/rtl/dsm_ctrl.spice

.param fclk   = 12.8e6
.param range  = 0
.param tclk   = {1/fclk}
.param tramp  = 5u
.param tstop  = 14u
.param tstep  = {tclk/16}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* Driven directly: through 0.2 ohm, vdda stopped the solver with a timestep
* too small.
vdda   vdda 0 pwl(0 0 {tramp} {vdd})
vddd   vddd 0 pwl(0 0 {tramp} {vddd})
vssa   vssa 0 0
vssd   vssd 0 0
* The references come from a buffer that is up before this supply. Ramped
* with it, vrefp stopped the solver with a timestep too small at ss_cold.
vrefp  vrefp_s 0 0.80
rrefp  vrefp_s vrefp 10
vrefn  vrefn_s 0 0.30
rrefn  vrefn_s vrefn 10
vvcm   vcm_s 0 pwl(0 0 {tramp} 0.55)
rvcm   vcm_s vcm 100
vinp   inp_s 0 pwl(0 0 {tramp} 0.675)
rinp   inp_s inp 50
vinn   inn_s 0 pwl(0 0 {tramp} 0.425)
rinn   inn_s inn 50

* Pads of pads.inc, except IBIAS, which is fed on the die with 0.1 pF
cpadrp vrefp     0 1p
cpadrn vrefn     0 1p
cpadcm vcm       0 1p
cpadip inp       0 1p
cpadin inn       0 1p
cpadib ibias_pin 0 0.1p

* ------------------------------------------------------------------------------
* IBIAS source
* ------------------------------------------------------------------------------
* A PMOS mirror on VDDA, so the pin sees a real compliance limit. Its reference
* current rises with the supply, as one from a reference block on VDDA would.
iref   ibias_gate 0 pwl(0 0 {tramp} 10u)
xmsrcd ibias_gate ibias_gate vdda vdda sg13_lv_pmos w=16u l=2u ng=1
+      as=4.64p ad=4.64p ps=32.58u pd=32.58u
xmsrc  ibias_src  ibias_gate vdda vdda sg13_lv_pmos w=16u l=2u ng=1
+      as=4.64p ad=4.64p ps=32.58u pd=32.58u
vibias ibias_src ibias_pin 0

* ------------------------------------------------------------------------------
* Clock, range and reset
* ------------------------------------------------------------------------------
vclk   clk_s 0 pulse(0 {vddd} {0.5*tclk} 1n 1n {0.5*tclk-1n} {tclk})
rclk   clk_s clk 50
vrange range_s 0 pwl(0 0 {tramp} {range*vddd})
rrange range_s range 1k
vrst   rst_n 0 0
cbs    bs 0 20f

* Forced time points: a time point every 100 ps for 3 ns after every clock
* edge, rising and falling, so that no step spans a latch decision (PSP103
* has no voltage limiting).
.include $ROOT/benches/forced_points.inc

xdut   vdda vssa vddd vssd inp inn vrefp vrefn vcm ibias_pin clk range rst_n bs modulator

.csparam tstop = {tstop}
.csparam tstep = {tstep}

* Through the reset hold the comparator decides on inputs near 0 V. With a
* relative tolerance of 1e-3, Newton ran away inside one such decision at
* ff_hot in the fast range (5.743 us), time points forced every 100 ps
* notwithstanding; 1e-4, as in every bench but the loop runs, carries it through.
* rshunt puts 100 GOhm from every node to ground, a DC path for the slow-range
* Miller nodes of the OTA, which the fast range reaches only through off
* switches (Design failures, 1.41 and 1.42).
.options method=gear reltol=1e-4 abstol=1e-10 klu rshunt=1e11
.save v(clk) v(vdda) v(ibias_pin) i(vibias) @n.xdut.xbias.xmb0.nsg13_lv_nmos[ids]
.save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.vbn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "vcm 0.55" > params.txt
echo "cm_tolerance 0.010" >> params.txt
echo "bias_tolerance 0.01" >> params.txt
echo "ramp_start 0" >> params.txt
echo "ibias 10e-6" >> params.txt

tran $&tstep $&tstop
let o1p = v(xdut.o1p)
let o1n = v(xdut.o1n)
let o2p = v(xdut.o2p)
let o2n = v(xdut.o2n)
let vbn = v(xdut.vbn)
let pin = v(ibias_pin)
let ipin = i(vibias)
let imb0 = @n.xdut.xbias.xmb0.nsg13_lv_nmos[ids]
wrdata startup_fast.dat v(clk) o1p o1n o2p o2n vbn v(vdda) pin ipin imb0
rusage all
destroy all

alterparam range = 1
alterparam fclk = 3.2e6
reset
tran $&tstep $&tstop
let o1p = v(xdut.o1p)
let o1n = v(xdut.o1n)
let o2p = v(xdut.o2p)
let o2n = v(xdut.o2n)
let vbn = v(xdut.vbn)
let pin = v(ibias_pin)
let ipin = i(vibias)
let imb0 = @n.xdut.xbias.xmb0.nsg13_lv_nmos[ids]
wrdata startup_slow.dat v(clk) o1p o1n o2p o2n vbn v(vdda) pin ipin imb0
rusage all
.endc
.end
