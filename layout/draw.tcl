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
