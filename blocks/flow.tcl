# openroad -exit -no_splash blocks/flow.tcl : place and route one block on our platform (no synthesis: the
# block is structural Verilog of our cells).  Environment:
#   BLOCK  block folder (blocks/ro_div)     VERILOG  its netlist        OUT  output folder (under build/)
#   LEF    cell LEF (default: the platform's; the planted-fault build gives a damaged one)
#   LIB    Liberty for placement/resizing (optional until views/ has ours)
# Writes OUT/<top>.def .odb .v (routed, no power) _pg.v (with power) .spef, OUT/stats.tcl, OUT/times.txt.
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
proc die {m} { puts "error: $m"; exit 1 }
foreach v {BLOCK VERILOG OUT} { if {![info exists ::env($v)]} { die "flow.tcl needs $v in the environment" } }
source $::ROOT/blocks/platform/platform.tcl
source $::ROOT/blocks/platform/place_util.tcl
source $::env(BLOCK)/config.tcl
set out $::env(OUT); file mkdir $out
set top [dict get $::BLOCK top]
set P [dict get $::PLAT prefix]
set lef [expr {[info exists ::env(LEF)] ? $::env(LEF) : "$::ROOT/[dict get $::PLAT sc_lef]"}]
set ::T0 [clock milliseconds]; set ::TL [clock milliseconds]; set ::TIMES {}
proc step {name} {
    set now [clock milliseconds]
    if {[info exists ::STEP]} { lappend ::TIMES $::STEP [expr {($now - $::TL) / 1000.0}] }
    set ::STEP $name; set ::TL $now
    puts "== [format %6.1f [expr {($now - $::T0) / 1000.0}]] s  $name"
}

step read
foreach f [list [dict get $::PLAT tech_lef] $lef $::env(VERILOG)] { if {![file readable $f]} { die "cannot read $f" } }
read_lef [dict get $::PLAT tech_lef]
read_lef $lef
set haslib [expr {[info exists ::env(LIB)] && $::env(LIB) ne ""}]
if {$haslib} { read_liberty $::env(LIB) }
read_verilog $::env(VERILOG)
link_design $top
set block [ord::get_db_block]

step floorplan
# core: a whole number of tap pitches wide (plus one tap), rows enough for the utilization
set area 0.0
foreach i [$block getInsts] { set m [$i getMaster]; set area [expr {$area + [$m getWidth] * [$m getHeight] / 1e6}] }
lassign [core_size $area [dict get $::BLOCK utilization] [dict get $::BLOCK aspect]] cw ch
set mg [dict get $::BLOCK core_margin]; set mgy [expr {2 * 4.08}]
initialize_floorplan -site [dict get $::PLAT site] \
    -die_area [list 0 0 [expr {$cw + 2 * $mg}] [expr {$ch + 2 * $mgy}]] \
    -core_area [list $mg $mgy [expr {$mg + $cw}] [expr {$mgy + $ch}]]
foreach {l xo xp yo yp} $::TRACKS { make_tracks $l -x_offset $xo -x_pitch $xp -y_offset $yo -y_pitch $yp }
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2 -min_distance_in_tracks
set ntap [place_taps $block $P[dict get $::PLAT tap_cell] [tap_pitch]]
puts "taps: $ntap at [tap_pitch] um pitch (tech/template.tcl TAPTABLE)"

step ring_placement
set fixed [place_rings $block $::RINGPLACE]
puts "hand-placed and fixed: [llength $fixed] ring cells"
foreach i $fixed { set_dont_touch [$i getName] }
# cells that must be placed alike (the clock generator's matched lines, blocks/chains/config.tcl ALIKE)
if {[info exists ::ALIKE]} {
    set bad [check_alike $block $::ALIKE]
    if {[llength $bad]} { die "hand-placed twins not alike: [lindex $bad 0] ([llength $bad] pairs)" }
    puts "hand-placed alike: [llength $::ALIKE] groups"
}
# nets the resizer must not buffer (glob patterns)
if {[dict exists $::BLOCK dont_touch_nets]} {
    set n 0
    foreach net [$block getNets] {
        foreach p [dict get $::BLOCK dont_touch_nets] { if {[string match $p [$net getName]]} { set_dont_touch [$net getName]; incr n; break } }
    }
    puts "hand-placed dont_touch nets: $n"
}

step pdn
dont_touch_lifted { source $::ROOT/blocks/platform/pdn.tcl }

step global_place
foreach {l r c} $::LAYER_RC { set_layer_rc -layer $l -resistance $r -capacitance $c }
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met2
global_placement -density [dict get $::BLOCK density] -skip_io
if {$haslib} {
    step resize
    estimate_parasitics -placement
    repair_design
}
step detail_place
detailed_placement
check_placement -verbose
step fill
filler_placement [lmap c [dict get $::PLAT fill_cells] {string cat $P $c}]
dont_touch_lifted { global_connect }
check_placement -verbose
set lost [check_rings $block $fixed]
if {$lost ne ""} { die "hand-placed ring cells moved or lost: $lost" }

step global_route
set_routing_layers -signal [dict get $::PLAT min_route]-[dict get $::PLAT max_route]
global_route -congestion_iterations 50 -allow_congestion
step detail_route
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 64
set viol [drt_violations $out/route_drc.rpt]
puts "router violations: $viol"

step write
write_def $out/$top.def
write_db $out/$top.odb
write_verilog $out/$top.v
write_verilog -include_pwr_gnd $out/${top}_pg.v
set probes [dict get $::BLOCK probes]
if {[dict exists $::BLOCK ring_stages]} {
    set last [expr {[dict get $::BLOCK ring_stages] - 1}]
    set probes [concat ri_n$last rn_n$last $probes]
}
write_probes $block $out/probes.txt $probes
if {[dict exists $::BLOCK inner_probes]} {
    set celldir [expr {[info exists ::env(CELLDIR)] ? $::env(CELLDIR) : "$::ROOT/build/cells"}]
    write_inner_probes $block $out/probes.txt [dict get $::BLOCK inner_probes] $celldir
}
step parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file [dict get $::PLAT rcx_rules]
write_spef $out/$top.spef
step done
write_stats $block $out/stats.tcl $viol $lef
set fh [open $out/times.txt w]; foreach {s t} $::TIMES { puts $fh "$s $t" }; close $fh
puts "flow done in [format %.1f [expr {([clock milliseconds] - $::T0) / 1000.0}]] s"
