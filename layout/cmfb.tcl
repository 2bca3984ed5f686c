# ==============================================================================
# cmfb.tcl                      Layout of the switched-capacitor CMFB
# ==============================================================================
# Run from the project root by make layout, which writes build/layout/cmfb.gds.

drc off
units microns
snap internal
cellname rename (UNNAMED) cmfb
load cmfb

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# One transistor from the kit generator, centred on x with its diffusion from
# y up. The gate contact row is above (up) or below (down) the diffusion.
# Returns the x of every source/drain strip and the y of the gate contact.
proc device {name type w side x y} {
    if {$side eq "up"} {
        set topc 1
        set botc 0
        set below [expr {$type eq "nmos" ? 0.18 : 0.31}]
        set gate [expr {$y + $w + 0.22}]
    } else {
        set topc 0
        set botc 1
        set below 0.37
        set gate [expr {$y - 0.22}]
    }
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l 0.13 nf 1 \
        topc $topc botc $botc viasrc 0 viadrn 0 viagate 0 doports 0
    select cell $name
    set bounds [box values]
    move [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}] \
         [expr {$y - $below - [lindex $bounds 1]}]
    select clear
    return [list [list [expr {$x - $::pitch / 2}] [expr {$x + $::pitch / 2}]] $gate]
}

# One MIM capacitor from the kit generator, centred on x with the lower edge
# of its metal 5 plate at y
proc capacitor {name size x y} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $size l $size doports 0
    select cell $name
    set bounds [box values]
    move [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}] \
         [expr {$y - [lindex $bounds 1]}]
    select clear
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# The OUTP half lies left of x = 0 and the OUTN half is its mirror image. The
# NMOS of each transmission gate sits below its PMOS, with both gates turned
# outwards, so the two strips of a gate run straight up through the gap.

set yn      3.0
set yp      8.5
set wn      1.0
set wp      2.0
set yrailn  {0.0 0.9}
set yrailp  {12.6 13.5}
set yphase  {P1 1.5 P2 2.1 P1B 11.4 P2B 12.0}
set ytrack  {VCM 4.8 VBREF 5.6 OUT 6.4 CMFB 7.2}
set ytop    8.9
set ybottom 9.9
set ycap    18.0
set yland   15.5
set xend    70.0
set xmax    93.2

# Capacitors by centre on the OUTP half: sense, B, A and the end dummy
set caps {
    {F 16 11.0}
    {B 20 34.0}
    {A 20 58.0}
    {D 20 82.0}
}

# Transmission gates of each sampling capacitor, from the outer one inwards:
# plate, phase of the NMOS gate, outer net
set gates {
    A {{top P1 VCM} {top P2 OUT} {bottom P1 VBREF} {bottom P2 CMFB}}
    B {{top P2 VCM} {top P1 OUT} {bottom P2 VBREF} {bottom P1 CMFB}}
}
set offsets {6 2 -2 -6}
set complement {P1 P1B P2 P2B}

# ------------------------------------------------------------------------------
# Both halves
# ------------------------------------------------------------------------------

foreach {half out o} {P OUTP -1 N OUTN 1} {

    # Plates: top plate through metal 6 and a via stack at xt, bottom plate
    # through a metal 5 tab at xb, both below the capacitor
    foreach cap $caps {
        lassign $cap tag size centre
        set xc [expr {$o * $centre}]
        capacitor c$tag$half $size $xc $ycap
        set xt [expr {$xc + $o * 4}]
        set xb [expr {$xc - $o * 4}]

        rect metal5 [expr {$xt - 0.82}] [expr {$yland - 0.7}] [expr {$xt + 0.82}] [expr {$yland + 1.5}]
        square via5 $xt [expr {$yland + 0.8}] 0.9
        rect metal6 [expr {$xt - 0.82}] [expr {$yland + 0.1}] [expr {$xt + 0.82}] [expr {$ycap + 2.5}]
        via4 $xt $yland
        via3 $xt [expr {$yland - 0.5}]
        wire metal4 0.4 $xt [expr {$yland - 0.5}] $xt $yland

        rect metal5 [expr {$xb - 0.5}] [expr {$yland - 0.5}] [expr {$xb + 0.5}] [expr {$ycap + 0.1}]
        via4 $xb $yland
        via3 $xb [expr {$yland - 0.5}]
        wire metal4 0.4 $xb [expr {$yland - 0.5}] $xb $yland
        set plates($tag) [list $xt $xb]
    }

    # End dummy capacitor: plates joined on metal 5 and tied to VSSA
    lassign $plates(D) xt xb
    rect metal5 [expr {min($xt, $xb) - 0.5}] [expr {$yland - 0.5}] [expr {max($xt, $xb) + 0.5}] [expr {$yland + 0.5}]
    wire metal3 0.4 $xb [expr {$yland - 0.5}] $xb 0.45
    via2 $xb 0.45
    via1 $xb 0.45

    # Sense capacitor: OUT on its top plate, CMFB on its bottom plate
    lassign $plates(F) xt xb
    foreach {x net} [list $xt OUT $xb CMFB] {
        set y [dict get $ytrack $net]
        via2 $x $y
        wire metal3 0.4 $x $y $x [expr {$yland - 0.5}]
    }

    # Transmission gates
    foreach tag {A B} {
        set xc [expr {$o * [lindex [lsearch -index 0 -inline $caps $tag] 2]}]
        set local {top {} bottom {}}
        foreach gate [dict get $gates $tag] offset $offsets index {1 2 3 4} {
            lassign $gate plate phase net
            set x [expr {$xc + $o * $offset}]
            lassign [device n$tag$index$half nmos $wn down $x $yn] strips ngate
            lassign [device p$tag$index$half pmos $wp up $x $yp] strips pgate

            # The outer strip goes to the capacitor, the inner one to the net
            if {$o < 0} {
                lassign $strips outer inner
            } else {
                lassign $strips inner outer
            }
            foreach xs $strips {
                wire metal1 0.26 $xs [expr {$yn + 0.2}] $xs [expr {$yp + $wp - 0.2}]
            }
            via1 $inner [dict get $ytrack $net]
            dict lappend local $plate $outer

            # Gates to their phase lines
            set yn_phase [dict get $yphase $phase]
            set yp_phase [dict get $yphase [dict get $complement $phase]]
            wire metal1 0.26 $x [expr {$ngate - 0.05}] $x $yn_phase
            via1 $x $yn_phase
            wire metal1 0.26 $x [expr {$pgate + 0.05}] $x $yp_phase
            via1 $x $yp_phase
        }

        # Capacitor nodes: a metal 2 bar over the PMOS, then a metal 3 riser
        lassign $plates($tag) xt xb
        foreach {plate y x} [list top $ytop $xt bottom $ybottom $xb] {
            set xs [dict get $local $plate]
            foreach xv $xs {
                via1 $xv $y
            }
            wire metal2 0.3 [lindex $xs 0] $y [lindex $xs end] $y
            via2 $x $y
            wire metal3 0.4 $x $y $x [expr {$yland - 0.5}]
        }
    }

    # Dummy transistors at both ends of each row, tied to their rail
    foreach x [list [expr {$o * 24}] [expr {$o * 68}]] end {inner outer} {
        lassign [device nd$end$half nmos $wn down $x $yn] strips ngate
        foreach xs $strips {
            wire metal1 0.26 $xs [expr {$yn + 0.2}] $xs [lindex $yrailn 1]
        }
        wire metal1 0.26 $x [expr {$ngate - 0.05}] $x [lindex $yrailn 1]
        lassign [device pd$end$half pmos $wp up $x $yp] strips pgate
        foreach xs $strips {
            wire metal1 0.26 $xs [expr {$yp + $wp - 0.2}] $xs [lindex $yrailp 0]
        }
        wire metal1 0.26 $x [expr {$pgate + 0.05}] $x [lindex $yrailp 0]
    }
}

# ------------------------------------------------------------------------------
# Tracks, phase lines, rails, taps and well
# ------------------------------------------------------------------------------

foreach {net y} $ytrack {
    if {$net eq "OUT"} {
        wire metal2 0.3 [expr {-$xend + 4}] $y -1.0 $y
        wire metal2 0.3 1.0 $y [expr {$xend - 4}] $y
    } else {
        wire metal2 0.3 [expr {-$xend + 4}] $y [expr {$xend - 4}] $y
    }
}
foreach {net y} $yphase {
    wire metal2 0.3 -$xend $y $xend $y
}

rect metal1 -$xmax [lindex $yrailn 0] $xmax [lindex $yrailn 1]
rect metal1 -$xend [lindex $yrailp 0] $xend [lindex $yrailp 1]
rect psd [expr {-$xmax + 0.1}] 0.15 [expr {$xmax - 0.1}] 0.75
rect psc [expr {-$xmax + 0.2}] 0.25 [expr {$xmax - 0.2}] 0.65
rect nsd [expr {-$xend + 0.1}] [expr {[lindex $yrailp 0] + 0.15}] [expr {$xend - 0.1}] [expr {[lindex $yrailp 1] - 0.15}]
rect nsc [expr {-$xend + 0.2}] [expr {[lindex $yrailp 0] + 0.25}] [expr {$xend - 0.2}] [expr {[lindex $yrailp 1] - 0.25}]
rect nwell [expr {-$xend - 0.4}] 7.8 [expr {$xend + 0.4}] [expr {[lindex $yrailp 1] + 0.4}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin OUTP  metal2 -20.0 [dict get $ytrack OUT]
pin OUTN  metal2 20.0  [dict get $ytrack OUT]
pin CMFB  metal2 0.0   [dict get $ytrack CMFB]
pin VCM   metal2 0.0   [dict get $ytrack VCM]
pin VBREF metal2 0.0   [dict get $ytrack VBREF]
foreach {net y} $yphase {
    pin $net metal2 0.0 $y
}
pin VDDA  metal1 0.0 [expr {[lindex $yrailp 1] - 0.08}]
pin VSSA  metal1 0.0 0.08

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/cmfb.gds
quit -noprompt
