v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {======================================================
ota.sch  Two-stage Miller OTA, NMOS input
======================================================} 200 -120 0 0 0.35 0.35 {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=INP}
C {ipin.sym} 40 60 0 0 {name=p2 lab=INN}
C {opin.sym} 40 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} 40 100 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 40 120 0 0 {name=p5 lab=CMFB}
C {ipin.sym} 40 140 0 0 {name=p6 lab=VBN}
C {ipin.sym} 40 160 0 0 {name=p7 lab=VBNC}
C {ipin.sym} 40 180 0 0 {name=p8 lab=RANGE}
C {ipin.sym} 40 200 0 0 {name=p9 lab=RANGEB}
C {iopin.sym} 40 220 0 0 {name=p10 lab=VDDA}
C {iopin.sym} 40 240 0 0 {name=p11 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M0
l=1u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.8p
ad=4.64p
ps=42.9u
pd=34.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VSSA}
T {80 uA, 8 reference fingers} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M1
l=1.5u
w=48u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=8.7p
ad=6.96p
ps=62.9u
pd=50.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 170 0 1 {name=l7 lab=out1n}
C {lab_pin.sym} 500 200 0 0 {name=l8 lab=INP}
C {lab_pin.sym} 540 230 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 540 200 0 1 {name=l10 lab=VSSA}
T {long L, NMOS ro is poor} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=M2
l=1.5u
w=48u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=8.7p
ad=6.96p
ps=62.9u
pd=50.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 170 0 1 {name=l13 lab=out1p}
C {lab_pin.sym} 820 200 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 860 230 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 860 200 0 1 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=M3
l=1u
w=24u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=4.35p
ad=3.48p
ps=32.9u
pd=26.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 230 0 1 {name=l18 lab=out1n}
C {lab_pin.sym} 1140 200 0 0 {name=l19 lab=cm1}
C {lab_pin.sym} 1180 170 0 1 {name=l20 lab=VDDA}
C {lab_pin.sym} 1180 200 0 1 {name=l21 lab=VDDA}
T {stage-1 load, L=1u for ro} 1200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 200 0 0 {name=M4
l=1u
w=24u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=4.35p
ad=3.48p
ps=32.9u
pd=26.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 230 0 1 {name=l24 lab=out1p}
C {lab_pin.sym} 1460 200 0 0 {name=l25 lab=cm1}
C {lab_pin.sym} 1500 170 0 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 1500 200 0 1 {name=l27 lab=VDDA}
C {sg13g2_pr/rhigh.sym} 1800 200 0 0 {name=RCM1
w=0.5u
l=300u
model=rhigh
body=VSSA
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 170 0 1 {name=l29 lab=out1n}
C {lab_pin.sym} 1800 230 0 1 {name=l30 lab=cm1}
T {about 0.9 Mohm, CM sense for stage 1} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 460 0 0 {name=RCM2
w=0.5u
l=300u
model=rhigh
body=VSSA
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 430 0 1 {name=l33 lab=out1p}
C {lab_pin.sym} 200 490 0 1 {name=l34 lab=cm1}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 460 0 0 {name=M5
l=1u
w=120u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
as=18.27p
ad=17.4p
ps=138.2u
pd=131.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 490 0 1 {name=l36 lab=OUTP}
C {lab_pin.sym} 500 460 0 0 {name=l37 lab=out1n}
C {lab_pin.sym} 540 430 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 540 460 0 1 {name=l39 lab=VDDA}
T {mirrors load, 5x} 560 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 460 0 0 {name=M6
l=1u
w=120u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
as=18.27p
ad=17.4p
ps=138.2u
pd=131.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 490 0 1 {name=l42 lab=OUTN}
C {lab_pin.sym} 820 460 0 0 {name=l43 lab=out1p}
C {lab_pin.sym} 860 430 0 1 {name=l44 lab=VDDA}
C {lab_pin.sym} 860 460 0 1 {name=l45 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 460 0 0 {name=M7
l=1u
w=68u
ng=17
m=1
model=sg13_lv_nmos
spiceprefix=X
as=10.44p
ad=10.44p
ps=77.22u
pd=77.22u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 430 0 1 {name=l47 lab=OUTP}
C {lab_pin.sym} 1140 460 0 0 {name=l48 lab=CMFB}
C {lab_pin.sym} 1180 490 0 1 {name=l49 lab=VSSA}
C {lab_pin.sym} 1180 460 0 1 {name=l50 lab=VSSA}
T {17 of 20 fingers puts CMFB on VBREF} 1200 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 460 0 0 {name=M8
l=1u
w=68u
ng=17
m=1
model=sg13_lv_nmos
spiceprefix=X
as=10.44p
ad=10.44p
ps=77.22u
pd=77.22u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 430 0 1 {name=l53 lab=OUTN}
C {lab_pin.sym} 1460 460 0 0 {name=l54 lab=CMFB}
C {lab_pin.sym} 1500 490 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 1500 460 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/rppd.sym} 1800 460 0 0 {name=RZP
w=1u
l=2.5u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 430 0 1 {name=l58 lab=out1n}
C {lab_pin.sym} 1800 490 0 1 {name=l59 lab=zp}
T {about 0.7 kohm nulling resistor} 1840 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 720 0 0 {name=RZSP
w=1u
l=20u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 690 0 1 {name=l62 lab=zp}
C {lab_pin.sym} 200 750 0 1 {name=l63 lab=cp}
T {5.2 kohm added in slow range} 240 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=MZNP
l=0.13u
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
C {lab_pin.sym} 540 690 0 1 {name=l66 lab=zp}
C {lab_pin.sym} 500 720 0 0 {name=l67 lab=RANGEB}
C {lab_pin.sym} 540 750 0 1 {name=l68 lab=cp}
C {lab_pin.sym} 540 720 0 1 {name=l69 lab=VSSA}
T {shorts add-on in fast range} 560 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 720 0 0 {name=MZPP
l=0.13u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.8p
ad=5.8p
ps=40.58u
pd=40.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 750 0 1 {name=l72 lab=zp}
C {lab_pin.sym} 820 720 0 0 {name=l73 lab=RANGE}
C {lab_pin.sym} 860 690 0 1 {name=l74 lab=cp}
C {lab_pin.sym} 860 720 0 1 {name=l75 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1160 720 0 0 {name=CCP
model=cap_cmim
w=34u
l=34u
m=1
spiceprefix=X}
C {lab_pin.sym} 1160 690 0 1 {name=l77 lab=cp}
C {lab_pin.sym} 1160 750 0 1 {name=l78 lab=OUTP}
T {1.7 pF Miller cap} 1200 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 720 0 0 {name=RZN
w=1u
l=2.5u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1480 690 0 1 {name=l81 lab=out1p}
C {lab_pin.sym} 1480 750 0 1 {name=l82 lab=zn}
C {sg13g2_pr/rppd.sym} 1800 720 0 0 {name=RZSN
w=1u
l=20u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 690 0 1 {name=l84 lab=zn}
C {lab_pin.sym} 1800 750 0 1 {name=l85 lab=cn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 980 0 0 {name=MZNN
l=0.13u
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
C {lab_pin.sym} 220 950 0 1 {name=l87 lab=zn}
C {lab_pin.sym} 180 980 0 0 {name=l88 lab=RANGEB}
C {lab_pin.sym} 220 1010 0 1 {name=l89 lab=cn}
C {lab_pin.sym} 220 980 0 1 {name=l90 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 980 0 0 {name=MZPN
l=0.13u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.8p
ad=5.8p
ps=40.58u
pd=40.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1010 0 1 {name=l92 lab=zn}
C {lab_pin.sym} 500 980 0 0 {name=l93 lab=RANGE}
C {lab_pin.sym} 540 950 0 1 {name=l94 lab=cn}
C {lab_pin.sym} 540 980 0 1 {name=l95 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 840 980 0 0 {name=CCN
model=cap_cmim
w=34u
l=34u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 950 0 1 {name=l97 lab=cn}
C {lab_pin.sym} 840 1010 0 1 {name=l98 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 980 0 0 {name=MDC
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
C {lab_pin.sym} 1180 950 0 1 {name=l100 lab=VSSA}
C {lab_pin.sym} 1140 980 0 0 {name=l101 lab=VBNC}
C {lab_pin.sym} 1180 1010 0 1 {name=l102 lab=VSSA}
C {lab_pin.sym} 1180 980 0 1 {name=l103 lab=VSSA}
T {VBNC unused in this OTA, decoupled} 1200 1020 0 0 0.2 0.2 {}
