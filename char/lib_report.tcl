# tclsh char/lib_report.tcl OUT.md TTLIB RESIMDIR_TT RESIMDIR_SS CELL... : reports/views.md
#   per cell: the arc and leakage state the re-simulation check took and their errors at tt and ss
#   (char/lib_check.tcl results); every cell's leakage against the kit's;
#   at tt, our table against the kit's sky130_fd_sc_hd tt_025C_1v80 table of the namesake (same function and
#   drive), both interpolated at 0.1 ns input slew and 5 fF load, for every arc the two cells share
#   (cell_rise and cell_fall).  The kit's tables come from its own characterization, not from the netlist
#   we simulate (TOOLCHAIN.md): a rough reference only.
source [file join [file dirname [file normalize [info script]]] lib_common.tcl]
source [file join $::HERE lib_parse.tcl]
lassign $argv out ttlib rtt rss
set cells [lrange $argv 4 end]
if {![llength $cells]} { die "usage: lib_report.tcl OUT.md TTLIB RESIMDIR_TT RESIMDIR_SS CELL..." }
set kitlib [file join $::env(PDK_ROOT) sky130A libs.ref $::KIT lib ${::KIT}__tt_025C_1v80.lib]
foreach f [list $ttlib $kitlib] { if {![file exists $f]} { die "no Liberty file $f" } }

# one cell group of a large Liberty file, cut out by brace matching and parsed
proc cell_of {text name} {
    set k [string first "cell (\"$name\")" $text]
    if {$k < 0} { return "" }
    set b [string first "\{" $text $k]
    set depth 0; set n [string length $text]
    for {set j $b} {$j < $n} {incr j} {
        set ch [string index $text $j]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { if {[incr depth -1] == 0} break }
    }
    set tmp [file join $::BUILD char report_cell.lib]
    file mkdir [file dirname $tmp]
    spit $tmp "library (x) \{\n[string range $text $k $j]\n\}\n"
    lindex [lib_groups [lib_read $tmp] cell] 0
}
# {related output table} -> interpolated value at (0.1 ns, 0.005 pF)
proc point_values {g} {
    set r [dict create]
    foreach pin [lib_groups $g pin] {
        foreach t [lib_groups $pin timing] {
            foreach tn {cell_rise cell_fall} {
                set tg [lib_groups $t $tn]
                if {![llength $tg]} continue
                lassign [lib_table [lindex $tg 0]] i1 i2 v
                if {[llength $i2] < 2} continue
                dict set r [list [lib_attr $t related_pin] [lindex [dict get $pin args] 0] $tn] [lib_interp $i1 $i2 $v 0.1 0.005]
            }
        }
    }
    return $r
}
proc first_lines {f n} {
    if {![file exists $f]} { return [list "(no result)"] }
    lrange [split [string trim [slurp $f]] \n] 0 [expr {$n - 1}]
}

set ours [slurp $ttlib]
set kit [slurp $kitlib]
set md "# Liberty views: re-simulation and comparison with the kit\n\n"
append md "Written by \`char/lib_report.tcl\` from \`[file tail $ttlib]\` and the re-simulation check (\`char/lib_check.tcl\`).\n\n"
append md "## Re-simulated arc and leakage state per cell (fresh bench, same RC netlist; limit 10 %)\n\n"
append md "| cell | corner | arc | result | worst error | leakage state | table (nW) | simulated (nW) |\n|---|---|---|---|---|---|---|---|\n"
foreach c $cells {
    foreach {corner dir} [list tt $rtt ss $rss] {
        set lines [first_lines [file join $dir $c.txt] 20]
        set head [lindex $lines 0]
        set arc "-"; set worst ""; set lk {- - -}
        foreach l $lines {
            if {[regexp {^arc: (.*)$} $l -> a]} { set arc $a }
            if {[regexp {^slew .*error ([-+][0-9.]+) %} $l -> e]} { if {$worst eq "" || abs($e) > abs($worst)} { set worst $e } }
            if {[regexp {^leakage when "([^"]*)": table (\S+) nW, simulated (\S+) nW} $l -> w tv sv]} {
                set lk [list [expr {$w eq "" ? "(one)" : $w}] $tv $sv]
            }
        }
        set res [expr {[string match "PASS*" $head] ? "PASS" : [string range $head 0 60]}]
        append md "| $c | $corner | $arc | $res | [expr {$worst eq "" ? "-" : "$worst %"}] | [join $lk " | "] |\n"
    }
}
append md "\n## Against the kit's tt_025C_1v80 table at 0.1 ns slew, 5 fF (delay, ns)\n\n"
append md "| cell | kit namesake | arc | ours | kit | ours / kit |\n|---|---|---|---|---|---|\n"
foreach c $cells {
    set g [cell_of $ours ${::LIB}__$c]
    if {$g eq ""} continue
    set k [cell_of $kit sky130_fd_sc_hd__$c]
    if {$k eq ""} { append md "| $c | (none) | | | | |\n"; continue }
    set a [point_values $g]; set b [point_values $k]
    if {![dict size $a]} { append md "| $c | sky130_fd_sc_hd__$c | (no delay arcs) | | | |\n"; continue }
    dict for {key v} $a {
        lassign $key rel o tn
        if {![dict exists $b $key]} { append md "| $c | sky130_fd_sc_hd__$c | $rel -> $o $tn | [format %.4f $v] | - | - |\n"; continue }
        set kv [dict get $b $key]
        append md [format "| %s | sky130_fd_sc_hd__%s | %s -> %s %s | %.4f | %.4f | %.2f |\n" $c $c $rel $o $tn $v $kv [expr {$v / $kv}]]
    }
}
# leakage: the kit's own characterization used other models and settings (a rough reference, as the delays)
append md "\n## Cell leakage against the kit's tt_025C_1v80 (cell_leakage_power, mean over the states, pW)\n\n"
append md "| cell | ours | kit | ours / kit |\n|---|---|---|---|\n"
foreach c $cells {
    set g [cell_of $ours ${::LIB}__$c]
    if {$g eq "" || [set v [lib_attr $g cell_leakage_power]] eq ""} continue
    set k [cell_of $kit sky130_fd_sc_hd__$c]
    set kv [expr {$k eq "" ? "" : [lib_attr $k cell_leakage_power]}]
    if {$kv eq ""} { append md [format "| %s | %.2f | - | - |\n" $c [expr {$v * 1e3}]]; continue }
    set ratio "-"
    if {$kv > 0} { set ratio [format %.2f [expr {$v / $kv}]] }
    append md [format "| %s | %.2f | %.2f | %s |\n" $c [expr {$v * 1e3}] [expr {$kv * 1e3}] $ratio]
}
# the characterization time (make lib-time) and each cell's time in that run (its characterization logs)
append md "\n## Characterization time\n\n"
set tf [expr {[info exists ::env(LIB_TIME)] ? $::env(LIB_TIME) : ""}]
if {$tf eq "" || ![file exists $tf]} {
    append md "Not measured in this build (run \`make lib-time\` before \`make lib-report\`).\n"
} else {
    lassign [string trim [slurp $tf]] wall user sys l0 l1 ncore which
    if {$which eq ""} { set which 0,1 }
    append md [format "Every cell at tt and ss from an empty build/char on %s cores (\`make lib-time\`: taskset -c %s, make -j2\n" $ncore $which]
    append md [format "liberty; cells, RC netlists and models already built): **%.0f s wall (%.1f min)**, %.0f s user + %.0f s system CPU.\n" \
        $wall [expr {$wall / 60.0}] $user $sys]
    append md "The machine's load average was $l0 before and $l1 after (8 cores shared with other jobs), so the times are\n"
    append md "upper bounds for two free cores.\n\n"
    append md "| cell | tt (s) | ss (s) |\n|---|---|---|\n"
    set tot 0.0
    foreach c $cells {
        set row "| $c |"
        foreach k {tt ss} {
            set f [file join $::BUILD char $k $c.log]
            set t "-"
            if {[file exists $f] && [regexp {characterized in ([0-9.]+) s} [slurp $f] -> t]} { set tot [expr {$tot + $t}] }
            append row " $t |"
        }
        append md "$row\n"
    }
    set warn 0
    foreach f [glob -nocomplain [file join $::BUILD char * *.log]] { incr warn [regexp -all -line {^warning: search} [slurp $f]] }
    append md [format "\nSum of the cells' times: %.0f s (they run two at a time).  Flop searches that stopped before\n" $tot]
    append md "their 5 ps tolerance (a warning in the cell's log): $warn.\n"
}
file mkdir [file dirname $out]
spit $out $md
puts "wrote $out"
