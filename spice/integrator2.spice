* ==============================================================================
* integrator2.spice             Second integrator with the C0 direct path
* ==============================================================================
.subckt integrator2 VINP VINN OUTP OUTN SUMP SUMN GATEP GATEN BIT BITB VREFP VREFN VCM VBN RANGE RANGEB RESET P1 P1B P2 P2B VDDA VSSA

* ------------------------------------------------------------------------------
* Amplifier and common-mode loop
* ------------------------------------------------------------------------------
* SUM and GATE are one net in the modulator, as in integrator1.
xota  GATEP GATEN OUTP OUTN cmfb irep VBN RANGE RANGEB VDDA VSSA ota
xcmfb OUTP OUTN cmfb VCM vbref P1 P1B P2 P2B VDDA VSSA cmfb
* The CMFB reference of this amplifier: cmref holds the drain of the OTA's
* stage-two replica at VCM and returns the sink gate voltage for its current.
xcmref irep VCM vbref VBN RANGEB VDDA VSSA cmref
* Estimated wire loads between the OTA and cmref, which is not drawn yet
cwirep irep  VSSA 20f
cwvbr  vbref VSSA 20f

* ------------------------------------------------------------------------------
* R12 and DAC2 resistors
* ------------------------------------------------------------------------------
* R12 is 20 kOhm (1485 um), Rd2 40 kOhm (2970 um), both 0.5 um rsil.
xr12p  VINP SUMP VSSA rsil w=0.5u l=1485u b=0
xr12n  VINN SUMN VSSA rsil w=0.5u l=1485u b=0
xrdp   dacp SUMP VSSA rsil w=0.5u l=2970u b=0
xrdn   dacn SUMN VSSA rsil w=0.5u l=2970u b=0

* ------------------------------------------------------------------------------
* DAC2 legs
* ------------------------------------------------------------------------------
xdacp BITB dacp VREFP VREFN VDDA VSSA dac_switch
xdacn BIT  dacn VREFP VREFN VDDA VSSA dac_switch

* ------------------------------------------------------------------------------
* C0 direct path, 2 units a side (1.3 pF, 5.2 pF slow)
* ------------------------------------------------------------------------------
* C0 moves charge on each DAC2 edge, which puts k0 = 6 C0/C2 = 0.67 of the
* pulse straight onto the output and restores the full second-order NTF.
* R0 (3 kOhm, 214 um of 0.5 um rsil) spreads that charge over about 4 ns
* (16 ns slow), which the amplifier can follow. Without it the 0.1 ns DAC edge
* kicked the summing node, and the output spiked to 0.26 V a side, 0.2 V past
* its settled step. The charge is still delivered long before the next
* sampling edge, so k0 is unchanged.
xr0p  dacp c0p VSSA rsil w=0.5u l=214u b=0
xr0n  dacn c0n VSSA rsil w=0.5u l=214u b=0
xc0p  c0p SUMP RANGE RANGEB VDDA VSSA cap_bank units=2
xc0n  c0n SUMN RANGE RANGEB VDDA VSSA cap_bank units=2

* ------------------------------------------------------------------------------
* C2, 18 units a side (11.7 pF, 46.8 pF slow)
* ------------------------------------------------------------------------------
xc2p  OUTN SUMP RANGE RANGEB VDDA VSSA cap_bank units=18
xc2n  OUTP SUMN RANGE RANGEB VDDA VSSA cap_bank units=18

* ------------------------------------------------------------------------------
* Reset switch drive
* ------------------------------------------------------------------------------
* Each switch gate net carries about 0.6 pF. RESETD drives the NMOS gates and
* RESETB, one inverter later, the PMOS gates, so both open within about 0.3 ns.
xmrian rstin  RESET  VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmriap rstin  RESET  VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmrdn  RESETD rstin  VSSA VSSA sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmrdp  RESETD rstin  VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=1.74p ps=25.16u pd=12.58u
xmrbn  RESETB RESETD VSSA VSSA sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmrbp  RESETB RESETD VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=1.74p ps=25.16u pd=12.58u

* ------------------------------------------------------------------------------
* Reset switches across C2
* ------------------------------------------------------------------------------
* Both switch types sit near mid-rail, where a 1 um and 2 um pair reaches 115
* kOhm at ss, 1.08 V and -40 C. With 80 um each in 10 um fingers the pair is
* 0.72 kOhm there, so the 12.5 uA of the static DAC leaves 9 mV across it.
* The smaller drain faces the summing node.
xmrstpn SUMP RESETD OUTN VSSA sg13_lv_nmos w=80u l=0.13u ng=8 as=14.5p ad=11.6p ps=102.9u pd=82.32u
xmrstpp SUMP RESETB OUTN VDDA sg13_lv_pmos w=80u l=0.13u ng=8 as=14.5p ad=11.6p ps=102.9u pd=82.32u
xmrstnn SUMN RESETD OUTP VSSA sg13_lv_nmos w=80u l=0.13u ng=8 as=14.5p ad=11.6p ps=102.9u pd=82.32u
xmrstnp SUMN RESETB OUTP VDDA sg13_lv_pmos w=80u l=0.13u ng=8 as=14.5p ad=11.6p ps=102.9u pd=82.32u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* None remain. The OTA, its CMFB and the DAC switches are simulated from their
* extracted layouts, which carry their own wiring at these nodes.

.ends integrator2
