* ==============================================================================
* loop_core.inc                 Whole-modulator testbench body, DC input
* ==============================================================================
* The including deck sets fclk, range, cycles, preroll and tsettle.

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/modulator.spice
.include $ROOT/benches/dsm_ctrl_cosim.inc

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Supplies ramp over 1 us. RST_N rises a quarter period after the first rising
* edge past tsettle, by which the output common mode has settled.
.param tclk   = {1/fclk}
.param tramp  = 1u
.param trst   = {ceil(tsettle/tclk)*tclk + 0.25*tclk}
.param tstep  = {tclk/16}
.param tstop  = {trst + (cycles + preroll + 8)*tclk}
.param vinp   = 0.675
.param vinn   = 0.425

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Driven directly: through 0.2 ohm, vdda stopped the solver with a timestep
* too small.
vdda   vdda 0 pwl(0 0 {tramp} {vdd})
vddd   vddd 0 pwl(0 0 {tramp} {vddd})
vssa   vssa 0 0
vssd   vssd 0 0

* ------------------------------------------------------------------------------
* References, bias and input
* ------------------------------------------------------------------------------
* The references come from a buffer that is up before this supply. Ramped
* with it, vrefp stopped the solver with a timestep too small at ss_cold.
vrefp  vrefp_s 0 0.80
rrefp  vrefp_s vrefp 10
vrefn  vrefn_s 0 0.30
rrefn  vrefn_s vrefn 10
vvcm   vcm_s 0 pwl(0 0 {tramp} 0.55)
rvcm   vcm_s vcm 100
ibias  vdda ibias_pin 10u
rbias  vdda ibias_pin 10meg
vinp   inp_s 0 pwl(0 0 {tramp} {vinp})
rinp   inp_s inp 50
vinn   inn_s 0 pwl(0 0 {tramp} {vinn})
rinn   inn_s inn 50

.include $ROOT/benches/pads.inc

* ------------------------------------------------------------------------------
* Clock, range and reset
* ------------------------------------------------------------------------------
vclk   clk_s 0 pulse(0 {vddd} {0.5*tclk} 1n 1n {0.5*tclk-1n} {tclk})
rclk   clk_s clk 50
vrange range_s 0 pwl(0 0 {tramp} {range*vddd})
rrange range_s range 1k
vrst   rst_s 0 pwl(0 0 {trst} 0 {trst+1n} {vddd})
rrst   rst_s rst_n 1k
cbs    bs 0 20f

xdut   vdda vssa vddd vssd inp inn vrefp vrefn vcm ibias_pin clk range rst_n bs modulator

* ------------------------------------------------------------------------------
* Forced time points
* ------------------------------------------------------------------------------
* A time point every 100 ps for 3 ns after every clock edge, rising and
* falling, so that no step spans a latch decision (PSP103 has no voltage
* limiting).
.include $ROOT/benches/forced_points.inc

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.csparam tstop   = {tstop}
.csparam tstep   = {tstep}
.csparam vsupd   = {vddd}
.csparam ncycles = {cycles}
.csparam nskip   = {preroll}
.csparam tsupply = {tramp}

* rshunt puts 100 GOhm from every node to ground. In the fast range the
* slow-range Miller nodes of both OTAs are reached only by off switches, and
* at ss_cold the kit's junctions give them almost no conductance: a mismatch
* sample there stopped with a timestep too small during the supply ramp. 100
* GOhm draws 5.5 pA from a summing node against 12.5 uA of input current.
.options method=gear reltol=1e-3 abstol=1e-10 klu rshunt=1e11
.save v(clk) v(bs) v(xdut.bsvalid) v(xdut.intrst) v(xdut.bit) v(xdut.bitb)
+     v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(vdda) v(vddd) i(vdda) i(vddd)

.control
set num_threads=1
* Without it, the XSPICE devices make ngspice drop trtol to 1.
set xtrtol=7
set wr_singlescale
set wr_vecnames
* Two time points can lie under 1e-15 s apart, which the default digits
* print as one time.
set numdgt=15
tran $&tstep $&tstop
rusage all
let bsvalid = v(xdut.bsvalid)
let intrst = v(xdut.intrst)
let bit = v(xdut.bit)
let bitb = v(xdut.bitb)
let o1p = v(xdut.o1p)
let o1n = v(xdut.o1n)
let o2p = v(xdut.o2p)
let o2n = v(xdut.o2n)
let idda = -i(vdda)
let iddd = -i(vddd)
wrdata loop.dat v(clk) v(bs) bsvalid intrst bit bitb o1p o1n o2p o2n v(vdda) idda v(vddd) iddd
echo "vddd $&vsupd" > params.txt
echo "vcm 0.55" >> params.txt
echo "target 0.5" >> params.txt
echo "cycles $&ncycles" >> params.txt
echo "preroll $&nskip" >> params.txt
echo "supply_ramp $&tsupply" >> params.txt
.endc
