v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
retime_latch.sch   Decision latch, transparent while CLK is low
============================================================} 0 -260 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p_d lab=D}
C {devices/ipin.sym} -300 -60 0 0 {name=p_db lab=DB}
C {devices/ipin.sym} -300 -20 0 0 {name=p_clk lab=CLK}
C {devices/ipin.sym} -300 180 0 0 {name=p_rst lab=RST}
C {devices/opin.sym} -300 20 0 0 {name=p_q lab=Q}
C {devices/opin.sym} -300 60 0 0 {name=p_qb lab=QB}
C {devices/iopin.sym} -300 100 0 0 {name=p_vddd lab=VDDD}
C {devices/iopin.sym} -300 140 0 0 {name=p_vssd lab=VSSD}
T {Local clock} -60 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNCKB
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
N 20 -30 20 -60 {lab=clkb}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l_mnckb_20_-30 lab=clkb}
N 20 30 20 60 {lab=VSSD}
C {devices/lab_pin.sym} 20 60 0 1 {name=l_mnckb_20_30 lab=VSSD}
N -20 0 -60 0 {lab=CLK}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_mnckb_-20_0 lab=CLK}
N 20 0 60 0 {lab=VSSD}
C {devices/lab_pin.sym} 60 0 0 1 {name=l_mnckb_20_0 lab=VSSD}
T {fast local complement, sets the hold margin} 110 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPCKB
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
N 20 230 20 260 {lab=clkb}
C {devices/lab_pin.sym} 20 260 0 1 {name=l_mpckb_20_30 lab=clkb}
N 20 170 20 140 {lab=VDDD}
C {devices/lab_pin.sym} 20 140 0 1 {name=l_mpckb_20_-30 lab=VDDD}
N -20 200 -60 200 {lab=CLK}
C {devices/lab_pin.sym} -60 200 0 0 {name=l_mpckb_-20_0 lab=CLK}
N 20 200 60 200 {lab=VDDD}
C {devices/lab_pin.sym} 60 200 0 1 {name=l_mpckb_20_0 lab=VDDD}
T {Latch D} 360 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MPINAA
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
N 440 30 440 60 {lab=ina_p}
C {devices/lab_pin.sym} 440 60 0 1 {name=l_mpinaa_20_30 lab=ina_p}
N 440 -30 440 -60 {lab=VDDD}
C {devices/lab_pin.sym} 440 -60 0 1 {name=l_mpinaa_20_-30 lab=VDDD}
N 400 0 360 0 {lab=D}
C {devices/lab_pin.sym} 360 0 0 0 {name=l_mpinaa_-20_0 lab=D}
N 440 0 480 0 {lab=VDDD}
C {devices/lab_pin.sym} 480 0 0 1 {name=l_mpinaa_20_0 lab=VDDD}
T {input gate, off on the CLK rise} 530 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=MPINAB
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
N 440 230 440 260 {lab=xa}
C {devices/lab_pin.sym} 440 260 0 1 {name=l_mpinab_20_30 lab=xa}
N 440 170 440 140 {lab=ina_p}
C {devices/lab_pin.sym} 440 140 0 1 {name=l_mpinab_20_-30 lab=ina_p}
N 400 200 360 200 {lab=CLK}
C {devices/lab_pin.sym} 360 200 0 0 {name=l_mpinab_-20_0 lab=CLK}
N 440 200 480 200 {lab=VDDD}
C {devices/lab_pin.sym} 480 200 0 1 {name=l_mpinab_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=MNINAB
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
N 440 370 440 340 {lab=xa}
C {devices/lab_pin.sym} 440 340 0 1 {name=l_mninab_20_-30 lab=xa}
N 440 430 440 460 {lab=ina_n}
C {devices/lab_pin.sym} 440 460 0 1 {name=l_mninab_20_30 lab=ina_n}
N 400 400 360 400 {lab=clkb}
C {devices/lab_pin.sym} 360 400 0 0 {name=l_mninab_-20_0 lab=clkb}
N 440 400 480 400 {lab=VSSD}
C {devices/lab_pin.sym} 480 400 0 1 {name=l_mninab_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MNINAA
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
N 440 570 440 540 {lab=ina_n}
C {devices/lab_pin.sym} 440 540 0 1 {name=l_mninaa_20_-30 lab=ina_n}
N 440 630 440 660 {lab=VSSD}
C {devices/lab_pin.sym} 440 660 0 1 {name=l_mninaa_20_30 lab=VSSD}
N 400 600 360 600 {lab=D}
C {devices/lab_pin.sym} 360 600 0 0 {name=l_mninaa_-20_0 lab=D}
N 440 600 480 600 {lab=VSSD}
C {devices/lab_pin.sym} 480 600 0 1 {name=l_mninaa_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=MNFWA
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
N 440 770 440 740 {lab=sa}
C {devices/lab_pin.sym} 440 740 0 1 {name=l_mnfwa_20_-30 lab=sa}
N 440 830 440 860 {lab=VSSD}
C {devices/lab_pin.sym} 440 860 0 1 {name=l_mnfwa_20_30 lab=VSSD}
N 400 800 360 800 {lab=xa}
C {devices/lab_pin.sym} 360 800 0 0 {name=l_mnfwa_-20_0 lab=xa}
N 440 800 480 800 {lab=VSSD}
C {devices/lab_pin.sym} 480 800 0 1 {name=l_mnfwa_20_0 lab=VSSD}
T {storage NOR, RST forces Q low} 530 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1000 0 0 {name=MPFWA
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
N 440 1030 440 1060 {lab=sa}
C {devices/lab_pin.sym} 440 1060 0 1 {name=l_mpfwa_20_30 lab=sa}
N 440 970 440 940 {lab=sa_r}
C {devices/lab_pin.sym} 440 940 0 1 {name=l_mpfwa_20_-30 lab=sa_r}
N 400 1000 360 1000 {lab=xa}
C {devices/lab_pin.sym} 360 1000 0 0 {name=l_mpfwa_-20_0 lab=xa}
N 440 1000 480 1000 {lab=VDDD}
C {devices/lab_pin.sym} 480 1000 0 1 {name=l_mpfwa_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1200 0 0 {name=MPFBAA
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
N 440 1230 440 1260 {lab=fba_p}
C {devices/lab_pin.sym} 440 1260 0 1 {name=l_mpfbaa_20_30 lab=fba_p}
N 440 1170 440 1140 {lab=VDDD}
C {devices/lab_pin.sym} 440 1140 0 1 {name=l_mpfbaa_20_-30 lab=VDDD}
N 400 1200 360 1200 {lab=sa}
C {devices/lab_pin.sym} 360 1200 0 0 {name=l_mpfbaa_-20_0 lab=sa}
N 440 1200 480 1200 {lab=VDDD}
C {devices/lab_pin.sym} 480 1200 0 1 {name=l_mpfbaa_20_0 lab=VDDD}
T {weak keeper, holds while CLK is high} 530 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1400 0 0 {name=MPFBAB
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
N 440 1430 440 1460 {lab=xa}
C {devices/lab_pin.sym} 440 1460 0 1 {name=l_mpfbab_20_30 lab=xa}
N 440 1370 440 1340 {lab=fba_p}
C {devices/lab_pin.sym} 440 1340 0 1 {name=l_mpfbab_20_-30 lab=fba_p}
N 400 1400 360 1400 {lab=clkb}
C {devices/lab_pin.sym} 360 1400 0 0 {name=l_mpfbab_-20_0 lab=clkb}
N 440 1400 480 1400 {lab=VDDD}
C {devices/lab_pin.sym} 480 1400 0 1 {name=l_mpfbab_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1600 0 0 {name=MNFBAB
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
N 440 1570 440 1540 {lab=xa}
C {devices/lab_pin.sym} 440 1540 0 1 {name=l_mnfbab_20_-30 lab=xa}
N 440 1630 440 1660 {lab=fba_n}
C {devices/lab_pin.sym} 440 1660 0 1 {name=l_mnfbab_20_30 lab=fba_n}
N 400 1600 360 1600 {lab=CLK}
C {devices/lab_pin.sym} 360 1600 0 0 {name=l_mnfbab_-20_0 lab=CLK}
N 440 1600 480 1600 {lab=VSSD}
C {devices/lab_pin.sym} 480 1600 0 1 {name=l_mnfbab_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1800 0 0 {name=MNFBAA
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
N 440 1770 440 1740 {lab=fba_n}
C {devices/lab_pin.sym} 440 1740 0 1 {name=l_mnfbaa_20_-30 lab=fba_n}
N 440 1830 440 1860 {lab=VSSD}
C {devices/lab_pin.sym} 440 1860 0 1 {name=l_mnfbaa_20_30 lab=VSSD}
N 400 1800 360 1800 {lab=sa}
C {devices/lab_pin.sym} 360 1800 0 0 {name=l_mnfbaa_-20_0 lab=sa}
N 440 1800 480 1800 {lab=VSSD}
C {devices/lab_pin.sym} 480 1800 0 1 {name=l_mnfbaa_20_0 lab=VSSD}
T {Driver Q} 780 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNBFA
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
N 860 -30 860 -60 {lab=ma}
C {devices/lab_pin.sym} 860 -60 0 1 {name=l_mnbfa_20_-30 lab=ma}
N 860 30 860 60 {lab=VSSD}
C {devices/lab_pin.sym} 860 60 0 1 {name=l_mnbfa_20_30 lab=VSSD}
N 820 0 780 0 {lab=sa}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_mnbfa_-20_0 lab=sa}
N 860 0 900 0 {lab=VSSD}
C {devices/lab_pin.sym} 900 0 0 1 {name=l_mnbfa_20_0 lab=VSSD}
T {taper stage} 950 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MPBFA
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
N 860 230 860 260 {lab=ma}
C {devices/lab_pin.sym} 860 260 0 1 {name=l_mpbfa_20_30 lab=ma}
N 860 170 860 140 {lab=VDDD}
C {devices/lab_pin.sym} 860 140 0 1 {name=l_mpbfa_20_-30 lab=VDDD}
N 820 200 780 200 {lab=sa}
C {devices/lab_pin.sym} 780 200 0 0 {name=l_mpbfa_-20_0 lab=sa}
N 860 200 900 200 {lab=VDDD}
C {devices/lab_pin.sym} 900 200 0 1 {name=l_mpbfa_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MNDRA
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
N 860 370 860 340 {lab=Q}
C {devices/lab_pin.sym} 860 340 0 1 {name=l_mndra_20_-30 lab=Q}
N 860 430 860 460 {lab=VSSD}
C {devices/lab_pin.sym} 860 460 0 1 {name=l_mndra_20_30 lab=VSSD}
N 820 400 780 400 {lab=ma}
C {devices/lab_pin.sym} 780 400 0 0 {name=l_mndra_-20_0 lab=ma}
N 860 400 900 400 {lab=VSSD}
C {devices/lab_pin.sym} 900 400 0 1 {name=l_mndra_20_0 lab=VSSD}
T {drives DAC switch inputs, about 150 fF} 950 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MPDRA
l=0.13u
w=8u
ng=4
m=1
as=1.74p
ad=1.16p
ps=13.74u
pd=9.16u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 630 860 660 {lab=Q}
C {devices/lab_pin.sym} 860 660 0 1 {name=l_mpdra_20_30 lab=Q}
N 860 570 860 540 {lab=VDDD}
C {devices/lab_pin.sym} 860 540 0 1 {name=l_mpdra_20_-30 lab=VDDD}
N 820 600 780 600 {lab=ma}
C {devices/lab_pin.sym} 780 600 0 0 {name=l_mpdra_-20_0 lab=ma}
N 860 600 900 600 {lab=VDDD}
C {devices/lab_pin.sym} 900 600 0 1 {name=l_mpdra_20_0 lab=VDDD}
T {Latch DB} 1200 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MPINBA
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
N 1280 30 1280 60 {lab=inb_p}
C {devices/lab_pin.sym} 1280 60 0 1 {name=l_mpinba_20_30 lab=inb_p}
N 1280 -30 1280 -60 {lab=VDDD}
C {devices/lab_pin.sym} 1280 -60 0 1 {name=l_mpinba_20_-30 lab=VDDD}
N 1240 0 1200 0 {lab=DB}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l_mpinba_-20_0 lab=DB}
N 1280 0 1320 0 {lab=VDDD}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l_mpinba_20_0 lab=VDDD}
T {input gate, off on the CLK rise} 1370 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=MPINBB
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
N 1280 230 1280 260 {lab=xb}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l_mpinbb_20_30 lab=xb}
N 1280 170 1280 140 {lab=inb_p}
C {devices/lab_pin.sym} 1280 140 0 1 {name=l_mpinbb_20_-30 lab=inb_p}
N 1240 200 1200 200 {lab=CLK}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l_mpinbb_-20_0 lab=CLK}
N 1280 200 1320 200 {lab=VDDD}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l_mpinbb_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=MNINBB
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
N 1280 370 1280 340 {lab=xb}
C {devices/lab_pin.sym} 1280 340 0 1 {name=l_mninbb_20_-30 lab=xb}
N 1280 430 1280 460 {lab=inb_n}
C {devices/lab_pin.sym} 1280 460 0 1 {name=l_mninbb_20_30 lab=inb_n}
N 1240 400 1200 400 {lab=clkb}
C {devices/lab_pin.sym} 1200 400 0 0 {name=l_mninbb_-20_0 lab=clkb}
N 1280 400 1320 400 {lab=VSSD}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l_mninbb_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=MNINBA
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
N 1280 570 1280 540 {lab=inb_n}
C {devices/lab_pin.sym} 1280 540 0 1 {name=l_mninba_20_-30 lab=inb_n}
N 1280 630 1280 660 {lab=VSSD}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l_mninba_20_30 lab=VSSD}
N 1240 600 1200 600 {lab=DB}
C {devices/lab_pin.sym} 1200 600 0 0 {name=l_mninba_-20_0 lab=DB}
N 1280 600 1320 600 {lab=VSSD}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l_mninba_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 800 0 0 {name=MNFWB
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
N 1280 770 1280 740 {lab=sb}
C {devices/lab_pin.sym} 1280 740 0 1 {name=l_mnfwb_20_-30 lab=sb}
N 1280 830 1280 860 {lab=sb_n}
C {devices/lab_pin.sym} 1280 860 0 1 {name=l_mnfwb_20_30 lab=sb_n}
N 1240 800 1200 800 {lab=xb}
C {devices/lab_pin.sym} 1200 800 0 0 {name=l_mnfwb_-20_0 lab=xb}
N 1280 800 1320 800 {lab=VSSD}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l_mnfwb_20_0 lab=VSSD}
T {storage NAND, RST forces QB high} 1370 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1000 0 0 {name=MPFWB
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
N 1280 1030 1280 1060 {lab=sb}
C {devices/lab_pin.sym} 1280 1060 0 1 {name=l_mpfwb_20_30 lab=sb}
N 1280 970 1280 940 {lab=VDDD}
C {devices/lab_pin.sym} 1280 940 0 1 {name=l_mpfwb_20_-30 lab=VDDD}
N 1240 1000 1200 1000 {lab=xb}
C {devices/lab_pin.sym} 1200 1000 0 0 {name=l_mpfwb_-20_0 lab=xb}
N 1280 1000 1320 1000 {lab=VDDD}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l_mpfwb_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1200 0 0 {name=MPFBBA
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
N 1280 1230 1280 1260 {lab=fbb_p}
C {devices/lab_pin.sym} 1280 1260 0 1 {name=l_mpfbba_20_30 lab=fbb_p}
N 1280 1170 1280 1140 {lab=VDDD}
C {devices/lab_pin.sym} 1280 1140 0 1 {name=l_mpfbba_20_-30 lab=VDDD}
N 1240 1200 1200 1200 {lab=sb}
C {devices/lab_pin.sym} 1200 1200 0 0 {name=l_mpfbba_-20_0 lab=sb}
N 1280 1200 1320 1200 {lab=VDDD}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l_mpfbba_20_0 lab=VDDD}
T {weak keeper, holds while CLK is high} 1370 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1400 0 0 {name=MPFBBB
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
N 1280 1430 1280 1460 {lab=xb}
C {devices/lab_pin.sym} 1280 1460 0 1 {name=l_mpfbbb_20_30 lab=xb}
N 1280 1370 1280 1340 {lab=fbb_p}
C {devices/lab_pin.sym} 1280 1340 0 1 {name=l_mpfbbb_20_-30 lab=fbb_p}
N 1240 1400 1200 1400 {lab=clkb}
C {devices/lab_pin.sym} 1200 1400 0 0 {name=l_mpfbbb_-20_0 lab=clkb}
N 1280 1400 1320 1400 {lab=VDDD}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l_mpfbbb_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1600 0 0 {name=MNFBBB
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
N 1280 1570 1280 1540 {lab=xb}
C {devices/lab_pin.sym} 1280 1540 0 1 {name=l_mnfbbb_20_-30 lab=xb}
N 1280 1630 1280 1660 {lab=fbb_n}
C {devices/lab_pin.sym} 1280 1660 0 1 {name=l_mnfbbb_20_30 lab=fbb_n}
N 1240 1600 1200 1600 {lab=CLK}
C {devices/lab_pin.sym} 1200 1600 0 0 {name=l_mnfbbb_-20_0 lab=CLK}
N 1280 1600 1320 1600 {lab=VSSD}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l_mnfbbb_20_0 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1800 0 0 {name=MNFBBA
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
N 1280 1770 1280 1740 {lab=fbb_n}
C {devices/lab_pin.sym} 1280 1740 0 1 {name=l_mnfbba_20_-30 lab=fbb_n}
N 1280 1830 1280 1860 {lab=VSSD}
C {devices/lab_pin.sym} 1280 1860 0 1 {name=l_mnfbba_20_30 lab=VSSD}
N 1240 1800 1200 1800 {lab=sb}
C {devices/lab_pin.sym} 1200 1800 0 0 {name=l_mnfbba_-20_0 lab=sb}
N 1280 1800 1320 1800 {lab=VSSD}
C {devices/lab_pin.sym} 1320 1800 0 1 {name=l_mnfbba_20_0 lab=VSSD}
T {Driver QB} 1620 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNBFB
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
N 1700 -30 1700 -60 {lab=mb}
C {devices/lab_pin.sym} 1700 -60 0 1 {name=l_mnbfb_20_-30 lab=mb}
N 1700 30 1700 60 {lab=VSSD}
C {devices/lab_pin.sym} 1700 60 0 1 {name=l_mnbfb_20_30 lab=VSSD}
N 1660 0 1620 0 {lab=sb}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l_mnbfb_-20_0 lab=sb}
N 1700 0 1740 0 {lab=VSSD}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l_mnbfb_20_0 lab=VSSD}
T {taper stage} 1790 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MPBFB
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
N 1700 230 1700 260 {lab=mb}
C {devices/lab_pin.sym} 1700 260 0 1 {name=l_mpbfb_20_30 lab=mb}
N 1700 170 1700 140 {lab=VDDD}
C {devices/lab_pin.sym} 1700 140 0 1 {name=l_mpbfb_20_-30 lab=VDDD}
N 1660 200 1620 200 {lab=sb}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l_mpbfb_-20_0 lab=sb}
N 1700 200 1740 200 {lab=VDDD}
C {devices/lab_pin.sym} 1740 200 0 1 {name=l_mpbfb_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MNDRB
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
N 1700 370 1700 340 {lab=QB}
C {devices/lab_pin.sym} 1700 340 0 1 {name=l_mndrb_20_-30 lab=QB}
N 1700 430 1700 460 {lab=VSSD}
C {devices/lab_pin.sym} 1700 460 0 1 {name=l_mndrb_20_30 lab=VSSD}
N 1660 400 1620 400 {lab=mb}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l_mndrb_-20_0 lab=mb}
N 1700 400 1740 400 {lab=VSSD}
C {devices/lab_pin.sym} 1740 400 0 1 {name=l_mndrb_20_0 lab=VSSD}
T {drives DAC switch inputs, about 150 fF} 1790 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MPDRB
l=0.13u
w=8u
ng=4
m=1
as=1.74p
ad=1.16p
ps=13.74u
pd=9.16u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 630 1700 660 {lab=QB}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l_mpdrb_20_30 lab=QB}
N 1700 570 1700 540 {lab=VDDD}
C {devices/lab_pin.sym} 1700 540 0 1 {name=l_mpdrb_20_-30 lab=VDDD}
N 1660 600 1620 600 {lab=mb}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l_mpdrb_-20_0 lab=mb}
N 1700 600 1740 600 {lab=VDDD}
C {devices/lab_pin.sym} 1740 600 0 1 {name=l_mpdrb_20_0 lab=VDDD}
T {Reset} 2040 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNRI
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
N 2120 -30 2120 -60 {lab=rstb}
C {devices/lab_pin.sym} 2120 -60 0 1 {name=l_mnri_20_-30 lab=rstb}
N 2120 30 2120 60 {lab=VSSD}
C {devices/lab_pin.sym} 2120 60 0 1 {name=l_mnri_20_30 lab=VSSD}
N 2080 0 2040 0 {lab=RST}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l_mnri_-20_0 lab=RST}
N 2120 0 2160 0 {lab=VSSD}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l_mnri_20_0 lab=VSSD}
T {local reset complement} 2210 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MPRI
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
N 2120 170 2120 140 {lab=VDDD}
C {devices/lab_pin.sym} 2120 140 0 1 {name=l_mpri_20_-30 lab=VDDD}
N 2120 230 2120 260 {lab=rstb}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l_mpri_20_30 lab=rstb}
N 2080 200 2040 200 {lab=RST}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l_mpri_-20_0 lab=RST}
N 2120 200 2160 200 {lab=VDDD}
C {devices/lab_pin.sym} 2160 200 0 1 {name=l_mpri_20_0 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MPRA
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
N 2120 370 2120 340 {lab=VDDD}
C {devices/lab_pin.sym} 2120 340 0 1 {name=l_mpra_20_-30 lab=VDDD}
N 2120 430 2120 460 {lab=sa_r}
C {devices/lab_pin.sym} 2120 460 0 1 {name=l_mpra_20_30 lab=sa_r}
N 2080 400 2040 400 {lab=RST}
C {devices/lab_pin.sym} 2040 400 0 0 {name=l_mpra_-20_0 lab=RST}
N 2120 400 2160 400 {lab=VDDD}
C {devices/lab_pin.sym} 2160 400 0 1 {name=l_mpra_20_0 lab=VDDD}
T {NOR series device, twice the width} 2210 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MNRA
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
N 2120 570 2120 540 {lab=sa}
C {devices/lab_pin.sym} 2120 540 0 1 {name=l_mnra_20_-30 lab=sa}
N 2120 630 2120 660 {lab=VSSD}
C {devices/lab_pin.sym} 2120 660 0 1 {name=l_mnra_20_30 lab=VSSD}
N 2080 600 2040 600 {lab=RST}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l_mnra_-20_0 lab=RST}
N 2120 600 2160 600 {lab=VSSD}
C {devices/lab_pin.sym} 2160 600 0 1 {name=l_mnra_20_0 lab=VSSD}
T {pulls sa low, so Q is 0 in reset} 2210 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MNRB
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
N 2120 770 2120 740 {lab=sb_n}
C {devices/lab_pin.sym} 2120 740 0 1 {name=l_mnrb_20_-30 lab=sb_n}
N 2120 830 2120 860 {lab=VSSD}
C {devices/lab_pin.sym} 2120 860 0 1 {name=l_mnrb_20_30 lab=VSSD}
N 2080 800 2040 800 {lab=rstb}
C {devices/lab_pin.sym} 2040 800 0 0 {name=l_mnrb_-20_0 lab=rstb}
N 2120 800 2160 800 {lab=VSSD}
C {devices/lab_pin.sym} 2160 800 0 1 {name=l_mnrb_20_0 lab=VSSD}
T {NAND series device, twice the width} 2210 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MPRB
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
N 2120 970 2120 940 {lab=VDDD}
C {devices/lab_pin.sym} 2120 940 0 1 {name=l_mprb_20_-30 lab=VDDD}
N 2120 1030 2120 1060 {lab=sb}
C {devices/lab_pin.sym} 2120 1060 0 1 {name=l_mprb_20_30 lab=sb}
N 2080 1000 2040 1000 {lab=rstb}
C {devices/lab_pin.sym} 2040 1000 0 0 {name=l_mprb_-20_0 lab=rstb}
N 2120 1000 2160 1000 {lab=VDDD}
C {devices/lab_pin.sym} 2160 1000 0 1 {name=l_mprb_20_0 lab=VDDD}
T {pulls sb high, so QB is 1 in reset} 2210 955 0 0 0.2 0.2 {}
