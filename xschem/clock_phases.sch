v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
clock_phases.sch   Clock buffers and non-overlapping CMFB phases
============================================================} 0 -260 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p_clk lab=CLK}
C {devices/opin.sym} -300 -60 0 0 {name=p_ck lab=CK}
C {devices/opin.sym} -300 -20 0 0 {name=p_ckb lab=CKB}
C {devices/opin.sym} -300 20 0 0 {name=p_p1 lab=P1}
C {devices/opin.sym} -300 60 0 0 {name=p_p1b lab=P1B}
C {devices/opin.sym} -300 100 0 0 {name=p_p2 lab=P2}
C {devices/opin.sym} -300 140 0 0 {name=p_p2b lab=P2B}
C {devices/iopin.sym} -300 180 0 0 {name=p_vddd lab=VDDD}
C {devices/iopin.sym} -300 220 0 0 {name=p_vssd lab=VSSD}
T {Clock buffer} -60 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNIN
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
N 20 -30 20 -60 {lab=ckin}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l_mnin_20_-30 lab=ckin}
N 20 30 20 60 {lab=VSSD}
C {devices/lab_pin.sym} 20 60 0 1 {name=l_mnin_20_30 lab=VSSD}
N -20 0 -60 0 {lab=CLK}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_mnin_-20_0 lab=CLK}
N 20 0 60 0 {lab=VSSD}
C {devices/lab_pin.sym} 60 0 0 1 {name=l_mnin_20_0 lab=VSSD}
T {small input load on the pad net} 110 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPIN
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
N 20 230 20 260 {lab=ckin}
C {devices/lab_pin.sym} 20 260 0 1 {name=l_mpin_20_30 lab=ckin}
N 20 170 20 140 {lab=VDDD}
C {devices/lab_pin.sym} 20 140 0 1 {name=l_mpin_20_-30 lab=VDDD}
N -20 200 -60 200 {lab=CLK}
C {devices/lab_pin.sym} -60 200 0 0 {name=l_mpin_-20_0 lab=CLK}
N 20 200 60 200 {lab=VDDD}
C {devices/lab_pin.sym} 60 200 0 1 {name=l_mpin_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNMID
l=0.13u
w=1.5u
ng=1
m=1
as=0.435p
ad=0.435p
ps=3.58u
pd=3.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 370 20 340 {lab=ckmid}
C {devices/lab_pin.sym} 20 340 0 1 {name=l_mnmid_20_-30 lab=ckmid}
N 20 430 20 460 {lab=VSSD}
C {devices/lab_pin.sym} 20 460 0 1 {name=l_mnmid_20_30 lab=VSSD}
N -20 400 -60 400 {lab=ckin}
C {devices/lab_pin.sym} -60 400 0 0 {name=l_mnmid_-20_0 lab=ckin}
N 20 400 60 400 {lab=VSSD}
C {devices/lab_pin.sym} 60 400 0 1 {name=l_mnmid_20_0 lab=VSSD}
T {taper stage} 110 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPMID
l=0.13u
w=3u
ng=1
m=1
as=0.87p
ad=0.87p
ps=6.58u
pd=6.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 630 20 660 {lab=ckmid}
C {devices/lab_pin.sym} 20 660 0 1 {name=l_mpmid_20_30 lab=ckmid}
N 20 570 20 540 {lab=VDDD}
C {devices/lab_pin.sym} 20 540 0 1 {name=l_mpmid_20_-30 lab=VDDD}
N -20 600 -60 600 {lab=ckin}
C {devices/lab_pin.sym} -60 600 0 0 {name=l_mpmid_-20_0 lab=ckin}
N 20 600 60 600 {lab=VDDD}
C {devices/lab_pin.sym} 60 600 0 1 {name=l_mpmid_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNCK
l=0.13u
w=6u
ng=4
m=1
as=1.305p
ad=0.87p
ps=10.74u
pd=7.16u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 770 20 740 {lab=CK}
C {devices/lab_pin.sym} 20 740 0 1 {name=l_mnck_20_-30 lab=CK}
N 20 830 20 860 {lab=VSSD}
C {devices/lab_pin.sym} 20 860 0 1 {name=l_mnck_20_30 lab=VSSD}
N -20 800 -60 800 {lab=ckin}
C {devices/lab_pin.sym} -60 800 0 0 {name=l_mnck_-20_0 lab=ckin}
N 20 800 60 800 {lab=VSSD}
C {devices/lab_pin.sym} 60 800 0 1 {name=l_mnck_20_0 lab=VSSD}
T {strong drive, tens of fF} 110 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPCK
l=0.13u
w=12u
ng=8
m=1
as=2.175p
ad=1.74p
ps=17.9u
pd=14.32u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 1030 20 1060 {lab=CK}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l_mpck_20_30 lab=CK}
N 20 970 20 940 {lab=VDDD}
C {devices/lab_pin.sym} 20 940 0 1 {name=l_mpck_20_-30 lab=VDDD}
N -20 1000 -60 1000 {lab=ckin}
C {devices/lab_pin.sym} -60 1000 0 0 {name=l_mpck_-20_0 lab=ckin}
N 20 1000 60 1000 {lab=VDDD}
C {devices/lab_pin.sym} 60 1000 0 1 {name=l_mpck_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNCKB
l=0.13u
w=6u
ng=4
m=1
as=1.305p
ad=0.87p
ps=10.74u
pd=7.16u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 1170 20 1140 {lab=CKB}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l_mnckb_20_-30 lab=CKB}
N 20 1230 20 1260 {lab=VSSD}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l_mnckb_20_30 lab=VSSD}
N -20 1200 -60 1200 {lab=ckmid}
C {devices/lab_pin.sym} -60 1200 0 0 {name=l_mnckb_-20_0 lab=ckmid}
N 20 1200 60 1200 {lab=VSSD}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l_mnckb_20_0 lab=VSSD}
T {strong drive, tens of fF} 110 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPCKB
l=0.13u
w=12u
ng=8
m=1
as=2.175p
ad=1.74p
ps=17.9u
pd=14.32u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 1430 20 1460 {lab=CKB}
C {devices/lab_pin.sym} 20 1460 0 1 {name=l_mpckb_20_30 lab=CKB}
N 20 1370 20 1340 {lab=VDDD}
C {devices/lab_pin.sym} 20 1340 0 1 {name=l_mpckb_20_-30 lab=VDDD}
N -20 1400 -60 1400 {lab=ckmid}
C {devices/lab_pin.sym} -60 1400 0 0 {name=l_mpckb_-20_0 lab=ckmid}
N 20 1400 60 1400 {lab=VDDD}
C {devices/lab_pin.sym} 60 1400 0 1 {name=l_mpckb_20_0 lab=VDDD}
T {Divider master} 360 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MPMIA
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
N 440 30 440 60 {lab=mi_p}
C {devices/lab_pin.sym} 440 60 0 1 {name=l_mpmia_20_30 lab=mi_p}
N 440 -30 440 -60 {lab=VDDD}
C {devices/lab_pin.sym} 440 -60 0 1 {name=l_mpmia_20_-30 lab=VDDD}
N 400 0 360 0 {lab=qb}
C {devices/lab_pin.sym} 360 0 0 0 {name=l_mpmia_-20_0 lab=qb}
N 440 0 480 0 {lab=VDDD}
C {devices/lab_pin.sym} 480 0 0 1 {name=l_mpmia_20_0 lab=VDDD}
T {samples while CLK is high} 530 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=MPMIB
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
N 440 230 440 260 {lab=mx}
C {devices/lab_pin.sym} 440 260 0 1 {name=l_mpmib_20_30 lab=mx}
N 440 170 440 140 {lab=mi_p}
C {devices/lab_pin.sym} 440 140 0 1 {name=l_mpmib_20_-30 lab=mi_p}
N 400 200 360 200 {lab=CKB}
C {devices/lab_pin.sym} 360 200 0 0 {name=l_mpmib_-20_0 lab=CKB}
N 440 200 480 200 {lab=VDDD}
C {devices/lab_pin.sym} 480 200 0 1 {name=l_mpmib_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=MNMIB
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
N 440 370 440 340 {lab=mx}
C {devices/lab_pin.sym} 440 340 0 1 {name=l_mnmib_20_-30 lab=mx}
N 440 430 440 460 {lab=mi_n}
C {devices/lab_pin.sym} 440 460 0 1 {name=l_mnmib_20_30 lab=mi_n}
N 400 400 360 400 {lab=CK}
C {devices/lab_pin.sym} 360 400 0 0 {name=l_mnmib_-20_0 lab=CK}
N 440 400 480 400 {lab=VSSD}
C {devices/lab_pin.sym} 480 400 0 1 {name=l_mnmib_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MNMIA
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
N 440 570 440 540 {lab=mi_n}
C {devices/lab_pin.sym} 440 540 0 1 {name=l_mnmia_20_-30 lab=mi_n}
N 440 630 440 660 {lab=VSSD}
C {devices/lab_pin.sym} 440 660 0 1 {name=l_mnmia_20_30 lab=VSSD}
N 400 600 360 600 {lab=qb}
C {devices/lab_pin.sym} 360 600 0 0 {name=l_mnmia_-20_0 lab=qb}
N 440 600 480 600 {lab=VSSD}
C {devices/lab_pin.sym} 480 600 0 1 {name=l_mnmia_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=MNMS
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
N 440 770 440 740 {lab=ms}
C {devices/lab_pin.sym} 440 740 0 1 {name=l_mnms_20_-30 lab=ms}
N 440 830 440 860 {lab=VSSD}
C {devices/lab_pin.sym} 440 860 0 1 {name=l_mnms_20_30 lab=VSSD}
N 400 800 360 800 {lab=mx}
C {devices/lab_pin.sym} 360 800 0 0 {name=l_mnms_-20_0 lab=mx}
N 440 800 480 800 {lab=VSSD}
C {devices/lab_pin.sym} 480 800 0 1 {name=l_mnms_20_0 lab=VSSD}
T {storage inverter} 530 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1000 0 0 {name=MPMS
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
N 440 1030 440 1060 {lab=ms}
C {devices/lab_pin.sym} 440 1060 0 1 {name=l_mpms_20_30 lab=ms}
N 440 970 440 940 {lab=VDDD}
C {devices/lab_pin.sym} 440 940 0 1 {name=l_mpms_20_-30 lab=VDDD}
N 400 1000 360 1000 {lab=mx}
C {devices/lab_pin.sym} 360 1000 0 0 {name=l_mpms_-20_0 lab=mx}
N 440 1000 480 1000 {lab=VDDD}
C {devices/lab_pin.sym} 480 1000 0 1 {name=l_mpms_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1200 0 0 {name=MPMFA
l=0.13u
w=0.3u
ng=1
m=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 1230 440 1260 {lab=mf_p}
C {devices/lab_pin.sym} 440 1260 0 1 {name=l_mpmfa_20_30 lab=mf_p}
N 440 1170 440 1140 {lab=VDDD}
C {devices/lab_pin.sym} 440 1140 0 1 {name=l_mpmfa_20_-30 lab=VDDD}
N 400 1200 360 1200 {lab=ms}
C {devices/lab_pin.sym} 360 1200 0 0 {name=l_mpmfa_-20_0 lab=ms}
N 440 1200 480 1200 {lab=VDDD}
C {devices/lab_pin.sym} 480 1200 0 1 {name=l_mpmfa_20_0 lab=VDDD}
T {weak keeper} 530 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1400 0 0 {name=MPMFB
l=0.13u
w=0.3u
ng=1
m=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 1430 440 1460 {lab=mx}
C {devices/lab_pin.sym} 440 1460 0 1 {name=l_mpmfb_20_30 lab=mx}
N 440 1370 440 1340 {lab=mf_p}
C {devices/lab_pin.sym} 440 1340 0 1 {name=l_mpmfb_20_-30 lab=mf_p}
N 400 1400 360 1400 {lab=CK}
C {devices/lab_pin.sym} 360 1400 0 0 {name=l_mpmfb_-20_0 lab=CK}
N 440 1400 480 1400 {lab=VDDD}
C {devices/lab_pin.sym} 480 1400 0 1 {name=l_mpmfb_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1600 0 0 {name=MNMFB
l=0.13u
w=0.3u
ng=1
m=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 1570 440 1540 {lab=mx}
C {devices/lab_pin.sym} 440 1540 0 1 {name=l_mnmfb_20_-30 lab=mx}
N 440 1630 440 1660 {lab=mf_n}
C {devices/lab_pin.sym} 440 1660 0 1 {name=l_mnmfb_20_30 lab=mf_n}
N 400 1600 360 1600 {lab=CKB}
C {devices/lab_pin.sym} 360 1600 0 0 {name=l_mnmfb_-20_0 lab=CKB}
N 440 1600 480 1600 {lab=VSSD}
C {devices/lab_pin.sym} 480 1600 0 1 {name=l_mnmfb_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1800 0 0 {name=MNMFA
l=0.13u
w=0.3u
ng=1
m=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 1770 440 1740 {lab=mf_n}
C {devices/lab_pin.sym} 440 1740 0 1 {name=l_mnmfa_20_-30 lab=mf_n}
N 440 1830 440 1860 {lab=VSSD}
C {devices/lab_pin.sym} 440 1860 0 1 {name=l_mnmfa_20_30 lab=VSSD}
N 400 1800 360 1800 {lab=ms}
C {devices/lab_pin.sym} 360 1800 0 0 {name=l_mnmfa_-20_0 lab=ms}
N 440 1800 480 1800 {lab=VSSD}
C {devices/lab_pin.sym} 480 1800 0 1 {name=l_mnmfa_20_0 lab=VSSD}
T {Divider slave} 780 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPSIA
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
N 860 30 860 60 {lab=si_p}
C {devices/lab_pin.sym} 860 60 0 1 {name=l_mpsia_20_30 lab=si_p}
N 860 -30 860 -60 {lab=VDDD}
C {devices/lab_pin.sym} 860 -60 0 1 {name=l_mpsia_20_-30 lab=VDDD}
N 820 0 780 0 {lab=ms}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_mpsia_-20_0 lab=ms}
N 860 0 900 0 {lab=VDDD}
C {devices/lab_pin.sym} 900 0 0 1 {name=l_mpsia_20_0 lab=VDDD}
T {toggles on the CLK fall} 950 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MPSIB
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
N 860 230 860 260 {lab=qb}
C {devices/lab_pin.sym} 860 260 0 1 {name=l_mpsib_20_30 lab=qb}
N 860 170 860 140 {lab=si_p}
C {devices/lab_pin.sym} 860 140 0 1 {name=l_mpsib_20_-30 lab=si_p}
N 820 200 780 200 {lab=CK}
C {devices/lab_pin.sym} 780 200 0 0 {name=l_mpsib_-20_0 lab=CK}
N 860 200 900 200 {lab=VDDD}
C {devices/lab_pin.sym} 900 200 0 1 {name=l_mpsib_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MNSIB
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
N 860 370 860 340 {lab=qb}
C {devices/lab_pin.sym} 860 340 0 1 {name=l_mnsib_20_-30 lab=qb}
N 860 430 860 460 {lab=si_n}
C {devices/lab_pin.sym} 860 460 0 1 {name=l_mnsib_20_30 lab=si_n}
N 820 400 780 400 {lab=CKB}
C {devices/lab_pin.sym} 780 400 0 0 {name=l_mnsib_-20_0 lab=CKB}
N 860 400 900 400 {lab=VSSD}
C {devices/lab_pin.sym} 900 400 0 1 {name=l_mnsib_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MNSIA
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
N 860 570 860 540 {lab=si_n}
C {devices/lab_pin.sym} 860 540 0 1 {name=l_mnsia_20_-30 lab=si_n}
N 860 630 860 660 {lab=VSSD}
C {devices/lab_pin.sym} 860 660 0 1 {name=l_mnsia_20_30 lab=VSSD}
N 820 600 780 600 {lab=ms}
C {devices/lab_pin.sym} 780 600 0 0 {name=l_mnsia_-20_0 lab=ms}
N 860 600 900 600 {lab=VSSD}
C {devices/lab_pin.sym} 900 600 0 1 {name=l_mnsia_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MNSS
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
N 860 770 860 740 {lab=q}
C {devices/lab_pin.sym} 860 740 0 1 {name=l_mnss_20_-30 lab=q}
N 860 830 860 860 {lab=VSSD}
C {devices/lab_pin.sym} 860 860 0 1 {name=l_mnss_20_30 lab=VSSD}
N 820 800 780 800 {lab=qb}
C {devices/lab_pin.sym} 780 800 0 0 {name=l_mnss_-20_0 lab=qb}
N 860 800 900 800 {lab=VSSD}
C {devices/lab_pin.sym} 900 800 0 1 {name=l_mnss_20_0 lab=VSSD}
T {storage inverter} 950 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1000 0 0 {name=MPSS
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
N 860 1030 860 1060 {lab=q}
C {devices/lab_pin.sym} 860 1060 0 1 {name=l_mpss_20_30 lab=q}
N 860 970 860 940 {lab=VDDD}
C {devices/lab_pin.sym} 860 940 0 1 {name=l_mpss_20_-30 lab=VDDD}
N 820 1000 780 1000 {lab=qb}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l_mpss_-20_0 lab=qb}
N 860 1000 900 1000 {lab=VDDD}
C {devices/lab_pin.sym} 900 1000 0 1 {name=l_mpss_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1200 0 0 {name=MPSFA
l=0.13u
w=0.3u
ng=1
m=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 1230 860 1260 {lab=sf_p}
C {devices/lab_pin.sym} 860 1260 0 1 {name=l_mpsfa_20_30 lab=sf_p}
N 860 1170 860 1140 {lab=VDDD}
C {devices/lab_pin.sym} 860 1140 0 1 {name=l_mpsfa_20_-30 lab=VDDD}
N 820 1200 780 1200 {lab=q}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l_mpsfa_-20_0 lab=q}
N 860 1200 900 1200 {lab=VDDD}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l_mpsfa_20_0 lab=VDDD}
T {weak keeper} 950 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1400 0 0 {name=MPSFB
l=0.13u
w=0.3u
ng=1
m=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 1430 860 1460 {lab=qb}
C {devices/lab_pin.sym} 860 1460 0 1 {name=l_mpsfb_20_30 lab=qb}
N 860 1370 860 1340 {lab=sf_p}
C {devices/lab_pin.sym} 860 1340 0 1 {name=l_mpsfb_20_-30 lab=sf_p}
N 820 1400 780 1400 {lab=CKB}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l_mpsfb_-20_0 lab=CKB}
N 860 1400 900 1400 {lab=VDDD}
C {devices/lab_pin.sym} 900 1400 0 1 {name=l_mpsfb_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=MNSFB
l=0.13u
w=0.3u
ng=1
m=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 1570 860 1540 {lab=qb}
C {devices/lab_pin.sym} 860 1540 0 1 {name=l_mnsfb_20_-30 lab=qb}
N 860 1630 860 1660 {lab=sf_n}
C {devices/lab_pin.sym} 860 1660 0 1 {name=l_mnsfb_20_30 lab=sf_n}
N 820 1600 780 1600 {lab=CK}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l_mnsfb_-20_0 lab=CK}
N 860 1600 900 1600 {lab=VSSD}
C {devices/lab_pin.sym} 900 1600 0 1 {name=l_mnsfb_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1800 0 0 {name=MNSFA
l=0.13u
w=0.3u
ng=1
m=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 1770 860 1740 {lab=sf_n}
C {devices/lab_pin.sym} 860 1740 0 1 {name=l_mnsfa_20_-30 lab=sf_n}
N 860 1830 860 1860 {lab=VSSD}
C {devices/lab_pin.sym} 860 1860 0 1 {name=l_mnsfa_20_30 lab=VSSD}
N 820 1800 780 1800 {lab=q}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l_mnsfa_-20_0 lab=q}
N 860 1800 900 1800 {lab=VSSD}
C {devices/lab_pin.sym} 900 1800 0 1 {name=l_mnsfa_20_0 lab=VSSD}
T {Non-overlap} 1200 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNTP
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
N 1280 -30 1280 -60 {lab=t}
C {devices/lab_pin.sym} 1280 -60 0 1 {name=l_mntp_20_-30 lab=t}
N 1280 30 1280 60 {lab=VSSD}
C {devices/lab_pin.sym} 1280 60 0 1 {name=l_mntp_20_30 lab=VSSD}
N 1240 0 1200 0 {lab=qb}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l_mntp_-20_0 lab=qb}
N 1280 0 1320 0 {lab=VSSD}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l_mntp_20_0 lab=VSSD}
T {isolates the divider} 1370 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=MPTP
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
N 1280 230 1280 260 {lab=t}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l_mptp_20_30 lab=t}
N 1280 170 1280 140 {lab=VDDD}
C {devices/lab_pin.sym} 1280 140 0 1 {name=l_mptp_20_-30 lab=VDDD}
N 1240 200 1200 200 {lab=qb}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l_mptp_-20_0 lab=qb}
N 1280 200 1320 200 {lab=VDDD}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l_mptp_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=MNTN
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
N 1280 370 1280 340 {lab=tb}
C {devices/lab_pin.sym} 1280 340 0 1 {name=l_mntn_20_-30 lab=tb}
N 1280 430 1280 460 {lab=VSSD}
C {devices/lab_pin.sym} 1280 460 0 1 {name=l_mntn_20_30 lab=VSSD}
N 1240 400 1200 400 {lab=q}
C {devices/lab_pin.sym} 1200 400 0 0 {name=l_mntn_-20_0 lab=q}
N 1280 400 1320 400 {lab=VSSD}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l_mntn_20_0 lab=VSSD}
T {isolates the divider} 1370 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=MPTN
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
N 1280 630 1280 660 {lab=tb}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l_mptn_20_30 lab=tb}
N 1280 570 1280 540 {lab=VDDD}
C {devices/lab_pin.sym} 1280 540 0 1 {name=l_mptn_20_-30 lab=VDDD}
N 1240 600 1200 600 {lab=q}
C {devices/lab_pin.sym} 1200 600 0 0 {name=l_mptn_-20_0 lab=q}
N 1280 600 1320 600 {lab=VDDD}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l_mptn_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 800 0 0 {name=MPN1A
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
N 1280 830 1280 860 {lab=n1_p}
C {devices/lab_pin.sym} 1280 860 0 1 {name=l_mpn1a_20_30 lab=n1_p}
N 1280 770 1280 740 {lab=VDDD}
C {devices/lab_pin.sym} 1280 740 0 1 {name=l_mpn1a_20_-30 lab=VDDD}
N 1240 800 1200 800 {lab=tb}
C {devices/lab_pin.sym} 1200 800 0 0 {name=l_mpn1a_-20_0 lab=tb}
N 1280 800 1320 800 {lab=VDDD}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l_mpn1a_20_0 lab=VDDD}
T {phase 1 gate} 1370 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1000 0 0 {name=MPN1B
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
N 1280 1030 1280 1060 {lab=n1}
C {devices/lab_pin.sym} 1280 1060 0 1 {name=l_mpn1b_20_30 lab=n1}
N 1280 970 1280 940 {lab=n1_p}
C {devices/lab_pin.sym} 1280 940 0 1 {name=l_mpn1b_20_-30 lab=n1_p}
N 1240 1000 1200 1000 {lab=p2d}
C {devices/lab_pin.sym} 1200 1000 0 0 {name=l_mpn1b_-20_0 lab=p2d}
N 1280 1000 1320 1000 {lab=VDDD}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l_mpn1b_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=MNN1A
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
N 1280 1170 1280 1140 {lab=n1}
C {devices/lab_pin.sym} 1280 1140 0 1 {name=l_mnn1a_20_-30 lab=n1}
N 1280 1230 1280 1260 {lab=VSSD}
C {devices/lab_pin.sym} 1280 1260 0 1 {name=l_mnn1a_20_30 lab=VSSD}
N 1240 1200 1200 1200 {lab=tb}
C {devices/lab_pin.sym} 1200 1200 0 0 {name=l_mnn1a_-20_0 lab=tb}
N 1280 1200 1320 1200 {lab=VSSD}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l_mnn1a_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1400 0 0 {name=MNN1B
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
N 1280 1370 1280 1340 {lab=n1}
C {devices/lab_pin.sym} 1280 1340 0 1 {name=l_mnn1b_20_-30 lab=n1}
N 1280 1430 1280 1460 {lab=VSSD}
C {devices/lab_pin.sym} 1280 1460 0 1 {name=l_mnn1b_20_30 lab=VSSD}
N 1240 1400 1200 1400 {lab=p2d}
C {devices/lab_pin.sym} 1200 1400 0 0 {name=l_mnn1b_-20_0 lab=p2d}
N 1280 1400 1320 1400 {lab=VSSD}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l_mnn1b_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1600 0 0 {name=MPN2A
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
N 1280 1630 1280 1660 {lab=n2_p}
C {devices/lab_pin.sym} 1280 1660 0 1 {name=l_mpn2a_20_30 lab=n2_p}
N 1280 1570 1280 1540 {lab=VDDD}
C {devices/lab_pin.sym} 1280 1540 0 1 {name=l_mpn2a_20_-30 lab=VDDD}
N 1240 1600 1200 1600 {lab=t}
C {devices/lab_pin.sym} 1200 1600 0 0 {name=l_mpn2a_-20_0 lab=t}
N 1280 1600 1320 1600 {lab=VDDD}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l_mpn2a_20_0 lab=VDDD}
T {phase 2 gate} 1370 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1800 0 0 {name=MPN2B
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
N 1280 1830 1280 1860 {lab=n2}
C {devices/lab_pin.sym} 1280 1860 0 1 {name=l_mpn2b_20_30 lab=n2}
N 1280 1770 1280 1740 {lab=n2_p}
C {devices/lab_pin.sym} 1280 1740 0 1 {name=l_mpn2b_20_-30 lab=n2_p}
N 1240 1800 1200 1800 {lab=p1d}
C {devices/lab_pin.sym} 1200 1800 0 0 {name=l_mpn2b_-20_0 lab=p1d}
N 1280 1800 1320 1800 {lab=VDDD}
C {devices/lab_pin.sym} 1320 1800 0 1 {name=l_mpn2b_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2000 0 0 {name=MNN2A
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
N 1280 1970 1280 1940 {lab=n2}
C {devices/lab_pin.sym} 1280 1940 0 1 {name=l_mnn2a_20_-30 lab=n2}
N 1280 2030 1280 2060 {lab=VSSD}
C {devices/lab_pin.sym} 1280 2060 0 1 {name=l_mnn2a_20_30 lab=VSSD}
N 1240 2000 1200 2000 {lab=t}
C {devices/lab_pin.sym} 1200 2000 0 0 {name=l_mnn2a_-20_0 lab=t}
N 1280 2000 1320 2000 {lab=VSSD}
C {devices/lab_pin.sym} 1320 2000 0 1 {name=l_mnn2a_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2200 0 0 {name=MNN2B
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
N 1280 2170 1280 2140 {lab=n2}
C {devices/lab_pin.sym} 1280 2140 0 1 {name=l_mnn2b_20_-30 lab=n2}
N 1280 2230 1280 2260 {lab=VSSD}
C {devices/lab_pin.sym} 1280 2260 0 1 {name=l_mnn2b_20_30 lab=VSSD}
N 1240 2200 1200 2200 {lab=p1d}
C {devices/lab_pin.sym} 1200 2200 0 0 {name=l_mnn2b_-20_0 lab=p1d}
N 1280 2200 1320 2200 {lab=VSSD}
C {devices/lab_pin.sym} 1320 2200 0 1 {name=l_mnn2b_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2400 0 0 {name=MND1A
l=0.4u
w=0.3u
ng=1
m=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 2370 1280 2340 {lab=d1}
C {devices/lab_pin.sym} 1280 2340 0 1 {name=l_mnd1a_20_-30 lab=d1}
N 1280 2430 1280 2460 {lab=VSSD}
C {devices/lab_pin.sym} 1280 2460 0 1 {name=l_mnd1a_20_30 lab=VSSD}
N 1240 2400 1200 2400 {lab=P1}
C {devices/lab_pin.sym} 1200 2400 0 0 {name=l_mnd1a_-20_0 lab=P1}
N 1280 2400 1320 2400 {lab=VSSD}
C {devices/lab_pin.sym} 1320 2400 0 1 {name=l_mnd1a_20_0 lab=VSSD}
T {gap delay, long channel} 1370 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2600 0 0 {name=MPD1A
l=0.4u
w=0.3u
ng=1
m=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 2630 1280 2660 {lab=d1}
C {devices/lab_pin.sym} 1280 2660 0 1 {name=l_mpd1a_20_30 lab=d1}
N 1280 2570 1280 2540 {lab=VDDD}
C {devices/lab_pin.sym} 1280 2540 0 1 {name=l_mpd1a_20_-30 lab=VDDD}
N 1240 2600 1200 2600 {lab=P1}
C {devices/lab_pin.sym} 1200 2600 0 0 {name=l_mpd1a_-20_0 lab=P1}
N 1280 2600 1320 2600 {lab=VDDD}
C {devices/lab_pin.sym} 1320 2600 0 1 {name=l_mpd1a_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2800 0 0 {name=MND1B
l=0.4u
w=0.3u
ng=1
m=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 2770 1280 2740 {lab=p1d}
C {devices/lab_pin.sym} 1280 2740 0 1 {name=l_mnd1b_20_-30 lab=p1d}
N 1280 2830 1280 2860 {lab=VSSD}
C {devices/lab_pin.sym} 1280 2860 0 1 {name=l_mnd1b_20_30 lab=VSSD}
N 1240 2800 1200 2800 {lab=d1}
C {devices/lab_pin.sym} 1200 2800 0 0 {name=l_mnd1b_-20_0 lab=d1}
N 1280 2800 1320 2800 {lab=VSSD}
C {devices/lab_pin.sym} 1320 2800 0 1 {name=l_mnd1b_20_0 lab=VSSD}
T {gap delay, long channel} 1370 2755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3000 0 0 {name=MPD1B
l=0.4u
w=0.3u
ng=1
m=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 3030 1280 3060 {lab=p1d}
C {devices/lab_pin.sym} 1280 3060 0 1 {name=l_mpd1b_20_30 lab=p1d}
N 1280 2970 1280 2940 {lab=VDDD}
C {devices/lab_pin.sym} 1280 2940 0 1 {name=l_mpd1b_20_-30 lab=VDDD}
N 1240 3000 1200 3000 {lab=d1}
C {devices/lab_pin.sym} 1200 3000 0 0 {name=l_mpd1b_-20_0 lab=d1}
N 1280 3000 1320 3000 {lab=VDDD}
C {devices/lab_pin.sym} 1320 3000 0 1 {name=l_mpd1b_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3200 0 0 {name=MND2A
l=0.4u
w=0.3u
ng=1
m=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 3170 1280 3140 {lab=d2}
C {devices/lab_pin.sym} 1280 3140 0 1 {name=l_mnd2a_20_-30 lab=d2}
N 1280 3230 1280 3260 {lab=VSSD}
C {devices/lab_pin.sym} 1280 3260 0 1 {name=l_mnd2a_20_30 lab=VSSD}
N 1240 3200 1200 3200 {lab=P2}
C {devices/lab_pin.sym} 1200 3200 0 0 {name=l_mnd2a_-20_0 lab=P2}
N 1280 3200 1320 3200 {lab=VSSD}
C {devices/lab_pin.sym} 1320 3200 0 1 {name=l_mnd2a_20_0 lab=VSSD}
T {gap delay, long channel} 1370 3155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3400 0 0 {name=MPD2A
l=0.4u
w=0.3u
ng=1
m=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 3430 1280 3460 {lab=d2}
C {devices/lab_pin.sym} 1280 3460 0 1 {name=l_mpd2a_20_30 lab=d2}
N 1280 3370 1280 3340 {lab=VDDD}
C {devices/lab_pin.sym} 1280 3340 0 1 {name=l_mpd2a_20_-30 lab=VDDD}
N 1240 3400 1200 3400 {lab=P2}
C {devices/lab_pin.sym} 1200 3400 0 0 {name=l_mpd2a_-20_0 lab=P2}
N 1280 3400 1320 3400 {lab=VDDD}
C {devices/lab_pin.sym} 1320 3400 0 1 {name=l_mpd2a_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3600 0 0 {name=MND2B
l=0.4u
w=0.3u
ng=1
m=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 3570 1280 3540 {lab=p2d}
C {devices/lab_pin.sym} 1280 3540 0 1 {name=l_mnd2b_20_-30 lab=p2d}
N 1280 3630 1280 3660 {lab=VSSD}
C {devices/lab_pin.sym} 1280 3660 0 1 {name=l_mnd2b_20_30 lab=VSSD}
N 1240 3600 1200 3600 {lab=d2}
C {devices/lab_pin.sym} 1200 3600 0 0 {name=l_mnd2b_-20_0 lab=d2}
N 1280 3600 1320 3600 {lab=VSSD}
C {devices/lab_pin.sym} 1320 3600 0 1 {name=l_mnd2b_20_0 lab=VSSD}
T {gap delay, long channel} 1370 3555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3800 0 0 {name=MPD2B
l=0.4u
w=0.3u
ng=1
m=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 3830 1280 3860 {lab=p2d}
C {devices/lab_pin.sym} 1280 3860 0 1 {name=l_mpd2b_20_30 lab=p2d}
N 1280 3770 1280 3740 {lab=VDDD}
C {devices/lab_pin.sym} 1280 3740 0 1 {name=l_mpd2b_20_-30 lab=VDDD}
N 1240 3800 1200 3800 {lab=d2}
C {devices/lab_pin.sym} 1200 3800 0 0 {name=l_mpd2b_-20_0 lab=d2}
N 1280 3800 1320 3800 {lab=VDDD}
C {devices/lab_pin.sym} 1320 3800 0 1 {name=l_mpd2b_20_0 lab=VDDD}
T {Phase 1 drivers} 1620 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNP1X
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
N 1700 -30 1700 -60 {lab=p1x}
C {devices/lab_pin.sym} 1700 -60 0 1 {name=l_mnp1x_20_-30 lab=p1x}
N 1700 30 1700 60 {lab=VSSD}
C {devices/lab_pin.sym} 1700 60 0 1 {name=l_mnp1x_20_30 lab=VSSD}
N 1660 0 1620 0 {lab=n1}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l_mnp1x_-20_0 lab=n1}
N 1700 0 1740 0 {lab=VSSD}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l_mnp1x_20_0 lab=VSSD}
T {taper stage} 1790 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MPP1X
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
N 1700 230 1700 260 {lab=p1x}
C {devices/lab_pin.sym} 1700 260 0 1 {name=l_mpp1x_20_30 lab=p1x}
N 1700 170 1700 140 {lab=VDDD}
C {devices/lab_pin.sym} 1700 140 0 1 {name=l_mpp1x_20_-30 lab=VDDD}
N 1660 200 1620 200 {lab=n1}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l_mpp1x_-20_0 lab=n1}
N 1700 200 1740 200 {lab=VDDD}
C {devices/lab_pin.sym} 1740 200 0 1 {name=l_mpp1x_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MNP1
l=0.13u
w=3u
ng=2
m=1
as=0.87p
ad=0.435p
ps=7.16u
pd=3.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 370 1700 340 {lab=P1}
C {devices/lab_pin.sym} 1700 340 0 1 {name=l_mnp1_20_-30 lab=P1}
N 1700 430 1700 460 {lab=VSSD}
C {devices/lab_pin.sym} 1700 460 0 1 {name=l_mnp1_20_30 lab=VSSD}
N 1660 400 1620 400 {lab=p1x}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l_mnp1_-20_0 lab=p1x}
N 1700 400 1740 400 {lab=VSSD}
C {devices/lab_pin.sym} 1740 400 0 1 {name=l_mnp1_20_0 lab=VSSD}
T {drives about 40 fF of TG gates} 1790 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MPP1
l=0.13u
w=6u
ng=4
m=1
as=1.305p
ad=0.87p
ps=10.74u
pd=7.16u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 630 1700 660 {lab=P1}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l_mpp1_20_30 lab=P1}
N 1700 570 1700 540 {lab=VDDD}
C {devices/lab_pin.sym} 1700 540 0 1 {name=l_mpp1_20_-30 lab=VDDD}
N 1660 600 1620 600 {lab=p1x}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l_mpp1_-20_0 lab=p1x}
N 1700 600 1740 600 {lab=VDDD}
C {devices/lab_pin.sym} 1740 600 0 1 {name=l_mpp1_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 800 0 0 {name=MNP1Y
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
N 1700 770 1700 740 {lab=p1y}
C {devices/lab_pin.sym} 1700 740 0 1 {name=l_mnp1y_20_-30 lab=p1y}
N 1700 830 1700 860 {lab=VSSD}
C {devices/lab_pin.sym} 1700 860 0 1 {name=l_mnp1y_20_30 lab=VSSD}
N 1660 800 1620 800 {lab=p1x}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l_mnp1y_-20_0 lab=p1x}
N 1700 800 1740 800 {lab=VSSD}
C {devices/lab_pin.sym} 1740 800 0 1 {name=l_mnp1y_20_0 lab=VSSD}
T {taper stage} 1790 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1000 0 0 {name=MPP1Y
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
N 1700 1030 1700 1060 {lab=p1y}
C {devices/lab_pin.sym} 1700 1060 0 1 {name=l_mpp1y_20_30 lab=p1y}
N 1700 970 1700 940 {lab=VDDD}
C {devices/lab_pin.sym} 1700 940 0 1 {name=l_mpp1y_20_-30 lab=VDDD}
N 1660 1000 1620 1000 {lab=p1x}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l_mpp1y_-20_0 lab=p1x}
N 1700 1000 1740 1000 {lab=VDDD}
C {devices/lab_pin.sym} 1740 1000 0 1 {name=l_mpp1y_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=MNP1B
l=0.13u
w=3u
ng=2
m=1
as=0.87p
ad=0.435p
ps=7.16u
pd=3.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 1170 1700 1140 {lab=P1B}
C {devices/lab_pin.sym} 1700 1140 0 1 {name=l_mnp1b_20_-30 lab=P1B}
N 1700 1230 1700 1260 {lab=VSSD}
C {devices/lab_pin.sym} 1700 1260 0 1 {name=l_mnp1b_20_30 lab=VSSD}
N 1660 1200 1620 1200 {lab=p1y}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l_mnp1b_-20_0 lab=p1y}
N 1700 1200 1740 1200 {lab=VSSD}
C {devices/lab_pin.sym} 1740 1200 0 1 {name=l_mnp1b_20_0 lab=VSSD}
T {drives about 40 fF of TG gates} 1790 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1400 0 0 {name=MPP1B
l=0.13u
w=6u
ng=4
m=1
as=1.305p
ad=0.87p
ps=10.74u
pd=7.16u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 1430 1700 1460 {lab=P1B}
C {devices/lab_pin.sym} 1700 1460 0 1 {name=l_mpp1b_20_30 lab=P1B}
N 1700 1370 1700 1340 {lab=VDDD}
C {devices/lab_pin.sym} 1700 1340 0 1 {name=l_mpp1b_20_-30 lab=VDDD}
N 1660 1400 1620 1400 {lab=p1y}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l_mpp1b_-20_0 lab=p1y}
N 1700 1400 1740 1400 {lab=VDDD}
C {devices/lab_pin.sym} 1740 1400 0 1 {name=l_mpp1b_20_0 lab=VDDD}
T {Phase 2 drivers} 2040 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNP2X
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
N 2120 -30 2120 -60 {lab=p2x}
C {devices/lab_pin.sym} 2120 -60 0 1 {name=l_mnp2x_20_-30 lab=p2x}
N 2120 30 2120 60 {lab=VSSD}
C {devices/lab_pin.sym} 2120 60 0 1 {name=l_mnp2x_20_30 lab=VSSD}
N 2080 0 2040 0 {lab=n2}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l_mnp2x_-20_0 lab=n2}
N 2120 0 2160 0 {lab=VSSD}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l_mnp2x_20_0 lab=VSSD}
T {taper stage} 2210 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MPP2X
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
N 2120 230 2120 260 {lab=p2x}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l_mpp2x_20_30 lab=p2x}
N 2120 170 2120 140 {lab=VDDD}
C {devices/lab_pin.sym} 2120 140 0 1 {name=l_mpp2x_20_-30 lab=VDDD}
N 2080 200 2040 200 {lab=n2}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l_mpp2x_-20_0 lab=n2}
N 2120 200 2160 200 {lab=VDDD}
C {devices/lab_pin.sym} 2160 200 0 1 {name=l_mpp2x_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MNP2
l=0.13u
w=3u
ng=2
m=1
as=0.87p
ad=0.435p
ps=7.16u
pd=3.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 370 2120 340 {lab=P2}
C {devices/lab_pin.sym} 2120 340 0 1 {name=l_mnp2_20_-30 lab=P2}
N 2120 430 2120 460 {lab=VSSD}
C {devices/lab_pin.sym} 2120 460 0 1 {name=l_mnp2_20_30 lab=VSSD}
N 2080 400 2040 400 {lab=p2x}
C {devices/lab_pin.sym} 2040 400 0 0 {name=l_mnp2_-20_0 lab=p2x}
N 2120 400 2160 400 {lab=VSSD}
C {devices/lab_pin.sym} 2160 400 0 1 {name=l_mnp2_20_0 lab=VSSD}
T {drives about 40 fF of TG gates} 2210 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MPP2
l=0.13u
w=6u
ng=4
m=1
as=1.305p
ad=0.87p
ps=10.74u
pd=7.16u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 630 2120 660 {lab=P2}
C {devices/lab_pin.sym} 2120 660 0 1 {name=l_mpp2_20_30 lab=P2}
N 2120 570 2120 540 {lab=VDDD}
C {devices/lab_pin.sym} 2120 540 0 1 {name=l_mpp2_20_-30 lab=VDDD}
N 2080 600 2040 600 {lab=p2x}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l_mpp2_-20_0 lab=p2x}
N 2120 600 2160 600 {lab=VDDD}
C {devices/lab_pin.sym} 2160 600 0 1 {name=l_mpp2_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MNP2Y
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
N 2120 770 2120 740 {lab=p2y}
C {devices/lab_pin.sym} 2120 740 0 1 {name=l_mnp2y_20_-30 lab=p2y}
N 2120 830 2120 860 {lab=VSSD}
C {devices/lab_pin.sym} 2120 860 0 1 {name=l_mnp2y_20_30 lab=VSSD}
N 2080 800 2040 800 {lab=p2x}
C {devices/lab_pin.sym} 2040 800 0 0 {name=l_mnp2y_-20_0 lab=p2x}
N 2120 800 2160 800 {lab=VSSD}
C {devices/lab_pin.sym} 2160 800 0 1 {name=l_mnp2y_20_0 lab=VSSD}
T {taper stage} 2210 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MPP2Y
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
N 2120 1030 2120 1060 {lab=p2y}
C {devices/lab_pin.sym} 2120 1060 0 1 {name=l_mpp2y_20_30 lab=p2y}
N 2120 970 2120 940 {lab=VDDD}
C {devices/lab_pin.sym} 2120 940 0 1 {name=l_mpp2y_20_-30 lab=VDDD}
N 2080 1000 2040 1000 {lab=p2x}
C {devices/lab_pin.sym} 2040 1000 0 0 {name=l_mpp2y_-20_0 lab=p2x}
N 2120 1000 2160 1000 {lab=VDDD}
C {devices/lab_pin.sym} 2160 1000 0 1 {name=l_mpp2y_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MNP2B
l=0.13u
w=3u
ng=2
m=1
as=0.87p
ad=0.435p
ps=7.16u
pd=3.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 1170 2120 1140 {lab=P2B}
C {devices/lab_pin.sym} 2120 1140 0 1 {name=l_mnp2b_20_-30 lab=P2B}
N 2120 1230 2120 1260 {lab=VSSD}
C {devices/lab_pin.sym} 2120 1260 0 1 {name=l_mnp2b_20_30 lab=VSSD}
N 2080 1200 2040 1200 {lab=p2y}
C {devices/lab_pin.sym} 2040 1200 0 0 {name=l_mnp2b_-20_0 lab=p2y}
N 2120 1200 2160 1200 {lab=VSSD}
C {devices/lab_pin.sym} 2160 1200 0 1 {name=l_mnp2b_20_0 lab=VSSD}
T {drives about 40 fF of TG gates} 2210 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1400 0 0 {name=MPP2B
l=0.13u
w=6u
ng=4
m=1
as=1.305p
ad=0.87p
ps=10.74u
pd=7.16u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 1430 2120 1460 {lab=P2B}
C {devices/lab_pin.sym} 2120 1460 0 1 {name=l_mpp2b_20_30 lab=P2B}
N 2120 1370 2120 1340 {lab=VDDD}
C {devices/lab_pin.sym} 2120 1340 0 1 {name=l_mpp2b_20_-30 lab=VDDD}
N 2080 1400 2040 1400 {lab=p2y}
C {devices/lab_pin.sym} 2040 1400 0 0 {name=l_mpp2b_-20_0 lab=p2y}
N 2120 1400 2160 1400 {lab=VDDD}
C {devices/lab_pin.sym} 2160 1400 0 1 {name=l_mpp2b_20_0 lab=VDDD}
