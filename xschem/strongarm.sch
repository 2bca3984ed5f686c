v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
strongarm.sch   StrongARM comparator, NMOS input pair
============================================================} 0 -260 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p_inp lab=INP}
C {devices/ipin.sym} -300 -60 0 0 {name=p_inn lab=INN}
C {devices/ipin.sym} -300 -20 0 0 {name=p_clk lab=CLK}
C {devices/opin.sym} -300 20 0 0 {name=p_setb lab=SETB}
C {devices/opin.sym} -300 60 0 0 {name=p_rstb lab=RSTB}
C {devices/iopin.sym} -300 100 0 0 {name=p_vddd lab=VDDD}
C {devices/iopin.sym} -300 140 0 0 {name=p_vssd lab=VSSD}
T {Tail and input pair} -60 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTAIL
l=0.13u
w=4u
ng=2
m=1
as=1.16p
ad=0.58p
ps=9.16u
pd=4.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 20 -60 {lab=tail}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l_mtail_20_-30 lab=tail}
N 20 30 20 60 {lab=VSSD}
C {devices/lab_pin.sym} 20 60 0 1 {name=l_mtail_20_30 lab=VSSD}
N -20 0 -60 0 {lab=CLK}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_mtail_-20_0 lab=CLK}
N 20 0 60 0 {lab=VSSD}
C {devices/lab_pin.sym} 60 0 0 1 {name=l_mtail_20_0 lab=VSSD}
T {wide tail so the pair sees nearly full VGS} 110 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MINP
l=0.13u
w=4u
ng=2
m=1
as=1.16p
ad=0.58p
ps=9.16u
pd=4.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 170 20 140 {lab=dp}
C {devices/lab_pin.sym} 20 140 0 1 {name=l_minp_20_-30 lab=dp}
N 20 230 20 260 {lab=tail}
C {devices/lab_pin.sym} 20 260 0 1 {name=l_minp_20_30 lab=tail}
N -20 200 -60 200 {lab=INP}
C {devices/lab_pin.sym} -60 200 0 0 {name=l_minp_-20_0 lab=INP}
N 20 200 60 200 {lab=VSSD}
C {devices/lab_pin.sym} 60 200 0 1 {name=l_minp_20_0 lab=VSSD}
T {input gm at 0.55 V common mode, small Cgd for kickback} 110 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MINN
l=0.13u
w=4u
ng=2
m=1
as=1.16p
ad=0.58p
ps=9.16u
pd=4.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 370 20 340 {lab=dn}
C {devices/lab_pin.sym} 20 340 0 1 {name=l_minn_20_-30 lab=dn}
N 20 430 20 460 {lab=tail}
C {devices/lab_pin.sym} 20 460 0 1 {name=l_minn_20_30 lab=tail}
N -20 400 -60 400 {lab=INN}
C {devices/lab_pin.sym} -60 400 0 0 {name=l_minn_-20_0 lab=INN}
N 20 400 60 400 {lab=VSSD}
C {devices/lab_pin.sym} 60 400 0 1 {name=l_minn_20_0 lab=VSSD}
T {matched to MINP} 110 355 0 0 0.2 0.2 {}
T {Cross-coupled latch} 360 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNLP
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
N 440 -30 440 -60 {lab=outp}
C {devices/lab_pin.sym} 440 -60 0 1 {name=l_mnlp_20_-30 lab=outp}
N 440 30 440 60 {lab=dp}
C {devices/lab_pin.sym} 440 60 0 1 {name=l_mnlp_20_30 lab=dp}
N 400 0 360 0 {lab=outn}
C {devices/lab_pin.sym} 360 0 0 0 {name=l_mnlp_-20_0 lab=outn}
N 440 0 480 0 {lab=VSSD}
C {devices/lab_pin.sym} 480 0 0 1 {name=l_mnlp_20_0 lab=VSSD}
T {regeneration gm} 530 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MNLN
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
N 440 170 440 140 {lab=outn}
C {devices/lab_pin.sym} 440 140 0 1 {name=l_mnln_20_-30 lab=outn}
N 440 230 440 260 {lab=dn}
C {devices/lab_pin.sym} 440 260 0 1 {name=l_mnln_20_30 lab=dn}
N 400 200 360 200 {lab=outp}
C {devices/lab_pin.sym} 360 200 0 0 {name=l_mnln_-20_0 lab=outp}
N 440 200 480 200 {lab=VSSD}
C {devices/lab_pin.sym} 480 200 0 1 {name=l_mnln_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MPLP
l=0.13u
w=2u
ng=1
m=1
as=0.58p
ad=0.58p
ps=4.58u
pd=4.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 430 440 460 {lab=outp}
C {devices/lab_pin.sym} 440 460 0 1 {name=l_mplp_20_30 lab=outp}
N 440 370 440 340 {lab=VDDD}
C {devices/lab_pin.sym} 440 340 0 1 {name=l_mplp_20_-30 lab=VDDD}
N 400 400 360 400 {lab=outn}
C {devices/lab_pin.sym} 360 400 0 0 {name=l_mplp_-20_0 lab=outn}
N 440 400 480 400 {lab=VDDD}
C {devices/lab_pin.sym} 480 400 0 1 {name=l_mplp_20_0 lab=VDDD}
T {pulls the losing side back up} 530 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MPLN
l=0.13u
w=2u
ng=1
m=1
as=0.58p
ad=0.58p
ps=4.58u
pd=4.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 630 440 660 {lab=outn}
C {devices/lab_pin.sym} 440 660 0 1 {name=l_mpln_20_30 lab=outn}
N 440 570 440 540 {lab=VDDD}
C {devices/lab_pin.sym} 440 540 0 1 {name=l_mpln_20_-30 lab=VDDD}
N 400 600 360 600 {lab=outp}
C {devices/lab_pin.sym} 360 600 0 0 {name=l_mpln_-20_0 lab=outp}
N 440 600 480 600 {lab=VDDD}
C {devices/lab_pin.sym} 480 600 0 1 {name=l_mpln_20_0 lab=VDDD}
T {Reset while CLK is low} 780 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MRSP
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
N 860 30 860 60 {lab=outp}
C {devices/lab_pin.sym} 860 60 0 1 {name=l_mrsp_20_30 lab=outp}
N 860 -30 860 -60 {lab=VDDD}
C {devices/lab_pin.sym} 860 -60 0 1 {name=l_mrsp_20_-30 lab=VDDD}
N 820 0 780 0 {lab=CLK}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_mrsp_-20_0 lab=CLK}
N 860 0 900 0 {lab=VDDD}
C {devices/lab_pin.sym} 900 0 0 1 {name=l_mrsp_20_0 lab=VDDD}
T {output precharge within a few ns} 950 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MRSN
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
N 860 230 860 260 {lab=outn}
C {devices/lab_pin.sym} 860 260 0 1 {name=l_mrsn_20_30 lab=outn}
N 860 170 860 140 {lab=VDDD}
C {devices/lab_pin.sym} 860 140 0 1 {name=l_mrsn_20_-30 lab=VDDD}
N 820 200 780 200 {lab=CLK}
C {devices/lab_pin.sym} 780 200 0 0 {name=l_mrsn_-20_0 lab=CLK}
N 860 200 900 200 {lab=VDDD}
C {devices/lab_pin.sym} 900 200 0 1 {name=l_mrsn_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=MRDP
l=0.13u
w=0.5u
ng=1
m=1
as=0.145p
ad=0.145p
ps=1.58u
pd=1.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 430 860 460 {lab=dp}
C {devices/lab_pin.sym} 860 460 0 1 {name=l_mrdp_20_30 lab=dp}
N 860 370 860 340 {lab=VDDD}
C {devices/lab_pin.sym} 860 340 0 1 {name=l_mrdp_20_-30 lab=VDDD}
N 820 400 780 400 {lab=CLK}
C {devices/lab_pin.sym} 780 400 0 0 {name=l_mrdp_-20_0 lab=CLK}
N 860 400 900 400 {lab=VDDD}
C {devices/lab_pin.sym} 900 400 0 1 {name=l_mrdp_20_0 lab=VDDD}
T {clears memory on the pair drains} 950 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MRDN
l=0.13u
w=0.5u
ng=1
m=1
as=0.145p
ad=0.145p
ps=1.58u
pd=1.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 630 860 660 {lab=dn}
C {devices/lab_pin.sym} 860 660 0 1 {name=l_mrdn_20_30 lab=dn}
N 860 570 860 540 {lab=VDDD}
C {devices/lab_pin.sym} 860 540 0 1 {name=l_mrdn_20_-30 lab=VDDD}
N 820 600 780 600 {lab=CLK}
C {devices/lab_pin.sym} 780 600 0 0 {name=l_mrdn_-20_0 lab=CLK}
N 860 600 900 600 {lab=VDDD}
C {devices/lab_pin.sym} 900 600 0 1 {name=l_mrdn_20_0 lab=VDDD}
T {Output buffers} 1200 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNSET
l=0.13u
w=0.5u
ng=1
m=1
as=0.145p
ad=0.145p
ps=1.58u
pd=1.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 -30 1280 -60 {lab=set}
C {devices/lab_pin.sym} 1280 -60 0 1 {name=l_mnset_20_-30 lab=set}
N 1280 30 1280 60 {lab=VSSD}
C {devices/lab_pin.sym} 1280 60 0 1 {name=l_mnset_20_30 lab=VSSD}
N 1240 0 1200 0 {lab=outp}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l_mnset_-20_0 lab=outp}
N 1280 0 1320 0 {lab=VSSD}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l_mnset_20_0 lab=VSSD}
T {equal small load, same state at every reset} 1370 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=MPSET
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
N 1280 230 1280 260 {lab=set}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l_mpset_20_30 lab=set}
N 1280 170 1280 140 {lab=VDDD}
C {devices/lab_pin.sym} 1280 140 0 1 {name=l_mpset_20_-30 lab=VDDD}
N 1240 200 1200 200 {lab=outp}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l_mpset_-20_0 lab=outp}
N 1280 200 1320 200 {lab=VDDD}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l_mpset_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=MNSETB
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
N 1280 370 1280 340 {lab=SETB}
C {devices/lab_pin.sym} 1280 340 0 1 {name=l_mnsetb_20_-30 lab=SETB}
N 1280 430 1280 460 {lab=VSSD}
C {devices/lab_pin.sym} 1280 460 0 1 {name=l_mnsetb_20_30 lab=VSSD}
N 1240 400 1200 400 {lab=set}
C {devices/lab_pin.sym} 1200 400 0 0 {name=l_mnsetb_-20_0 lab=set}
N 1280 400 1320 400 {lab=VSSD}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l_mnsetb_20_0 lab=VSSD}
T {drives the latch input} 1370 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=MPSETB
l=0.13u
w=2u
ng=1
m=1
as=0.58p
ad=0.58p
ps=4.58u
pd=4.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 630 1280 660 {lab=SETB}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l_mpsetb_20_30 lab=SETB}
N 1280 570 1280 540 {lab=VDDD}
C {devices/lab_pin.sym} 1280 540 0 1 {name=l_mpsetb_20_-30 lab=VDDD}
N 1240 600 1200 600 {lab=set}
C {devices/lab_pin.sym} 1200 600 0 0 {name=l_mpsetb_-20_0 lab=set}
N 1280 600 1320 600 {lab=VDDD}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l_mpsetb_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 800 0 0 {name=MNRST
l=0.13u
w=0.5u
ng=1
m=1
as=0.145p
ad=0.145p
ps=1.58u
pd=1.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 770 1280 740 {lab=rst}
C {devices/lab_pin.sym} 1280 740 0 1 {name=l_mnrst_20_-30 lab=rst}
N 1280 830 1280 860 {lab=VSSD}
C {devices/lab_pin.sym} 1280 860 0 1 {name=l_mnrst_20_30 lab=VSSD}
N 1240 800 1200 800 {lab=outn}
C {devices/lab_pin.sym} 1200 800 0 0 {name=l_mnrst_-20_0 lab=outn}
N 1280 800 1320 800 {lab=VSSD}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l_mnrst_20_0 lab=VSSD}
T {equal small load, same state at every reset} 1370 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1000 0 0 {name=MPRST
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
N 1280 1030 1280 1060 {lab=rst}
C {devices/lab_pin.sym} 1280 1060 0 1 {name=l_mprst_20_30 lab=rst}
N 1280 970 1280 940 {lab=VDDD}
C {devices/lab_pin.sym} 1280 940 0 1 {name=l_mprst_20_-30 lab=VDDD}
N 1240 1000 1200 1000 {lab=outn}
C {devices/lab_pin.sym} 1200 1000 0 0 {name=l_mprst_-20_0 lab=outn}
N 1280 1000 1320 1000 {lab=VDDD}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l_mprst_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=MNRSTB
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
N 1280 1170 1280 1140 {lab=RSTB}
C {devices/lab_pin.sym} 1280 1140 0 1 {name=l_mnrstb_20_-30 lab=RSTB}
N 1280 1230 1280 1260 {lab=VSSD}
C {devices/lab_pin.sym} 1280 1260 0 1 {name=l_mnrstb_20_30 lab=VSSD}
N 1240 1200 1200 1200 {lab=rst}
C {devices/lab_pin.sym} 1200 1200 0 0 {name=l_mnrstb_-20_0 lab=rst}
N 1280 1200 1320 1200 {lab=VSSD}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l_mnrstb_20_0 lab=VSSD}
T {drives the latch input} 1370 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1400 0 0 {name=MPRSTB
l=0.13u
w=2u
ng=1
m=1
as=0.58p
ad=0.58p
ps=4.58u
pd=4.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 1430 1280 1460 {lab=RSTB}
C {devices/lab_pin.sym} 1280 1460 0 1 {name=l_mprstb_20_30 lab=RSTB}
N 1280 1370 1280 1340 {lab=VDDD}
C {devices/lab_pin.sym} 1280 1340 0 1 {name=l_mprstb_20_-30 lab=VDDD}
N 1240 1400 1200 1400 {lab=rst}
C {devices/lab_pin.sym} 1200 1400 0 0 {name=l_mprstb_-20_0 lab=rst}
N 1280 1400 1320 1400 {lab=VDDD}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l_mprstb_20_0 lab=VDDD}
