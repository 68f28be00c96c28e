# Flop arcs for the re-simulation check (char/lib_check.tcl): the bench that sets a state and then switches
# the related pin.  The pins' roles come from the Liberty file's ff group (not from char/lib_cells.tcl).
#   rising_edge  a first clock edge (0.3 ns) stores the opposite state, D moves at 1.5 ns, and the measured
#                CLK edge crosses 50 % at 3 ns with the point's slew
#   clear/preset a first clock edge stores the opposite state; the asynchronous pin goes active at 3 ns
# Other asynchronous pins stay inactive.  All sources are PWL, the measured edge's times use the slew param.

# {pin active-level} of a Liberty clear/preset expression ("" when absent)
proc ff_pin {expr} {
    if {$expr eq ""} { return "" }
    set t [fx_parse $expr]
    if {[lindex $t 0] eq "var"} { return [list [lindex $t 1] 1] }
    if {[lindex $t 0] eq "not" && [lindex $t 1 0] eq "var"} { return [list [lindex $t 1 1] 0] }
    error "unsupported ff expression '$expr'"
}

proc plan_seq_arc {i g p outup} {
    set ff [lindex [lib_groups $g ff] 0]
    if {$ff eq ""} { error "a [dict get $p type] arc in a cell without an ff group" }
    lassign [dict get $ff args] iq iqn
    set clk [lib_attr $ff clocked_on]
    set data [lib_attr $ff next_state]
    if {![regexp {^[A-Za-z_]\w*$} $clk] || ![regexp {^[A-Za-z_]\w*$} $data]} { error "ff clocked_on/next_state not plain pins" }
    set clr [ff_pin [lib_attr $ff clear]]
    set pre [ff_pin [lib_attr $ff preset]]
    # the output's function: IQ or IQN
    set pin [lindex [lib_groups $g pin [dict get $p out]] 0]
    set fn [lib_attr $pin function]
    if {$fn eq $iq} { set inv 0 } elseif {$fn eq $iqn} { set inv 1 } else { error "output function '$fn' is not $iq or $iqn" }
    # the state after the measured event, and before it
    set q [expr {$outup ^ $inv}]
    set rel [dict get $p rel]
    switch -- [dict get $p type] {
        rising_edge {
            if {$rel ne $clk} { error "rising_edge arc related to $rel, not the clock $clk" }
            dict set p relup 1
        }
        clear - preset {
            set ap [expr {[dict get $p type] eq "clear" ? $clr : $pre}]
            if {$ap eq "" || [lindex $ap 0] ne $rel} { error "[dict get $p type] arc related to $rel, not the ff's pin" }
            set want [expr {[dict get $p type] eq "clear" ? 0 : 1}]
            if {$q != $want} { error "[dict get $p type] arc $rel -> [dict get $p out] [dict get $p table] contradicts the ff group" }
            dict set p relup [lindex $ap 1]
        }
        default { error "timing_type [dict get $p type] is not re-simulated" }
    }
    dict set p t0 2.5e-9
    dict set p seq [dict create clk $clk data $data clr $clr pre $pre q $q]
    return $p
}

# sources of a flop bench for cell c (lower case) and plan p
proc seq_sources {i p c vdd} {
    set s [dict get $p seq]
    set q [dict get $s q]
    set t ""
    set src [dict create]
    # first edge stores !q, D then moves to q (used by rising_edge)
    dict set src [dict get $s data] "PWL(0 [expr {!$q * $vdd}] 1.5n [expr {!$q * $vdd}] 1.52n [expr {$q * $vdd}])"
    set clkw "0 0 0.29n 0 0.31n $vdd 0.99n $vdd 1.01n 0"
    if {[dict get $p type] eq "rising_edge"} {
        append clkw " [edge_param 2.5 s_$c 0 $vdd]"
    }
    dict set src [dict get $s clk] "PWL($clkw)"
    foreach k {clr pre} {
        set ap [dict get $s $k]
        if {$ap eq ""} continue
        lassign $ap pin act
        set on [expr {$act * $vdd}]; set off [expr {!$act * $vdd}]
        if {[dict get $p type] in {clear preset} && $pin eq [dict get $p rel]} {
            dict set src $pin "PWL(0 $off [edge_param 2.5 s_$c $off $on])"
        } else {
            dict set src $pin "DC $off"
        }
    }
    foreach x [dict get $i inputs] {
        if {![dict exists $src $x]} { error "input $x has no role in the ff group" }
        append t "V_${c}_[string tolower $x] r_${c}_[string tolower $x] 0 [dict get $src $x]\n"
    }
    return $t
}
