* ==============================================================================
* integrator2.spice             Second integrator with the C0 direct path
* ==============================================================================
.subckt integrator2 VINP VINN OUTP OUTN SUMP SUMN GATEP GATEN BIT BITB VREFP VREFN VCM VBN VBNC VBREF RANGE RANGEB RESET P1 P1B P2 P2B VDDA VSSA

* ------------------------------------------------------------------------------
* Amplifier and common-mode loop
* ------------------------------------------------------------------------------
* SUM and GATE are one net in the modulator, as in integrator1.
* VBNC stays a port for the top cell, though the amplifier no longer uses it.
xota  GATEP GATEN OUTP OUTN cmfb VBN RANGE RANGEB VDDA VSSA ota
xcmfb OUTP OUTN cmfb VCM VBREF P1 P1B P2 P2B VDDA VSSA cmfb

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
xc0p  dacp SUMP RANGE RANGEB VDDA VSSA cap_bank units=2
xc0n  dacn SUMN RANGE RANGEB VDDA VSSA cap_bank units=2

* ------------------------------------------------------------------------------
* C2, 18 units a side (11.7 pF, 46.8 pF slow)
* ------------------------------------------------------------------------------
xc2p  OUTN SUMP RANGE RANGEB VDDA VSSA cap_bank units=18
xc2n  OUTP SUMN RANGE RANGEB VDDA VSSA cap_bank units=18

* ------------------------------------------------------------------------------
* Reset switch drive
* ------------------------------------------------------------------------------
xmrin RESETB RESET VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmrip RESETB RESET VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ------------------------------------------------------------------------------
* Reset switches across C2
* ------------------------------------------------------------------------------
xmrstpn SUMP RESET OUTN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmrstpp SUMP RESETB OUTN VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmrstnn SUMN RESET OUTP VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmrstnp SUMN RESETB OUTP VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Dropped once the block is drawn and extracted.
cwop  OUTP  VSSA 60f
cwon  OUTN  VSSA 60f
cwsp  SUMP  VSSA 25f
cwsn  SUMN  VSSA 25f
cwdp  dacp  VSSA 20f
cwdn  dacn  VSSA 20f

.ends integrator2
