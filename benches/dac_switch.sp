* dac_switch on resistance testbench

* ==============================================================================
* dac_switch.sp               On resistance of one DAC switch leg
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdda    vdda    0   {vdd}
vssa    vssa    0   0
vrefp   vrefp   0   0.8
vrefn   vrefn   0   0.3

vhigh   dhigh_s 0   {vdd}
rhigh   dhigh_s dhigh   100
vlow    dlow_s  0   0
rlow    dlow_s  dlow    100

* ------------------------------------------------------------------------------
* Four legs, two per state, each loaded with its own test current
* ------------------------------------------------------------------------------

* D = 1, current drawn out of OUT through the PMOS
xp10    dhigh   outp10  vrefp vrefn vdda vssa   dac_switch
xp20    dhigh   outp20  vrefp vrefn vdda vssa   dac_switch
ip10    outp10  vssa    10u
ip20    outp20  vssa    20u

* D = 0, current pushed into OUT through the NMOS
xn10    dlow    outn10  vrefp vrefn vdda vssa   dac_switch
xn20    dlow    outn20  vrefp vrefn vdda vssa   dac_switch
in10    vdda    outn10  10u
in20    vdda    outn20  20u

.control
set num_threads=1
op

* Slope between the two test currents, which removes any offset
let ron_p = (v(outp10) - v(outp20)) / 10u
let ron_n = (v(outn20) - v(outn10)) / 10u

* Reject a leg that is not fully on, for example after a failed operating point
let outp_error = abs(v(outp10) - 0.8)
let outn_error = abs(v(outn10) - 0.3)
if ron_p > 0 & ron_p < 1e4 & outp_error < 0.05
  if ron_n > 0 & ron_n < 1e4 & outn_error < 0.05
    let ron = ron_p
    if ron_n > ron_p
      let ron = ron_n
    end
    echo "ron_ohm = $&ron"
    echo "ron_p_ohm = $&ron_p"
    echo "ron_n_ohm = $&ron_n"
    quit 0
  end
end
echo "dac_switch: on resistance not measured"
quit 1
.endc

.end
