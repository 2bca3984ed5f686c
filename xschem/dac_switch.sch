v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
dac_switch.sch    DAC reference switch with skewed gate drivers
============================================================} -40 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=D}
N -400 -200 -360 -200 {lab=D}
C {lab_pin.sym} -360 -200 0 0 {name=l1 sig_type=std_logic lab=D}
C {opin.sym} -400 -160 0 0 {name=p2 lab=OUT}
N -400 -160 -360 -160 {lab=OUT}
C {lab_pin.sym} -360 -160 0 0 {name=l2 sig_type=std_logic lab=OUT}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VREFP}
N -400 -120 -360 -120 {lab=VREFP}
C {lab_pin.sym} -360 -120 0 0 {name=l3 sig_type=std_logic lab=VREFP}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VREFN}
N -400 -80 -360 -80 {lab=VREFN}
C {lab_pin.sym} -360 -80 0 0 {name=l4 sig_type=std_logic lab=VREFN}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VDDA}
N -400 -40 -360 -40 {lab=VDDA}
C {lab_pin.sym} -360 -40 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VSSA}
N -400 0 -360 0 {lab=VSSA}
C {lab_pin.sym} -360 0 0 0 {name=l6 sig_type=std_logic lab=VSSA}
T {Input buffer} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.58p ad=0.58p ps=4.58u pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -190 2 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -160 0 0 {name=l8 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -130 2 1 {name=l9 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 -160 2 1 {name=l10 sig_type=std_logic lab=VDDA}
T {Light load on D} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -90 2 1 {name=l11 sig_type=std_logic lab=DN}
C {lab_pin.sym} -20 -60 0 0 {name=l12 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -30 2 1 {name=l13 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 -60 2 1 {name=l14 sig_type=std_logic lab=VSSA}
T {} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -160 0 0 {name=M3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.32p ad=2.32p ps=16.58u pd=16.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 -190 2 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 340 -160 0 0 {name=l16 sig_type=std_logic lab=DN}
C {lab_pin.sym} 380 -130 2 1 {name=l17 sig_type=std_logic lab=DB}
C {lab_pin.sym} 380 -160 2 1 {name=l18 sig_type=std_logic lab=VDDA}
T {Drives both gate drivers} 420 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -60 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.16p ad=1.16p ps=8.58u pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 -90 2 1 {name=l19 sig_type=std_logic lab=DB}
C {lab_pin.sym} 340 -60 0 0 {name=l20 sig_type=std_logic lab=DN}
C {lab_pin.sym} 380 -30 2 1 {name=l21 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 380 -60 2 1 {name=l22 sig_type=std_logic lab=VSSA}
T {} 420 -20 0 0 0.2 0.2 {}
T {Gate drivers, break before make} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=M5 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.64p ad=4.64p ps=32.58u pd=32.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 110 2 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 140 0 0 {name=l24 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 170 2 1 {name=l25 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 140 2 1 {name=l26 sig_type=std_logic lab=VDDA}
T {Strong pull-up turns M9 off first} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.74p ad=1.74p ps=12.58u pd=12.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 210 2 1 {name=l27 sig_type=std_logic lab=GP}
C {lab_pin.sym} -20 240 0 0 {name=l28 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 270 2 1 {name=l29 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 240 2 1 {name=l30 sig_type=std_logic lab=VSSA}
T {Weak pull-down delays M9 turning on.
Set with M8 for equal rise and fall delay.} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 140 0 0 {name=M7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.74p ad=1.74p ps=12.58u pd=12.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 110 2 1 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 340 140 0 0 {name=l32 sig_type=std_logic lab=DB}
C {lab_pin.sym} 380 170 2 1 {name=l33 sig_type=std_logic lab=GN}
C {lab_pin.sym} 380 140 2 1 {name=l34 sig_type=std_logic lab=VDDA}
T {Weak pull-up delays M10 turning on} 420 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 240 0 0 {name=M8 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.32p ad=2.32p ps=16.58u pd=16.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 210 2 1 {name=l35 sig_type=std_logic lab=GN}
C {lab_pin.sym} 340 240 0 0 {name=l36 sig_type=std_logic lab=DB}
C {lab_pin.sym} 380 270 2 1 {name=l37 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 380 240 2 1 {name=l38 sig_type=std_logic lab=VSSA}
T {Strong pull-down turns M10 off first} 420 280 0 0 0.2 0.2 {}
T {Reference switches} 0 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M9 l=0.13u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=20.3p ad=17.4p ps=144.1u pd=123.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 410 2 1 {name=l39 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} -20 440 0 0 {name=l40 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 470 2 1 {name=l41 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 440 2 1 {name=l42 sig_type=std_logic lab=VDDA}
T {Ron 55 ohm at ss_cold (VSG = 0.8 V, body at VDDA),
so 1.3 pF of C0 settles in well under 1 ns.
OUT on the inner drain strips.} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M10 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=8.7p ad=5.8p ps=61.74u pd=41.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 530 2 1 {name=l43 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 560 0 0 {name=l44 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 590 2 1 {name=l45 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 20 560 2 1 {name=l46 sig_type=std_logic lab=VSSA}
T {Ron 55 ohm at ss_cold (VGS = 0.78 V),
matched to M9} 60 600 0 0 0.2 0.2 {}
