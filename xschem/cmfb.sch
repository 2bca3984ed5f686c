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
C {lab_pin.sym} 520 170 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} 520 230 0 1 {name=l6 lab=CMFB}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=CSAP
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l8 lab=tap}
C {lab_pin.sym} 840 230 0 1 {name=l9 lab=bap}
T {0.6 pF sampled cap, a third of
the CMFB node (sense caps and sink gates)} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=SAP1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=290f
ad=290f
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 170 0 1 {name=l12 lab=tap}
C {lab_pin.sym} 1140 200 0 0 {name=l13 lab=P1}
C {lab_pin.sym} 1180 230 0 1 {name=l14 lab=VCM}
C {lab_pin.sym} 1180 200 0 1 {name=l15 lab=VSSA}
T {transmission gate} 1200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 200 0 0 {name=SAP1P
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
C {lab_pin.sym} 1500 230 0 1 {name=l18 lab=tap}
C {lab_pin.sym} 1460 200 0 0 {name=l19 lab=P1B}
C {lab_pin.sym} 1500 170 0 1 {name=l20 lab=VCM}
C {lab_pin.sym} 1500 200 0 1 {name=l21 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=SAP2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=290f
ad=290f
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 170 0 1 {name=l23 lab=bap}
C {lab_pin.sym} 1780 200 0 0 {name=l24 lab=P1}
C {lab_pin.sym} 1820 230 0 1 {name=l25 lab=VBREF}
C {lab_pin.sym} 1820 200 0 1 {name=l26 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=SAP2P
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
C {lab_pin.sym} 220 490 0 1 {name=l28 lab=bap}
C {lab_pin.sym} 180 460 0 0 {name=l29 lab=P1B}
C {lab_pin.sym} 220 430 0 1 {name=l30 lab=VBREF}
C {lab_pin.sym} 220 460 0 1 {name=l31 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 460 0 0 {name=SAP3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=290f
ad=290f
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 430 0 1 {name=l33 lab=tap}
C {lab_pin.sym} 500 460 0 0 {name=l34 lab=P2}
C {lab_pin.sym} 540 490 0 1 {name=l35 lab=OUTP}
C {lab_pin.sym} 540 460 0 1 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 460 0 0 {name=SAP3P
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
C {lab_pin.sym} 860 490 0 1 {name=l38 lab=tap}
C {lab_pin.sym} 820 460 0 0 {name=l39 lab=P2B}
C {lab_pin.sym} 860 430 0 1 {name=l40 lab=OUTP}
C {lab_pin.sym} 860 460 0 1 {name=l41 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 460 0 0 {name=SAP4N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=290f
ad=290f
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 430 0 1 {name=l43 lab=bap}
C {lab_pin.sym} 1140 460 0 0 {name=l44 lab=P2}
C {lab_pin.sym} 1180 490 0 1 {name=l45 lab=CMFB}
C {lab_pin.sym} 1180 460 0 1 {name=l46 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 460 0 0 {name=SAP4P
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
C {lab_pin.sym} 1500 490 0 1 {name=l48 lab=bap}
C {lab_pin.sym} 1460 460 0 0 {name=l49 lab=P2B}
C {lab_pin.sym} 1500 430 0 1 {name=l50 lab=CMFB}
C {lab_pin.sym} 1500 460 0 1 {name=l51 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1800 460 0 0 {name=CSBP
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 430 0 1 {name=l53 lab=tbp}
C {lab_pin.sym} 1800 490 0 1 {name=l54 lab=bbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=SBP1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=290f
ad=290f
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 690 0 1 {name=l56 lab=tbp}
C {lab_pin.sym} 180 720 0 0 {name=l57 lab=P2}
C {lab_pin.sym} 220 750 0 1 {name=l58 lab=VCM}
C {lab_pin.sym} 220 720 0 1 {name=l59 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=SBP1P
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
C {lab_pin.sym} 540 750 0 1 {name=l61 lab=tbp}
C {lab_pin.sym} 500 720 0 0 {name=l62 lab=P2B}
C {lab_pin.sym} 540 690 0 1 {name=l63 lab=VCM}
C {lab_pin.sym} 540 720 0 1 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 720 0 0 {name=SBP2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=290f
ad=290f
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 690 0 1 {name=l66 lab=bbp}
C {lab_pin.sym} 820 720 0 0 {name=l67 lab=P2}
C {lab_pin.sym} 860 750 0 1 {name=l68 lab=VBREF}
C {lab_pin.sym} 860 720 0 1 {name=l69 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 720 0 0 {name=SBP2P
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
C {lab_pin.sym} 1180 750 0 1 {name=l71 lab=bbp}
C {lab_pin.sym} 1140 720 0 0 {name=l72 lab=P2B}
C {lab_pin.sym} 1180 690 0 1 {name=l73 lab=VBREF}
C {lab_pin.sym} 1180 720 0 1 {name=l74 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 720 0 0 {name=SBP3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=290f
ad=290f
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 690 0 1 {name=l76 lab=tbp}
C {lab_pin.sym} 1460 720 0 0 {name=l77 lab=P1}
C {lab_pin.sym} 1500 750 0 1 {name=l78 lab=OUTP}
C {lab_pin.sym} 1500 720 0 1 {name=l79 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 720 0 0 {name=SBP3P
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
C {lab_pin.sym} 1820 750 0 1 {name=l81 lab=tbp}
C {lab_pin.sym} 1780 720 0 0 {name=l82 lab=P1B}
C {lab_pin.sym} 1820 690 0 1 {name=l83 lab=OUTP}
C {lab_pin.sym} 1820 720 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 980 0 0 {name=SBP4N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=290f
ad=290f
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 950 0 1 {name=l86 lab=bbp}
C {lab_pin.sym} 180 980 0 0 {name=l87 lab=P1}
C {lab_pin.sym} 220 1010 0 1 {name=l88 lab=CMFB}
C {lab_pin.sym} 220 980 0 1 {name=l89 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 980 0 0 {name=SBP4P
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
C {lab_pin.sym} 540 1010 0 1 {name=l91 lab=bbp}
C {lab_pin.sym} 500 980 0 0 {name=l92 lab=P1B}
C {lab_pin.sym} 540 950 0 1 {name=l93 lab=CMFB}
C {lab_pin.sym} 540 980 0 1 {name=l94 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 840 980 0 0 {name=CSAN
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 950 0 1 {name=l96 lab=tan}
C {lab_pin.sym} 840 1010 0 1 {name=l97 lab=ban}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 980 0 0 {name=SAN1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=290f
ad=290f
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 950 0 1 {name=l99 lab=tan}
C {lab_pin.sym} 1140 980 0 0 {name=l100 lab=P1}
C {lab_pin.sym} 1180 1010 0 1 {name=l101 lab=VCM}
C {lab_pin.sym} 1180 980 0 1 {name=l102 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 980 0 0 {name=SAN1P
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
C {lab_pin.sym} 1500 1010 0 1 {name=l104 lab=tan}
C {lab_pin.sym} 1460 980 0 0 {name=l105 lab=P1B}
C {lab_pin.sym} 1500 950 0 1 {name=l106 lab=VCM}
C {lab_pin.sym} 1500 980 0 1 {name=l107 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 980 0 0 {name=SAN2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=290f
ad=290f
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 950 0 1 {name=l109 lab=ban}
C {lab_pin.sym} 1780 980 0 0 {name=l110 lab=P1}
C {lab_pin.sym} 1820 1010 0 1 {name=l111 lab=VBREF}
C {lab_pin.sym} 1820 980 0 1 {name=l112 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1240 0 0 {name=SAN2P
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
C {lab_pin.sym} 220 1270 0 1 {name=l114 lab=ban}
C {lab_pin.sym} 180 1240 0 0 {name=l115 lab=P1B}
C {lab_pin.sym} 220 1210 0 1 {name=l116 lab=VBREF}
C {lab_pin.sym} 220 1240 0 1 {name=l117 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1240 0 0 {name=SAN3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=290f
ad=290f
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1210 0 1 {name=l119 lab=tan}
C {lab_pin.sym} 500 1240 0 0 {name=l120 lab=P2}
C {lab_pin.sym} 540 1270 0 1 {name=l121 lab=OUTN}
C {lab_pin.sym} 540 1240 0 1 {name=l122 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1240 0 0 {name=SAN3P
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
C {lab_pin.sym} 860 1270 0 1 {name=l124 lab=tan}
C {lab_pin.sym} 820 1240 0 0 {name=l125 lab=P2B}
C {lab_pin.sym} 860 1210 0 1 {name=l126 lab=OUTN}
C {lab_pin.sym} 860 1240 0 1 {name=l127 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1240 0 0 {name=SAN4N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=290f
ad=290f
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 1210 0 1 {name=l129 lab=ban}
C {lab_pin.sym} 1140 1240 0 0 {name=l130 lab=P2}
C {lab_pin.sym} 1180 1270 0 1 {name=l131 lab=CMFB}
C {lab_pin.sym} 1180 1240 0 1 {name=l132 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1240 0 0 {name=SAN4P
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
C {lab_pin.sym} 1500 1270 0 1 {name=l134 lab=ban}
C {lab_pin.sym} 1460 1240 0 0 {name=l135 lab=P2B}
C {lab_pin.sym} 1500 1210 0 1 {name=l136 lab=CMFB}
C {lab_pin.sym} 1500 1240 0 1 {name=l137 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1800 1240 0 0 {name=CSBN
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 1210 0 1 {name=l139 lab=tbn}
C {lab_pin.sym} 1800 1270 0 1 {name=l140 lab=bbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=SBN1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=290f
ad=290f
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1470 0 1 {name=l142 lab=tbn}
C {lab_pin.sym} 180 1500 0 0 {name=l143 lab=P2}
C {lab_pin.sym} 220 1530 0 1 {name=l144 lab=VCM}
C {lab_pin.sym} 220 1500 0 1 {name=l145 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1500 0 0 {name=SBN1P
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
C {lab_pin.sym} 540 1530 0 1 {name=l147 lab=tbn}
C {lab_pin.sym} 500 1500 0 0 {name=l148 lab=P2B}
C {lab_pin.sym} 540 1470 0 1 {name=l149 lab=VCM}
C {lab_pin.sym} 540 1500 0 1 {name=l150 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1500 0 0 {name=SBN2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=290f
ad=290f
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1470 0 1 {name=l152 lab=bbn}
C {lab_pin.sym} 820 1500 0 0 {name=l153 lab=P2}
C {lab_pin.sym} 860 1530 0 1 {name=l154 lab=VBREF}
C {lab_pin.sym} 860 1500 0 1 {name=l155 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1500 0 0 {name=SBN2P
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
C {lab_pin.sym} 1180 1530 0 1 {name=l157 lab=bbn}
C {lab_pin.sym} 1140 1500 0 0 {name=l158 lab=P2B}
C {lab_pin.sym} 1180 1470 0 1 {name=l159 lab=VBREF}
C {lab_pin.sym} 1180 1500 0 1 {name=l160 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1500 0 0 {name=SBN3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=290f
ad=290f
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 1470 0 1 {name=l162 lab=tbn}
C {lab_pin.sym} 1460 1500 0 0 {name=l163 lab=P1}
C {lab_pin.sym} 1500 1530 0 1 {name=l164 lab=OUTN}
C {lab_pin.sym} 1500 1500 0 1 {name=l165 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1500 0 0 {name=SBN3P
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
C {lab_pin.sym} 1820 1530 0 1 {name=l167 lab=tbn}
C {lab_pin.sym} 1780 1500 0 0 {name=l168 lab=P1B}
C {lab_pin.sym} 1820 1470 0 1 {name=l169 lab=OUTN}
C {lab_pin.sym} 1820 1500 0 1 {name=l170 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1760 0 0 {name=SBN4N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=290f
ad=290f
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1730 0 1 {name=l172 lab=bbn}
C {lab_pin.sym} 180 1760 0 0 {name=l173 lab=P1}
C {lab_pin.sym} 220 1790 0 1 {name=l174 lab=CMFB}
C {lab_pin.sym} 220 1760 0 1 {name=l175 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1760 0 0 {name=SBN4P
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
C {lab_pin.sym} 540 1790 0 1 {name=l177 lab=bbn}
C {lab_pin.sym} 500 1760 0 0 {name=l178 lab=P1B}
C {lab_pin.sym} 540 1730 0 1 {name=l179 lab=CMFB}
C {lab_pin.sym} 540 1760 0 1 {name=l180 lab=VDDA}
