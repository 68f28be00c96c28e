# PWL source text of a pin's level changes, shared by the dynamic-gate benches (char/dyn.tcl,
# char/dyn_report.tcl): EV = {{time level} ...} with levels 0/1, starting at 0; each change ramps over SLEW.
proc pwl_levels {ev vdd slew} {
    set pts "0 0"; set old 0
    foreach te $ev {
        lassign $te t v
        if {$v == $old} continue
        append pts " [format %.4g $t] [expr {$old * $vdd}] [format %.4g [expr {$t + $slew}]] [expr {$v * $vdd}]"
        set old $v
    }
    return "PWL($pts)"
}
