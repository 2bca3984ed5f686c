# ==============================================================================
# dac_switch.tcl                Layout of one DAC switch leg
# ==============================================================================
# Run from the project root by make layout, which writes
# build/layout/dac_switch.gds.

drc off
units microns
snap internal
cellname rename (UNNAMED) dac_switch
load dac_switch

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# One transistor from the kit generator, placed by the centre of its gate
# row (x) and the lower edge of its diffusion (y). NMOS take their gate
# contact on top and PMOS below, so both face the gap between the rows.
# Returns the x of every source/drain strip and the y of the gate contact.
proc device {name type w nf x y} {
    if {$type eq "nmos"} {
        set below 0.18
        set topc 1
        set botc 0
    } else {
        set below 0.37
        set topc 0
        set botc 1
    }
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l 0.13 nf $nf \
        topc $topc botc $botc conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0
    select cell $name
    set bounds [box values]
    set dx [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set dy [expr {$y - $below - [lindex $bounds 1]}]
    move $dx $dy
    select clear
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + ($i - $nf / 2.0) * $::pitch}]
    }
    if {$type eq "nmos"} {
        set gate [expr {$y + $w + 0.22}]
    } else {
        set gate [expr {$y - 0.22}]
    }
    return [list $strips $gate]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# NMOS diffusions start at yn, PMOS diffusions at yp. The switches are
# 10 um fingers; the drivers sit to their left, one column per inverter.

set yn     1.6
set yp     14.6
set wsw    10.0
set ptop   [expr {$yp + $wsw}]
set railn  {0.0 0.9}
set railp  [list [expr {$ptop + 0.9}] [expr {$ptop + 1.8}]]

# name  pmos w, fingers   nmos w, fingers   centre
set columns {
    {in    2 1   1 1    1.2}
    {buf   4 2   4 1    3.6}
    {gp    4 4   3 2    6.6}
    {gn    3 2   4 2    10.0}
}

# ------------------------------------------------------------------------------
# Driver columns
# ------------------------------------------------------------------------------

set outputs {}
foreach column $columns {
    lassign $column tag wp nfp wn nfn xc
    lassign [device p$tag pmos $wp $nfp $xc $yp] pstrips pgate
    lassign [device n$tag nmos $wn $nfn $xc $yn] nstrips ngate

    # Sources (odd strips) to the rails, drains (even strips) to metal 2 bars
    set pbar [expr {$yp + 0.4}]
    set nbar [expr {$yn + $wn - 0.4}]
    set right [expr {$xc + (max($nfp, $nfn) / 2.0) * $pitch + 0.75}]
    foreach {strips top bottom bar} [list $pstrips [lindex $railp 0] [expr {$yp + $wp}] $pbar \
                                          $nstrips $yn [lindex $railn 1] $nbar] {
        for {set i 0} {$i < [llength $strips]} {incr i} {
            set x [lindex $strips $i]
            if {$i % 2} {
                wire metal1 0.26 $x $bottom $x $top
            } else {
                via1 $x $bar
            }
        }
        wire metal2 0.3 [lindex $strips 0] $bar $right $bar
    }
    wire metal2 0.3 $right $nbar $right $pbar

    # Common gate, kept clear of the centre strip of an even-fingered device
    wire metal1 0.3 $xc [expr {$ngate + 0.07}] $xc [expr {$pgate - 0.07}]
    lappend outputs [list $right $xc [expr {($ngate + $pgate) / 2.0}]]
}

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
# M9 (PMOS) and M10 (NMOS) are centred on one axis. The outer strips of each
# go to the reference and the inner ones to OUT, as in the schematic.

set xs 16.4
lassign [device m9  pmos $wsw 12 $xs $yp] pstrips pgate
lassign [device m10 nmos $wsw 4  $xs $yn] nstrips ngate

set refp [expr {$ptop - 0.5}]
set outp [expr {$yp + 0.5}]
set outn [expr {$yn + $wsw - 0.5}]
set refn [expr {$yn + 0.5}]
foreach {strips ref out} [list $pstrips $refp $outp $nstrips $refn $outn] {
    for {set i 0} {$i < [llength $strips]} {incr i} {
        set x [lindex $strips $i]
        via1 $x [expr {$i % 2 ? $out : $ref}]
    }
    wire metal2 0.36 [lindex $strips 0] $ref [lindex $strips end] $ref
}
set xout [expr {[lindex $pstrips end] + 0.9}]
wire metal2 0.36 [lindex $pstrips 1] $outp $xout $outp
wire metal2 0.36 [lindex $nstrips 1] $outn $xout $outn
wire metal2 0.6 $xout $outn $xout $outp

# ------------------------------------------------------------------------------
# Driver outputs to the next gates
# ------------------------------------------------------------------------------
# DN and DB on metal 2 across the gap. DB reaches the GN column on metal 3
# over the GP drain wire, and GP crosses the GN column on metal 3 to the gate
# row of M9. GN reaches M10 on metal 2.

lassign [lindex $outputs 0] xdn
lassign [lindex $outputs 1] xdb
lassign [lindex $outputs 2] xgp
lassign [lindex $outputs 3] xgn
set ygap [expr {($yn + 4.0 + 0.22 + $yp - 0.22) / 2.0}]

foreach {from to} [list $xdn [lindex $columns 1 5] $xdb [lindex $columns 2 5]] {
    wire metal2 0.3 $from [expr {$ygap - 1.0}] $to [expr {$ygap - 1.0}]
    via1 $to [expr {$ygap - 1.0}]
}
foreach x [list [lindex $columns 2 5] [lindex $columns 3 5]] {
    via1 $x [expr {$ygap + 1.0}]
    via2 $x [expr {$ygap + 1.0}]
}
wire metal3 0.4 [lindex $columns 2 5] [expr {$ygap + 1.0}] [lindex $columns 3 5] [expr {$ygap + 1.0}]

# The gate vias sit 0.1 um off the contact row, clear of the centre strip
set ygp [expr {$pgate - 0.1}]
via2 $xgp $ygp
wire metal3 0.4 $xgp $ygp $xs $ygp
via2 $xs $ygp
via1 $xs $ygp

set ygn [expr {$ngate + 0.1}]
wire metal2 0.3 $xgn $ygn $xs $ygn
via1 $xs $ygn

# ------------------------------------------------------------------------------
# Rails, taps and well
# ------------------------------------------------------------------------------

set xmax [expr {$xout + 0.8}]
rect metal1 0 [lindex $railn 0] $xmax [lindex $railn 1]
rect metal1 0 [lindex $railp 0] $xmax [lindex $railp 1]
rect psd 0.1 0.15 [expr {$xmax - 0.1}] 0.75
rect psc 0.2 0.25 [expr {$xmax - 0.2}] 0.65
rect nsd 0.1 [expr {[lindex $railp 0] + 0.15}] [expr {$xmax - 0.1}] [expr {[lindex $railp 1] - 0.15}]
rect nsc 0.2 [expr {[lindex $railp 0] + 0.25}] [expr {$xmax - 0.2}] [expr {[lindex $railp 1] - 0.25}]
rect nwell -0.3 [expr {$yp - 1.2}] [expr {$xmax + 0.3}] [expr {[lindex $railp 1] + 0.4}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin D     metal1 [lindex $columns 0 5] $ygap
pin OUT   metal2 $xout [expr {($outn + $outp) / 2.0}]
pin VREFP metal2 $xs $refp
pin VREFN metal2 $xs $refn
pin VDDA  metal1 0.4 [expr {[lindex $railp 1] - 0.08}]
pin VSSA  metal1 0.4 0.08

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/dac_switch.gds
quit -noprompt
