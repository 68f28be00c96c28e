# Magic batch, in a fresh process (TOOLCHAIN: never after an LVS extraction): RC extraction of the merged
# block, flattened, for ngspice.  env: GDS TOP OUT PROBES (the flow's probes.txt: "name layer x y [node]" per line,
# the block's pins and the nets to watch).  Flattening drops every label, so the pins and probes are
# labelled again on the flat layout.  Writes OUT/<TOP>_rc.spice (and <TOP>_c.spice, the capacitors as
# extracted, which tests/rc_check.tcl compares it with).
proc die {m} { puts "error: $m"; quit -noprompt }
foreach v {GDS TOP OUT PROBES} { if {![info exists ::env($v)]} { die "magic_rc.tcl needs $v" } }
set top $::env(TOP)
set here [file dirname [file normalize [info script]]]
file mkdir $::env(OUT); cd $::env(OUT)
gds read $::env(GDS)
if {[lsearch [cellname list allcells] $top] < 0} { die "$::env(GDS) has no cell $top" }
load $top
# The cells' labels are dropped (-nolabels): the probes name what the benches read.  Either flatten gives the
# same netlist since the capacitors are placed by rc_caps.tcl; before that, Magic's extresist writing made the
# two disagree (-nolabels grounded the coupling of unlabelled nets, -noports counted most nets' coupling twice).
flatten -nolabels ${top}_rc
load ${top}_rc
units microns
set fh [open $::env(PROBES)]; set probes [split [string trim [read $fh]] \n]; close $fh
# a probe whose fifth field is "node" (a cell-internal node, write_inner_probes) is a label only, not a port
foreach p $probes {
    lassign $p name layer x y kind
    box $x $y $x $y
    label $name c $layer
    if {$kind ne "node"} { port make }
}
extract do capacitance
extract do coupling
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
# the supplies get no R: the benches drive them from ideal sources, and their rail networks were 9213 of
# ro_div's 11971 resistors and 87 % of the chains block's (ngspice time grows with them; IR drop is not what
# this netlist is for); their capacitance is kept
extresist ignore VPWR
extresist ignore VGND
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o ${top}_r.spice
# the capacitors once more without extresist: Magic's own writing counts coupling twice (rc_caps.tcl says why)
ext2spice extresist off
ext2spice -o ${top}_c.spice
source [file join $here .. .. tcl rc_caps.tcl]
if {[catch {rc_assemble ${top}_r.spice ${top}_c.spice ${top}_rc.res.ext ${top}_rc.spice} r]} { die "RC assembly: $r" }
lassign $r nc total placed lost
puts [format "rc capacitance: %.1f fF extracted, %.1f fF placed on %d capacitors, %.3f fF on wires touching no device" $total $placed $nc $lost]
if {$lost > 0 || abs($placed - $total) > 1e-6 * $total} { die "RC assembly placed $placed fF of $total fF" }
set fh [open ${top}_rc.spice]; set t [read $fh]; close $fh
# every probe must name a node of the netlist
foreach p $probes {
    set n [lindex $p 0]
    if {![regexp "\[ \n\]$n\[ \n.\]" $t]} { die "label $n names no node of the RC netlist" }
}
puts "rc devices: [regexp -all -line {^X} $t], R: [regexp -all -line {^R} $t], C: [regexp -all -line {^C} $t]"
quit -noprompt
