# Magic batch: RC extraction of one built cell.  env: CELL (e.g. inv_1), DIR (its build folder),
# LIB (optional: the library prefix, so a kit cell is extracted by the very same commands)
# Writes DIR/<lib>__CELL.rc.spice (devices, R and C, coupling C) for the ngspice checks.
# Run it in a fresh Magic process only: after an LVS extraction in the same session Magic reported
# 60-80 fF of false capacitance (TOOLCHAIN.md).  Its .ext/.sim/.res.ext files go to DIR/rc/, so the
# LVS extraction's .ext beside the cell is left alone.
proc die {msg} { puts stderr "error: $msg"; exit 1 }
source [file join [file dirname [file normalize [info script]]] rc_caps.tcl]
proc has_devices {ext} {
    set f [open $ext]; set t [read $f]; close $f
    regexp -line {^device } $t
}
foreach v {CELL DIR} { if {![info exists ::env($v)]} { die "extract_rc.tcl needs env $v" } }
set name [expr {[info exists ::env(LIB)] ? $::env(LIB) : "sky130_lp_sc_12t"}]__$::env(CELL)
set dir [file normalize $::env(DIR)]
set mag [file join $dir $name.mag]
if {![file exists $mag]} { die "no layout $mag (unknown or unbuilt cell '$::env(CELL)')" }
file mkdir $dir/rc
file copy -force $mag $dir/rc/$name.mag
cd $dir/rc
load $name -silent
select top cell
# our cells are flat already; flatten any instance a cell may gain (RC extraction wants one level)
if {[llength [cellname list children $name]] > 0} {
    flatten -nolabels ${name}_flat
    load ${name}_flat
    cellname rename $name ${name}_hier
    cellname rename ${name}_flat $name
}
extract do capacitance
extract do coupling
# resistance extraction crashes Magic (signal 11) on a cell without devices (tap, fill): a first pass
# without it finds the devices; only cells that have some are extracted again with R
extract no resistance
extract all
if {[has_devices $name.ext]} {
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
} else {
    ext2spice blackbox on
}
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
set out [file join $dir $name.rc.spice]
if {[has_devices $name.ext]} {
    # Magic's own extresist writing counts a labelled net's coupling twice and grounds an unlabelled one's
    # (tcl/rc_caps.tcl): resistors from that writing, every capacitor from the plain one, placed on its nodes
    ext2spice -o ${name}_r.spice
    ext2spice extresist off
    ext2spice -o ${name}_c.spice
    if {[catch {rc_assemble ${name}_r.spice ${name}_c.spice $name.res.ext $out} r]} { die "RC assembly: $r" }
    lassign $r nc total placed lost
    if {abs($placed - $total) > 1e-6 * $total} { die "RC assembly placed $placed fF of $total fF" }
    # a wire on no device is kept (LVS judges a cell; its damaged copies must still simulate)
    puts [format "rc capacitance: %.3f fF extracted, %.3f fF placed on %d capacitors, %.3f fF on wires touching no device" $total $placed $nc $lost]
} else {
    ext2spice -o $out
    canonical_rc $out
}
quit -noprompt
