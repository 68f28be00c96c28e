# tclsh char/lib_func.tcl LIBFILE CELL... : the Liberty file's logic equals each cell's Verilog model
# (cells/<function>/model.v) and its pins equal the hand-written circuit's (cells/<function>/circuit.tcl).
#   combinational and tie outputs: the pin's `function` against the model, every input combination (iverilog)
#   flops: a reference built from the Liberty ff group (clocked_on, next_state, clear, preset,
#          clear_preset_var1/2) and the outputs' functions, against the model over a fixed pseudo-random walk
#          of 4000 single-input changes; compared once the reference state is known
#   dynamic gates (an input with `clock : true`, no ff group): each combination after a precharge (clock low)
#   tap, fill, decap (no signal pins): no pins in the Liberty either
# Prints one line per cell (PASS/FAIL) and exits 1 if any cell fails.
source [file join [file dirname [file normalize [info script]]] lib_common.tcl]
source [file join $::HERE lib_cells.tcl]
source [file join $::HERE lib_parse.tcl]

set STEPS 4000

proc vname {s} { return "s_$s" }

# the comparisons of one cell; returns {kind tb-text} or error
proc cell_bench {i g k} {
    set name [dict get $i name]
    set in {}; set out {}; set fn [dict create]
    foreach p [lib_groups $g pin] {
        set pn [lindex [dict get $p args] 0]
        switch [lib_attr $p direction] {
            input  { lappend in $pn }
            output {
                lappend out $pn
                if {[lib_attr $p function] eq ""} { error "output $pn has no function" }
                dict set fn $pn [fx_parse [lib_attr $p function]]
            }
            default { error "pin $pn has direction '[lib_attr $p direction]'" }
        }
    }
    if {[lsort $in] ne [lsort [dict get $i inputs]]} { error "Liberty inputs {$in} != circuit inputs {[dict get $i inputs]}" }
    if {[lsort $out] ne [lsort [dict get $i outputs]]} { error "Liberty outputs {$out} != circuit outputs {[dict get $i outputs]}" }
    if {![llength $out]} { return {} }
    set ff [lib_groups $g ff]
    set u u$k
    set tb "// $name\n"
    set conn {}
    foreach p $in  { append tb "reg ${u}_$p;\n";  lappend conn ".$p\(${u}_$p\)" }
    foreach p $out { append tb "wire ${u}_$p;\n"; lappend conn ".$p\(${u}_$p\)" }
    append tb "$name i_$u ([join $conn {, }]);\n"
    if {![llength $ff]} {
        # combinational: every input combination.  A cell with an input marked `clock : true` is a dynamic
        # gate: each combination is applied with that clock low first (precharge), then the clock's value.
        set clocks {}
        foreach p [lib_groups $g pin] { if {[lib_attr $p clock] eq "true"} { lappend clocks [lindex [dict get $p args] 0] } }
        append tb "initial begin\n  #[expr {$k * 1000000}];\n"
        foreach e [assignments $in] {
            if {[llength $clocks]} {
                foreach p $clocks { append tb "  ${u}_$p = 1'b0;\n" }
                append tb "  #1;\n"
                dict for {p v} $e { if {$p ni $clocks} { append tb "  ${u}_$p = 1'b$v;\n" } }
                append tb "  #1;\n"
            }
            dict for {p v} $e { append tb "  ${u}_$p = 1'b$v;\n" }
            append tb "  #1;\n"
            foreach o $out {
                set want [fx_eval [dict get $fn $o] $e]
                append tb "  if (${u}_$o !== 1'b$want) begin \$display(\"FAIL $name: $o=%b, Liberty function gives $want at [when_of $e]\", ${u}_$o); errors = errors + 1; end\n"
            }
        }
        append tb "  \$display(\"DONE $name\");\nend\n"
        return $tb
    }
    # flop: reference state from the ff group
    if {[llength $ff] > 1} { error "more than one ff group" }
    set ff [lindex $ff 0]
    lassign [dict get $ff args] iq iqn
    foreach a {clocked_on next_state} { if {[lib_attr $ff $a] eq ""} { error "ff group has no $a" } }
    set ex [dict create]
    foreach a {clocked_on next_state clear preset} {
        set s [lib_attr $ff $a]
        if {$s eq ""} { dict set ex $a "1'b0"; continue }
        set t [fx_parse $s]
        foreach v [fx_vars $t] { if {$v ni $in} { error "ff $a uses $v, not an input" } }
        dict set ex $a [fx_verilog $t ${u}_]
    }
    set cpv [dict create L 1'b0 H 1'b1 N ${u}_$iq X 1'bx T ~${u}_$iq]
    set v1 [lib_attr $ff clear_preset_var1 L]; set v2 [lib_attr $ff clear_preset_var2 L]
    foreach v [list $v1 $v2] { if {![dict exists $cpv $v]} { error "bad clear_preset_var '$v'" } }
    append tb "reg ${u}_$iq, ${u}_$iqn, ${u}_clk0;\n"
    append tb "task ${u}_ref; begin\n"
    append tb "  if (([dict get $ex clear]) && ([dict get $ex preset])) begin ${u}_$iq = [dict get $cpv $v1]; ${u}_$iqn = [dict get $cpv $v2]; end\n"
    append tb "  else if ([dict get $ex clear]) begin ${u}_$iq = 1'b0; ${u}_$iqn = 1'b1; end\n"
    append tb "  else if ([dict get $ex preset]) begin ${u}_$iq = 1'b1; ${u}_$iqn = 1'b0; end\n"
    append tb "  else if (([dict get $ex clocked_on]) === 1'b1 && ${u}_clk0 === 1'b0) begin ${u}_$iq = [dict get $ex next_state]; ${u}_$iqn = ~([dict get $ex next_state]); end\n"
    append tb "  ${u}_clk0 = [dict get $ex clocked_on];\nend endtask\n"
    # outputs' functions read IQ / IQN and inputs
    set ofn [dict create]
    dict for {o t} $fn {
        foreach v [fx_vars $t] { if {$v ni [concat $in [list $iq $iqn]]} { error "function of $o uses $v" } }
        dict set ofn $o [fx_verilog $t ${u}_]
    }
    append tb "integer ${u}_n, ${u}_r, ${u}_known;\n"
    append tb "initial begin\n  #[expr {$k * 1000000}];\n"
    append tb "  ${u}_$iq = 1'bx; ${u}_$iqn = 1'bx; ${u}_known = 0;\n"
    # start: every input 0 except those whose 0 is an active clear/preset (start inactive)
    foreach p $in { append tb "  ${u}_$p = 1'b0;\n" }
    foreach p $in {
        foreach a {clear preset} {
            set s [lib_attr $ff $a]
            if {$s ne "" && $p in [fx_vars [fx_parse $s]]} { append tb "  ${u}_$p = 1'b1;\n" }
        }
    }
    append tb "  #1; ${u}_clk0 = [dict get $ex clocked_on];\n"
    append tb "  for (${u}_n = 0; ${u}_n < $::STEPS; ${u}_n = ${u}_n + 1) begin\n"
    append tb "    ${u}_r = \$random(seed) & 32'h7fffffff;\n"
    append tb "    case (${u}_r % [llength $in])\n"
    set j 0
    foreach p $in { append tb "      $j: ${u}_$p = ~${u}_$p;\n"; incr j }
    append tb "    endcase\n    #1;\n    ${u}_ref;\n"
    append tb "    if (${u}_$iq !== 1'bx) ${u}_known = ${u}_known + 1;\n"
    dict for {o e} $ofn {
        append tb "    if (${u}_$iq !== 1'bx && ${u}_$o !== ($e)) begin \$display(\"FAIL $name: $o=%b, Liberty gives %b at step %0d ([join [lmap p $in {string cat $p =%b}] { }])\", ${u}_$o, $e, ${u}_n, [join [lmap p $in {set _ ${u}_$p}] {, }]); errors = errors + 1; end\n"
    }
    append tb "  end\n"
    append tb "  if (${u}_known < $::STEPS / 2) begin \$display(\"FAIL $name: the Liberty ff state was known in only %0d steps\", ${u}_known); errors = errors + 1; end\n"
    append tb "  \$display(\"DONE $name\");\nend\n"
    return $tb
}

lassign $argv libfile
set cells [lrange $argv 1 end]
if {$libfile eq "" || ![llength $cells]} { die "usage: lib_func.tcl LIBFILE CELL..." }
if {![file exists $libfile]} { die "no Liberty file $libfile" }
foreach t {iverilog vvp} { if {[auto_execok $t] eq ""} { die "$t not found on PATH" } }
if {[catch {lib_read $libfile} lib]} { die "$libfile: $lib" }
set dir [file join $::BUILD char func [file rootname [file tail $libfile]]]
file mkdir $dir
set tb "`timescale 1ns/1ps\nmodule tb;\ninteger errors = 0;\ninteger seed = 1;\n"
set models {}; set bad 0; set k 0; set tested {}
foreach c $cells {
    if {[catch {cell_info $c} i]} { die $i }
    set g [lib_groups $lib cell [dict get $i name]]
    if {[llength $g] != 1} { puts "FAIL $c: [llength $g] Liberty cells named [dict get $i name]"; set bad 1; continue }
    if {[catch {cell_bench $i [lindex $g 0] [incr k]} t]} { puts "FAIL $c: $t"; set bad 1; continue }
    if {$t eq ""} { puts "PASS $c: no signal pins in the Liberty or the circuit"; continue }
    append tb $t
    lappend tested $c
    if {[dict get $i model] ni $models} { lappend models [dict get $i model] }
}
append tb "initial begin #[expr {($k + 1) * 1000000}]; \$display(\"ERRORS %0d\", errors); \$finish; end\nendmodule\n"
if {[llength $tested]} {
    if {[catch {iverilog_run $dir $tb $models -g2005} out]} { die [lindex [split $out \n] 0] }
    spit $dir/vvp.log $out
    set fails [dict create]
    foreach line [split $out \n] {
        if {[regexp {^FAIL (\S+): (.*)$} $line -> n why]} { if {![dict exists $fails $n]} { dict set fails $n $why } }
    }
    if {![regexp -line {^ERRORS (\d+)$} $out]} { die "the function testbench did not finish (see $dir/vvp.log)" }
    foreach c $tested {
        set n ${::LIB}__$c
        if {![regexp -line "^DONE $n\$" $out]} { puts "FAIL $c: testbench did not reach its end"; set bad 1; continue }
        if {[dict exists $fails $n]} { puts "FAIL $c: [dict get $fails $n]"; set bad 1 } else { puts "PASS $c: Liberty logic equals model.v" }
    }
}
exit $bad
