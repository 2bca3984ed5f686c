v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {======================================================
bias.sch  Bias mirror with 4x slow-range divider
======================================================} 200 -120 0 0 0.35 0.35 {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} 40 60 0 0 {name=p2 lab=RANGE}
C {ipin.sym} 40 80 0 0 {name=p3 lab=RANGEB}
C {opin.sym} 40 100 0 0 {name=p4 lab=VBN}
C {opin.sym} 40 120 0 0 {name=p5 lab=VBNC}
C {opin.sym} 40 140 0 0 {name=p6 lab=VBREF}
C {iopin.sym} 40 160 0 0 {name=p7 lab=VDDA}
C {iopin.sym} 40 180 0 0 {name=p8 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MB0
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=vx}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VSSA}
T {reference, unit of every NMOS source} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MC0
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 170 0 1 {name=l5 lab=IBIAS}
C {lab_pin.sym} 500 200 0 0 {name=l6 lab=VBNC}
C {lab_pin.sym} 540 230 0 1 {name=l7 lab=vx}
C {lab_pin.sym} 540 200 0 1 {name=l8 lab=VSSA}
T {low-voltage cascode, pin at one VGS} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MB1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 430 0 1 {name=l9 lab=src1}
C {lab_pin.sym} 180 460 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 220 490 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 220 460 0 1 {name=l12 lab=VSSA}
T {slow-range copy of MB0} 240 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 460 0 0 {name=MC1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 430 0 1 {name=l13 lab=sw1}
C {lab_pin.sym} 500 460 0 0 {name=l14 lab=vbncs}
C {lab_pin.sym} 540 490 0 1 {name=l15 lab=src1}
C {lab_pin.sym} 540 460 0 1 {name=l16 lab=VSSA}
T {copy of MC0, gate off in fast range} 560 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 460 0 0 {name=MS1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.58p
ad=0.58p
ps=4.58u
pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 430 0 1 {name=l17 lab=IBIAS}
C {lab_pin.sym} 820 460 0 0 {name=l18 lab=RANGE}
C {lab_pin.sym} 860 490 0 1 {name=l19 lab=sw1}
C {lab_pin.sym} 860 460 0 1 {name=l20 lab=VSSA}
T {range switch, L=0.5u against DIBL leak} 880 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 460 0 0 {name=MU1
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.145p
ad=0.145p
ps=1.58u
pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 490 0 1 {name=l21 lab=sw1}
C {lab_pin.sym} 1140 460 0 0 {name=l22 lab=RANGE}
C {lab_pin.sym} 1180 430 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 1180 460 0 1 {name=l24 lab=VDDA}
T {lifts sw above the pin in fast range, so MS sits at negative VGS} 1200 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=MB2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 690 0 1 {name=l25 lab=src2}
C {lab_pin.sym} 180 720 0 0 {name=l26 lab=IBIAS}
C {lab_pin.sym} 220 750 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 220 720 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=MC2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 690 0 1 {name=l29 lab=sw2}
C {lab_pin.sym} 500 720 0 0 {name=l30 lab=vbncs}
C {lab_pin.sym} 540 750 0 1 {name=l31 lab=src2}
C {lab_pin.sym} 540 720 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 720 0 0 {name=MS2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.58p
ad=0.58p
ps=4.58u
pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 690 0 1 {name=l33 lab=IBIAS}
C {lab_pin.sym} 820 720 0 0 {name=l34 lab=RANGE}
C {lab_pin.sym} 860 750 0 1 {name=l35 lab=sw2}
C {lab_pin.sym} 860 720 0 1 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 720 0 0 {name=MU2
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.145p
ad=0.145p
ps=1.58u
pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 750 0 1 {name=l37 lab=sw2}
C {lab_pin.sym} 1140 720 0 0 {name=l38 lab=RANGE}
C {lab_pin.sym} 1180 690 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 1180 720 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 980 0 0 {name=MB3
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 950 0 1 {name=l41 lab=src3}
C {lab_pin.sym} 180 980 0 0 {name=l42 lab=IBIAS}
C {lab_pin.sym} 220 1010 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 220 980 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 980 0 0 {name=MC3
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 950 0 1 {name=l45 lab=sw3}
C {lab_pin.sym} 500 980 0 0 {name=l46 lab=vbncs}
C {lab_pin.sym} 540 1010 0 1 {name=l47 lab=src3}
C {lab_pin.sym} 540 980 0 1 {name=l48 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 980 0 0 {name=MS3
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.58p
ad=0.58p
ps=4.58u
pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 950 0 1 {name=l49 lab=IBIAS}
C {lab_pin.sym} 820 980 0 0 {name=l50 lab=RANGE}
C {lab_pin.sym} 860 1010 0 1 {name=l51 lab=sw3}
C {lab_pin.sym} 860 980 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 980 0 0 {name=MU3
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.145p
ad=0.145p
ps=1.58u
pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 1010 0 1 {name=l53 lab=sw3}
C {lab_pin.sym} 1140 980 0 0 {name=l54 lab=RANGE}
C {lab_pin.sym} 1180 950 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 1180 980 0 1 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1240 0 0 {name=MGN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1210 0 1 {name=l57 lab=vbncs}
C {lab_pin.sym} 180 1240 0 0 {name=l58 lab=RANGE}
C {lab_pin.sym} 220 1270 0 1 {name=l59 lab=VBNC}
C {lab_pin.sym} 220 1240 0 1 {name=l60 lab=VSSA}
T {passes VBNC in slow range} 240 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1240 0 0 {name=MGP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1270 0 1 {name=l61 lab=VBNC}
C {lab_pin.sym} 500 1240 0 0 {name=l62 lab=RANGEB}
C {lab_pin.sym} 540 1210 0 1 {name=l63 lab=vbncs}
C {lab_pin.sym} 540 1240 0 1 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1240 0 0 {name=MGD
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.145p
ad=0.145p
ps=1.58u
pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1210 0 1 {name=l65 lab=vbncs}
C {lab_pin.sym} 820 1240 0 0 {name=l66 lab=RANGEB}
C {lab_pin.sym} 860 1270 0 1 {name=l67 lab=VSSA}
C {lab_pin.sym} 860 1240 0 1 {name=l68 lab=VSSA}
T {turns idle copies off} 880 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MB5
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1470 0 1 {name=l69 lab=pc}
C {lab_pin.sym} 180 1500 0 0 {name=l70 lab=IBIAS}
C {lab_pin.sym} 220 1530 0 1 {name=l71 lab=VSSA}
C {lab_pin.sym} 220 1500 0 1 {name=l72 lab=VSSA}
T {uncascoded copy, so VBNC needs no VBNC to start} 240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1500 0 0 {name=MP2
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.32p
ad=2.32p
ps=16.58u
pd=16.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1530 0 1 {name=l73 lab=pc}
C {lab_pin.sym} 500 1500 0 0 {name=l74 lab=pc}
C {lab_pin.sym} 540 1470 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 540 1500 0 1 {name=l76 lab=VDDA}
T {PMOS mirror} 560 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1500 0 0 {name=MP3
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.32p
ad=2.32p
ps=16.58u
pd=16.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1530 0 1 {name=l77 lab=VBNC}
C {lab_pin.sym} 820 1500 0 0 {name=l78 lab=pc}
C {lab_pin.sym} 860 1470 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 860 1500 0 1 {name=l80 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1500 0 0 {name=MCD
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 1470 0 1 {name=l81 lab=VBNC}
C {lab_pin.sym} 1140 1500 0 0 {name=l82 lab=VBNC}
C {lab_pin.sym} 1180 1530 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 1180 1500 0 1 {name=l84 lab=VSSA}
T {W/L 4x below MC0, leaves 0.1 to 0.18 V across MB0} 1200 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1500 0 0 {name=MDC
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 1470 0 1 {name=l85 lab=VSSA}
C {lab_pin.sym} 1460 1500 0 0 {name=l86 lab=VBNC}
C {lab_pin.sym} 1500 1530 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 1500 1500 0 1 {name=l88 lab=VSSA}
T {decoupling} 1520 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1760 0 0 {name=MB4
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1730 0 1 {name=l89 lab=src4}
C {lab_pin.sym} 180 1760 0 0 {name=l90 lab=IBIAS}
C {lab_pin.sym} 220 1790 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 220 1760 0 1 {name=l92 lab=VSSA}
T {copy of MB0 for VBN and VBREF} 240 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1760 0 0 {name=MC4
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1730 0 1 {name=l93 lab=pd4}
C {lab_pin.sym} 500 1760 0 0 {name=l94 lab=VBNC}
C {lab_pin.sym} 540 1790 0 1 {name=l95 lab=src4}
C {lab_pin.sym} 540 1760 0 1 {name=l96 lab=VSSA}
T {copy of MC0} 560 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1760 0 0 {name=MP0
l=2u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=4.64p
ad=4.64p
ps=32.58u
pd=32.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1790 0 1 {name=l97 lab=pd4}
C {lab_pin.sym} 820 1760 0 0 {name=l98 lab=pd4}
C {lab_pin.sym} 860 1730 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 860 1760 0 1 {name=l100 lab=VDDA}
T {PMOS mirror, L=2u against the VSD difference of its outputs} 880 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1760 0 0 {name=MP4
l=2u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=4.64p
ad=4.64p
ps=32.58u
pd=32.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 1790 0 1 {name=l101 lab=VBN}
C {lab_pin.sym} 1140 1760 0 0 {name=l102 lab=pd4}
C {lab_pin.sym} 1180 1730 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 1180 1760 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1760 0 0 {name=MBD
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 1730 0 1 {name=l105 lab=VBN}
C {lab_pin.sym} 1460 1760 0 0 {name=l106 lab=VBN}
C {lab_pin.sym} 1500 1790 0 1 {name=l107 lab=VSSA}
C {lab_pin.sym} 1500 1760 0 1 {name=l108 lab=VSSA}
T {unit as a diode at VDS = VGS, the bias the OTA sources were sized on} 1520 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1760 0 0 {name=MDN
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.9p
ad=2.9p
ps=20.58u
pd=20.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1730 0 1 {name=l109 lab=VSSA}
C {lab_pin.sym} 1780 1760 0 0 {name=l110 lab=VBN}
C {lab_pin.sym} 1820 1790 0 1 {name=l111 lab=VSSA}
C {lab_pin.sym} 1820 1760 0 1 {name=l112 lab=VSSA}
T {decoupling} 1840 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2020 0 0 {name=MP1
l=2u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=4.64p
ad=4.64p
ps=32.58u
pd=32.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2050 0 1 {name=l113 lab=VBREF}
C {lab_pin.sym} 180 2020 0 0 {name=l114 lab=pd4}
C {lab_pin.sym} 220 1990 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 220 2020 0 1 {name=l116 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2020 0 0 {name=MREF
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1990 0 1 {name=l117 lab=VBREF}
C {lab_pin.sym} 500 2020 0 0 {name=l118 lab=VBREF}
C {lab_pin.sym} 540 2050 0 1 {name=l119 lab=VSSA}
C {lab_pin.sym} 540 2020 0 1 {name=l120 lab=VSSA}
T {one stage-two sink unit as a diode, so VBREF is low-impedance against CMFB charge} 560 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2020 0 0 {name=MDREF
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.9p
ad=2.9p
ps=20.58u
pd=20.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1990 0 1 {name=l121 lab=VSSA}
C {lab_pin.sym} 820 2020 0 0 {name=l122 lab=VBREF}
C {lab_pin.sym} 860 2050 0 1 {name=l123 lab=VSSA}
C {lab_pin.sym} 860 2020 0 1 {name=l124 lab=VSSA}
T {about 1.5 pF decoupling} 880 2060 0 0 0.2 0.2 {}
