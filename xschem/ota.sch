v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {======================================================
ota.sch  Two-stage Miller OTA, cascoded NMOS input
======================================================} 200 -120 0 0 0.35 0.35 {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=INP}
C {ipin.sym} 40 60 0 0 {name=p2 lab=INN}
C {opin.sym} 40 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} 40 100 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 40 120 0 0 {name=p5 lab=CMFB}
C {opin.sym} 40 240 0 0 {name=p11 lab=IREP}
C {ipin.sym} 40 140 0 0 {name=p6 lab=VBN}
C {ipin.sym} 40 160 0 0 {name=p7 lab=RANGE}
C {ipin.sym} 40 180 0 0 {name=p8 lab=RANGEB}
C {iopin.sym} 40 200 0 0 {name=p9 lab=VDDA}
C {iopin.sym} 40 220 0 0 {name=p10 lab=VSSA}
T {Input pair and cascodes} 160 110 0 0 0.3 0.3 {}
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
T {eight VBN units, 80 uA} 240 240 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 540 170 0 1 {name=l5 lab=c1n}
C {lab_pin.sym} 500 200 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 540 230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 540 200 0 1 {name=l8 lab=VSSA}
T {weak inversion for gm, long for offset} 560 240 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 860 170 0 1 {name=l9 lab=c1p}
C {lab_pin.sym} 820 200 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 860 230 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 860 200 0 1 {name=l12 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=M1C
l=1u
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
C {lab_pin.sym} 1180 170 0 1 {name=l13 lab=out1n}
C {lab_pin.sym} 1140 200 0 0 {name=l14 lab=vcas}
C {lab_pin.sym} 1180 230 0 1 {name=l15 lab=c1n}
C {lab_pin.sym} 1180 200 0 1 {name=l16 lab=VSSA}
T {cascode, the NMOS ro alone caps the gain} 1200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 200 0 0 {name=M2C
l=1u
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
C {lab_pin.sym} 1500 170 0 1 {name=l17 lab=out1p}
C {lab_pin.sym} 1460 200 0 0 {name=l18 lab=vcas}
C {lab_pin.sym} 1500 230 0 1 {name=l19 lab=c1p}
C {lab_pin.sym} 1500 200 0 1 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MD
l=1.5u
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
C {lab_pin.sym} 1820 170 0 1 {name=l21 lab=vcas}
C {lab_pin.sym} 1780 200 0 0 {name=l22 lab=vcas}
C {lab_pin.sym} 1820 230 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1820 200 0 1 {name=l24 lab=VSSA}
T {diode on the tail, M1 in saturation from -40 to 125 C in both ranges} 1840 240 0 0 0.2 0.2 {}
T {Stage-one loads} 160 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=M3
l=2u
w=48u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=8.7p
ad=6.96p
ps=62.9u
pd=50.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 490 0 1 {name=l25 lab=out1n}
C {lab_pin.sym} 180 460 0 0 {name=l26 lab=vpl}
C {lab_pin.sym} 220 430 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 220 460 0 1 {name=l28 lab=VDDA}
T {stage-one load, L = 2u for ro} 240 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 460 0 0 {name=M4
l=2u
w=48u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=8.7p
ad=6.96p
ps=62.9u
pd=50.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 490 0 1 {name=l29 lab=out1p}
C {lab_pin.sym} 500 460 0 0 {name=l30 lab=vpl}
C {lab_pin.sym} 540 430 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 540 460 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 460 0 0 {name=M9
l=2u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.74p
ad=1.74p
ps=12.58u
pd=12.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 490 0 1 {name=l33 lab=vcas}
C {lab_pin.sym} 820 460 0 0 {name=l34 lab=vpl}
C {lab_pin.sym} 860 430 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 860 460 0 1 {name=l36 lab=VDDA}
T {one load finger feeds MD} 880 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 460 0 0 {name=MPD
l=2u
w=25.5u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.5462p
ad=3.6975p
ps=39.99u
pd=26.66u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 490 0 1 {name=l37 lab=vpl}
C {lab_pin.sym} 1140 460 0 0 {name=l38 lab=vpl}
C {lab_pin.sym} 1180 430 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 1180 460 0 1 {name=l40 lab=VDDA}
T {loads and M9 take the whole tail at 20 uA in MR} 1200 500 0 0 0.2 0.2 {}
T {Stage-one common-mode amplifier} 160 630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=MT
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.48p
ad=2.32p
ps=25.74u
pd=17.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 690 0 1 {name=l41 lab=cms}
C {lab_pin.sym} 180 720 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 220 750 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 220 720 0 1 {name=l44 lab=VSSA}
T {four VBN units, sets the vpl pole} 240 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=MS1
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.32p
ad=2.32p
ps=16.58u
pd=16.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 690 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 500 720 0 0 {name=l46 lab=out1p}
C {lab_pin.sym} 540 750 0 1 {name=l47 lab=cms}
C {lab_pin.sym} 540 720 0 1 {name=l48 lab=VSSA}
T {senses the output gates, no resistive load} 560 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 720 0 0 {name=MS2
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.32p
ad=2.32p
ps=16.58u
pd=16.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 690 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 820 720 0 0 {name=l50 lab=out1n}
C {lab_pin.sym} 860 750 0 1 {name=l51 lab=cms}
C {lab_pin.sym} 860 720 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 720 0 0 {name=MR
l=2u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.64p
ad=2.32p
ps=33.16u
pd=16.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 690 0 1 {name=l53 lab=vpl}
C {lab_pin.sym} 1140 720 0 0 {name=l54 lab=vref1}
C {lab_pin.sym} 1180 750 0 1 {name=l55 lab=cms}
C {lab_pin.sym} 1180 720 0 1 {name=l56 lab=VSSA}
T {reference side, twice MS1} 1200 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 720 0 0 {name=MRN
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
C {lab_pin.sym} 1500 690 0 1 {name=l57 lab=vref1}
C {lab_pin.sym} 1460 720 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 1500 750 0 1 {name=l59 lab=VSSA}
C {lab_pin.sym} 1500 720 0 1 {name=l60 lab=VSSA}
T {one VBN unit} 1520 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 720 0 0 {name=MRP
l=0.75u
w=10.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.045p
ad=1.5225p
ps=22.16u
pd=11.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 750 0 1 {name=l61 lab=vref1}
C {lab_pin.sym} 1780 720 0 0 {name=l62 lab=vref1}
C {lab_pin.sym} 1820 690 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 1820 720 0 1 {name=l64 lab=VDDA}
T {M5 scaled to one sink unit, so stage one sits where M5 gives the nominal current} 1840 760 0 0 0.2 0.2 {}
T {Stage two} 160 890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 980 0 0 {name=M5
l=0.75u
w=180u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
as=27.405p
ad=26.1p
ps=201.18u
pd=191.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1010 0 1 {name=l65 lab=OUTP}
C {lab_pin.sym} 180 980 0 0 {name=l66 lab=out1n}
C {lab_pin.sym} 220 950 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 220 980 0 1 {name=l68 lab=VDDA}
T {low current density: stage one sits high enough for M1C at 1.08 V, 125 C} 240 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 980 0 0 {name=M6
l=0.75u
w=180u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
as=27.405p
ad=26.1p
ps=201.18u
pd=191.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1010 0 1 {name=l69 lab=OUTN}
C {lab_pin.sym} 500 980 0 0 {name=l70 lab=out1p}
C {lab_pin.sym} 540 950 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 540 980 0 1 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 980 0 0 {name=M7
l=1u
w=76u
ng=19
m=1
model=sg13_lv_nmos
spiceprefix=X
as=11.6p
ad=11.6p
ps=85.8u
pd=85.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 950 0 1 {name=l73 lab=OUTP}
C {lab_pin.sym} 820 980 0 0 {name=l74 lab=CMFB}
C {lab_pin.sym} 860 1010 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 860 980 0 1 {name=l76 lab=VSSA}
T {19 sink units; cmref sets VBREF so that they sink what M5 sources} 880 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 980 0 0 {name=M8
l=1u
w=76u
ng=19
m=1
model=sg13_lv_nmos
spiceprefix=X
as=11.6p
ad=11.6p
ps=85.8u
pd=85.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 950 0 1 {name=l77 lab=OUTN}
C {lab_pin.sym} 1140 980 0 0 {name=l78 lab=CMFB}
C {lab_pin.sym} 1180 1010 0 1 {name=l79 lab=VSSA}
C {lab_pin.sym} 1180 980 0 1 {name=l80 lab=VSSA}
T {Miller compensation} 160 1150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 1240 0 0 {name=RZP
w=1u
l=6.5u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 1210 0 1 {name=l81 lab=out1n}
C {lab_pin.sym} 200 1270 0 1 {name=l82 lab=cp}
T {about 1.8 kOhm, zero for the fast range} 240 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1240 0 0 {name=CCP
model=cap_cmim
w=34u
l=34u
m=1
spiceprefix=X}
C {lab_pin.sym} 520 1210 0 1 {name=l83 lab=cp}
C {lab_pin.sym} 520 1270 0 1 {name=l84 lab=OUTP}
T {1.7 pF Miller cap} 560 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1240 0 0 {name=RZN
w=1u
l=6.5u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 840 1210 0 1 {name=l85 lab=out1p}
C {lab_pin.sym} 840 1270 0 1 {name=l86 lab=cn}
C {sg13g2_pr/cap_cmim.sym} 1160 1240 0 0 {name=CCN
model=cap_cmim
w=34u
l=34u
m=1
spiceprefix=X}
C {lab_pin.sym} 1160 1210 0 1 {name=l87 lab=cn}
C {lab_pin.sym} 1160 1270 0 1 {name=l88 lab=OUTN}
T {Slow-range compensation} 160 1410 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 1500 0 0 {name=RZ2P
w=1u
l=20u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 1470 0 1 {name=l89 lab=out1n}
C {lab_pin.sym} 200 1530 0 1 {name=l90 lab=zp}
T {about 5.5 kOhm} 240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1500 0 0 {name=MSNP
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
C {lab_pin.sym} 540 1470 0 1 {name=l91 lab=zp}
C {lab_pin.sym} 500 1500 0 0 {name=l92 lab=RANGE}
C {lab_pin.sym} 540 1530 0 1 {name=l93 lab=sp}
C {lab_pin.sym} 540 1500 0 1 {name=l94 lab=VSSA}
T {switch at the stage-one level, closed in the slow range} 560 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1500 0 0 {name=MSPP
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
C {lab_pin.sym} 860 1530 0 1 {name=l95 lab=zp}
C {lab_pin.sym} 820 1500 0 0 {name=l96 lab=RANGEB}
C {lab_pin.sym} 860 1470 0 1 {name=l97 lab=sp}
C {lab_pin.sym} 860 1500 0 1 {name=l98 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1160 1500 0 0 {name=CC2P
model=cap_cmim
w=42u
l=42u
m=1
spiceprefix=X}
C {lab_pin.sym} 1160 1470 0 1 {name=l99 lab=sp}
C {lab_pin.sym} 1160 1530 0 1 {name=l100 lab=OUTP}
T {2.6 pF more in the slow range, where the output pole falls 16 times and the bandwidth only 4} 1200 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 1500 0 0 {name=RZ2N
w=1u
l=20u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1480 1470 0 1 {name=l101 lab=out1p}
C {lab_pin.sym} 1480 1530 0 1 {name=l102 lab=zn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MSNN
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
C {lab_pin.sym} 1820 1470 0 1 {name=l103 lab=zn}
C {lab_pin.sym} 1780 1500 0 0 {name=l104 lab=RANGE}
C {lab_pin.sym} 1820 1530 0 1 {name=l105 lab=sn}
C {lab_pin.sym} 1820 1500 0 1 {name=l106 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1760 0 0 {name=MSPN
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
C {lab_pin.sym} 220 1790 0 1 {name=l107 lab=zn}
C {lab_pin.sym} 180 1760 0 0 {name=l108 lab=RANGEB}
C {lab_pin.sym} 220 1730 0 1 {name=l109 lab=sn}
C {lab_pin.sym} 220 1760 0 1 {name=l110 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 520 1760 0 0 {name=CC2N
model=cap_cmim
w=42u
l=42u
m=1
spiceprefix=X}
C {lab_pin.sym} 520 1730 0 1 {name=l111 lab=sn}
C {lab_pin.sym} 520 1790 0 1 {name=l112 lab=OUTN}
T {Stage-two replica} 160 2070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2160 0 0 {name=MQ5
l=0.75u
w=9u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.61p
ad=1.305p
ps=19.16u
pd=9.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2190 0 1 {name=lMQ5d lab=IREP}
C {lab_pin.sym} 180 2160 0 0 {name=lMQ5g lab=out1n}
C {lab_pin.sym} 220 2130 0 1 {name=lMQ5s lab=VDDA}
C {lab_pin.sym} 220 2160 0 1 {name=lMQ5b lab=VDDA}
T {M5 / 20, two of its 4.5 um fingers; cmref holds IREP at VCM} 240 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2160 0 0 {name=MQ6
l=0.75u
w=9u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.61p
ad=1.305p
ps=19.16u
pd=9.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 2190 0 1 {name=lMQ6d lab=IREP}
C {lab_pin.sym} 500 2160 0 0 {name=lMQ6g lab=out1p}
C {lab_pin.sym} 540 2130 0 1 {name=lMQ6s lab=VDDA}
C {lab_pin.sym} 540 2160 0 1 {name=lMQ6b lab=VDDA}
T {M6 / 20; the sum follows the stage-two current} 560 2200 0 0 0.2 0.2 {}
