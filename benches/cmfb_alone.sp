cmfb_alone: CMFB charge transfer after a 100 mV output common-mode step
* ==============================================================================
* cmfb_alone.sp                 CMFB alone with its amplifier load
* ==============================================================================
* The outputs are driven from sources, so no amplifier loop acts. The CMFB
* node must settle at VBREF plus the output common-mode error.

.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/clock_phases.spice

.param fclk   = 12.8e6
.param tclk   = {1/fclk}
.param step   = 20
.param tstep  = {(step + 0.7)*tclk}
.param tstop  = {(step + 41)*tclk}
.param tmax   = {tclk/32}

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
vssa   vssa 0 0
vvcm   vcm_s 0 0.55
rvcm   vcm_s vcm 100
cpadcm vcm 0 1p
ibias  vdda ibias_pin 10u
cpadib ibias_pin 0 1p
vrng   rng 0 0
vrngb  rngb 0 {vdd}
xbias  ibias_pin rng rngb vbn vbnc vbref vdda vssa bias

* ------------------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------------------

vclk   clk_s 0 pulse(0 {vddd} {0.5*tclk} 1n 1n {0.5*tclk-1n} {tclk})
rclk   clk_s clk 50
xclk   clk ck ckb p1 p1b p2 p2b vddd vssa clock_phases

* ------------------------------------------------------------------------------
* Outputs: 0.2 V differential, common mode stepped by 100 mV
* ------------------------------------------------------------------------------

voutp  outp_s 0 pwl(0 0.65 {tstep} 0.65 {tstep+2n} 0.75)
routp  outp_s outp 100
voutn  outn_s 0 pwl(0 0.45 {tstep} 0.45 {tstep+2n} 0.55)
routn  outn_s outn 100

* ------------------------------------------------------------------------------
* CMFB and its load, the stage-two sinks of the amplifier
* ------------------------------------------------------------------------------

xdut   outp outn cmfb vcm vbref p1 p1b p2 p2b vdda vssa cmfb
vsink  sink 0 0.55
xm7    sink cmfb vssa vssa sg13_lv_nmos w=68u l=1u ng=17 as=10.44p ad=10.44p ps=77.22u pd=77.22u
xm8    sink cmfb vssa vssa sg13_lv_nmos w=68u l=1u ng=17 as=10.44p ad=10.44p ps=77.22u pd=77.22u

.csparam tclk  = {tclk}
.csparam step  = {step}
.csparam tstop = {tstop}
.csparam tmax  = {tmax}

.options method=gear reltol=1e-4
.save v(cmfb) v(vbref) v(vcm) v(outp) v(outn)

.control
set num_threads=1
tran $&tmax $&tstop 0 $&tmax
rusage all

* Error of the CMFB node against its ideal value, read 2 ns before each
* rising clock edge. The two sampling capacitors alternate, so settling is
* judged against the last sample of the same parity, once the final error
* is shown to lie within a tenth of the step.
let error = v(cmfb) - v(vbref) - (0.5*(v(outp) + v(outn)) - v(vcm))
let tolerance = 1m
let cycles = 40
let samples = vector(40)
let n = 0
while n < cycles
  let at = (step + 1.5 + n)*tclk - 2n
  meas tran sample find error at=$&at
  let samples[n] = sample
  let n = n + 1
end
let at = (step - 0.5)*tclk - 2n
meas tran before find error at=$&at

let final_even = samples[cycles - 2]
let final_odd = samples[cycles - 1]
let before_mv = before*1000
let after_mv = 500*(final_even + final_odd)
let first_mv = samples[0]*1000
echo "offset_before_mv = $&before_mv"
echo "offset_after_mv = $&after_mv"
echo "first_error_mv = $&first_mv"
if abs(final_even) > 10m | abs(final_odd) > 10m
  echo "cmfb_alone: the CMFB node ends more than 10 mV from its ideal value"
  quit 1
end
let last = -1
let n = 0
while n < cycles
  let final = final_even
  if n % 2 = 1
    let final = final_odd
  end
  if abs(samples[n] - final) > tolerance
    let last = n
  end
  let n = n + 1
end
if last >= cycles - 4
  echo "cmfb_alone: the CMFB node is not settled by the end of the run"
  quit 1
end
let settle = last + 1
echo "settle_cycles = $&settle"
quit 0
.endc
.end
