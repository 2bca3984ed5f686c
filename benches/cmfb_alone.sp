cmfb_alone: CMFB charge transfer after a 100 mV output common-mode step
* ==============================================================================
* cmfb_alone.sp                 CMFB alone with its amplifier load
* ==============================================================================
* The outputs are driven from sources, so no amplifier loop acts. The CMFB
* node must settle at VBREF plus the output common-mode error. The outputs
* step twice: first 0.2 V apart, from a common mode at VCM to 100 mV above,
* then both equal, from 100 mV below VCM to VCM itself, where every output
* switch sits at mid-rail. The figure is the slower of the two.

.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/clock_phases.spice
.include $ROOT/build/xschem/cmref.spice

.param fclk   = 12.8e6
.param tclk   = {1/fclk}
.param split  = 20
.param equal  = 81
.param tsplit = {(split + 0.7)*tclk}
.param tdrop  = {(split + 41.7)*tclk}
.param tequal = {(equal + 0.7)*tclk}
.param tstop  = {(equal + 41)*tclk}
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
xbias  ibias_pin rng rngb vbn vbnc vdda vssa bias

* ------------------------------------------------------------------------------
* Clock phases and their wire loads
* ------------------------------------------------------------------------------

vclk   clk_s 0 pulse(0 {vddd} {0.5*tclk} 1n 1n {0.5*tclk-1n} {tclk})
rclk   clk_s clk 50
xclk   clk ck ckb p1 p1b p2 p2b vddd vssa clock_phases
cwp1   p1  vssa 40f
cwp1b  p1b vssa 40f
cwp2   p2  vssa 40f
cwp2b  p2b vssa 40f

* ------------------------------------------------------------------------------
* Forced time points
* ------------------------------------------------------------------------------
* A time point every 100 ps for 3 ns after every clock edge, rising and
* falling, so that no step spans a latch decision (PSP103 has no voltage
* limiting).
.include $ROOT/benches/forced_points.inc

* ------------------------------------------------------------------------------
* Outputs: 0.2 V apart and stepped up by 100 mV, then equal and stepped to VCM
* ------------------------------------------------------------------------------

voutp  outp_s 0 pwl(0 0.65 {tsplit} 0.65 {tsplit+2n} 0.75 {tdrop} 0.75 {tdrop+2n} 0.45
+                   {tequal} 0.45 {tequal+2n} 0.55)
routp  outp_s outp 100
voutn  outn_s 0 pwl(0 0.45 {tsplit} 0.45 {tsplit+2n} 0.55 {tdrop} 0.55 {tdrop+2n} 0.45
+                   {tequal} 0.45 {tequal+2n} 0.55)
routn  outn_s outn 100

* ------------------------------------------------------------------------------
* CMFB and its load, the stage-two sinks of the amplifier
* ------------------------------------------------------------------------------
* VBREF comes from the CMFB's own cmref, fed with the 22 uA that the OTA's
* stage-two replica gives at tt in the fast range.

xdut   outp outn cmfb vcm vbref p1 p1b p2 p2b vdda vssa cmfb
vsink  sink 0 0.55
xm7    sink cmfb vssa vssa sg13_lv_nmos w=76u l=1u ng=19 as=11.6p ad=11.6p ps=85.8u pd=85.8u
xm8    sink cmfb vssa vssa sg13_lv_nmos w=76u l=1u ng=19 as=11.6p ad=11.6p ps=85.8u pd=85.8u

irep   vdda irep 22u
xcmref irep vcm vbref vbn rngb vdda vssa cmref
cwirep irep  vssa 20f
cwvbr  vbref vssa 20f

.csparam tclk  = {tclk}
.csparam split = {split}
.csparam equal = {equal}
.csparam tstop = {tstop}
.csparam tmax  = {tmax}

.options method=gear reltol=1e-4
.save v(cmfb) v(vbref) v(vcm) v(outp) v(outn)

.control
set num_threads=1
tran $&tmax $&tstop 0 $&tmax
rusage all
let reached = time[length(time) - 1]
if reached < tstop - 1n
  echo "cmfb_alone: the transient stopped at $&reached s"
  quit 1
end

* Error of the CMFB node against its ideal value, read 2 ns before each
* rising clock edge. The two sampling capacitors alternate, so settling is
* judged against the last sample of the same parity, once the final error
* is shown to lie within a tenth of the step.
let error = v(cmfb) - v(vbref) - (0.5*(v(outp) + v(outn)) - v(vcm))
let tolerance = 1m
let cycles = 40
let samples = vector(40)
let settled = vector(2)
let k = 0
while k < 2
  let start = split
  if k = 1
    let start = equal
  end
  let n = 0
  while n < cycles
    let at = (start + 1.5 + n)*tclk - 2n
    meas tran sample find error at=$&at
    let samples[n] = sample
    let n = n + 1
  end
  let at = (start - 0.5)*tclk - 2n
  meas tran before find error at=$&at

  let final_even = samples[cycles - 2]
  let final_odd = samples[cycles - 1]
  let before_mv = before*1000
  let after_mv = 500*(final_even + final_odd)
  let first_mv = samples[0]*1000
  if k = 0
    echo "offset_before_split_mv = $&before_mv"
    echo "offset_after_split_mv = $&after_mv"
    echo "first_error_split_mv = $&first_mv"
  else
    echo "offset_before_equal_mv = $&before_mv"
    echo "offset_after_equal_mv = $&after_mv"
    echo "first_error_equal_mv = $&first_mv"
  end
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
  let settled[k] = last + 1
  let k = k + 1
end

let split_cycles = settled[0]
let equal_cycles = settled[1]
let settle = vecmax(settled)
echo "settle_split_cycles = $&split_cycles"
echo "settle_equal_cycles = $&equal_cycles"
echo "settle_cycles = $&settle"
quit 0
.endc
.end
