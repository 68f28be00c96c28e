# Leakage for the re-simulation check (char/lib_check.tcl): one leakage_power state of every cell that has
# any, picked by the cell's name as the arcs are, in a bench of its own.  The state's levels come from the
# group's `when`, the pins' roles from the Liberty: a `clock : true` pin of a gate without an ff group is low
# first (the dynamic node precharges); a flop stores its state through next_state with a first clock edge
# (0.3 ns), then CLK (1.5 ns: a second edge stores the same state), D (2 ns) and the asynchronous pins (2.5 ns)
# take the state's levels.  The cell is instantiated as the arcs' bench does (char/lib_check.tcl
# cell_instance).  The supply current is read after the settled transient of char/bench.tcl LEAK; the
# Liberty's value must be
# within TOL of VDD x current, or within char/bench.tcl's LEAK FLOOR (1 fW, ten steps of the Liberty's last
# digit) for a value that small, e.g. a tie cell's.

# {when value} of the picked leakage_power group, or "" when the cell has none
proc leak_pick {g name} {
    set ls [lib_groups $g leakage_power]
    if {![llength $ls]} { return "" }
    set l [lindex $ls [resim_pick $name [llength $ls]]]
    list [lib_attr $l when] [lib_attr $l value]
}

# the value each input takes and its source (cell c, lower case) for the state LEVELS (pin -> 0/1, outputs too)
proc leak_sources {i g c levels vdd} {
    set lv {}
    foreach x [dict get $i inputs] {
        if {![dict exists $levels $x]} { error "leakage when names no level for input $x" }
        dict set lv $x [expr {[dict get $levels $x] * $vdd}]
    }
    set src [dict create]
    set ff [lindex [lib_groups $g ff] 0]
    if {$ff eq ""} {
        foreach x [dict get $i inputs] {
            set pin [lindex [lib_groups $g pin $x] 0]
            set v [dict get $lv $x]
            dict set src $x [expr {[lib_attr $pin clock] eq "true" ? "PWL(0 0 0.1n 0 0.11n $v)" : "DC $v"}]
        }
    } else {
        lassign [dict get $ff args] iq iqn
        set clk [lib_attr $ff clocked_on]; set data [lib_attr $ff next_state]
        # the stored state IQ, from an output's level in the `when`
        set s ""
        foreach o [dict get $i outputs] {
            if {![dict exists $levels $o]} continue
            set fn [lib_attr [lindex [lib_groups $g pin $o] 0] function]
            if {$fn eq $iq} { set s [dict get $levels $o] } elseif {$fn eq $iqn} { set s [expr {![dict get $levels $o]}] }
        }
        if {$s eq ""} { error "leakage when of a flop names no output state" }
        set ck [dict get $lv $clk]
        dict set src $clk "PWL(0 0 0.29n 0 0.31n $vdd 0.99n $vdd 1.01n 0 1.49n 0 1.51n $ck)"
        dict set src $data "PWL(0 [expr {$s * $vdd}] 1.99n [expr {$s * $vdd}] 2.01n [dict get $lv $data])"
        foreach k {clear preset} {
            set ap [ff_pin [lib_attr $ff $k]]
            if {$ap eq ""} continue
            lassign $ap pin act
            set off [expr {!$act * $vdd}]
            dict set src $pin "PWL(0 $off 2.5n $off 2.52n [dict get $lv $pin])"
        }
    }
    set t ""
    foreach x [dict get $i inputs] {
        if {![dict exists $src $x]} { error "input $x has no role in the ff group" }
        append t "V_${c}_[string tolower $x] r_${c}_[string tolower $x] 0 [dict get $src $x]\n"
    }
    return $t
}

# {faults lines} of the picked state's leakage
proc check_leak {corner dir i g vdd} {
    set c [dict get $i cell]
    set l [string tolower $c]
    set name [dict get $i name]
    set pick [leak_pick $g $name]
    if {$pick eq ""} {
        set v [lib_attr $g cell_leakage_power]
        if {$v eq ""} { return [list {} [list "leakage: none in the Liberty"]] }
        set pick [list "" $v]
    }
    lassign $pick when tv
    set levels [when_levels $when [concat [dict get $i inputs] [dict get $i outputs]]]
    set net [deck_head "leakage check of $c at $corner: char/lib_leak_check.tcl" $corner]
    append net "Vsup vsup 0 DC $vdd\n" [cell_instance $i] [leak_sources $i $g $l $levels $vdd]
    foreach o [dict get $i outputs] { append net "C_${l}_[string tolower $o] r_${l}_[string tolower $o] 0 1f\n" }
    set t [leak T]
    set ctl "option $::LEAK_OPT\ntran 10p $t 0 [expr {$t / 10}]\n"
    append ctl "meas tran la find i(vsup) at=[expr {$t / 2}]\nmeas tran lb find i(vsup) at=$t\n"
    foreach o [dict get $i outputs] { if {[dict exists $levels $o]} { append ctl "meas tran q_[string tolower $o] find v(r_${l}_[string tolower $o]) at=$t\n" } }
    set wd [file join $dir ${c}_leak]
    file mkdir $wd
    spit $wd/$c.cir "$net.control\nset num_threads=1\n$ctl\nquit\n.endc\n.end\n"
    lassign [ngspice_batch $wd $c.cir $wd/$c.log] rc msg
    set res [meas_values $wd/$c.log {la|lb|q_\w+}]
    set head "leakage when \"$when\""
    foreach k {la lb} { if {![dict exists $res $k]} { return [list [list "$head: no measurement (see $wd/$c.log)"] {}] } }
    set bad {}
    foreach o [dict get $i outputs] {
        if {![dict exists $levels $o]} continue
        set v [dict get $res q_[string tolower $o]]
        if {abs($v - [dict get $levels $o] * $vdd) > 0.1 * $vdd} { lappend bad [format "%s: %s at %.3f V, not its state" $head $o $v] }
    }
    set p [leak_settled [dict get $res la] [dict get $res lb] $vdd]
    if {$p eq ""} { return [list [concat $bad [list "$head: the supply current did not settle ([dict get $res la] A, then [dict get $res lb] A)"]] {}] }
    set sim [expr {$p * 1e9}]
    set line [format "%s: table %.7f nW, simulated %.7f nW" $head $tv $sim]
    set floor [format %g [expr {[leak FLOOR] * 1e9}]]
    if {abs($tv - $sim) > max($::TOL * abs($sim), $floor)} {
        lappend bad "$line (limit [expr {round(100 * $::TOL)}] % or $floor nW)"
    }
    list $bad [list $line]
}
