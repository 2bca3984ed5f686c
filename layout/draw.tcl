# ==============================================================================
# draw.tcl                      Drawing primitives for the layout scripts
# ==============================================================================
# Sourced by each leaf's script. Coordinates are in um.

set pitch 0.51

proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# Horizontal or vertical wire of a given width between two points
proc wire {layer width x0 y0 x1 y1} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
                [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ------------------------------------------------------------------------------
# Vias with their landing pads
# ------------------------------------------------------------------------------

proc via1 {x y} {
    square metal1 $x $y 0.36
    square metal2 $x $y 0.36
    square via1   $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.4
    square via2   $x $y 0.26
}

proc via3 {x y} {
    square metal3 $x $y 0.4
    square metal4 $x $y 0.4
    square via3   $x $y 0.26
}

proc via4 {x y} {
    square metal4 $x $y 0.4
    square metal5 $x $y 0.4
    square via4   $x $y 0.26
}

proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Devices from the kit generators
# ------------------------------------------------------------------------------

# One row of nf fingers, centred on x with its diffusion from y up and every
# gate left open. top and bottom select the gate contact rows. Returns the x
# of every source/drain strip, the x of every gate and the y of the top and
# bottom contact rows.
proc fingers {name type w l nf x y {top 1} {bottom 1}} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf \
        topc $top botc $bottom conn_gates 0 viasrc 0 viadrn 0 viagate 0 doports 0
    select cell $name
    set bounds [box values]
    if {$bottom} {
        set below 0.37
    } else {
        set below [expr {$type eq "nmos" ? 0.18 : 0.31}]
    }
    move [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}] \
         [expr {$y - $below - [lindex $bounds 1]}]
    select clear
    set step [expr {$l + 0.38}]
    set strips {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + ($i - $nf / 2.0) * $step}]
        if {$i < $nf} { lappend gates [expr {$x + ($i + 0.5 - $nf / 2.0) * $step}] }
    }
    return [list $strips $gates [expr {$y + $w + 0.22}] [expr {$y - 0.22}]]
}

# One rppd resistor, centred on x and y, with its guard ring. Returns the y
# of its lower and upper contact heads.
proc resistor {name w l x y} {
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 doports 0
    select cell $name
    set bounds [box values]
    move [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}] \
         [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    select clear
    set head [expr {$l / 2.0 + 0.24}]
    return [list [expr {$y - $head}] [expr {$y + $head}]]
}

# One square MIM capacitor centred on x and y, with both plates brought out
# to metal 4 beyond the edge that faces side (e or w), the top plate offset
# up and the bottom plate down. The generator stops at 30 um, while the
# kit's rules allow 75 um, so its limits are raised. Returns the x and y of
# the metal 4 landing of the top plate, then of the bottom plate.
proc mim {name size x y side offset} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $size l $size wmax 75 lmax 75 doports 0
    select cell $name
    set bounds [box values]
    move [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}] \
         [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    select clear
    set o [expr {$side eq "e" ? 1 : -1}]
    set edge [expr {$x + $o * ($size / 2.0 + 0.6)}]
    set land [expr {$edge + $o * 2.5}]
    set yt [expr {$y + $offset}]
    set yb [expr {$y - $offset}]

    # Top plate: top metal 1 out over the edge, down to a metal 5 pad
    rect metal5 [expr {$land - $o * 1.5}] [expr {$yt - 0.82}] [expr {$land + $o * 0.7}] [expr {$yt + 0.82}]
    square via5 [expr {$land - $o * 0.8}] $yt 0.9
    rect metal6 [expr {$edge - $o * 2.5}] [expr {$yt - 0.82}] [expr {$land - $o * 0.1}] [expr {$yt + 0.82}]
    via4 $land $yt

    # Bottom plate: a metal 5 tab
    rect metal5 [expr {$edge - $o * 0.1}] [expr {$yb - 0.5}] [expr {$land + $o * 0.5}] [expr {$yb + 0.5}]
    via4 $land $yb
    return [list $land $yt $land $yb]
}

# ------------------------------------------------------------------------------
# Via stacks
# ------------------------------------------------------------------------------

# Vias from metal a up to metal b at one point
proc stack {x y a b} {
    for {set level $a} {$level < $b} {incr level} {
        via$level $x $y
    }
}
