v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
T {============================================================
cap_bank.sch    Integrating capacitor unit with range switch
============================================================} -40 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=A}
N -400 -200 -360 -200 {lab=A}
C {lab_pin.sym} -360 -200 0 0 {name=l1 sig_type=std_logic lab=A}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=B}
N -400 -160 -360 -160 {lab=B}
C {lab_pin.sym} -360 -160 0 0 {name=l2 sig_type=std_logic lab=B}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=RANGE}
N -400 -120 -360 -120 {lab=RANGE}
C {lab_pin.sym} -360 -120 0 0 {name=l3 sig_type=std_logic lab=RANGE}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=RANGEB}
N -400 -80 -360 -80 {lab=RANGEB}
C {lab_pin.sym} -360 -80 0 0 {name=l4 sig_type=std_logic lab=RANGEB}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VDDA}
N -400 -40 -360 -40 {lab=VDDA}
C {lab_pin.sym} -360 -40 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VSSA}
N -400 0 -360 0 {lab=VSSA}
C {lab_pin.sym} -360 0 0 0 {name=l6 sig_type=std_logic lab=VSSA}
T {Capacitors, units cells in parallel} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -120 0 0 {name=C0 model=cap_cmim w=20.8u l=20.8u m=\{units\} spiceprefix=X}
C {lab_pin.sym} 0 -150 2 1 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} 0 -90 2 1 {name=l8 sig_type=std_logic lab=A}
T {0.65 pF fast unit.
Bottom plate on A, so its
substrate parasitic loads the
OTA output and not B.} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -120 0 0 {name=C1 model=cap_cmim w=20.8u l=20.8u m=\{units\} spiceprefix=X}
C {lab_pin.sym} 260 -150 2 1 {name=l9 sig_type=std_logic lab=EXT}
C {lab_pin.sym} 260 -90 2 1 {name=l10 sig_type=std_logic lab=A}
T {Slow extension, same
size for matching} 320 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -120 0 0 {name=C2 model=cap_cmim w=20.8u l=20.8u m=\{units\} spiceprefix=X}
C {lab_pin.sym} 520 -150 2 1 {name=l11 sig_type=std_logic lab=EXT}
C {lab_pin.sym} 520 -90 2 1 {name=l12 sig_type=std_logic lab=A}
T {} 580 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 -120 0 0 {name=C3 model=cap_cmim w=20.8u l=20.8u m=\{units\} spiceprefix=X}
C {lab_pin.sym} 780 -150 2 1 {name=l13 sig_type=std_logic lab=EXT}
C {lab_pin.sym} 780 -90 2 1 {name=l14 sig_type=std_logic lab=A}
T {} 840 -80 0 0 0.2 0.2 {}
T {Range switch, T arrangement} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M1 l=0.35u w=24u ng=2 m=\{units\} model=sg13_lv_nmos spiceprefix=X as=6.96p ad=3.48p ps=49.16u pd=24.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 2 1 {name=l15 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 160 0 0 {name=l16 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 20 190 2 1 {name=l17 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 160 2 1 {name=l18 sig_type=std_logic lab=VSSA}
T {Sized for 1.6 ns with the 1.95 pF extension:
two in series are about 840 ohm at ss_cold with
the channel at 0.55 V. A wider switch only adds its
channel to the summing node in the slow range.
L = 0.35u gives the lowest Ron at ss_cold.
B on the inner drain strip.} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 160 0 0 {name=M2 l=0.35u w=4u ng=1 m=\{units\} model=sg13_lv_pmos spiceprefix=X as=1.16p ad=1.16p ps=8.58u pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 130 2 1 {name=l19 sig_type=std_logic lab=MID}
C {lab_pin.sym} 400 160 0 0 {name=l20 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 440 190 2 1 {name=l21 sig_type=std_logic lab=B}
C {lab_pin.sym} 440 160 2 1 {name=l22 sig_type=std_logic lab=VDDA}
T {Keeps the switch closed if B rises.
Small, at VGS = 0 in the fast range
it leaks 1.5 nA per um into B at ff_hot.} 480 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M3 l=0.35u w=24u ng=2 m=\{units\} model=sg13_lv_nmos spiceprefix=X as=6.96p ad=3.48p ps=49.16u pd=24.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 330 2 1 {name=l23 sig_type=std_logic lab=EXT}
C {lab_pin.sym} -20 360 0 0 {name=l24 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 20 390 2 1 {name=l25 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 360 2 1 {name=l26 sig_type=std_logic lab=VSSA}
T {Same as M1} 60 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 360 0 0 {name=M4 l=0.35u w=4u ng=1 m=\{units\} model=sg13_lv_pmos spiceprefix=X as=1.16p ad=1.16p ps=8.58u pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 330 2 1 {name=l27 sig_type=std_logic lab=MID}
C {lab_pin.sym} 400 360 0 0 {name=l28 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 440 390 2 1 {name=l29 sig_type=std_logic lab=EXT}
C {lab_pin.sym} 440 360 2 1 {name=l30 sig_type=std_logic lab=VDDA}
T {Same as M2} 480 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 160 0 0 {name=M5 l=0.35u w=1u ng=1 m=\{units\} model=sg13_lv_pmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 130 2 1 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 160 0 0 {name=l32 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 860 190 2 1 {name=l33 sig_type=std_logic lab=MID}
C {lab_pin.sym} 860 160 2 1 {name=l34 sig_type=std_logic lab=VDDA}
T {Holds MID at VDDA in the fast range.
M1 then sees VGS = -0.55 V whatever A does,
so its leakage into B is a constant offset.
Without it 20 nA per unit follow A at ff_hot.} 900 200 0 0 0.2 0.2 {}
T {Extension tie} 0 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M6 l=2u w=0.5u ng=1 m=\{units\} model=sg13_lv_nmos spiceprefix=X as=0.145p ad=0.145p ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 610 2 1 {name=l35 sig_type=std_logic lab=EXT}
C {lab_pin.sym} -20 640 0 0 {name=l36 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 20 670 2 1 {name=l37 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 640 2 1 {name=l38 sig_type=std_logic lab=VSSA}
T {Ties EXT to A in the fast range, so the
extension holds no charge and does not load A.
Ron is uncritical. Long and narrow because in
the slow range it leaks from A into B.} 60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 640 0 0 {name=M7 l=2u w=0.5u ng=1 m=\{units\} model=sg13_lv_pmos spiceprefix=X as=0.145p ad=0.145p ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 610 2 1 {name=l39 sig_type=std_logic lab=A}
C {lab_pin.sym} 400 640 0 0 {name=l40 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 440 670 2 1 {name=l41 sig_type=std_logic lab=EXT}
C {lab_pin.sym} 440 640 2 1 {name=l42 sig_type=std_logic lab=VDDA}
T {Passes the upper half of the A swing} 480 680 0 0 0.2 0.2 {}
