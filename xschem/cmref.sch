v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {======================================================
cmref.sch  CMFB reference from a replica of stage two
======================================================} 200 -120 0 0 0.35 0.35 {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=IREP}
C {ipin.sym} 40 60 0 0 {name=p2 lab=VCM}
C {opin.sym} 40 80 0 0 {name=p3 lab=VBREF}
C {ipin.sym} 40 100 0 0 {name=p4 lab=VBN}
C {ipin.sym} 40 120 0 0 {name=p5 lab=RANGEB}
C {iopin.sym} 40 140 0 0 {name=p6 lab=VDDA}
C {iopin.sym} 40 160 0 0 {name=p7 lab=VSSA}
T {IREP carries the OTA's M5 and M6 scaled by 1/20. MQ7, the stage-two sinks scaled by 1/20, takes it with its drain held at VCM, so VBREF is the gate voltage at which the sinks take what M5 and M6 give at the output common mode, at every corner and supply.} 160 -40 0 0 0.25 0.25 {}
T {Replica sink} 160 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MQ7
l=1u
w=7.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.204p
ad=1.102p
ps=16.36u
pd=8.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 210 0 1 {name=lMQ7t lab=IREP}
C {lab_pin.sym} 180 240 0 0 {name=lMQ7g lab=VBREF}
C {lab_pin.sym} 220 270 0 1 {name=lMQ7u lab=VSSA}
C {lab_pin.sym} 220 240 0 1 {name=lMQ7b lab=VSSA}
T {(M7 + M8) / 20, two 3.8 um fingers} 240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 240 0 0 {name=RY1
w=0.5u
l=10u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 520 210 0 1 {name=lRY1a lab=IREP}
C {lab_pin.sym} 520 270 0 1 {name=lRY1b lab=ry}
T {5 kOhm: sets the IREP pole for the loop} 560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 240 0 0 {name=RY2
w=0.5u
l=30u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 840 210 0 1 {name=lRY2a lab=ry}
C {lab_pin.sym} 840 270 0 1 {name=lRY2b lab=VCM}
T {15 kOhm more in the slow range, where IREP is a quarter} 880 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 240 0 0 {name=MSW
l=0.13u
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
C {lab_pin.sym} 1180 210 0 1 {name=lMSWt lab=ry}
C {lab_pin.sym} 1140 240 0 0 {name=lMSWg lab=RANGEB}
C {lab_pin.sym} 1180 270 0 1 {name=lMSWu lab=VCM}
C {lab_pin.sym} 1180 240 0 1 {name=lMSWb lab=VSSA}
T {shorts RY2 in the fast range} 1200 280 0 0 0.2 0.2 {}
T {Amplifier holding IREP at VCM} 160 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MAT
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
C {lab_pin.sym} 220 470 0 1 {name=lMATt lab=tl}
C {lab_pin.sym} 180 500 0 0 {name=lMATg lab=VBN}
C {lab_pin.sym} 220 530 0 1 {name=lMATu lab=VSSA}
C {lab_pin.sym} 220 500 0 1 {name=lMATb lab=VSSA}
T {quarter unit, 2.5 uA: slow enough for CC} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=MA1
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.9p
ad=1.45p
ps=21.16u
pd=10.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 470 0 1 {name=lMA1t lab=pd}
C {lab_pin.sym} 500 500 0 0 {name=lMA1g lab=VCM}
C {lab_pin.sym} 540 530 0 1 {name=lMA1u lab=tl}
C {lab_pin.sym} 540 500 0 1 {name=lMA1b lab=VSSA}
T {weak inversion pair; input range to 0.55 V at 1.08 V} 560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 500 0 0 {name=MA2
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.9p
ad=1.45p
ps=21.16u
pd=10.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 470 0 1 {name=lMA2t lab=va}
C {lab_pin.sym} 820 500 0 0 {name=lMA2g lab=IREP}
C {lab_pin.sym} 860 530 0 1 {name=lMA2u lab=tl}
C {lab_pin.sym} 860 500 0 1 {name=lMA2b lab=VSSA}
T {IREP low turns MPX on less and lowers VBREF} 880 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 500 0 0 {name=MP1
l=2u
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
C {lab_pin.sym} 1180 470 0 1 {name=lMP1t lab=VDDA}
C {lab_pin.sym} 1140 500 0 0 {name=lMP1g lab=pd}
C {lab_pin.sym} 1180 530 0 1 {name=lMP1u lab=pd}
C {lab_pin.sym} 1180 500 0 1 {name=lMP1b lab=VDDA}
T {W/L 0.5: the density of MPX, so va equals pd} 1200 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 500 0 0 {name=MP2
l=2u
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
C {lab_pin.sym} 1500 470 0 1 {name=lMP2t lab=VDDA}
C {lab_pin.sym} 1460 500 0 0 {name=lMP2g lab=pd}
C {lab_pin.sym} 1500 530 0 1 {name=lMP2u lab=va}
C {lab_pin.sym} 1500 500 0 1 {name=lMP2b lab=VDDA}
T {mirror, output at va} 1520 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 500 0 0 {name=CC
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 470 0 1 {name=lCCa lab=va}
C {lab_pin.sym} 1800 530 0 1 {name=lCCb lab=VSSA}
T {1.3 pF dominant pole; MIM, as a gate cap leaks at 125 C} 1840 540 0 0 0.2 0.2 {}
T {VBREF diode} 160 630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 760 0 0 {name=MPX
l=2u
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
C {lab_pin.sym} 220 730 0 1 {name=lMPXt lab=VDDA}
C {lab_pin.sym} 180 760 0 0 {name=lMPXg lab=va}
C {lab_pin.sym} 220 790 0 1 {name=lMPXu lab=VBREF}
C {lab_pin.sym} 220 760 0 1 {name=lMPXb lab=VDDA}
T {eight MP1 units, 10 uA into MQD} 240 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 760 0 0 {name=MQD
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
C {lab_pin.sym} 540 730 0 1 {name=lMQDt lab=VBREF}
C {lab_pin.sym} 500 760 0 0 {name=lMQDg lab=VBREF}
C {lab_pin.sym} 540 790 0 1 {name=lMQDu lab=VSSA}
C {lab_pin.sym} 540 760 0 1 {name=lMQDb lab=VSSA}
T {MQ7's density: low impedance against CMFB charge} 560 800 0 0 0.2 0.2 {}
