# The windows of one chain at one corner and frequency searched on the routed chains block's RC extraction
# (PIPE_SOURCE=block), starting from the edges reports/robustness.md states for the cells-joined netlists
# (make sweep-blockcheck; pipeline/blockcheck.tcl puts them beside the report's):
#   duty min and max at zero skew: from the report's passing point, outwards while it passes or inwards
#     while it fails (find_edge: doubling steps, then bisection to 1 %);
#   the skew window at the report's best duty, moved into the block's duty window if it fell outside
#     (skew_window, then refine_window: 5 ps).
# The best duty is not searched again on the block (the skew window is where the report's best duty lands).
# Sourced by pipeline/sweep.tcl: tclsh pipeline/sweep.tcl blockedges CORNER FAM test|low OUTDIR REPORT

proc duty_test {tag T du} { passes $tag $T $du 0 }
# the edges of one report row set: rows for this corner, family and frequency -> dict lo hi best del adv (units)
proc reported_window {rows} {
    set w [dict create]
    foreach r $rows {
        switch -- [dict get $r edge] {
            "duty min"      { dict set w lo [du_of [dict get $r pass]] }
            "duty max"      { dict set w hi [du_of [dict get $r pass]] }
            "skew delayed"  { dict set w del [su_of [dict get $r pass]]; regexp {duty ([0-9.]+) %} [dict get $r at] -> d; dict set w best [du_of "$d %"] }
            "skew advanced" { dict set w adv [su_of [dict get $r pass]] }
        }
    }
    foreach k {lo hi best del adv} { if {![dict exists $w $k]} { error "the report states no $k edge for this chain" } }
    return $w
}
# a coroutine job: the block's window, searched from the reported one REP
proc block_window {tag T rep} {
    set r [dict create T $T reported $rep]
    set mid [expr {([dict get $rep lo] + [dict get $rep hi]) / 2}]
    if {![duty_test $tag $T $mid]} { dict set r empty $mid; return [list done $r] }
    lassign [find_edge [list duty_test $tag $T] $mid [dict get $rep lo] -1 1 1] lo lo_f
    lassign [find_edge [list duty_test $tag $T] $mid [dict get $rep hi] 1 1 99] hi hi_f
    dict set r lo $lo; dict set r lo_fail $lo_f; dict set r hi $hi; dict set r hi_fail $hi_f
    set best [expr {min(max([dict get $rep best], $lo), $hi)}]
    set sw [skew_window $tag $T $best [dict create del [dict get $rep del] adv [dict get $rep adv]] 1]
    dict set r skew [refine_window $tag $T $sw]
    return [list done $r]
}
proc blockedges {corner fam fname dir report} {
    if {![dict exists $::FREQ $fname]} { error "unknown frequency '$fname' ([join [dict keys $::FREQ] { or }])" }
    set f [expr {[dict get $::FREQ $fname] / 1e9}]
    if {[pipe_source] ne "block"} { error "blockedges needs PIPE_SOURCE=block (the chains block's descriptions)" }
    if {$fam ni {dom ilp}} { error "unknown family '$fam' (dom or ilp)" }
    set rows {}
    foreach r [read_edges $report] {
        if {[dict get $r corner] eq $corner && [dict get $r fam] eq $fam && abs([dict get $r f] - $f) < 1e-6} { lappend rows $r }
    }
    if {![llength $rows]} { error "$report states no edge for $fam at $corner, $f GHz" }
    set T [expr {1e-9 / $f}]
    set rep [reported_window $rows]
    file mkdir $dir
    need_flop_clocks $report $corner
    write_deck $dir $corner [list [chain_spec $fam $fam {}]]
    ng_open $dir
    set ::CACHE [dict create]; set ::NRUN 0
    set res [lockstep $corner [dict create $fam [list block_window $fam $T $rep]]]
    ng_close
    set r [dict get $res $fam]
    dict set r corner $corner; dict set r fam $fam; dict set r f $f; dict set r runs $::NRUN
    set fh [open $dir/result.tcl w]; puts $fh $r; close $fh
    puts "blockedges $corner $fam $f GHz: $::NRUN runs"
}
