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
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=VBN}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VSSA}
T {reference diode, unit of every NMOS source} 240 240 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 540 170 0 1 {name=l7 lab=IBIAS}
C {lab_pin.sym} 500 200 0 0 {name=l8 lab=VBNC}
C {lab_pin.sym} 540 230 0 1 {name=l9 lab=VBN}
C {lab_pin.sym} 540 200 0 1 {name=l10 lab=VSSA}
T {stacked diode sets VBNC} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 200 0 0 {name=RC
w=0.5u
l=20u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 840 170 0 1 {name=l13 lab=IBIAS}
C {lab_pin.sym} 840 230 0 1 {name=l14 lab=VBNC}
T {10k, gate-only load, no DC drop} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=MB1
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
C {lab_pin.sym} 1180 170 0 1 {name=l17 lab=src1}
C {lab_pin.sym} 1140 200 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1180 230 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 1180 200 0 1 {name=l20 lab=VSSA}
T {slow-range copy of MB0} 1200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 200 0 0 {name=MC1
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
C {lab_pin.sym} 1500 170 0 1 {name=l23 lab=sw1}
C {lab_pin.sym} 1460 200 0 0 {name=l24 lab=VBNC}
C {lab_pin.sym} 1500 230 0 1 {name=l25 lab=src1}
C {lab_pin.sym} 1500 200 0 1 {name=l26 lab=VSSA}
T {copy of MC0, keeps src at VBN} 1520 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MSN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=580f
ad=580f
ps=4.58u
pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 170 0 1 {name=l29 lab=IBIAS}
C {lab_pin.sym} 1780 200 0 0 {name=l30 lab=RANGE}
C {lab_pin.sym} 1820 230 0 1 {name=l31 lab=sw1}
C {lab_pin.sym} 1820 200 0 1 {name=l32 lab=VSSA}
T {range switch, drop absorbed by cascode} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=MSP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=580f
ad=580f
ps=4.58u
pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 490 0 1 {name=l35 lab=IBIAS}
C {lab_pin.sym} 180 460 0 0 {name=l36 lab=RANGEB}
C {lab_pin.sym} 220 430 0 1 {name=l37 lab=sw1}
C {lab_pin.sym} 220 460 0 1 {name=l38 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 460 0 0 {name=MB2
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
C {lab_pin.sym} 540 430 0 1 {name=l40 lab=src2}
C {lab_pin.sym} 500 460 0 0 {name=l41 lab=VBN}
C {lab_pin.sym} 540 490 0 1 {name=l42 lab=VSSA}
C {lab_pin.sym} 540 460 0 1 {name=l43 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 460 0 0 {name=MC2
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
C {lab_pin.sym} 860 430 0 1 {name=l45 lab=sw2}
C {lab_pin.sym} 820 460 0 0 {name=l46 lab=VBNC}
C {lab_pin.sym} 860 490 0 1 {name=l47 lab=src2}
C {lab_pin.sym} 860 460 0 1 {name=l48 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 460 0 0 {name=MSN2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=580f
ad=580f
ps=4.58u
pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 430 0 1 {name=l50 lab=IBIAS}
C {lab_pin.sym} 1140 460 0 0 {name=l51 lab=RANGE}
C {lab_pin.sym} 1180 490 0 1 {name=l52 lab=sw2}
C {lab_pin.sym} 1180 460 0 1 {name=l53 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 460 0 0 {name=MSP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=580f
ad=580f
ps=4.58u
pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 490 0 1 {name=l55 lab=IBIAS}
C {lab_pin.sym} 1460 460 0 0 {name=l56 lab=RANGEB}
C {lab_pin.sym} 1500 430 0 1 {name=l57 lab=sw2}
C {lab_pin.sym} 1500 460 0 1 {name=l58 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 460 0 0 {name=MB3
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
C {lab_pin.sym} 1820 430 0 1 {name=l60 lab=src3}
C {lab_pin.sym} 1780 460 0 0 {name=l61 lab=VBN}
C {lab_pin.sym} 1820 490 0 1 {name=l62 lab=VSSA}
C {lab_pin.sym} 1820 460 0 1 {name=l63 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=MC3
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
C {lab_pin.sym} 220 690 0 1 {name=l65 lab=sw3}
C {lab_pin.sym} 180 720 0 0 {name=l66 lab=VBNC}
C {lab_pin.sym} 220 750 0 1 {name=l67 lab=src3}
C {lab_pin.sym} 220 720 0 1 {name=l68 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=MSN3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=580f
ad=580f
ps=4.58u
pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 690 0 1 {name=l70 lab=IBIAS}
C {lab_pin.sym} 500 720 0 0 {name=l71 lab=RANGE}
C {lab_pin.sym} 540 750 0 1 {name=l72 lab=sw3}
C {lab_pin.sym} 540 720 0 1 {name=l73 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 720 0 0 {name=MSP3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=580f
ad=580f
ps=4.58u
pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 750 0 1 {name=l75 lab=IBIAS}
C {lab_pin.sym} 820 720 0 0 {name=l76 lab=RANGEB}
C {lab_pin.sym} 860 690 0 1 {name=l77 lab=sw3}
C {lab_pin.sym} 860 720 0 1 {name=l78 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 720 0 0 {name=MB4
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
C {lab_pin.sym} 1180 690 0 1 {name=lr200 lab=src4}
C {lab_pin.sym} 1140 720 0 0 {name=lr201 lab=VBN}
C {lab_pin.sym} 1180 750 0 1 {name=lr202 lab=VSSA}
C {lab_pin.sym} 1180 720 0 1 {name=lr203 lab=VSSA}
T {copy of MB0 for the VBREF replica} 1200 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 980 0 0 {name=MC4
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
C {lab_pin.sym} 220 950 0 1 {name=lr204 lab=pd4}
C {lab_pin.sym} 180 980 0 0 {name=lr205 lab=VBNC}
C {lab_pin.sym} 220 1010 0 1 {name=lr206 lab=src4}
C {lab_pin.sym} 220 980 0 1 {name=lr207 lab=VSSA}
T {copy of MC0} 240 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 980 0 0 {name=MP0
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
C {lab_pin.sym} 540 1010 0 1 {name=lr208 lab=pd4}
C {lab_pin.sym} 500 980 0 0 {name=lr209 lab=pd4}
C {lab_pin.sym} 540 950 0 1 {name=lr210 lab=VDDA}
C {lab_pin.sym} 540 980 0 1 {name=lr211 lab=VDDA}
T {PMOS mirror, L=1u to match} 560 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 980 0 0 {name=MP1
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
C {lab_pin.sym} 860 1010 0 1 {name=lr212 lab=VBREF}
C {lab_pin.sym} 820 980 0 0 {name=lr213 lab=pd4}
C {lab_pin.sym} 860 950 0 1 {name=lr214 lab=VDDA}
C {lab_pin.sym} 860 980 0 1 {name=lr215 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 980 0 0 {name=MREF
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
C {lab_pin.sym} 1180 950 0 1 {name=lr216 lab=VBREF}
C {lab_pin.sym} 1140 980 0 0 {name=lr217 lab=VBREF}
C {lab_pin.sym} 1180 1010 0 1 {name=lr218 lab=VSSA}
C {lab_pin.sym} 1180 980 0 1 {name=lr219 lab=VSSA}
T {one stage-two sink unit as a diode, so VBREF is low-impedance against CMFB charge} 1200 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 720 0 0 {name=MDREF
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
C {lab_pin.sym} 1500 690 0 1 {name=l84 lab=VSSA}
C {lab_pin.sym} 1460 720 0 0 {name=l85 lab=VBREF}
C {lab_pin.sym} 1500 750 0 1 {name=l86 lab=VSSA}
C {lab_pin.sym} 1500 720 0 1 {name=l87 lab=VSSA}
T {about 1.5 pF decoupling} 1520 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 720 0 0 {name=MDN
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
C {lab_pin.sym} 1820 690 0 1 {name=l90 lab=VSSA}
C {lab_pin.sym} 1780 720 0 0 {name=l91 lab=VBN}
C {lab_pin.sym} 1820 750 0 1 {name=l92 lab=VSSA}
C {lab_pin.sym} 1820 720 0 1 {name=l93 lab=VSSA}
T {decoupling} 1840 760 0 0 0.2 0.2 {}
