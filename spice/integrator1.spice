* ==============================================================================
* integrator1.spice             First integrator, input and DAC1 resistors
* ==============================================================================
.subckt integrator1 VINP VINN OUTP OUTN SUMP SUMN GATEP GATEN BIT BITB VREFP VREFN VCM VBN RANGE RANGEB RESET P1 P1B P2 P2B VDDA VSSA

* ------------------------------------------------------------------------------
* Amplifier and common-mode loop
* ------------------------------------------------------------------------------
* SUM and GATE are one net in the modulator. They are separate ports so that a
* testbench can open the loop at the amplifier input, where the gate is the high
* impedance side.
xota  GATEP GATEN OUTP OUTN cmfb irep VBN RANGE RANGEB VDDA VSSA ota
xcmfb OUTP OUTN cmfb VCM vbref P1 P1B P2 P2B VDDA VSSA cmfb
* The CMFB reference of this amplifier: cmref holds the drain of the OTA's
* stage-two replica at VCM and returns the sink gate voltage for its current.
xcmref irep VCM vbref VBN RANGEB VDDA VSSA cmref
* Estimated wire loads between the OTA and cmref, which is not drawn yet
cwirep irep  VSSA 20f
cwvbr  vbref VSSA 20f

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
* Each switch gate net carries about 0.6 pF. RESETD drives the NMOS gates and
* RESETB, one inverter later, the PMOS gates, so both open within about 0.3 ns.
xmrian rstin  RESET  VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmriap rstin  RESET  VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmrdn  RESETD rstin  VSSA VSSA sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmrdp  RESETD rstin  VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=1.74p ps=25.16u pd=12.58u
xmrbn  RESETB RESETD VSSA VSSA sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmrbp  RESETB RESETD VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=1.74p ps=25.16u pd=12.58u

* ------------------------------------------------------------------------------
* Reset switches across C1
* ------------------------------------------------------------------------------
* Both switch types sit near mid-rail, where a 1 um and 2 um pair reaches 115
* kOhm at ss, 1.08 V and -40 C. With 80 um each in 10 um fingers the pair is
* 0.72 kOhm there, so the 25 uA of a full-scale input against the static DAC
* leaves 18 mV across it. The smaller drain faces the summing node.
xmrstpn SUMP RESETD OUTN VSSA sg13_lv_nmos w=80u l=0.13u ng=8 as=14.5p ad=11.6p ps=102.9u pd=82.32u
xmrstpp SUMP RESETB OUTN VDDA sg13_lv_pmos w=80u l=0.13u ng=8 as=14.5p ad=11.6p ps=102.9u pd=82.32u
xmrstnn SUMN RESETD OUTP VSSA sg13_lv_nmos w=80u l=0.13u ng=8 as=14.5p ad=11.6p ps=102.9u pd=82.32u
xmrstnp SUMN RESETB OUTP VDDA sg13_lv_pmos w=80u l=0.13u ng=8 as=14.5p ad=11.6p ps=102.9u pd=82.32u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* None remain. The OTA, its CMFB and the DAC switches are simulated from their
* extracted layouts, which carry their own wiring at these nodes.

.ends integrator1
