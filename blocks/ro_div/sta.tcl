# sta -no_splash -exit blocks/ro_div/sta.tcl : OpenSTA on the routed ro_div with our Liberty and OpenRCX
# parasitics, one corner a run.  env: BLOCK DIR TOP CORNER (tt|ss) LIB (that corner's Liberty)
# Prints the loop delay (ring period) of each oscillator and the dividers' timing against it, and writes
# DIR/sta_<corner>.tcl (numbers for reports/block.md).  An error line for any negative slack or pulse width.
proc die {m} { puts "error: $m"; exit 1 }
foreach v {BLOCK DIR TOP CORNER LIB} { if {![info exists ::env($v)]} { die "sta.tcl needs $v" } }
source $::env(BLOCK)/config.tcl
set dir $::env(DIR); set top $::env(TOP); set corner $::env(CORNER)
set N [dict get $::BLOCK ring_stages]; set D [dict get $::BLOCK div_stages]
read_liberty $::env(LIB)
read_verilog $dir/route/$top.v
link_design $top
read_spef $dir/route/$top.spef
set_load 0.005 [all_outputs]
set_input_transition 0.1 [all_inputs]
set_case_analysis 1 [get_ports en_inv]
set_case_analysis 1 [get_ports en_nand]

# ring period = sum over the loop of each stage's rise and fall delay (every stage switches both ways once a
# period), cell arcs and the wire from each stage to the next, all with the routed parasitics
proc edge_sum {from to} {
    set s 0.0; set n 0
    foreach e [get_timing_edges -from $from -to $to] {
        if {[$e is_disabled_loop]} { die "OpenSTA broke a loop at [get_full_name $from] -> [get_full_name $to] (not a cell arc)" }
        set s [expr {$s + [get_property $e delay_max_rise] + [get_property $e delay_max_fall]}]; incr n
    }
    if {$n == 0} { die "no timing arc from [get_full_name $from] to [get_full_name $to]" }
    return $s
}
# A ring is a combinational loop, and OpenSTA breaks a loop by disabling one of its arcs (`report_disabled_edges`
# says "loop"; here ri_s0 B -> Y and rn_s1 B -> Y): that arc's delay reads 0 and its output starts a path with
# a slew of OpenSTA's own (0.057 ns where the arc gives 0.045).  The periods lacked a whole stage and the next
# stage ran on a wrong slew.  So for a loop-broken arc OpenSTA's delay calculator is asked directly
# (report_dcalc: the arc's table at the slew arriving at its input and its routed load), and its output pin is
# given the slews that calculation found (set_assigned_transition), until they settle.
# dcalc_arc FROM TO -> dict rise|fall (output edge) -> {delay slew} in ns
proc dcalc_arc {from to} {
    sta::redirect_string_begin
    report_dcalc -from $from -to $to -max -digits 6
    set t [sta::redirect_string_end]
    set r [dict create]
    foreach sec [regexp -all -inline -indices -line {^\S+ [v^] -> \S+ [v^]$} $t] {
        lassign $sec a b
        set head [string range $t $a $b]
        set rest [string range $t [expr {$b + 1}] end]
        if {![regexp {Delay = (\S+)} $rest -> d] || ![regexp {\nSlew = (\S+)} $rest -> sl]} { die "report_dcalc of [get_full_name $from] -> [get_full_name $to]: no delay or slew" }
        dict set r [expr {[string index $head end] eq "^" ? "rise" : "fall"}] [list $d $sl]
    }
    if {[dict size $r] != 2} { die "report_dcalc of [get_full_name $from] -> [get_full_name $to]: [dict size $r] edges, not 2" }
    return $r
}
# the rise + fall delay of a cell arc, computed directly when OpenSTA broke the loop there
proc stage_delay {from to} {
    set e [get_timing_edges -from $from -to $to]
    if {[llength $e] != 1} { die "[llength $e] timing arcs from [get_full_name $from] to [get_full_name $to]" }
    if {![$e is_disabled_loop]} { return [edge_sum $from $to] }
    for {set n 0} {$n < 5} {incr n} {
        set r [dcalc_arc $from $to]
        set moved 0
        foreach k {rise fall} {
            set sl [lindex [dict get $r $k] 1]
            if {abs([get_property $to slew_max_$k] - $sl) > 1e-5} { set_assigned_transition -$k $sl $to; set moved 1 }
        }
        if {!$moved} { return [expr {[lindex [dict get $r rise] 0] + [lindex [dict get $r fall] 0]}] }
    }
    die "the slew at [get_full_name $to] (a loop OpenSTA broke) did not settle"
}
# the ring input pin of stage k (the inverter ring's NAND takes the ring at B, its inverters at A; the NAND
# ring's NANDs all at B)
proc ring_pin {r k} { get_pins ${r}_s$k/[expr {($r eq "ri" && $k > 0) ? "A" : "B"}] }
set res [dict create corner $corner]
foreach r {ri rn} {
    # first the loop-broken stages' slews (they move the stages after them), then every stage and wire
    for {set k 0} {$k < $N} {incr k} { stage_delay [ring_pin $r $k] [get_pins ${r}_s$k/Y] }
    set cells 0.0; set wires 0.0
    for {set k 0} {$k < $N} {incr k} {
        set cells [expr {$cells + [stage_delay [ring_pin $r $k] [get_pins ${r}_s$k/Y]]}]
        # the wire from this stage's output to the next stage's ring input
        catch { set wires [expr {$wires + [edge_sum [get_pins ${r}_s$k/Y] [ring_pin $r [expr {($k + 1) % $N}]]]}] }
    }
    set T [expr {$cells + $wires}]
    puts [format "%s ring %s: loop delay %.4f ns (cells %.4f, wires %.4f), period %.4f ns, %.1f MHz" \
        $corner $r [expr {$T / 2}] $cells $wires $T [expr {1000.0 / $T}]]
    dict set res ${r}_period_ns [format %.4f $T]
}
# the ring loops themselves are not timing paths: cut each at its enable NAND's feedback input
foreach r {ri rn} { set_disable_timing [get_cells ${r}_s0] -from B -to Y }
foreach r {ri rn} {
    # PERIOD_SCALE (damaged case only): clocks the dividers faster than the ring can run
    set T [expr {[dict get $res ${r}_period_ns] * ([info exists ::env(PERIOD_SCALE)] ? $::env(PERIOD_SCALE) : 1)}]
    # the dividers: stage 0 runs on the ring's clkbuf_4 output, a clock of the ring period at the ring's
    # last node; stage i on a clock of 2^i periods at its CLK pin (each stage of a ripple divider is its own
    # domain: its only path is Q -> inv_1 -> D).  Generated clocks at each Q hung OpenSTA 3.1.0 here.
    set d [string map {ri di rn dn} $r]
    create_clock -name ${r}_clk -period $T [get_pins ${r}_s[expr {$N - 1}]/Y]
    for {set i 1} {$i < $D} {incr i} {
        create_clock -name ${d}_c$i -period [expr {$T * 2 ** $i}] [get_pins ${d}_ff$i/CLK]
    }
}
set_propagated_clock [all_clocks]
report_check_types -min_pulse_width -verbose
sta::redirect_string_begin
report_check_types -min_pulse_width -violators
set v [string trim [sta::redirect_string_end]]
if {$v ne ""} { puts "error: $corner minimum pulse width violated:\n$v" }
dict set res pulse_width [expr {$v eq "" ? "met" : "VIOLATED"}]
report_checks -path_delay max -group_path_count 4 -format full_clock -fields {slew capacitance} -digits 4
report_checks -path_delay min -group_path_count 4 -format full_clock -digits 4
foreach r {ri rn} {
    set d [string map {ri di rn dn} $r]
    set clocks ${r}_clk
    for {set i 1} {$i < $D} {incr i} { lappend clocks ${d}_c$i }
    foreach c $clocks {
        foreach {mm key} {max setup min hold} {
            set p [lindex [find_timing_paths -path_delay $mm -group_path_count 1 -to [get_clocks $c]] 0]
            if {$p eq ""} continue
            set sl [get_property $p slack]
            dict set res ${c}_${key}_slack [format %.4f $sl]
            if {$sl < 0} { puts "error: $corner $c $key slack $sl ns" }
        }
    }
    # clock to Q of the first stage, rise and fall
    set e [get_timing_edges -from [get_pins ${d}_ff0/CLK] -to [get_pins ${d}_ff0/Q]]
    dict set res ${d}_clk_q_ns [format %.4f [get_property $e delay_max_rise]]/[format %.4f [get_property $e delay_max_fall]]
}
set fh [open $dir/sta_$corner.tcl w]; puts $fh $res; close $fh
puts "sta done $corner: $res"
