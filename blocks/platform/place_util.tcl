# Platform procedures for the block flow (OpenROAD Tcl, odb).  Sourced by blocks/flow.tcl.
source $::ROOT/tech/template.tcl

# the tap pitch our platform uses: the smallest of tech/template.tcl TAPTABLE
proc tap_pitch {} { tcl::mathfunc::min {*}[lmap r $::TAPTABLE {lindex $r 2}] }

proc um {v} { expr {round($v * 1000)} }

# core width and height (um) for cell AREA at UTIL %: height a whole number of rows, width a whole number
# of tap pitches plus one tap (taps sit at both row ends), near the aspect ratio ASPECT (height / width)
proc core_size {area util aspect} {
    set h [dict get $::T height]; set s [dict get $::T track_x]; set p [tap_pitch]
    set core [expr {$area * 100.0 / $util}]
    set rows [expr {max(1, round(sqrt($core * $aspect) / $h))}]
    set n [expr {max(1, int(ceil(($core / ($rows * $h) - $s) / $p)))}]
    list [expr {$n * $p + $s}] [expr {$rows * $h}]
}

# a tap_1 in every row at the row start and every PITCH um after, the last one at the row end:
# no point of a row is further than PITCH/2 from a tap (tech/template.tcl TAPTABLE)
proc place_taps {block master pitch} {
    set m [[ord::get_db] findMaster $master]
    if {$m eq "NULL"} { die "no tap master $master" }
    set n 0
    foreach row [$block getRows] {
        lassign [$row getOrigin] x0 y0
        set x1 [[$row getBBox] xMax]
        set xs {}
        for {set x $x0} {$x + [$m getWidth] <= $x1} {incr x [um $pitch]} { lappend xs $x }
        if {[lindex $xs end] + [$m getWidth] < $x1} { lappend xs [expr {$x1 - [$m getWidth]}] }
        foreach x $xs {
            set i [odb::dbInst_create $block $m TAP_[incr n]]
            $i setOrient [$row getOrient]
            $i setLocation $x $y0
            $i setPlacementStatus FIRM
        }
    }
    return $n
}

# rows from the bottom, each with its placed instances' x spans
proc row_spans {block row} {
    set b [$row getBBox]; set spans {}
    foreach i [$block getInsts] {
        if {![$i isPlaced]} continue
        set ib [$i getBBox]
        if {[$ib yMin] == [$b yMin]} { lappend spans [list [$ib xMin] [$ib xMax]] }
    }
    lsort -integer -index 0 $spans
}

# hand-place each ring: for every {prefix row col} its stages <prefix>s0.. then its tap buffer <prefix>ck (or,
# when the first field is a list of instance names, those in order),
# side by side from site column COL of row ROW (@INST: from the x of instance INST, placed before), stepping
# over taps, going on in the next row when one is full.  Returns the instances, placed FIRM.
proc place_rings {block table} {
    set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
    set site [um [dict get $::T track_x]]
    set placed {}
    foreach {pre r col} $table {
        set insts {}
        if {[llength $pre] > 1} {
            # an explicit list of instance names, placed in that order
            foreach n $pre { if {[set i [$block findInst $n]] eq "NULL"} { die "no instance $n to hand-place" }; lappend insts $i }
            set pre [lindex $pre 0]
        } else {
            for {set k 0} {[set i [$block findInst ${pre}s$k]] ne "NULL"} {incr k} { lappend insts $i }
            if {[set i [$block findInst ${pre}ck]] ne "NULL"} { lappend insts $i }
        }
        if {![llength $insts]} { die "no ring instances ${pre}s0.." }
        set x -1
        foreach i $insts {
            set w [[$i getMaster] getWidth]
            while 1 {
                if {$r >= [llength $rows]} { die "ring $pre does not fit in the core" }
                set row [lindex $rows $r]
                lassign [$row getOrigin] x0 y0
                if {$x < 0} { set x [col_x $block $col $x0 $site] }
                foreach s [row_spans $block $row] {
                    lassign $s a b
                    if {$x < $b && $x + $w > $a} { set x $b }
                }
                if {$x + $w <= [[$row getBBox] xMax]} break
                incr r; set x -1
            }
            $i setOrient [$row getOrient]
            $i setLocation $x $y0
            $i setPlacementStatus FIRM
            lappend placed $i
            incr x $w
        }
        incr r
    }
    set ::RINGS [lmap i $placed {list [$i getName] [[$i getMaster] getName] [$i getLocation] [$i getOrient]}]
    return $placed
}

# x of a start column: a site number, or @INST (that placed instance's x)
proc col_x {block col x0 site} {
    if {[string index $col 0] ne "@"} { return [expr {$x0 + $col * $site}] }
    set i [$block findInst [string range $col 1 end]]
    if {$i eq "NULL" || ![$i isPlaced]} { die "no placed instance [string range $col 1 end] to align with" }
    lindex [$i getLocation] 0
}

# the pairs of ALIKE ({instances twins what}, what: x and/or orient) whose twin is not at the same x (or in
# the same orientation): one line each
proc check_alike {block alike} {
    set bad {}
    foreach a $alike {
        lassign $a as bs what
        if {[llength $as] != [llength $bs]} { lappend bad "[llength $as] instances against [llength $bs]"; continue }
        foreach an $as bn $bs {
            set i [$block findInst $an]; set j [$block findInst $bn]
            if {$i eq "NULL" || $j eq "NULL"} { lappend bad "$an/$bn: no such instance"; continue }
            if {"x" in $what && [lindex [$i getLocation] 0] != [lindex [$j getLocation] 0]} {
                lappend bad "$an x [lindex [$i getLocation] 0], $bn x [lindex [$j getLocation] 0]"
            }
            if {"orient" in $what && [$i getOrient] ne [$j getOrient]} { lappend bad "$an [$i getOrient], $bn [$j getOrient]" }
        }
    }
    return $bad
}

# run BODY with set_dont_touch lifted from the hand-placed cells (global_connect skips dont_touch cells'
# power pins, ODB-0383), then put it back
proc dont_touch_lifted {body} {
    foreach r $::RINGS { unset_dont_touch [lindex $r 0] }
    uplevel 1 $body
    foreach r $::RINGS { set_dont_touch [lindex $r 0] }
}

# the names of hand-placed cells that are gone, changed master or moved
proc check_rings {block insts} {
    set bad {}
    foreach r $::RINGS {
        lassign $r name master loc orient
        set i [$block findInst $name]
        if {$i eq "NULL" || [[$i getMaster] getName] ne $master || [$i getLocation] ne $loc || [$i getOrient] ne $orient} {
            lappend bad $name
        }
    }
    return $bad
}

# violations left by the detailed router (its -output_drc report)
proc drt_violations {f} {
    if {![file exists $f]} { return 0 }
    set fh [open $f]; set n [regexp -all -line {^\s*violation type} [read $fh]]; close $fh
    return $n
}

# the numbers reports/block.md needs, as a Tcl dict file
proc write_stats {block f viol lef} {
    set die [$block getDieArea]; set core [$block getCoreArea]
    set dbu [$block getDefUnits]
    set a2 [expr {double($dbu) * $dbu}]
    set cells {}; set logic 0.0
    foreach i [$block getInsts] {
        set m [$i getMaster]
        dict incr cells [$m getName]
        if {![string match *fill* [$m getName]] && ![string match *decap* [$m getName]]} {
            set logic [expr {$logic + [$m getWidth] * [$m getHeight] / $a2}]
        }
    }
    # routed signal wire length (um), summed from OpenROAD's per-net report
    report_wire_length -net * -detailed_route -file $f.wire
    set fh [open $f.wire]; set wl 0.0
    foreach {- v} [regexp -all -inline -line {^drt: \S+ ([0-9.]+)} [read $fh]] { set wl [expr {$wl + $v}] }
    close $fh
    set coreA [expr {[$core dx] * [$core dy] / $a2}]
    set fh [open $f w]
    puts $fh [list die_um [list [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]]]
    puts $fh [list core_um [list [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}]]]
    puts $fh [list cell_area_um2 [format %.2f $logic] util_pct [format %.1f [expr {100 * $logic / $coreA}]]]
    puts $fh [list cells $cells]
    puts $fh [list wire_um [format %.1f $wl] router_violations $viol lef $lef]
    puts $fh [list rings $::RINGS]
    close $fh
}

# points for naming nets in a flat extraction: every block pin (its first shape) and each net of NETS (its
# driver's first pin shape), one line "name magic_layer x y" (um) a point inside that shape
proc write_probes {block f nets} {
    set dbu [$block getDefUnits]
    set mlay {li1 locali met1 metal1 met2 metal2 met3 metal3 met4 metal4 met5 metal5}
    set fh [open $f w]
    foreach bt [$block getBTerms] {
        set bp [lindex [$bt getBPins] 0]
        set bx [lindex [$bp getBoxes] 0]
        puts $fh [list [$bt getName] [dict get $mlay [[$bx getTechLayer] getName]] \
            [expr {([$bx xMin] + [$bx xMax]) / 2.0 / $dbu}] [expr {([$bx yMin] + [$bx yMax]) / 2.0 / $dbu}]]
    }
    foreach n $nets {
        set net [$block findNet $n]
        if {$net eq "NULL"} { die "no net $n to probe" }
        set drv ""
        foreach it [$net getITerms] { if {[$it isOutputSignal]} { set drv $it } }
        if {$drv eq ""} { die "net $n has no driver" }
        lassign [lindex [$drv getGeometries] 0] lay r
        puts $fh [list $n [dict get $mlay [$lay getName]] \
            [expr {([$r xMin] + [$r xMax]) / 2.0 / $dbu}] [expr {([$r yMin] + [$r yMax]) / 2.0 / $dbu}]]
    }
    close $fh
}

# points on cell-internal nodes for the flat RC extraction: for each {name inst label} of PROBES, the position
# of the cell's own label LABEL (from its Magic layout CELLDIR/<c>/<master>.mag, 0.005 um units) in the block,
# one line "name layer x y node" (node: a label only, not a port)
proc write_inner_probes {block f probes celldir} {
    set fh [open $f a]
    foreach p $probes {
        lassign $p name iname label
        set i [$block findInst $iname]
        if {$i eq "NULL"} { die "no instance $iname to probe" }
        set m [[$i getMaster] getName]
        set c [regsub {^[^_]+_[^_]+_[^_]+_[^_]+__} $m {}]
        set mag [file join $celldir $c $m.mag]
        if {![file readable $mag]} { die "cannot read $mag for the label $label of $iname" }
        set mh [open $mag]; set t [read $mh]; close $mh
        if {![regexp -line "^rlabel (\\S+) (-?\\d+) (-?\\d+) \\S+ \\S+ \\d+ $label\$" $t -> lay lx ly]} { die "$mag has no label $label" }
        set dbu [$block getDefUnits]
        set b [$i getBBox]
        set x [expr {[$b xMin] / double($dbu) + $lx * 0.005}]
        switch [$i getOrient] {
            R0 { set y [expr {[$b yMin] / double($dbu) + $ly * 0.005}] }
            MX { set y [expr {[$b yMax] / double($dbu) - $ly * 0.005}] }
            default { die "$iname: orientation [$i getOrient] not handled" }
        }
        puts $fh [list $name $lay $x $y node]
    }
    close $fh
}
