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
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VSSA}
T {reference diode on the pin, unit of every NMOS source} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=RF
w=0.5u
l=20u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 520 170 0 1 {name=l5 lab=IBIAS}
C {lab_pin.sym} 520 230 0 1 {name=l6 lab=VBN}
T {10k, filters VBN to the mirrors, outside the diode} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MDN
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
C {lab_pin.sym} 860 170 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 820 200 0 0 {name=l8 lab=VBN}
C {lab_pin.sym} 860 230 0 1 {name=l9 lab=VSSA}
C {lab_pin.sym} 860 200 0 1 {name=l10 lab=VSSA}
T {decoupling} 880 240 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 220 430 0 1 {name=l11 lab=sw1}
C {lab_pin.sym} 180 460 0 0 {name=l12 lab=vbns}
C {lab_pin.sym} 220 490 0 1 {name=l13 lab=VSSA}
C {lab_pin.sym} 220 460 0 1 {name=l14 lab=VSSA}
T {slow-range copy of MB0, drain at the pin like MB0} 240 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 460 0 0 {name=MS1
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
C {lab_pin.sym} 540 430 0 1 {name=l15 lab=IBIAS}
C {lab_pin.sym} 500 460 0 0 {name=l16 lab=RANGE}
C {lab_pin.sym} 540 490 0 1 {name=l17 lab=sw1}
C {lab_pin.sym} 540 460 0 1 {name=l18 lab=VSSA}
T {range switch, L=0.5u against DIBL leak} 560 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 460 0 0 {name=MU1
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
C {lab_pin.sym} 860 490 0 1 {name=l19 lab=sw1}
C {lab_pin.sym} 820 460 0 0 {name=l20 lab=RANGE}
C {lab_pin.sym} 860 430 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 860 460 0 1 {name=l22 lab=VDDA}
T {lifts sw above the pin in fast range, so MS sits at negative VGS} 880 500 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 220 690 0 1 {name=l23 lab=sw2}
C {lab_pin.sym} 180 720 0 0 {name=l24 lab=vbns}
C {lab_pin.sym} 220 750 0 1 {name=l25 lab=VSSA}
C {lab_pin.sym} 220 720 0 1 {name=l26 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=MS2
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
C {lab_pin.sym} 540 690 0 1 {name=l27 lab=IBIAS}
C {lab_pin.sym} 500 720 0 0 {name=l28 lab=RANGE}
C {lab_pin.sym} 540 750 0 1 {name=l29 lab=sw2}
C {lab_pin.sym} 540 720 0 1 {name=l30 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 720 0 0 {name=MU2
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
C {lab_pin.sym} 860 750 0 1 {name=l31 lab=sw2}
C {lab_pin.sym} 820 720 0 0 {name=l32 lab=RANGE}
C {lab_pin.sym} 860 690 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 860 720 0 1 {name=l34 lab=VDDA}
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
C {lab_pin.sym} 220 950 0 1 {name=l35 lab=sw3}
C {lab_pin.sym} 180 980 0 0 {name=l36 lab=vbns}
C {lab_pin.sym} 220 1010 0 1 {name=l37 lab=VSSA}
C {lab_pin.sym} 220 980 0 1 {name=l38 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 980 0 0 {name=MS3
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
C {lab_pin.sym} 540 950 0 1 {name=l39 lab=IBIAS}
C {lab_pin.sym} 500 980 0 0 {name=l40 lab=RANGE}
C {lab_pin.sym} 540 1010 0 1 {name=l41 lab=sw3}
C {lab_pin.sym} 540 980 0 1 {name=l42 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 980 0 0 {name=MU3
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
C {lab_pin.sym} 860 1010 0 1 {name=l43 lab=sw3}
C {lab_pin.sym} 820 980 0 0 {name=l44 lab=RANGE}
C {lab_pin.sym} 860 950 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 860 980 0 1 {name=l46 lab=VDDA}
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
C {lab_pin.sym} 220 1210 0 1 {name=l47 lab=vbns}
C {lab_pin.sym} 180 1240 0 0 {name=l48 lab=RANGE}
C {lab_pin.sym} 220 1270 0 1 {name=l49 lab=IBIAS}
C {lab_pin.sym} 220 1240 0 1 {name=l50 lab=VSSA}
T {copies share the diode gate in slow range} 240 1280 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 540 1270 0 1 {name=l51 lab=IBIAS}
C {lab_pin.sym} 500 1240 0 0 {name=l52 lab=RANGEB}
C {lab_pin.sym} 540 1210 0 1 {name=l53 lab=vbns}
C {lab_pin.sym} 540 1240 0 1 {name=l54 lab=VDDA}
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
C {lab_pin.sym} 860 1210 0 1 {name=l55 lab=vbns}
C {lab_pin.sym} 820 1240 0 0 {name=l56 lab=RANGEB}
C {lab_pin.sym} 860 1270 0 1 {name=l57 lab=VSSA}
C {lab_pin.sym} 860 1240 0 1 {name=l58 lab=VSSA}
T {turns idle copies off} 880 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MB5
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
C {lab_pin.sym} 220 1470 0 1 {name=l59 lab=pc}
C {lab_pin.sym} 180 1500 0 0 {name=l60 lab=VBN}
C {lab_pin.sym} 220 1530 0 1 {name=l61 lab=VSSA}
C {lab_pin.sym} 220 1500 0 1 {name=l62 lab=VSSA}
T {quarter-width copy of MB0} 240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1500 0 0 {name=MP2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.58p
ad=0.58p
ps=4.58u
pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1530 0 1 {name=l63 lab=pc}
C {lab_pin.sym} 500 1500 0 0 {name=l64 lab=pc}
C {lab_pin.sym} 540 1470 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 540 1500 0 1 {name=l66 lab=VDDA}
T {PMOS mirror} 560 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1500 0 0 {name=MP3
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.58p
ad=0.58p
ps=4.58u
pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1530 0 1 {name=l67 lab=vbnc_raw}
C {lab_pin.sym} 820 1500 0 0 {name=l68 lab=pc}
C {lab_pin.sym} 860 1470 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 860 1500 0 1 {name=l70 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1500 0 0 {name=MCD1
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
C {lab_pin.sym} 1180 1470 0 1 {name=l71 lab=vbnc_raw}
C {lab_pin.sym} 1140 1500 0 0 {name=l72 lab=vbnc_raw}
C {lab_pin.sym} 1180 1530 0 1 {name=l73 lab=vmid}
C {lab_pin.sym} 1180 1500 0 1 {name=l74 lab=VSSA}
T {two quarter-width units stacked, VBNC at VBN plus one VGS} 1200 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1500 0 0 {name=MCD2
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
C {lab_pin.sym} 1500 1470 0 1 {name=l75 lab=vmid}
C {lab_pin.sym} 1460 1500 0 0 {name=l76 lab=vmid}
C {lab_pin.sym} 1500 1530 0 1 {name=l77 lab=VSSA}
C {lab_pin.sym} 1500 1500 0 1 {name=l78 lab=VSSA}
C {sg13g2_pr/rppd.sym} 200 1760 0 0 {name=RC
w=0.5u
l=20u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 1730 0 1 {name=l79 lab=vbnc_raw}
C {lab_pin.sym} 200 1790 0 1 {name=l80 lab=VBNC}
T {10k, RC only on the mirrored cascode gates} 240 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1760 0 0 {name=MDC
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
C {lab_pin.sym} 540 1730 0 1 {name=l81 lab=VSSA}
C {lab_pin.sym} 500 1760 0 0 {name=l82 lab=VBNC}
C {lab_pin.sym} 540 1790 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 540 1760 0 1 {name=l84 lab=VSSA}
T {decoupling} 560 1800 0 0 0.2 0.2 {}
