# ==============================================================================
# extract.tcl                   Capacitance extraction with merged fingers
# ==============================================================================
# Run from the project root by make, with CELL set, after the layout is built.
# Parallel fingers are merged into one device with M, because every finger
# extracted on its own is one more PSP device for ngspice to evaluate at every
# iteration, and the loop benches are bound by device evaluation.

crashbackups stop
drc off
set cell $env(CELL)
set root [pwd]
gds read build/layout/$cell.gds
load $cell
select top cell
expand

# ------------------------------------------------------------------------------
# Ports in the schematic's order
# ------------------------------------------------------------------------------

set handle [open $root/build/xschem/$cell.spice]
set ports {}
foreach line [split [read $handle] "\n"] {
    if {[string match -nocase ".subckt $cell *" $line]} {
        foreach word [lrange $line 2 end] {
            if {[string first "=" $word] < 0} { lappend ports $word }
        }
    }
}
close $handle
if {[llength $ports] == 0} { error "no .subckt $cell in build/xschem/$cell.spice" }

set index 1
foreach port $ports {
    findlabel $port
    port make $index
    if {[port $index name] ne $port} { error "no label $port in the layout of $cell" }
    incr index
}

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

cd $root/build/pex
extract do local
extract do aliases
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $cell.spice
quit -noprompt
