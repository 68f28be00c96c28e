# tclsh char/models_check.tcl CORNER [CELL] : the trimmed model file (build/models/CORNER.spice) must give the
# same results as the kit's full sky130.lib.spice.  Simulates an extracted inverter (default inv_2) with both
# and compares rise/fall delay, supply current and output samples to 6 significant digits.  Takes ~10 s
# (the full library is slow to load), so it is run on demand (make models-check), not in every make test.
source [file join [file dirname [file normalize [info script]]] bench.tcl]
lassign $argv corner cell
if {$cell eq ""} { set cell inv_2 }
lassign [corner $corner] vdd temp
set name ${::LIB}__$cell
set nl [file join $::BUILD cells $cell $name.rc.spice]
if {![file exists $nl]} { die "missing $nl" }
set trim [models_of $corner]
set full "$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice"
set dir [file join $::MODELS check_$corner]
file mkdir $dir
spiceinit $dir

proc deck {models} {
    global vdd temp nl name
    return "* trimmed vs full models\n$models\n.temp $temp\n.include $nl
Vdd vdd 0 DC $vdd
Va a 0 PULSE(0 $vdd 0.5n 0.1n 0.1n 1.9n 4n)
X1 a y vdd 0 vdd 0 $name
C1 y 0 5f
.control
tran 1p 4n
meas tran tphl trig v(a) val=[expr {$vdd/2}] rise=1 targ v(y) val=[expr {$vdd/2}] fall=1
meas tran tplh trig v(a) val=[expr {$vdd/2}] fall=1 targ v(y) val=[expr {$vdd/2}] rise=1
meas tran qdd integ i(Vdd) from=0 to=4n
meas tran y1 find v(y) at=0.6n
meas tran y2 find v(y) at=2.6n
quit
.endc
.end\n"
}
# the subckt port order of the RC netlist decides the instance line
set h [open $nl]; regexp -line {^\.subckt \S+ (.*)$} [read $h] -> ports; close $h
if {$ports ne "A Y VPWR VGND VPB VNB"} { die "unexpected ports '$ports' of $nl (this check expects an inverter)" }

proc sim {tag models} {
    global dir
    set h [open $dir/$tag.cir w]; puts $h [deck $models]; close $h
    set t0 [clock milliseconds]
    catch {exec sh -c "cd $dir && ngspice -b $tag.cir" 2>@1} out
    set r [dict create]
    foreach line [split $out \n] { if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> k v]} { dict set r $k $v } }
    puts "$tag: [expr {([clock milliseconds]-$t0)/1000.0}] s  $r"
    return $r
}
set a [sim trimmed ".include $trim"]
set b [sim full ".lib $full $corner"]
set bad 0
foreach k {tphl tplh qdd y1 y2} {
    if {![dict exists $a $k] || ![dict exists $b $k]} { puts "error: $k missing"; set bad 1; continue }
    set x [dict get $a $k]; set y [dict get $b $k]
    if {[format %.6g $x] ne [format %.6g $y]} { puts "mismatch $k: trimmed $x full $y"; set bad 1 }
}
if {$bad} { puts "FAIL trimmed $corner models differ from the full library"; exit 1 }
puts "PASS trimmed $corner models equal the full library on $cell (tphl tplh qdd y1 y2)"
