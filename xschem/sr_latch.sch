v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
sr_latch.sch   NAND set-reset latch holding the decision
============================================================} 0 -260 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p_setb lab=SETB}
C {devices/ipin.sym} -300 -60 0 0 {name=p_rstb lab=RSTB}
C {devices/opin.sym} -300 -20 0 0 {name=p_q lab=Q}
C {devices/opin.sym} -300 20 0 0 {name=p_qb lab=QB}
C {devices/iopin.sym} -300 60 0 0 {name=p_vddd lab=VDDD}
C {devices/iopin.sym} -300 100 0 0 {name=p_vssd lab=VSSD}
T {Set side} -60 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPQA
l=0.13u
w=1u
ng=1
m=1
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 30 20 60 {lab=Q}
C {devices/lab_pin.sym} 20 60 0 1 {name=l_mpqa_20_30 lab=Q}
N 20 -30 20 -60 {lab=VDDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l_mpqa_20_-30 lab=VDDD}
N -20 0 -60 0 {lab=SETB}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_mpqa_-20_0 lab=SETB}
N 20 0 60 0 {lab=VDDD}
C {devices/lab_pin.sym} 60 0 0 1 {name=l_mpqa_20_0 lab=VDDD}
T {equal loads on SETB and RSTB} 110 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPQB
l=0.13u
w=1u
ng=1
m=1
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 230 20 260 {lab=Q}
C {devices/lab_pin.sym} 20 260 0 1 {name=l_mpqb_20_30 lab=Q}
N 20 170 20 140 {lab=VDDD}
C {devices/lab_pin.sym} 20 140 0 1 {name=l_mpqb_20_-30 lab=VDDD}
N -20 200 -60 200 {lab=QB}
C {devices/lab_pin.sym} -60 200 0 0 {name=l_mpqb_-20_0 lab=QB}
N 20 200 60 200 {lab=VDDD}
C {devices/lab_pin.sym} 60 200 0 1 {name=l_mpqb_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNQA
l=0.13u
w=1u
ng=1
m=1
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 370 20 340 {lab=Q}
C {devices/lab_pin.sym} 20 340 0 1 {name=l_mnqa_20_-30 lab=Q}
N 20 430 20 460 {lab=q_n}
C {devices/lab_pin.sym} 20 460 0 1 {name=l_mnqa_20_30 lab=q_n}
N -20 400 -60 400 {lab=SETB}
C {devices/lab_pin.sym} -60 400 0 0 {name=l_mnqa_-20_0 lab=SETB}
N 20 400 60 400 {lab=VSSD}
C {devices/lab_pin.sym} 60 400 0 1 {name=l_mnqa_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNQB
l=0.13u
w=1u
ng=1
m=1
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 570 20 540 {lab=q_n}
C {devices/lab_pin.sym} 20 540 0 1 {name=l_mnqb_20_-30 lab=q_n}
N 20 630 20 660 {lab=VSSD}
C {devices/lab_pin.sym} 20 660 0 1 {name=l_mnqb_20_30 lab=VSSD}
N -20 600 -60 600 {lab=QB}
C {devices/lab_pin.sym} -60 600 0 0 {name=l_mnqb_-20_0 lab=QB}
N 20 600 60 600 {lab=VSSD}
C {devices/lab_pin.sym} 60 600 0 1 {name=l_mnqb_20_0 lab=VSSD}
T {Reset side} 360 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MPQBA
l=0.13u
w=1u
ng=1
m=1
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 30 440 60 {lab=QB}
C {devices/lab_pin.sym} 440 60 0 1 {name=l_mpqba_20_30 lab=QB}
N 440 -30 440 -60 {lab=VDDD}
C {devices/lab_pin.sym} 440 -60 0 1 {name=l_mpqba_20_-30 lab=VDDD}
N 400 0 360 0 {lab=RSTB}
C {devices/lab_pin.sym} 360 0 0 0 {name=l_mpqba_-20_0 lab=RSTB}
N 440 0 480 0 {lab=VDDD}
C {devices/lab_pin.sym} 480 0 0 1 {name=l_mpqba_20_0 lab=VDDD}
T {mirror of the set side} 530 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=MPQBB
l=0.13u
w=1u
ng=1
m=1
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 230 440 260 {lab=QB}
C {devices/lab_pin.sym} 440 260 0 1 {name=l_mpqbb_20_30 lab=QB}
N 440 170 440 140 {lab=VDDD}
C {devices/lab_pin.sym} 440 140 0 1 {name=l_mpqbb_20_-30 lab=VDDD}
N 400 200 360 200 {lab=Q}
C {devices/lab_pin.sym} 360 200 0 0 {name=l_mpqbb_-20_0 lab=Q}
N 440 200 480 200 {lab=VDDD}
C {devices/lab_pin.sym} 480 200 0 1 {name=l_mpqbb_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=MNQBA
l=0.13u
w=1u
ng=1
m=1
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 370 440 340 {lab=QB}
C {devices/lab_pin.sym} 440 340 0 1 {name=l_mnqba_20_-30 lab=QB}
N 440 430 440 460 {lab=qb_n}
C {devices/lab_pin.sym} 440 460 0 1 {name=l_mnqba_20_30 lab=qb_n}
N 400 400 360 400 {lab=RSTB}
C {devices/lab_pin.sym} 360 400 0 0 {name=l_mnqba_-20_0 lab=RSTB}
N 440 400 480 400 {lab=VSSD}
C {devices/lab_pin.sym} 480 400 0 1 {name=l_mnqba_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MNQBB
l=0.13u
w=1u
ng=1
m=1
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 570 440 540 {lab=qb_n}
C {devices/lab_pin.sym} 440 540 0 1 {name=l_mnqbb_20_-30 lab=qb_n}
N 440 630 440 660 {lab=VSSD}
C {devices/lab_pin.sym} 440 660 0 1 {name=l_mnqbb_20_30 lab=VSSD}
N 400 600 360 600 {lab=Q}
C {devices/lab_pin.sym} 360 600 0 0 {name=l_mnqbb_-20_0 lab=Q}
N 440 600 480 600 {lab=VSSD}
C {devices/lab_pin.sym} 480 600 0 1 {name=l_mnqbb_20_0 lab=VSSD}
