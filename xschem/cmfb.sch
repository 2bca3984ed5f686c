v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {======================================================
cmfb.sch  Switched-capacitor common-mode feedback
======================================================} 200 -120 0 0 0.35 0.35 {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=OUTP}
C {ipin.sym} 40 60 0 0 {name=p2 lab=OUTN}
C {opin.sym} 40 80 0 0 {name=p3 lab=CMFB}
C {ipin.sym} 40 100 0 0 {name=p4 lab=VCM}
C {ipin.sym} 40 120 0 0 {name=p5 lab=VBREF}
C {ipin.sym} 40 140 0 0 {name=p6 lab=P1}
C {ipin.sym} 40 160 0 0 {name=p7 lab=P1B}
C {ipin.sym} 40 180 0 0 {name=p8 lab=P2}
C {ipin.sym} 40 200 0 0 {name=p9 lab=P2B}
C {iopin.sym} 40 220 0 0 {name=p10 lab=VDDA}
C {iopin.sym} 40 240 0 0 {name=p11 lab=VSSA}
T {VDDA reaches no device: the PMOS well is VCM. A node more than
about 0.5 V above VCM forward-biases the well, which only
start-up can bring about.} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CFP
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 200 230 0 1 {name=l2 lab=CMFB}
T {0.38 pF fixed sense cap} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=CFN
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l3 lab=OUTN}
C {lab_pin.sym} 520 230 0 1 {name=l4 lab=CMFB}
C {sg13g2_pr/cap_cmim.sym} 200 460 0 0 {name=CSAP
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 430 0 1 {name=l5 lab=tap}
C {lab_pin.sym} 200 490 0 1 {name=l6 lab=bap}
T {0.6 pF sampled cap, a third of
the CMFB node (sense caps and sink gates)} 240 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 460 0 0 {name=SAP1P
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 490 0 1 {name=l7 lab=tap}
C {lab_pin.sym} 580 430 0 1 {name=l8 lab=VCM}
C {lab_pin.sym} 540 460 0 0 {name=l9 lab=P1B}
C {lab_pin.sym} 580 460 0 1 {name=l10 lab=VCM}
T {VCM side: PMOS alone, its well at VCM,
12 kOhm at 0.55 V (ss, -40 C)} 600 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 460 0 0 {name=SAP2N
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 430 0 1 {name=l11 lab=bap}
C {lab_pin.sym} 940 490 0 1 {name=l12 lab=VBREF}
C {lab_pin.sym} 900 460 0 0 {name=l13 lab=P1}
C {lab_pin.sym} 940 460 0 1 {name=l14 lab=VSSA}
T {VBREF near 0.42 V: NMOS alone, 2.3 kOhm (ss, -40 C),
as wide as the CMFB switch so that their
charge injection cancels} 960 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 460 0 0 {name=SAP3N
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p
ad=0.38p
ps=5.36u
pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 430 0 1 {name=l15 lab=tap}
C {lab_pin.sym} 1300 490 0 1 {name=l16 lab=OUTP}
C {lab_pin.sym} 1260 460 0 0 {name=l17 lab=P2}
C {lab_pin.sym} 1300 460 0 1 {name=l18 lab=VSSA}
T {output side, 0.24 to 0.86 V: with the PMOS
at most 19 kOhm, near 0.5 V (ss, -40 C)} 1320 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 460 0 0 {name=SAP3P
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 490 0 1 {name=l19 lab=tap}
C {lab_pin.sym} 1660 430 0 1 {name=l20 lab=OUTP}
C {lab_pin.sym} 1620 460 0 0 {name=l21 lab=P2B}
C {lab_pin.sym} 1660 460 0 1 {name=l22 lab=VCM}
T {upper part of the swing,
in the VCM well} 1680 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 460 0 0 {name=SAP4N
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 430 0 1 {name=l23 lab=bap}
C {lab_pin.sym} 2020 490 0 1 {name=l24 lab=CMFB}
C {lab_pin.sym} 1980 460 0 0 {name=l25 lab=P2}
C {lab_pin.sym} 2020 460 0 1 {name=l26 lab=VSSA}
T {CMFB node near VBREF: NMOS alone, 2.3 kOhm,
21 kOhm 0.1 V higher (ss, -40 C)} 2040 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 720 0 0 {name=CSBP
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 690 0 1 {name=l27 lab=tbp}
C {lab_pin.sym} 200 750 0 1 {name=l28 lab=bbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 720 0 0 {name=SBP1P
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 750 0 1 {name=l29 lab=tbp}
C {lab_pin.sym} 580 690 0 1 {name=l30 lab=VCM}
C {lab_pin.sym} 540 720 0 0 {name=l31 lab=P2B}
C {lab_pin.sym} 580 720 0 1 {name=l32 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 720 0 0 {name=SBP2N
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 690 0 1 {name=l33 lab=bbp}
C {lab_pin.sym} 940 750 0 1 {name=l34 lab=VBREF}
C {lab_pin.sym} 900 720 0 0 {name=l35 lab=P2}
C {lab_pin.sym} 940 720 0 1 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 720 0 0 {name=SBP3N
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p
ad=0.38p
ps=5.36u
pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 690 0 1 {name=l37 lab=tbp}
C {lab_pin.sym} 1300 750 0 1 {name=l38 lab=OUTP}
C {lab_pin.sym} 1260 720 0 0 {name=l39 lab=P1}
C {lab_pin.sym} 1300 720 0 1 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 720 0 0 {name=SBP3P
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 750 0 1 {name=l41 lab=tbp}
C {lab_pin.sym} 1660 690 0 1 {name=l42 lab=OUTP}
C {lab_pin.sym} 1620 720 0 0 {name=l43 lab=P1B}
C {lab_pin.sym} 1660 720 0 1 {name=l44 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 720 0 0 {name=SBP4N
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 690 0 1 {name=l45 lab=bbp}
C {lab_pin.sym} 2020 750 0 1 {name=l46 lab=CMFB}
C {lab_pin.sym} 1980 720 0 0 {name=l47 lab=P1}
C {lab_pin.sym} 2020 720 0 1 {name=l48 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 200 980 0 0 {name=CSAN
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 950 0 1 {name=l49 lab=tan}
C {lab_pin.sym} 200 1010 0 1 {name=l50 lab=ban}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 980 0 0 {name=SAN1P
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 1010 0 1 {name=l51 lab=tan}
C {lab_pin.sym} 580 950 0 1 {name=l52 lab=VCM}
C {lab_pin.sym} 540 980 0 0 {name=l53 lab=P1B}
C {lab_pin.sym} 580 980 0 1 {name=l54 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 980 0 0 {name=SAN2N
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 950 0 1 {name=l55 lab=ban}
C {lab_pin.sym} 940 1010 0 1 {name=l56 lab=VBREF}
C {lab_pin.sym} 900 980 0 0 {name=l57 lab=P1}
C {lab_pin.sym} 940 980 0 1 {name=l58 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 980 0 0 {name=SAN3N
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p
ad=0.38p
ps=5.36u
pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 950 0 1 {name=l59 lab=tan}
C {lab_pin.sym} 1300 1010 0 1 {name=l60 lab=OUTN}
C {lab_pin.sym} 1260 980 0 0 {name=l61 lab=P2}
C {lab_pin.sym} 1300 980 0 1 {name=l62 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 980 0 0 {name=SAN3P
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 1010 0 1 {name=l63 lab=tan}
C {lab_pin.sym} 1660 950 0 1 {name=l64 lab=OUTN}
C {lab_pin.sym} 1620 980 0 0 {name=l65 lab=P2B}
C {lab_pin.sym} 1660 980 0 1 {name=l66 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 980 0 0 {name=SAN4N
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 950 0 1 {name=l67 lab=ban}
C {lab_pin.sym} 2020 1010 0 1 {name=l68 lab=CMFB}
C {lab_pin.sym} 1980 980 0 0 {name=l69 lab=P2}
C {lab_pin.sym} 2020 980 0 1 {name=l70 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 200 1240 0 0 {name=CSBN
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 1210 0 1 {name=l71 lab=tbn}
C {lab_pin.sym} 200 1270 0 1 {name=l72 lab=bbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1240 0 0 {name=SBN1P
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 1270 0 1 {name=l73 lab=tbn}
C {lab_pin.sym} 580 1210 0 1 {name=l74 lab=VCM}
C {lab_pin.sym} 540 1240 0 0 {name=l75 lab=P2B}
C {lab_pin.sym} 580 1240 0 1 {name=l76 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1240 0 0 {name=SBN2N
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 1210 0 1 {name=l77 lab=bbn}
C {lab_pin.sym} 940 1270 0 1 {name=l78 lab=VBREF}
C {lab_pin.sym} 900 1240 0 0 {name=l79 lab=P2}
C {lab_pin.sym} 940 1240 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1240 0 0 {name=SBN3N
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p
ad=0.38p
ps=5.36u
pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1210 0 1 {name=l81 lab=tbn}
C {lab_pin.sym} 1300 1270 0 1 {name=l82 lab=OUTN}
C {lab_pin.sym} 1260 1240 0 0 {name=l83 lab=P1}
C {lab_pin.sym} 1300 1240 0 1 {name=l84 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1240 0 0 {name=SBN3P
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 1270 0 1 {name=l85 lab=tbn}
C {lab_pin.sym} 1660 1210 0 1 {name=l86 lab=OUTN}
C {lab_pin.sym} 1620 1240 0 0 {name=l87 lab=P1B}
C {lab_pin.sym} 1660 1240 0 1 {name=l88 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1240 0 0 {name=SBN4N
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1210 0 1 {name=l89 lab=bbn}
C {lab_pin.sym} 2020 1270 0 1 {name=l90 lab=CMFB}
C {lab_pin.sym} 1980 1240 0 0 {name=l91 lab=P1}
C {lab_pin.sym} 2020 1240 0 1 {name=l92 lab=VSSA}
