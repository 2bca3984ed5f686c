noise: input-referred noise of integrator1 and the passives at the corner
* ==============================================================================
* noise.sp                      Integrator1 noise and passive values
* ==============================================================================
* The amplifier of integrator1 with its input and DAC1 resistors and C1, fast
* range. .noise needs an operating point, which the clocked CMFB cannot give,
* so the amplifier's CMFB input is held by a source at the level that a DC
* sweep finds for VCM at the outputs, and a 1 GOhm resistor across each C1
* sets the DC level of the differential output; its noise current is 0.5% of
* that of Rin and Rd1 in power. The DAC switches, whose 40 Ohm adds 0.1% to
* Rd1, are left out: each Rd1 returns to VCM.

.param vcmfb = 0.6
* Element sizes of integrator1 and integrator2, written by the model bench
.include geometry.inc

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
vssa   vssa 0 0
vvcm   vcm 0 0.55
ibias  vdda ibias_pin 10u
rbias  vdda ibias_pin 10meg
vrng   rng 0 0
vrngb  rngb 0 {vddd}
xbias  ibias_pin rng rngb vbn vbnc vdda vssa bias

* ------------------------------------------------------------------------------
* Integrator1 at DC
* ------------------------------------------------------------------------------
vinp   inp 0 dc 0.55 ac 1
vinn   inn 0 dc 0.55
vcm_c  cmfb 0 {vcmfb}
xota   sump sumn outp outn cmfb irep vbn rng rngb vdda vssa ota
xcmref irep vcm vbref vbn rngb vdda vssa cmref
xrinp  inp  sump vssa rsil w={w_rin} l={l_rin} b=0
xrinn  inn  sumn vssa rsil w={w_rin} l={l_rin} b=0
xrdp   vcm  sump vssa rsil w={w_rd1} l={l_rd1} b=0
xrdn   vcm  sumn vssa rsil w={w_rd1} l={l_rd1} b=0
xc1p   outn sump rng rngb vdda vssa cap_bank units={units_c1}
xc1n   outp sumn rng rngb vdda vssa cap_bank units={units_c1}
rdcp   outn sump 1g
rdcn   outp sumn 1g

* ------------------------------------------------------------------------------
* Passives of both integrators, apart from the circuit
* ------------------------------------------------------------------------------
* Each resistor carries 0.5 V, as Rd1 does in the loop. Each bank is read by
* its AC current at 1 MHz, fast range.
vtr    tr 0 0.5
xrin   tr rin_m vssa rsil w={w_rin} l={l_rin} b=0
vrin   rin_m 0 0
xrd1   tr rd1_m vssa rsil w={w_rd1} l={l_rd1} b=0
vrd1   rd1_m 0 0
xr12   tr r12_m vssa rsil w={w_r12} l={l_r12} b=0
vr12   r12_m 0 0
xrd2   tr rd2_m vssa rsil w={w_rd2} l={l_rd2} b=0
vrd2   rd2_m 0 0
vtc    tc 0 dc 0.55 ac 1
xc1    tc c1_m rng rngb vdda vssa cap_bank units={units_c1}
vc1    c1_m 0 0.55
xc2    tc c2_m rng rngb vdda vssa cap_bank units={units_c2}
vc2    c2_m 0 0.55
xc0    tc c0_m rng rngb vdda vssa cap_bank units={units_c0}
vc0    c0_m 0 0.55

* rshunt puts 100 GOhm from every node to ground. The slow-range Miller
* nodes of the OTA are reached only by off switches in the fast range, and
* without a DC path there the operating point at ss_cold fell back to a
* transient start that left the outputs 10 to 130 mV off VCM. 100 GOhm on
* a summing node adds 1e-6 of the current noise of Rin.
.options method=gear reltol=1e-4 abstol=1e-12 rshunt=1e11

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

* resistors
op
let r_rin = 0.5/i(vrin)
let r_rd1 = 0.5/i(vrd1)
let r_r12 = 0.5/i(vr12)
let r_rd2 = 0.5/i(vrd2)
echo "r_rin $&r_rin" > passives.txt
echo "r_rd1 $&r_rd1" >> passives.txt
echo "r_r12 $&r_r12" >> passives.txt
echo "r_rd2 $&r_rd2" >> passives.txt
destroy all

* capacitors
ac lin 1 1meg 1meg
let c_c1 = abs(imag(i(vc1)))/(2*pi*1e6)
let c_c2 = abs(imag(i(vc2)))/(2*pi*1e6)
let c_c0 = abs(imag(i(vc0)))/(2*pi*1e6)
echo "c_c1 $&c_c1" >> passives.txt
echo "c_c2 $&c_c2" >> passives.txt
echo "c_c0 $&c_c0" >> passives.txt
destroy all

* CMFB level for VCM at the outputs
dc vcm_c 0.1 1.1 0.005
let cm = 0.5*(v(outp) + v(outn))
meas dc level when cm=0.55 cross=1
if level > 0.1
  set cmfb_level = $&level
  alter vcm_c dc = $&level
else
  echo "noise: no CMFB level puts the outputs at VCM"
  quit 1
end
destroy all
op
let cm_check = 0.5*(v(outp) + v(outn)) - 0.55
let out_diff = v(outp) - v(outn)
echo "cmfb_level $cmfb_level" > noise.txt
echo "cm_error $&cm_check" >> noise.txt
echo "out_diff $&out_diff" >> noise.txt
destroy all

* input-referred noise over the band
noise v(outp,outn) vinp dec 20 100 50k
setplot noise1
wrdata noise_spectrum.dat inoise_spectrum
setplot noise2
echo "inoise_total $&inoise_total" >> noise.txt
echo "onoise_total $&onoise_total" >> noise.txt
quit 0
.endc
.end
