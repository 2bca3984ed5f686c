* ==============================================================================
* modulator.spice               Top cell of the second-order modulator
* ==============================================================================
.subckt modulator VDDA VSSA VDDD VSSD INP INN VREFP VREFN VCM IBIAS CLK RANGE RST_N BS

* ------------------------------------------------------------------------------
* Bias and clocks
* ------------------------------------------------------------------------------
xbias  IBIAS rslow rslowb vbn vbnc VDDA VSSA bias
xclk   CLK ck ckb p1 p1b p2 p2b VDDD VSSD clock_phases

* Range complement for the banks and the bias
xmrgn  rslowb rslow VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmrgp  rslowb rslow VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ------------------------------------------------------------------------------
* Loop filter
* ------------------------------------------------------------------------------
xint1  INP INN o1p o1n s1p s1n s1p s1n bit bitb VREFP VREFN VCM vbn
+      rslow rslowb intrst p1 p1b p2 p2b VDDA VSSA integrator1
xint2  o1p o1n o2p o2n s2p s2n s2p s2n bit bitb VREFP VREFN VCM vbn
+      rslow rslowb intrst p1 p1b p2 p2b VDDA VSSA integrator2

* ------------------------------------------------------------------------------
* Quantizer and half-cycle retiming
* ------------------------------------------------------------------------------
* The retiming latch opens on the falling edge, so each DAC pulse runs from
* 0.5 Ts to 1.5 Ts after the edge that sampled it. While intrst is high it holds
* bit low, so the DAC stays static and the reset switches clear both integrators.
xcmp   o2p o2n ck setb rstb VDDD VSSD strongarm
xsr    setb rstb q qb VDDD VSSD sr_latch
xrt    q qb ck intrst bit bitb VDDD VSSD retime_latch

* ------------------------------------------------------------------------------
* Control logic
* ------------------------------------------------------------------------------
xctl   ck RST_N RANGE bit intrst rslow BS bsvalid VDDD VSSD dsm_ctrl

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Each net runs between two blocks. Dropped once the blocks are drawn.
cwck    ck     VSSD 80f
cwbit   bit    VSSD 60f
cwbitb  bitb   VSSD 60f
cwsetb  setb   VSSD 10f
cwrstb  rstb   VSSD 10f
cwq     q      VSSD 10f
cwqb    qb     VSSD 10f
cwp1    p1     VSSD 40f
cwp1b   p1b    VSSD 40f
cwp2    p2     VSSD 40f
cwp2b   p2b    VSSD 40f
cwrst   intrst VSSD 60f
cwrs    rslow  VSSD 60f
cwrsb   rslowb VSSD 60f
cwo1p   o1p    VSSA 30f
cwo1n   o1n    VSSA 30f
cwo2p   o2p    VSSA 30f
cwo2n   o2n    VSSA 30f
cwvbn   vbn    VSSA 40f
cwvbnc  vbnc   VSSA 40f

.ends modulator
