# A small Liberty reader for the checks: lib_read FILE -> the top group as a tree node
#   node = dict type NAME args {ARG...} attrs {KEY VALUE ...} (simple attributes, last wins)
#               complex {{KEY {ARG...}} ...} groups {node ...}
# Quoted strings lose their quotes; `\` line continuations are joined; comments are dropped.
proc lib_tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set toks {}
    set n [string length $text]; set k 0
    while {$k < $n} {
        set c [string index $text $k]
        if {[string is space $c]} { incr k; continue }
        if {$c in {( ) \{ \} : ; ,}} { lappend toks [list p $c]; incr k; continue }
        if {$c eq "\""} {
            set e [string first "\"" $text [expr {$k + 1}]]
            if {$e < 0} { error "unterminated string" }
            lappend toks [list s [string range $text [expr {$k + 1}] [expr {$e - 1}]]]
            set k [expr {$e + 1}]; continue
        }
        if {![regexp -start $k -indices {[^\s(){}:;,"]+} $text r]} { error "bad text at $k" }
        lassign $r a b
        lappend toks [list w [string range $text $a $b]]
        set k [expr {$b + 1}]
    }
    return $toks
}
proc lib_read {file} {
    set h [open $file]; set text [read $h]; close $h
    set ::LT [lib_tokens $text]; set ::LK 0
    set g [lib_statement]
    if {$g eq "" || [dict get $g kind] ne "group"} { error "$file: no library group" }
    return [dict get $g node]
}
proc isp {t c} { expr {[lindex $t 0] eq "p" && [lindex $t 1] eq $c} }
proc lt_next {} { set t [lindex $::LT $::LK]; incr ::LK; return $t }
proc lt_peek {} { lindex $::LT $::LK }
proc lt_expect {p} {
    set t [lt_next]
    if {![isp $t $p]} { error "Liberty: expected '$p' near token $::LK, got '[lindex $t 1]'" }
}
# one statement: NAME : VALUE ;  |  NAME ( ARGS ) ;  |  NAME ( ARGS ) { STATEMENTS }
proc lib_statement {} {
    set t [lt_next]
    if {[lindex $t 0] ne "w"} { error "Liberty: expected a name near token $::LK, got '[lindex $t 1]'" }
    set name [lindex $t 1]
    set t [lt_next]
    if {[isp $t :]} {
        set v {}
        while {![isp [set t [lt_next]] {;}]} {
            if {$t eq ""} { error "Liberty: missing ; after $name" }
            lappend v [lindex $t 1]
        }
        return [dict create kind attr name $name value [join $v " "]]
    }
    if {![isp $t (]} { error "Liberty: expected ':' or '(' after $name" }
    set args {}
    while {![isp [set t [lt_next]] )]} {
        if {$t eq ""} { error "Liberty: missing ) after $name" }
        if {![isp $t ,]} { lappend args [lindex $t 1] }
    }
    set t [lt_peek]
    if {[isp $t {;}]} { lt_next; return [dict create kind complex name $name args $args] }
    if {[isp $t "\{"]} {
        lt_next
        set node [dict create type $name args $args attrs {} complex {} groups {}]
        while {![isp [lt_peek] "\}"]} {
            if {[lt_peek] eq ""} { error "Liberty: group $name ($args) is not closed" }
            set s [lib_statement]
            switch [dict get $s kind] {
                attr    { dict set node attrs [dict get $s name] [dict get $s value] }
                complex { dict lappend node complex [list [dict get $s name] [dict get $s args]] }
                group   { dict lappend node groups [dict get $s node] }
            }
        }
        lt_next
        return [dict create kind group node $node]
    }
    # a complex attribute whose ; is missing
    return [dict create kind complex name $name args $args]
}
# child groups of NODE of TYPE (optionally with first argument ARG)
# the cell group of sky130_lp_sc_12t__CELL in the Liberty file IN (the damaged cases of tests/cases), or an error
proc lib_cell_group {in cell} {
    set name sky130_lp_sc_12t__$cell
    set g [lib_groups [lib_read $in] cell $name]
    if {[llength $g] != 1} { error "no cell $name in $in" }
    lindex $g 0
}
proc lib_groups {node type {arg ""}} {
    set r {}
    foreach g [dict get $node groups] {
        if {[dict get $g type] ne $type} continue
        if {$arg ne "" && [lindex [dict get $g args] 0] ne $arg} continue
        lappend r $g
    }
    return $r
}
proc lib_attr {node key {default ""}} {
    if {[dict exists $node attrs $key]} { return [dict get $node attrs $key] }
    return $default
}
proc lib_complex {node key} {
    foreach c [dict get $node complex] { if {[lindex $c 0] eq $key} { return [lindex $c 1] } }
    return ""
}
# a table group -> {index_1 index_2 values} as numbers (index_2 empty for 1-D)
proc lib_table {g} {
    set num {x {lmap v [split $x ,] {string trim $v}}}
    set i1 [apply $num [join [lib_complex $g index_1] ,]]
    set i2 [apply $num [join [lib_complex $g index_2] ,]]
    set vals [lmap row [lib_complex $g values] {apply $num $row}]
    list $i1 $i2 $vals
}
# bilinear interpolation (extrapolation outside) of a 2-D table at (x, y), as a flow tool does
proc lib_interp {i1 i2 vals x y} {
    lassign [bracket $i1 $x] a fa
    lassign [bracket $i2 $y] b fb
    set v00 [lindex $vals $a $b];       set v01 [lindex $vals $a [expr {$b + 1}]]
    set v10 [lindex $vals [expr {$a + 1}] $b]; set v11 [lindex $vals [expr {$a + 1}] [expr {$b + 1}]]
    expr {(1 - $fa) * ((1 - $fb) * $v00 + $fb * $v01) + $fa * ((1 - $fb) * $v10 + $fb * $v11)}
}
proc bracket {idx x} {
    set n [llength $idx]
    set k 0
    while {$k < $n - 2 && $x > [lindex $idx [expr {$k + 1}]]} { incr k }
    set lo [lindex $idx $k]; set hi [lindex $idx [expr {$k + 1}]]
    list $k [expr {($x - $lo) / ($hi - $lo)}]
}

# The arc the re-simulation check (char/lib_check.tcl) takes for a cell, and the points it simulates.
# The candidates are every {output pin, timing group index within it, cell_rise|cell_fall}, in Liberty order; the cell
# name picks one (sum of its character codes modulo their number), so each cell gets a fixed, different
# choice.  The points: the middle of the table square slews [2,3] x loads [3,4] (geometric mean of the
# indices: an interpolated value) and that square's four corners (grid values).
proc resim_candidates {cellgroup} {
    set r {}
    foreach pin [lib_groups $cellgroup pin] {
        set t 0
        foreach g [lib_groups $pin timing] {
            foreach tn {cell_rise cell_fall} {
                if {[llength [lib_groups $g $tn]]} { lappend r [list [lindex [dict get $pin args] 0] $t $tn] }
            }
            incr t
        }
    }
    return $r
}
proc resim_pick {name n} {
    set s 0
    foreach ch [split $name ""] { incr s [scan $ch %c] }
    expr {$s % $n}
}
set ::RESIM_SQUARE {2 3}
