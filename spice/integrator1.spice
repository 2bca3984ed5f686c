* ==============================================================================
* integrator1.spice             First integrator, input and DAC1 resistors
* ==============================================================================
.subckt integrator1 VINP VINN OUTP OUTN SUMP SUMN GATEP GATEN BIT BITB VREFP VREFN VCM VBN VBNC VBREF RANGE RANGEB RESET P1 P1B P2 P2B VDDA VSSA

* ------------------------------------------------------------------------------
* Amplifier and common-mode loop
* ------------------------------------------------------------------------------
* SUM and GATE are one net in the modulator. They are separate ports so that a
* testbench can open the loop at the amplifier input, where the gate is the high
* impedance side.
* VBNC stays a port for the top cell, though the amplifier no longer uses it.
xota  GATEP GATEN OUTP OUTN cmfb VBN RANGE RANGEB VDDA VSSA ota
xcmfb OUTP OUTN cmfb VCM VBREF P1 P1B P2 P2B VDDA VSSA cmfb

* ------------------------------------------------------------------------------
* Input and DAC1 resistors
* ------------------------------------------------------------------------------
* 40 kOhm each, 2970 um of 0.5 um rsil. No switch sits in series with Rin, because
* its resistance would follow the input and distort it.
xrinp  VINP SUMP VSSA rsil w=0.5u l=2970u b=0
xrinn  VINN SUMN VSSA rsil w=0.5u l=2970u b=0
xrdp   dacp SUMP VSSA rsil w=0.5u l=2970u b=0
xrdn   dacn SUMN VSSA rsil w=0.5u l=2970u b=0

* ------------------------------------------------------------------------------
* DAC1 legs
* ------------------------------------------------------------------------------
* A one decision pulls SUMP towards VREFN, so the loop feedback is negative.
xdacp BITB dacp VREFP VREFN VDDA VSSA dac_switch
xdacn BIT  dacn VREFP VREFN VDDA VSSA dac_switch

* ------------------------------------------------------------------------------
* C1, 15 units a side (9.75 pF, 39 pF slow)
* ------------------------------------------------------------------------------
xc1p  OUTN SUMP RANGE RANGEB VDDA VSSA cap_bank units=15
xc1n  OUTP SUMN RANGE RANGEB VDDA VSSA cap_bank units=15

* ------------------------------------------------------------------------------
* Reset switch drive
* ------------------------------------------------------------------------------
xmrin RESETB RESET VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmrip RESETB RESET VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ------------------------------------------------------------------------------
* Reset switches across C1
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

.ends integrator1
