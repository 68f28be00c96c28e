# Re-simulation check of a Liberty file: one arc and one leakage state of every cell (char/lib_leak_check.tcl),
# in a fresh bench written here (not by the characterizer), on the same RC-extracted netlist, within TOL of the
# table.
#   tclsh char/lib_check.tcl run CORNER LIBFILE OUTDIR CELL...
#       one ngspice session for all cells; writes OUTDIR/<cell>.txt (first line PASS or FAIL ...)
#   tclsh char/lib_check.tcl verdict ?-damaged? OUTDIR CELL     print one result; exit 0 only on PASS
#       (-damaged: exit 1 only on FAIL, so a damaged copy that could not be checked is not "rejected")
# The arc and points are chosen by resim_candidates / resim_pick (char/lib_parse.tcl): 5 points per cell,
# the middle of a table square (bilinear interpolation, as a flow reads it) and its four corners.
# Bench: the related pin switches with the characterizer's measured edge (lib_common.tcl edge_param), its
# slew set by .param (alterparam + reset per point; the characterizer alters its PWL sources), the delay is 50 %-50 % of the one edge, the time step at most 1 ps.  The other
# inputs are held at the first assignment under which the Liberty `function` follows the related pin.
# Cells with no timing arcs are checked to have none in the circuit either (no inputs or no outputs).
# Flop arcs (rising_edge, clear, preset): the clock or asynchronous pin switches after the state is set up.
source [file join [file dirname [file normalize [info script]]] lib_common.tcl]
source [file join $::HERE lib_cells.tcl]
source [file join $::HERE lib_parse.tcl]
source [file join $::HERE lib_seq_check.tcl]
source [file join $::HERE lib_leak_check.tcl]
set TOL 0.10

# ------------------------------------------------------------------ what to simulate for a cell
# returns a dict: cell out rel table(cell_rise|cell_fall) type sense points {{slew load table_value} ...}
#   statics {PIN level ...} (other inputs) and, for flops, a setup sequence
# The arcs a cell re-simulates: the picked one, and when that arc is conditional (`when` on static pins) every
# conditional arc of the same output and related pin, both tables: the conditions differ in delay, and a
# Liberty that mixed them up (or ignored the static pin) must fail.
proc plans {i g} {
    set cands [resim_candidates $g]
    if {![llength $cands]} { return "" }
    set k [resim_pick [dict get $i name] [llength $cands]]
    set p [plan $i $g $k]
    if {[dict get $p when] eq ""} { return [list $p] }
    set out {}
    for {set j 0} {$j < [llength $cands]} {incr j} {
        if {[lindex $cands $j 0] ne [dict get $p out]} continue
        set q [expr {$j == $k ? $p : [plan $i $g $j]}]
        if {[dict get $q rel] eq [dict get $p rel] && [dict get $q when] ne ""} { lappend out $q }
    }
    return $out
}
proc plan {i g k} {
    set cands [resim_candidates $g]
    lassign [lindex $cands $k] out t tn
    set pin [lindex [lib_groups $g pin $out] 0]
    set tg [lindex [lib_groups $pin timing] $t]
    set rel [lib_attr $tg related_pin]
    set type [lib_attr $tg timing_type combinational]
    lassign [lib_table [lindex [lib_groups $tg $tn] 0]] i1 i2 vals
    if {[llength $i1] < 5 || [llength $i2] < 5} { error "$tn of $out ($rel) is not a 7 x 7 table" }
    lassign $::RESIM_SQUARE a b
    set pts {}
    set x [expr {sqrt([lindex $i1 $a] * [lindex $i1 [expr {$a + 1}]])}]
    set y [expr {sqrt([lindex $i2 $b] * [lindex $i2 [expr {$b + 1}]])}]
    lappend pts [list $x $y [lib_interp $i1 $i2 $vals $x $y] "interpolated"]
    foreach da {0 1} {
        foreach db {0 1} {
            set ia [expr {$a + $da}]; set ib [expr {$b + $db}]
            lappend pts [list [lindex $i1 $ia] [lindex $i2 $ib] [lindex $vals $ia $ib] "grid \[$ia,$ib\]"]
        }
    }
    set p [dict create out $out rel $rel table $tn type $type sense [lib_attr $tg timing_sense] points $pts tindex $t \
        when [lib_attr $tg when]]
    set outup [expr {$tn eq "cell_rise"}]
    # the output's function, from the Liberty
    set fn [lib_attr $pin function]
    switch -- $type {
        combinational - combinational_rise - combinational_fall {
            set tree [fx_parse $fn]
            set others [lsearch -all -inline -not -exact [dict get $i inputs] $rel]
            # a conditional arc (`when`, a conjunction of pins and !pins: static pins) holds those pins there
            set cond [when_levels [lib_attr $tg when] $others]
            foreach e [assignments $others] {
                if {[dict merge $e $cond] ne $e} continue
                set y0 [fx_eval $tree [dict merge $e [list $rel 0]]]
                set y1 [fx_eval $tree [dict merge $e [list $rel 1]]]
                if {$y0 != $y1} {
                    dict set p statics $e
                    # the related pin's edge that moves the output the table's way
                    dict set p relup [expr {$y1 == $outup}]
                    # a dynamic gate (an input with `clock : true`): precharged first, its clock rises at
                    # 0.06 ns, the measured edge comes at 1.5 ns
                    set ck {}
                    foreach q [lib_groups $g pin] { if {[lib_attr $q clock] eq "true"} { lappend ck [lindex [dict get $q args] 0] } }
                    dict set p clocks $ck
                    dict set p t0 [expr {[llength $ck] ? 1.5e-9 : 0.2e-9}]
                    return $p
                }
            }
            error "output $out does not depend on $rel under its function '$fn'"
        }
        default { return [plan_seq $i $g $p $outup] }
    }
}

# "S&!T" -> dict S 1 T 0; each pin must be one of PINS
proc when_levels {w pins} {
    set r [dict create]
    if {$w eq ""} { return $r }
    foreach t [split [string map {" " ""} $w] &] {
        set v [expr {[string index $t 0] ne "!"}]
        set n [string trimleft $t !]
        if {$n ni $pins} { error "when \"$w\": $n is not another input of the cell" }
        dict set r $n $v
    }
    return $r
}

# flop arcs: the ff group says which inputs set the state; see plan_seq in char/lib_seq_check.tcl
proc plan_seq {i g p outup} { plan_seq_arc $i $g $p $outup }

# ------------------------------------------------------------------ the bench
proc run {corner libfile dir args} {
    lassign [corner $corner] vdd temp
    if {![file exists $libfile]} { die "no Liberty file $libfile" }
    models_of $corner
    if {[catch {edge_load $corner} msg]} { die $msg }
    if {[catch {lib_read $libfile} lib]} { die "$libfile: $lib" }
    file mkdir $dir
    set n 0; set failed 0
    foreach c $args {
        puts "cell [incr n] of [llength $args]: $c ($corner)"
        file delete -force $dir/$c.txt
        if {[catch {cell_info $c} i]} { die $i }
        set g [lib_groups $lib cell [dict get $i name]]
        if {[llength $g] != 1} { result $dir $c [list "no Liberty cell [dict get $i name]"] {}; set failed 1; continue }
        if {[catch {plans $i [lindex $g 0]} ps]} { result $dir $c [list "cannot plan: $ps"] {}; set failed 1; continue }
        set bad {}; set lines {}; set k 0
        if {$ps eq ""} {
            if {[llength [dict get $i inputs]] && [llength [dict get $i outputs]]} {
                lappend bad "the Liberty has no timing arc for a cell with inputs and outputs"
            } else {
                lappend lines "no timing arcs (no [expr {[llength [dict get $i inputs]] ? "outputs" : "inputs"}])"
            }
        }
        foreach p $ps {
            lassign [check_arc $corner $dir $i $p $vdd $temp [incr k]] b l
            lappend bad {*}$b; lappend lines {*}$l
        }
        if {[catch {check_leak $corner $dir $i [lindex $g 0] $vdd} bl]} { set bl [list [list "leakage: $bl"] {}] }
        lassign $bl b l
        lappend bad {*}$b; lappend lines {*}$l
        result $dir $c $bad $lines
        if {[llength $bad]} { set failed 1 }
    }
    exit $failed
}

# one arc (number N of the cell): its own ngspice session (models read once), one tran per point; returns
# {faults lines}
proc check_arc {corner dir i p vdd temp n} {
    set c [dict get $i cell]
    set l [string tolower $c]
    set net [deck_head "re-simulation check of $c at $corner: char/lib_check.tcl" $corner]
    append net "Vsup vsup 0 DC $vdd\n"
    append net [cell_bench $i $p $vdd]
    set ctl ""
    set ids [dict create]
    for {set k 0} {$k < 5} {incr k} {
        lassign [lindex [dict get $p points] $k] slew load tv
        append ctl "alterparam s_$l = [format %.6g [expr {$slew * 1e-9}]]\n"
        append ctl "alterparam c_$l = [format %.6g [expr {$load * 1e-12}]]\n"
        append ctl "reset\n"
        set tstop [expr {[dict get $p t0] + [edge_after [expr {$slew * 1e-9}]] + 6 * $tv * 1e-9 + 0.5e-9}]
        append ctl [format "tran 1p %.6g 0 2p\n" $tstop]
        set id m$k
        dict set ids $k $id
        append ctl "[meas_line $c $p $id $vdd]\ndestroy all\n"
    }
    # each cell in a folder of its own (cells are checked in parallel; ngspice reads .spiceinit there)
    set wd [file join $dir $c]
    if {$n > 1} { append wd _$n }
    file mkdir $wd
    spit $wd/$c.cir "$net.control\nset num_threads=1\n$ctl\nquit\n.endc\n.end\n"
    set t0 [clock milliseconds]
    lassign [ngspice_batch $wd $c.cir $wd/$c.log] rc msg
    puts [format "ngspice %s %s: 5 points in %.1f s" $c $corner [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set res [meas_values $wd/$c.log]
    set bad {}; set lines {}
    set w [expr {[dict get $p when] ne "" ? " when [dict get $p when]" : ""}]
    lappend lines "arc: [dict get $p rel] -> [dict get $p out] [dict get $p table]$w ([dict get $p type], timing group [dict get $p tindex] of pin [dict get $p out])"
    for {set k 0} {$k < 5} {incr k} {
        lassign [lindex [dict get $p points] $k] slew load tv what
        set id [dict get $ids $k]
        if {![dict exists $res $id]} { lappend bad "no measurement at slew $slew ns, load $load pF (see $wd/$c.log)"; continue }
        set sim [expr {[dict get $res $id] * 1e9}]
        set err [expr {($tv - $sim) / $sim}]
        set line [format "slew %.4f ns load %.5f pF (%s): table %.4f ns, simulated %.4f ns, error %+.1f %%" $slew $load $what $tv $sim [expr {100 * $err}]]
        lappend lines $line
        if {abs($err) > $::TOL} { lappend bad "$line (limit [expr {round(100 * $::TOL)}] %)" }
    }
    if {$rc && ![llength $bad]} { lappend bad "ngspice failed: [lindex [split $msg \n] 0]" }
    list $bad $lines
}

proc result {dir c bad lines} {
    set head [expr {[llength $bad] ? "FAIL $c: [lindex $bad 0]" : "PASS $c"}]
    if {[llength $bad] > 1} { append head " (and [expr {[llength $bad] - 1}] more)" }
    spit $dir/$c.txt [join [concat [list $head] $bad [list ""] $lines] \n]\n
    puts $head
}

# the cell's RC subckt and its instance X_<cell>: supplies on vsup and 0, every other pin on r_<cell>_<pin>
proc cell_instance {i} {
    set c [string tolower [dict get $i cell]]
    set name [dict get $i name]
    lassign [read_subckt [dict get $i netlist] $name] ports body
    set conn {}
    foreach x $ports {
        switch -- $x {
            VPWR - VPB { lappend conn vsup }
            VGND - VNB { lappend conn 0 }
            default    { lappend conn r_${c}_[string tolower $x] }
        }
    }
    return ".subckt $name $ports\n$body.ends\nX_$c $conn $name\n"
}
# the cell's instance, its sources and load.  Nets r_<cell>_<pin>; params s_<cell> (slew), c_<cell> (load)
proc cell_bench {i p vdd} {
    set c [string tolower [dict get $i cell]]
    set t [cell_instance $i]
    append t ".param s_$c = 0.1n c_$c = 5f\n"
    if {[string match combinational* [dict get $p type]]} {
        set rel [dict get $p rel]
        set t0 [format %.4g [expr {[dict get $p t0] * 1e9}]]
        set pre "0 0 0.05n 0 0.07n $vdd"
        foreach q [dict get $i inputs] {
            if {$q eq $rel} continue
            set v [expr {[dict get $p statics $q] * $vdd}]
            if {$q in [dict get $p clocks] && $v > 0} {
                append t "V_${c}_[string tolower $q] r_${c}_[string tolower $q] 0 PWL($pre)\n"
            } else {
                append t "V_${c}_[string tolower $q] r_${c}_[string tolower $q] 0 DC $v\n"
            }
        }
        lassign [expr {[dict get $p relup] ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
        # the related pin's edge (the characterizer's measured edge, lib_common.tcl) crosses 50 % at t0
        set ramp [edge_param $t0 s_$c $v0 $v1]
        if {$rel in [dict get $p clocks] && $v0 > 0} {
            append t "V_${c}_[string tolower $rel] r_${c}_[string tolower $rel] 0 PWL($pre $ramp)\n"
        } else {
            append t "V_${c}_[string tolower $rel] r_${c}_[string tolower $rel] 0 PWL(0 $v0 $ramp)\n"
        }
    } else {
        append t [seq_sources $i $p $c $vdd]
    }
    foreach o [dict get $i outputs] {
        if {$o eq [dict get $p out]} {
            append t "C_${c}_[string tolower $o] r_${c}_[string tolower $o] 0 'c_$c'\n"
        } else {
            append t "C_${c}_[string tolower $o] r_${c}_[string tolower $o] 0 0.5f\n"
        }
    }
    return $t
}
# t0 of a plan: when the related pin's edge starts
proc meas_line {c p id vdd} {
    set l [string tolower $c]
    set rel r_${l}_[string tolower [dict get $p rel]]
    set out r_${l}_[string tolower [dict get $p out]]
    set half [expr {$vdd / 2}]
    set redge [expr {[dict get $p relup] ? "rise" : "fall"}]
    set oedge [expr {[dict get $p table] eq "cell_rise" ? "rise" : "fall"}]
    format "meas tran %s trig v(%s) val=%g %s=1 td=%.6g targ v(%s) val=%g %s=1 td=%.6g" \
        $id $rel $half $redge [expr {[dict get $p t0] - 0.05e-9}] $out $half $oedge [expr {[dict get $p t0] - 0.05e-9}]
}

set args [lassign $argv mode]
switch -- $mode {
    run     { if {[llength $args] < 4} { die "usage: lib_check.tcl run CORNER LIBFILE OUTDIR CELL..." }; run {*}$args }
    verdict { verdict {*}$args }
    default { die "usage: lib_check.tcl run CORNER LIBFILE OUTDIR CELL... | verdict ?-damaged? OUTDIR CELL" }
}
