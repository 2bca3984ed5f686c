# ==============================================================================
# ota.tcl                       Layout of the two-stage Miller OTA
# ==============================================================================
# Run from the project root by make layout, which writes build/layout/ota.gds.

drc off
units microns
snap internal
cellname rename (UNNAMED) ota
load ota

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Rows of fingers
# ------------------------------------------------------------------------------

# A via at every x whose name is net, and the metal 2 bus across them at y.
proc strap {net tag xs names y} {
    set on {}
    foreach xv $xs name $names {
        if {$name eq $net} {
            via1 $xv $y
            lappend on $xv
        }
    }
    span $net $tag [lindex $on 0] [lindex $on end] $y
}

# One generator row with its own wiring. strips names the net of every
# source/drain strip ("-" for one wired by hand) and gates the net of every
# finger, where "tie" is a dummy joined to the outer strip beside it. sides
# gives the contact row (top or bottom) of each gate net, and levels the
# height above the diffusion of each strip net's metal 2 bus. Each bus is
# recorded in the array bus(NET,TAG) as {x0 x1 y}.
proc row {tag type w l x y top bottom strips gates sides levels} {
    lassign [fingers $tag $type $w $l [llength $gates] $x $y $top $bottom] xs xg ytop ybottom

    foreach net [dict keys $levels] {
        strap $net $tag $xs $strips [expr {$y + [dict get $levels $net]}]
    }
    foreach net [dict keys $sides] {
        strap $net $tag $xg $gates [expr {[dict get $sides $net] eq "top" ? $ytop : $ybottom}]
    }

    # Dummies: gate pad and outer strip joined on metal 1
    set last [expr {[llength $gates] - 1}]
    foreach index [list 0 $last] outer [list [lindex $xs 0] [lindex $xs end]] {
        if {[lindex $gates $index] ne "tie"} { continue }
        set xv [lindex $xg $index]
        if {$top} {
            rect metal1 [expr {$outer - ($xv - $outer) / abs($xv - $outer) * 0.13}] [expr {$y + $w - 0.2}] $xv [expr {$y + $w + 0.30}]
        } else {
            rect metal1 [expr {$outer - ($xv - $outer) / abs($xv - $outer) * 0.13}] [expr {$y - 0.30}] $xv [expr {$y + 0.2}]
        }
    }
    return [list $xs $xg $ytop $ybottom]
}

# Metal 2 bus of a net in a row, drawn and recorded
proc span {net tag x0 x1 y} {
    global bus
    wire metal2 0.3 $x0 $y $x1 $y
    set bus($net,$tag) [list [expr {min($x0, $x1)}] [expr {max($x0, $x1)}] $y]
}

# Carry a recorded bus on to x
proc extend {net tag x} {
    global bus
    lassign $bus($net,$tag) x0 x1 y
    wire metal2 0.3 [expr {min($x, $x0)}] $y [expr {max($x, $x1)}] $y
    set bus($net,$tag) [list [expr {min($x, $x0)}] [expr {max($x, $x1)}] $y]
    return $y
}

# Metal 3 riser at x with a via 2 at every y
proc riser {x ys} {
    set ys [lsort -real $ys]
    wire metal3 0.4 $x [lindex $ys 0] $x [lindex $ys end]
    foreach yv $ys {
        via2 $x $yv
    }
}

# One separate dummy finger with both strips and its gate joined on metal 1.
# Returns the x of its strips.
proc dummy {tag type w l x y top} {
    lassign [fingers $tag $type $w $l 1 $x $y $top [expr {!$top}]] xs
    lassign $xs left right
    if {$top} {
        rect metal1 [expr {$left - 0.13}] [expr {$y + $w - 0.27}] [expr {$right + 0.13}] [expr {$y + $w + 0.30}]
    } else {
        rect metal1 [expr {$left - 0.13}] [expr {$y - 0.30}] [expr {$right + 0.13}] [expr {$y + 0.27}]
    }
    return $xs
}

# ABBA over the drain strips of a row, from d0; flip swaps A and B
proc abba {d flip} {
    set a [expr {($d % 4 == 0) || ($d % 4 == 3)}]
    return [expr {$a != $flip}]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# The OUTP half (INP, c1n, out1n, cp, zp, sp) lies left of x = 0 and the
# OUTN half is its mirror image. The matched arrays are centred on x = 0.
# Rows from the bottom: B tail and common-mode tail, C input pair, D
# cascodes, E stage-one common-mode amplifier, F loads, G diodes, M9 and the
# stage-two replica, H and I stage-two PMOS, J stage-two sinks. VSSA rails run
# below B and above J, a VDDA rail between F and G. Every riser is on metal 3
# at its own x.

set yrail1  {0.0 1.0}
set yrailv  {42.4 43.4}
set yrail2  {71.8 72.8}
set xrail   31.3
set xstrapn 18.5
set xstrapv 31.0

set yB 2.0
set yC 8.5
set yD 16.5
set yE 25.0
set yF 36.0
set yG 44.2
set yH 53.0
set yI 59.7
set yJ 67.0

# Risers
set xtail   0.0
set xvpl    0.0
set xcms    6.9
set xc1     7.8
set xref    9.66
set xout1   13.8
set xvcas   16.69
set xvdd    22.77
set xout    25.0
set xpvdd   4.76

# ------------------------------------------------------------------------------
# Row B: M0 (tail) between the halves of MT, MRN at the right end
# ------------------------------------------------------------------------------

set strips {VSSA cms VSSA tail VSSA tail VSSA tail VSSA tail VSSA cms VSSA vref1}
set gates  [lrepeat 13 VBN]
lassign [row b nmos 4 1 0.69 $yB 1 0 $strips $gates {VBN top} {cms 1.2 tail 2.8}] xs
foreach xv $xs net $strips {
    if {$net eq "VSSA"} { wire metal1 0.26 $xv [lindex $yrail1 1] $xv [expr {$yB + 0.5}] }
}
set yref [expr {$yB + 1.2}]
via1 $xref $yref

# MD, the cascode gate diode, on the tail beside row B, its drain under the
# vcas riser
set ymd 4.3
set xmd [expr {$xvcas - 0.5 * (1.5 + 0.38)}]
lassign [fingers md nmos 1 1.5 1 $xmd $ymd 1 0] xs
lassign $xs xmds xmdd
via1 $xmds [extend tail b $xmds]
rect metal1 $xmd [expr {$ymd + 0.22}] [expr {$xmdd + 0.18}] [expr {$ymd + 1.30}]
via1 $xmdd 4.7

# ------------------------------------------------------------------------------
# Row C: input pair, ABBA over the drains
# ------------------------------------------------------------------------------

set strips {}
set gates {}
for {set i 0} {$i <= 16} {incr i} {
    if {$i % 2 == 0} {
        lappend strips tail
    } else {
        lappend strips [expr {[abba [expr {$i / 2}] 0] ? "c1n" : "c1p"}]
    }
}
for {set i 0} {$i < 16} {incr i} {
    lappend gates [expr {[lindex $strips [expr {$i | 1}]] eq "c1n" ? "INP" : "INN"}]
}
row c nmos 6 1.5 0 $yC 1 1 $strips $gates {INP top INN bottom} {tail 1.0 c1n 3.0 c1p 5.0}
foreach o {-1 1} {
    dummy dc[expr {$o < 0 ? "l" : "r"}] nmos 6 1.5 [expr {$o * 16.58}] $yC 1
    wire metal1 0.3 [expr {$o * 17.0}] [expr {$yC + 6.1}] [expr {$o * $xstrapn}] [expr {$yC + 6.1}]
}

# ------------------------------------------------------------------------------
# Row D: cascodes, M1C in two outer islands and M2C in one inner island
# ------------------------------------------------------------------------------

row dl nmos 6 1 -9.18 $yD 1 0 {c1n out1n c1n out1n c1n} [lrepeat 4 vcas] {vcas top} {c1n 0.8 out1n 3.2}
row dm nmos 6 1 0     $yD 1 0 {c1p out1p c1p out1p c1p out1p c1p out1p c1p} [lrepeat 8 vcas] {vcas top} {c1p 2.0 out1p 4.4}
row dr nmos 6 1 9.18  $yD 1 0 {c1n out1n c1n out1n c1n} [lrepeat 4 vcas] {vcas top} {c1n 0.8 out1n 3.2}
foreach net {c1n out1n vcas} {
    lassign $bus($net,dl) x0
    lassign $bus($net,dr) - x1 yb
    span $net d $x0 $x1 $yb
}
foreach net {c1p out1p} {
    set bus($net,d) $bus($net,dm)
}
foreach o {-1 1} {
    dummy dd[expr {$o < 0 ? "l" : "r"}] nmos 6 1 [expr {$o * 13.23}] $yD 1
    wire metal1 0.3 [expr {$o * 13.6}] [expr {$yD + 6.1}] [expr {$o * $xstrapn}] [expr {$yD + 6.1}]
}

# ------------------------------------------------------------------------------
# Row E: MS2, MR, MR, MS1 on one diffusion
# ------------------------------------------------------------------------------

row e nmos 8 2 0 $yE 1 1 {VDDA cms vpl cms VDDA} {out1n vref1 vref1 out1p} \
    {out1n top vref1 bottom out1p top} {cms 1.0 vpl 3.0 VDDA 6.5}

# ------------------------------------------------------------------------------
# Row F: PMOS loads, ABBA, with a dummy finger at each end
# ------------------------------------------------------------------------------

set strips {VDDA VDDA}
for {set i 2} {$i <= 16} {incr i} {
    if {$i % 2} {
        lappend strips VDDA
    } else {
        lappend strips [expr {[abba [expr {$i / 2 - 1}] 0] ? "out1n" : "out1p"}]
    }
}
lappend strips VDDA VDDA
set gates [concat tie [lrepeat 16 vpl] tie]
lassign [row f pmos 6 2 0 $yF 0 1 $strips $gates {vpl bottom} {out1n 1.5 out1p 3.5}] xs
foreach xv $xs net $strips {
    if {$net eq "VDDA"} { wire metal1 0.26 $xv [expr {$yF + 5.5}] $xv [lindex $yrailv 0] }
}

# ------------------------------------------------------------------------------
# Row G: MPD diode, M9 feeding MD, MRP diode
# ------------------------------------------------------------------------------

lassign [row g pmos 6.375 2 0 $yG 1 0 {VDDA vpl VDDA vpl VDDA} [lrepeat 4 vpl] {vpl top} {vpl 2.8}] xs
foreach xv $xs net {VDDA vpl VDDA vpl VDDA} {
    if {$net eq "VDDA"} { wire metal1 0.26 $xv [lindex $yrailv 1] $xv [expr {$yG + 0.5}] }
}

lassign [fingers m9 pmos 6 2 1 15.5 [expr {$yG + 0.375}] 1 0] xs xg ytop
lassign $xs xs9 xd9
set xg9 [lindex $xg 0]
wire metal1 0.26 $xs9 [lindex $yrailv 1] $xs9 [expr {$yG + 1.0}]
via1 $xg9 $ytop
via1 $xd9 [expr {$yG + 2.8}]

set wrp 5.25
lassign [fingers mrp pmos $wrp 0.75 2 $xref $yG 1 0] xs xg ytop
foreach xv [list [lindex $xs 0] [lindex $xs 2]] {
    wire metal1 0.26 $xv [lindex $yrailv 1] $xv [expr {$yG + 0.5}]
}
rect metal1 [lindex $xg 0] [expr {$yG + $wrp - 0.2}] [lindex $xg 1] [expr {$yG + $wrp + 0.30}]
via1 $xref [expr {$yG + 1.8}]

# ------------------------------------------------------------------------------
# Row G, left: MQ6 and MQ5, the stage-two replica, on one diffusion
# ------------------------------------------------------------------------------
# Only the sum of the two currents is used, so the halves need not be
# interleaved. The out1n gates reach the out1n riser on their right; the out1p
# gates climb to the out1p gate bus of row H on a riser of their own, which
# lands on the gate via of that row's fourth finger.

set yq  [expr {$yG + 0.375}]
set xq  -17.0
set xqp -19.775
set strips {VDDA IREP VDDA IREP VDDA}
lassign [row q pmos 4.5 0.75 $xq $yq 1 0 $strips {out1p out1p out1n out1n} \
    {out1p top out1n top} {IREP 1.5}] xs xg ytop
foreach xv $xs net $strips {
    if {$net eq "VDDA"} { wire metal1 0.26 $xv [lindex $yrailv 1] $xv [expr {$yq + 0.6}] }
}
wire metal2 0.3 [lindex $xg 3] $ytop [expr {-$xout1}] $ytop
via2 [expr {-$xout1}] $ytop
wire metal2 0.3 $xqp $ytop [lindex $xg 0] $ytop

# ------------------------------------------------------------------------------
# Rows H and I: M5 and M6, ABBA in H and BAAB in I, a dummy at each end
# ------------------------------------------------------------------------------

foreach tag {h i} yrow [list $yH $yI] flip {0 1} {
    set strips {VDDA VDDA}
    for {set i 2} {$i <= 40} {incr i} {
        if {$i % 2} {
            lappend strips VDDA
        } else {
            lappend strips [expr {[abba [expr {$i / 2 - 1}] $flip] ? "OUTP" : "OUTN"}]
        }
    }
    lappend strips VDDA VDDA
    set gates {tie}
    for {set i 1} {$i <= 40} {incr i} {
        lappend gates [expr {[lindex $strips [expr {($i + 1) & ~1}]] eq "OUTP" ? "out1n" : "out1p"}]
    }
    lappend gates tie
    set sides [expr {$flip ? {out1n bottom out1p top} : {out1n top out1p bottom}}]
    row $tag pmos 4.5 0.75 0 $yrow 1 1 $strips $gates $sides {VDDA 0.6 OUTP 1.5 OUTN 2.4}
}

# Well tie between H and I: the rail tie below row G is more than 20 um from
# the top of row I
set ytie [expr {($yH + 4.5 + 0.22 + $yI - 0.22) / 2.0}]
rect metal1 -23.0 [expr {$ytie - 0.25}] 23.0 [expr {$ytie + 0.25}]
rect nsd -22.9 [expr {$ytie - 0.3}] 22.9 [expr {$ytie + 0.3}]
rect nsc -22.8 [expr {$ytie - 0.15}] 22.8 [expr {$ytie + 0.15}]

# ------------------------------------------------------------------------------
# Row J: stage-two sinks, interdigitated over 20 drain strips
# ------------------------------------------------------------------------------
# M7 and M8 have 19 fingers each, so each takes one end strip. The drain
# strips are mirrored with A and B swapped, which puts the two centroids
# within 0.22 um of each other.

set sinks {A B A B A B B A A A B B B A A B A B A B}
set strips {}
for {set i 0} {$i <= 38} {incr i} {
    if {$i % 2} {
        lappend strips VSSA
    } else {
        lappend strips [expr {[lindex $sinks [expr {$i / 2}]] eq "A" ? "OUTP" : "OUTN"}]
    }
}
lassign [row j nmos 4 1 0 $yJ 0 1 $strips [lrepeat 38 CMFB] {CMFB bottom} {OUTP 1.0 OUTN 2.9}] xs
foreach xv $xs net $strips {
    if {$net eq "VSSA"} { wire metal1 0.26 $xv [expr {$yJ + 3.5}] $xv [lindex $yrail2 0] }
}
foreach o {-1 1} {
    foreach xv [dummy dj[expr {$o < 0 ? "l" : "r"}] nmos 4 1 [expr {$o * 27.51}] $yJ 0] {
        wire metal1 0.26 $xv [expr {$yJ + 0.2}] $xv [lindex $yrail2 0]
    }
}

# ------------------------------------------------------------------------------
# Risers in the core
# ------------------------------------------------------------------------------

riser $xtail [list [lindex $bus(tail,b) 2] [lindex $bus(tail,c) 2]]
riser $xvpl  [list [lindex $bus(vpl,e) 2] [lindex $bus(vpl,f) 2] [expr {$yG + 2.8}] [lindex $bus(vpl,g) 2]]
extend vpl g $xg9
riser $xref  [list $yref [extend vref1 e $xref] [expr {$yG + 1.8}]]
riser $xvcas [list 4.7 [extend vcas d $xvcas] [expr {$yG + 2.8}]]
foreach o {-1 1} {
    riser [expr {$o * $xcms}] [list $yref [extend cms e [expr {$o * $xcms}]]]
    riser [expr {$o * $xpvdd}] [list [lindex $bus(VDDA,e) 2] [expr {[lindex $yrailv 0] + 0.5}]]
    via1 [expr {$o * $xpvdd}] [expr {[lindex $yrailv 0] + 0.5}]
}
riser [expr {-$xc1}] [list [lindex $bus(c1n,c) 2] [lindex $bus(c1n,d) 2]]
riser $xc1 [list [lindex $bus(c1p,c) 2] [extend c1p d $xc1]]

# Stage-one outputs, down to the compensation resistors at y = 3.76
set yzero 3.76
riser [expr {-$xout1}] [list $yzero [extend out1n d [expr {-$xout1}]] [extend out1n f [expr {-$xout1}]] \
    [extend out1n e [expr {-$xout1}]] [lindex $bus(out1n,h) 2] [lindex $bus(out1n,i) 2]]
riser $xout1 [list $yzero [extend out1p d $xout1] [extend out1p f $xout1] \
    [extend out1p e $xout1] [lindex $bus(out1p,h) 2] [lindex $bus(out1p,i) 2]]
riser $xqp [list [lindex $bus(out1p,q) 2] [lindex $bus(out1p,h) 2]]

# Stage-two outputs and the PMOS sources
riser [expr {-$xout}] [list [extend OUTP h [expr {-$xout}]] [extend OUTP i [expr {-$xout}]] [lindex $bus(OUTP,j) 2]]
riser $xout [list [extend OUTN h $xout] [extend OUTN i $xout] [lindex $bus(OUTN,j) 2]]
foreach o {-1 1} {
    set xv [expr {$o * $xvdd}]
    riser $xv [list [expr {[lindex $yrailv 1] - 0.5}] [lindex $bus(VDDA,h) 2] [lindex $bus(VDDA,i) 2] $ytie]
    via1 $xv [expr {[lindex $yrailv 1] - 0.5}]
    via1 $xv $ytie
}

# ------------------------------------------------------------------------------
# Compensation, range switches and Miller capacitors of both halves
# ------------------------------------------------------------------------------
# RZ and RZ2 stand below the switches, left of the core for the OUTP half.
# The capacitors face the core with both plates on metal 4: C (1.7 pF)
# below, C2 (2.6 pF) above.

set ymsn 30.0
set ymsp 30.5
foreach o {-1 1} half {P N} out {OUTP OUTN} {
    set xrz  [expr {$o * 23.0}]
    set xrz2 [expr {$o * 28.5}]
    lassign [resistor rz$half  1 6.5 $xrz 7.25] y0 y1
    lassign [resistor rz2$half 1 20 $xrz2 14.0] - y2
    wire metal2 0.3 $xrz2 $yzero [expr {$o * $xout1}] $yzero

    # Guard rings to the VSSA strap
    wire metal1 0.3 [expr {$o * 27.44}] 8.0 [expr {$o * 24.06}] 8.0
    wire metal1 0.3 [expr {$o * 21.94}] 8.0 [expr {$o * $xstrapn}] 8.0

    # Range switches: NMOS and PMOS with the zero node on their outer strip
    set xn [expr {$o * 27.5}]
    set xp [expr {$o * 24.0}]
    lassign [fingers msn$half nmos 10 0.13 1 $xn $ymsn 1 0] sn - gn
    lassign [fingers msp$half pmos 20 0.13 1 $xp $ymsp 1 0] sp - gp
    set outer [expr {$o < 0 ? 0 : 1}]
    set inner [expr {1 - $outer}]
    via1 [lindex $sn $outer] 31.0
    via1 [lindex $sp $outer] 31.0
    wire metal2 0.3 $xrz2 $y2 $xrz2 31.0
    wire metal2 0.3 $xrz2 31.0 [lindex $sp $outer] 31.0
    via1 [lindex $sn $inner] 38.0
    via1 [lindex $sp $inner] 38.0
    wire metal2 0.3 [lindex $sp $inner] 38.0 [expr {$o * 33.0}] 38.0

    # Switch gates up to the range lines on metal 4
    stack $xn [expr {$gn + 0.1}] 1 4
    stack $xp [expr {$gp + 0.1}] 1 4

    # Capacitors
    set side [expr {$o < 0 ? "e" : "w"}]
    set xland [expr {$o * 36.0}]
    lassign [mim cc$half  34 [expr {$o * 56.1}] 17.6 $side -5.36] xt yt xb yb
    wire metal4 0.6 $xrz $y1 $xt $yt
    stack $xrz $y1 2 4
    set yout1 $yb
    lassign [mim cc2$half 42 [expr {$o * 60.1}] 58.8 $side 4.0] xt yt xb yb
    wire metal3 0.4 [expr {$o * 33.0}] 38.0 [expr {$o * 33.0}] $yt
    via2 [expr {$o * 33.0}] 38.0
    via3 [expr {$o * 33.0}] $yt
    wire metal4 0.6 [expr {$o * 33.0}] $yt $xt $yt

    # Both bottom plates to the output riser
    wire metal4 0.6 $xland $yout1 $xland $yb
    wire metal4 0.6 $xland $yb [expr {$o * $xout}] $yb
    via3 [expr {$o * $xout}] $yb
    wire metal3 0.4 [expr {$o * $xout}] $yb [expr {$o * $xout}] [lindex $bus($out,h) 2]
}

wire metal4 0.4 -27.5 [expr {$ymsn + 10.32}] 27.5 [expr {$ymsn + 10.32}]
wire metal4 0.4 -24.0 [expr {$ymsp + 20.32}] 24.0 [expr {$ymsp + 20.32}]

# ------------------------------------------------------------------------------
# Rails, straps, taps and well
# ------------------------------------------------------------------------------

rect metal1 -$xrail [lindex $yrail1 0] $xrail [lindex $yrail1 1]
rect metal1 -$xrail [lindex $yrail2 0] $xrail [lindex $yrail2 1]
rect metal1 -23.0 [lindex $yrailv 0] 23.0 [lindex $yrailv 1]
foreach yr [list $yrail1 $yrail2] {
    rect psd [expr {-$xrail + 0.1}] [expr {[lindex $yr 0] + 0.15}] [expr {$xrail - 0.1}] [expr {[lindex $yr 1] - 0.15}]
    rect psc [expr {-$xrail + 0.2}] [expr {[lindex $yr 0] + 0.25}] [expr {$xrail - 0.2}] [expr {[lindex $yr 1] - 0.25}]
}
rect nsd -22.9 [expr {[lindex $yrailv 0] + 0.15}] 22.9 [expr {[lindex $yrailv 1] - 0.15}]
rect nsc -22.8 [expr {[lindex $yrailv 0] + 0.25}] 22.8 [expr {[lindex $yrailv 1] - 0.25}]
rect nwell -22.3 35.0 22.3 52.0
rect nwell -29.9 52.0 29.9 65.0
rect nwell -25.0 30.0 -22.3 52.0
rect nwell 22.3 30.0 25.0 52.0

# The substrate straps beside rows B to E climb to y = 32, one um below the
# top of row E's diffusion, which puts every part of row E at most 18.3 um
# from a tie (the middle of its top edge); the kit's LU.b allows 20 um from
# any part of N+Activ outside NWell. Straps that end at the top of row D
# leave that point 20.95 um away.
set ystrap 32.0
foreach o {-1 1} {
    set xv [expr {$o * $xstrapn}]
    wire metal1 0.6 $xv [lindex $yrail1 1] $xv $ystrap
    rect psd [expr {$xv - 0.2}] 0.15 [expr {$xv + 0.2}] $ystrap
    rect psc [expr {$xv - 0.1}] [expr {[lindex $yrail1 1] + 0.1}] [expr {$xv + 0.1}] [expr {$ystrap - 0.1}]
    set xv [expr {$o * $xstrapv}]
    wire metal3 0.4 $xv 0.5 $xv 72.3
    stack $xv 0.5 1 3
    stack $xv 72.3 1 3
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin INP    metal2 [lindex $bus(INP,c) 0] [lindex $bus(INP,c) 2]
pin INN    metal2 [lindex $bus(INN,c) 1] [lindex $bus(INN,c) 2]
pin OUTP   metal3 [expr {-$xout}] [lindex $bus(OUTP,j) 2]
pin OUTN   metal3 $xout [lindex $bus(OUTN,j) 2]
pin CMFB   metal2 0.0 [lindex $bus(CMFB,j) 2]
pin IREP   metal2 $xq [lindex $bus(IREP,q) 2]
pin VBN    metal2 0.0 [lindex $bus(VBN,b) 2]
pin RANGE  metal4 0.0 [expr {$ymsn + 10.32}]
pin RANGEB metal4 0.0 [expr {$ymsp + 20.32}]
pin VDDA   metal1 0.0 [expr {[lindex $yrailv 0] + 0.08}]
pin VSSA   metal1 0.0 0.08

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/ota.gds
quit -noprompt
