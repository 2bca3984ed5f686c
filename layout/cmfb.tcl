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

# One two-finger transistor from the kit generator, centred on x with its
# diffusion from y up. The gate contact row is above (up) or below (down) the
# diffusion. Returns the x of the three source/drain strips and the y of the
# gate contact.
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
    magic::gencell sg13g2::sg13_lv_$type $name w $w l 0.13 nf 2 \
        topc $topc botc $botc conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0
    select cell $name
    set bounds [box values]
    move [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}] \
         [expr {$y - $below - [lindex $bounds 1]}]
    select clear
    set strips [list [expr {$x - $::pitch}] $x [expr {$x + $::pitch}]]
    return [list $strips $gate]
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
# The OUTP half lies left of x = 0 and the OUTN half is its mirror image. NMOS
# sit in the lower row with their gates turned down, PMOS in the upper row with
# their gates turned up. Every switch has two fingers, so its centre strip is
# the plate side and its outer strips go to the net. The PMOS well is tied to
# VCM, not VDDA, so the mid-rail switches keep no reverse body bias.

set yn      3.0
set yp      11.0
set yrailn  {0.0 0.9}
set yrailp  {15.1 16.0}
set yphase  {P1 1.5 P2 2.1 P1B 13.9 P2B 14.5}
set ytrack  {VCM 5.8 VBREF 6.6 OUT 7.4 CMFB 8.2}
set ybar    {bottom 9.0 top 9.8}
set ycap    20.5
set yland   18.0
set xend    70.0
set xmax    93.2

# Capacitors by centre on the OUTP half: sense, B, A and the end dummy
set caps {
    {F 16 11.0}
    {B 20 34.0}
    {A 20 58.0}
    {D 20 82.0}
}

# Switches of each sampling capacitor, from the outer one inwards: plate,
# phase that closes it, net. The finger widths of each switch follow its net.
set gates {
    A {{top P1 VCM} {top P2 OUT} {bottom P1 VBREF} {bottom P2 CMFB}}
    B {{top P2 VCM} {top P1 OUT} {bottom P2 VBREF} {bottom P1 CMFB}}
}
set offsets {6 2 -2 -6}
set complement {P1 P1B P2 P2B}

# net    {NMOS finger, PMOS finger}, 0 for none
set fingers {
    VCM    {0 2}
    OUT    {1 2}
    VBREF  {2 0}
    CMFB   {2 0}
}
set wdummy 2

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

    # Switches
    foreach tag {A B} {
        set xc [expr {$o * [lindex [lsearch -index 0 -inline $caps $tag] 2]}]
        set middles {top {} bottom {}}
        foreach gate [dict get $gates $tag] offset $offsets index {1 2 3 4} {
            lassign $gate plate phase net
            set x [expr {$xc + $o * $offset}]
            set wn [lindex [dict get $fingers $net] 0]
            set wp [lindex [dict get $fingers $net] 1]
            set ynet [dict get $ytrack $net]
            set yplate [dict get $ybar $plate]

            # Each strip runs from the lowest to the highest point it must reach
            if {$wn > 0} {
                lassign [device n$tag$index$half nmos $wn down $x $yn] strips ngate
                set lower [expr {$yn + 0.2}]
                wire metal1 0.26 $x [expr {$ngate - 0.05}] $x [dict get $yphase $phase]
                via1 $x [dict get $yphase $phase]
            }
            if {$wp > 0} {
                lassign [device p$tag$index$half pmos $wp up $x $yp] strips pgate
                set upper [expr {$yp + $wp - 0.2}]
                set yn_phase [dict get $yphase [dict get $complement $phase]]
                wire metal1 0.26 $x [expr {$pgate + 0.05}] $x $yn_phase
                via1 $x $yn_phase
            }
            foreach xs $strips role {net plate net} {
                set y [expr {$role eq "net" ? $ynet : $yplate}]
                set from [expr {$wn > 0 ? $lower : $y}]
                set to [expr {$wp > 0 ? $upper : $y}]
                wire metal1 0.26 $xs $from $xs $to
                via1 $xs $y
            }
            dict lappend middles $plate $x
        }

        # Capacitor nodes: a metal 2 bar across the centre strips, then a
        # metal 3 riser
        lassign $plates($tag) xt xb
        foreach {plate x} [list top $xt bottom $xb] {
            set xs [dict get $middles $plate]
            set y [dict get $ybar $plate]
            wire metal2 0.3 [lindex $xs 0] $y [lindex $xs end] $y
            via2 $x $y
            wire metal3 0.4 $x $y $x [expr {$yland - 0.5}]
        }
    }

    # Dummy transistors at both ends of each row, tied to the rail below or
    # above. The rows end at different columns, as the VCM switch has no NMOS
    # and the bottom-plate switches have no PMOS.
    foreach x [list [expr {$o * 24}] [expr {$o * 64}]] end {inner outer} {
        lassign [device nd$end$half nmos $wdummy down $x $yn] strips ngate
        foreach xs $strips {
            wire metal1 0.26 $xs [expr {$yn + 0.2}] $xs [lindex $yrailn 1]
        }
        wire metal1 0.26 $x [expr {$ngate - 0.05}] $x [lindex $yrailn 1]
    }
    foreach x [list [expr {$o * 32}] [expr {$o * 68}]] end {inner outer} {
        lassign [device pd$end$half pmos $wdummy up $x $yp] strips pgate
        foreach xs $strips {
            wire metal1 0.26 $xs [expr {$yp + $wdummy - 0.2}] $xs [lindex $yrailp 0]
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

# The well rail reaches the VCM track on metal 3 at the centre line
set ywell [expr {([lindex $yrailp 0] + [lindex $yrailp 1]) / 2.0}]
via2 0.0 [dict get $ytrack VCM]
wire metal3 0.4 0.0 [dict get $ytrack VCM] 0.0 $ywell
via2 0.0 $ywell
via1 0.0 $ywell

rect metal1 -$xmax [lindex $yrailn 0] $xmax [lindex $yrailn 1]
rect metal1 -$xend [lindex $yrailp 0] $xend [lindex $yrailp 1]
rect psd [expr {-$xmax + 0.1}] 0.15 [expr {$xmax - 0.1}] 0.75
rect psc [expr {-$xmax + 0.2}] 0.25 [expr {$xmax - 0.2}] 0.65
rect nsd [expr {-$xend + 0.1}] [expr {[lindex $yrailp 0] + 0.15}] [expr {$xend - 0.1}] [expr {[lindex $yrailp 1] - 0.15}]
rect nsc [expr {-$xend + 0.2}] [expr {[lindex $yrailp 0] + 0.25}] [expr {$xend - 0.2}] [expr {[lindex $yrailp 1] - 0.25}]
rect nwell [expr {-$xend - 0.4}] [expr {$yp - 0.7}] [expr {$xend + 0.4}] [expr {[lindex $yrailp 1] + 0.4}]

# VDDA reaches no device; its pin is a pad beside the well rail, so that the
# cell keeps the port list of its schematic
square metal1 [expr {$xend + 1.5}] $ywell 0.9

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
pin VDDA  metal1 [expr {$xend + 1.5}] $ywell
pin VSSA  metal1 0.0 0.08

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# The cell is flattened before it is written. Extracted from the generator's
# subcells, every switch took the metal 1 area and perimeter of its whole node
# as its junction, about ten times the drawn diffusion.

select top cell
flatten cmfb_flat
load cmfb_flat
cellname delete cmfb
cellname rename cmfb_flat cmfb
select top cell
file mkdir build/layout
gds write build/layout/cmfb.gds
quit -noprompt
