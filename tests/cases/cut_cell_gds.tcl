# Magic batch: the GDS of a damaged cell copy made by another case script (its .mag), for a block merge that
# takes it in place of the sound cell (blocks/block.sh GDS_OVERRIDE).  env: MAG (the damaged .mag), OUT (folder).
proc die {m} { puts "error: $m"; quit -noprompt }
foreach v {MAG OUT} { if {![info exists ::env($v)]} { die "cut_cell_gds.tcl needs $v" } }
set mag [file normalize $::env(MAG)]
if {![file readable $mag]} { die "no damaged layout $mag" }
set name [file rootname [file tail $mag]]
cd [file dirname $mag]
load $name -silent
file mkdir $::env(OUT)
gds write [file join [file normalize $::env(OUT)] $name.gds]
puts "wrote $name.gds from $mag"
quit -noprompt
