# Shared by the Liberty characterizer (char/liberty.tcl) and its checks (char/lib_check.tcl, char/lib_func.tcl):
# table indices, the input edge, Liberty function expressions, what a cell is (circuit, RC netlist, LEF,
# libcell).  The library, corners and folders: char/bench.tcl.
source [file join [file dirname [file normalize [info script]]] bench.tcl]

# Table indices, like the kit's (sky130_fd_sc_hd): 7 input slews from 0.01 to 1.5 ns, geometric (the kit's
# own values); 7 loads from 0.5 fF to the cell's max_capacitance, geometric.  max_capacitance is MAXCAP_1X
# per unit of drive (the kit's inv_1 table ends at 0.181 pF; drive = output fingers, see cell_drive).
# Constraint tables: 3 x 3 at 0.01, 0.5, 1.5 ns, as the kit's flops.
set ::NSLEW 7
set ::SLEW_MIN 0.01
set ::SLEW_MAX 1.5
set ::LOAD_MIN 0.0005
set ::MAXCAP_1X 0.18
set ::CONSTRAINT_SLEWS {0.01 0.5 1.5}
# transition thresholds (20-80 %, reported undereated) and delay thresholds (50 %), as the kit
set ::SLEW_LO 0.2
set ::SLEW_HI 0.8
# ngspice: the largest time step of the table points and their options.  ngspice's charge tolerance (chgtol,
# 1e-14 C by default) is more than the whole charge of a small output node (0.5 fF x 1.8 V = 0.9 fC), so by
# default its time-step control does not see the output edge, and only 2 ps steps everywhere kept it resolved.
# With chgtol=1e-17 and trtol=1 the control follows the edges and 10 ps steps do: dom_ao21_1 tt against 0.5 ps
# steps, every table value within 1.2 % (2 ps with the defaults: 0.15 %) with 56 % fewer Newton iterations.
# 20 ps steps (the inputs' edges through lib_common.tcl input_sources): ilp_aoi21_1, nor2_1, dom_ao21_1, buf_8
# and inv_1 at tt against 2 ps steps, delays within 0.51 %, transitions 1.95 %, pin capacitance 0.22 %, internal
# energy 0.64 % (3.6 % on entries under 0.004 pJ), in 25 % less time than 10 ps steps (0.38, 1.42, 0.66 %).
# The leakage runs keep the defaults.  SPICEOPT goes into every deck (also the flops', char/lib_seq.tcl):
# the KLU solver, the same results in half the time.
set ::TMAX 20e-12
set ::TABLE_OPT {trtol=1 reltol=1e-3 chgtol=1e-17}
set ::SPICEOPT {.options klu}

# fixed number formatting for everything written to Liberty (byte-for-byte reproducible)
# (a value that rounds to zero is written 0.0000000, never -0.0000000)
proc fmt {x} { set s [format %.7f $x]; if {$s == 0} { return 0.0000000 }; return $s }
proc geom {lo hi n} {
    set r {}
    for {set k 0} {$k < $n} {incr k} { lappend r [fmt [expr {$lo * pow($hi / $lo, double($k) / ($n - 1))}]] }
    return $r
}
proc slews {} { geom $::SLEW_MIN $::SLEW_MAX $::NSLEW }
proc loads {maxcap} { geom $::LOAD_MIN $maxcap $::NSLEW }

# ------------------------------------------------------------------ the input edge
# Every bench drives the cell's inputs with the edge char/edge.tcl measured at the corner (a node of an inv_1
# chain: steep start, long tail), stretched so that its 20-80 % time is the table slew; a linear ramp of the
# same slew made every stage faster than a cell driven by a cell (char/edge.tcl says by how much).
proc edge_file {corner} { file join $::BUILD char $corner edge.tcl }
proc edge_load {corner} {
    set f [edge_file $corner]
    if {![file exists $f]} { error "no input edge $f (char/edge.tcl)" }
    set e [slurp $f]
    if {[dict get $e corner] ne $corner} { error "$f is not the edge of $corner" }
    set ::EDGE $e
    # the extent of either edge before and after its 50 % time, in slews
    set ::EDGE_BEFORE 0.0; set ::EDGE_AFTER 0.0
    foreach k {rise fall} {
        set sh [dict get $e $k]
        set ::EDGE_BEFORE [expr {max($::EDGE_BEFORE, -[lindex $sh 0])}]
        set ::EDGE_AFTER [expr {max($::EDGE_AFTER, [lindex $sh end-1])}]
    }
}
# the times an edge of SLEW (s) takes before and after its 50 % crossing, and both together
proc edge_before {slew} { expr {$::EDGE_BEFORE * $slew} }
proc edge_after {slew} { expr {$::EDGE_AFTER * $slew} }
proc edge_span {slew} { expr {($::EDGE_BEFORE + $::EDGE_AFTER) * $slew} }
# PWL points {t v ...} of an edge from V0 to V1 crossing 50 % at T50 (s)
proc edge_pts {t50 slew v0 v1} {
    set p {}
    foreach {u x} [dict get $::EDGE [expr {$v1 > $v0 ? "rise" : "fall"}]] {
        lappend p [expr {$t50 + $u * $slew}] [expr {$v0 + ($v1 - $v0) * $x}]
    }
    return $p
}

# ------------------------------------------------------------------ the input sources
# Every bench input IN is driven by three sources, so that the edge keeps its measured shape without a
# time-step breakpoint at each of its 15 corners (ngspice cuts its step to a tenth of the way to the next
# breakpoint after each one: a PWL edge cost about 70 time points whatever its slew):
#   Vu_in   node u_in, a PWL "phase": across an edge it runs linearly through one region of the edge table
#           (3 corners: the edge's start, its 50 % time, its end), between edges it moves through a flat part;
#   Bin_in  V = VDD x pwl(v(u_in), the edge table): the measured edge, point for point the PWL it replaces;
#   Vin_in  in series to the input node: a PWL of raw points (pulses narrower than their edges, the dynamic
#           gates' clock, levels), 0 otherwise; its current is the pin's current.
# The edge table runs over NPER periods, each: a rising edge (u from its first to its last point), a flat 1
# of length 1, a falling edge, a flat 0 of length 1; the phase starts at -0.5 (level 0) or in the first flat 1.
# Against the PWL edges, on the 49 CLK -> Q points of dfbbp_1 at tt: delays within 0.08 %, transitions
# 0.44 %, energies 0.1 %, with 24 % less time; without the 50 % corner up to 34 % off.
set ::NPER 4
proc edge_geometry {} {
    set r [dict get $::EDGE rise]; set f [dict get $::EDGE fall]
    set lr [expr {[lindex $r end-1] - [lindex $r 0]}]
    set lf [expr {[lindex $f end-1] - [lindex $f 0]}]
    dict create lr $lr lf $lf per [expr {$lr + $lf + 2.0}] ur0 [lindex $r 0] uf0 [lindex $f 0] \
        urn [lindex $r end-1] ufn [lindex $f end-1]
}
# the edge table {c level ...} (level 0..1) over NPER periods
proc edge_table {} {
    set g [edge_geometry]
    set t [list -1 0]
    for {set k 0} {$k < $::NPER} {incr k} {
        set c0 [expr {$k * [dict get $g per]}]
        foreach {u x} [dict get $::EDGE rise] { lappend t [format %.6f [expr {$c0 + $u - [dict get $g ur0]}]] $x }
        set c1 [expr {$c0 + [dict get $g lr] + 1}]
        foreach {u x} [dict get $::EDGE fall] { lappend t [format %.6f [expr {$c1 + $u - [dict get $g uf0]}]] [expr {1 - $x}] }
    }
    lappend t [format %.6f [expr {$::NPER * [dict get $g per] + 1}]] 0
}
# the netlist of input IN (lower case) at supply VDD
proc input_sources {in vdd} {
    set n "Vin_$in $in ${in}_b PWL(0 0 1 0)\n"
    append n "Bin_$in ${in}_b 0 V = $vdd * pwl(v(u_$in)"
    foreach {c x} [edge_table] { append n "\n+ , $c, $x" }
    append n ")\nVu_$in u_$in 0 PWL(0 -0.5 1 -0.5)\n"
}
# The sources' PWLs {phase raw} of a wave: level V0 at 0, then EDGES, each {T50 SLEW V} (the measured edge
# crossing 50 % at T50, from the level before to V, a rail) or {RAW t v ...} (raw points, added to the level
# held; an edge after them needs them back at 0).  An edge to the level already held is none.
proc wave_pwls {v0 edges vdd} {
    set g [edge_geometry]
    set high [expr {$v0 > 0.5 * $vdd}]
    if {abs($v0 - ($high ? $vdd : 0)) > 1e-9} { error "wave level $v0 is not a rail (0 or $vdd)" }
    # the next region: rising edges of period k start at k per, falling ones lr + 1 later
    set k 0
    set c [expr {$high ? [dict get $g lr] + 0.5 : -0.5}]
    set ph [list 0 $c]; set raw {}; set tl 0; set rawend 0
    foreach e $edges {
        if {[lindex $e 0] eq "RAW"} {
            set base [expr {$high ? $vdd : 0}]
            foreach {t v} [lrange $e 1 end] { lappend raw $t [expr {$v - $base}] }
            set rawend [expr {[lindex $e end] - $base}]
            unset -nocomplain last
            continue
        }
        if {abs($rawend) > 1e-9} { error "an edge after raw points that did not return to their level" }
        lassign $e t50 slew v1
        set up [expr {$v1 > 0.5 * $vdd}]
        if {abs($v1 - ($up ? $vdd : 0)) > 1e-9} { error "edge to $v1: not a rail (0 or $vdd)" }
        if {$up == $high} continue
        # an edge that starts before the one before it ended: the two make a pulse narrower than its edges
        # (pulse_pts), raw points instead of that edge
        if {[info exists last] && $t50 + [dict get $g [expr {$up ? "ur0" : "uf0"}]] * $slew <= $tl} {
            lassign $last lt50 lslew lk lhigh
            if {$lslew != $slew || $t50 < $lt50} { error "overlapping edges of different slews, or in reverse order" }
            set ph [lrange $ph 0 end-6]; set k $lk; set high $lhigh
            set base [expr {$high ? $vdd : 0}]
            foreach {t v} [pulse_pts $lt50 [expr {$t50 - $lt50}] $slew $base [expr {$high ? 0 : $vdd}]] {
                lappend raw $t [expr {$v - $base}]
            }
            set tl [lindex $raw end-1]
            unset last
            continue
        }
        set last [list $t50 $slew $k $high]
        if {$k >= $::NPER} { error "more than $::NPER rising edges in one wave" }
        if {$up} {
            set c0 [expr {$k * [dict get $g per]}]; set u0 [dict get $g ur0]; set un [dict get $g urn]
        } else {
            set c0 [expr {$k * [dict get $g per] + [dict get $g lr] + 1}]; set u0 [dict get $g uf0]; set un [dict get $g ufn]
            incr k
        }
        set ts [expr {$t50 + $u0 * $slew}]
        if {$ts <= $tl} { error "edge at [format %.4g $t50] s starts before the previous one ended" }
        lappend ph $ts $c0 $t50 [expr {$c0 - $u0}] [expr {$t50 + $un * $slew}] [expr {$c0 + $un - $u0}]
        set tl [expr {$t50 + $un * $slew}]
        set high $up
    }
    # the raw PWL starts at 0 at time 0 unless its own points do
    if {![llength $raw] || [lindex $raw 0] > 0} { set raw [linsert $raw 0 0 0] }
    list $ph $raw
}
# ngspice alter commands setting input IN to a wave (see wave_pwls)
proc wave_alters {in v0 edges vdd} {
    lassign [wave_pwls $v0 $edges $vdd] ph raw
    set ph [join [lmap x $ph {format %.10g $x}] { }]; set raw [join [lmap x $raw {format %.10g $x}] { }]
    return "alter @vu_$in\[pwl\] = \[ $ph \]\nalter @vin_$in\[pwl\] = \[ $raw \]"
}

# ------------------------------------------------------------------ Liberty function expressions
# Parsed to a tree: {var NAME} {const 0|1} {not X} {and X Y} {or X Y} {xor X Y}.
# Precedence as Liberty: ! over ^ over & (also *) over | (also +).  Space as AND and postfix ' are refused.
proc fx_tokens {s} {
    set toks {}
    set s [string trim $s]
    while {$s ne ""} {
        if {[regexp {^\s+(.*)$} $s -> s]} continue
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $s -> id s]} { lappend toks [list id $id]; continue }
        if {[regexp {^([01])(.*)$} $s -> c s]} { lappend toks [list const $c]; continue }
        set ch [string index $s 0]
        if {$ch in {! & * | + ^ ( )}} { lappend toks [list op $ch]; set s [string range $s 1 end]; continue }
        error "bad character '$ch' in function"
    }
    return $toks
}
proc fx_parse {s} {
    set ::fx_t [fx_tokens $s]; set ::fx_i 0
    set tree [fx_or]
    if {$::fx_i < [llength $::fx_t]} { error "unexpected '[lindex $::fx_t $::fx_i 1]' in function \"$s\"" }
    return $tree
}
proc fx_peek {} { lindex $::fx_t $::fx_i }
proc fx_isop {ops} { set t [fx_peek]; expr {[lindex $t 0] eq "op" && [lindex $t 1] in $ops} }
proc fx_or {} {
    set x [fx_and]
    while {[fx_isop {| +}]} { incr ::fx_i; set x [list or $x [fx_and]] }
    return $x
}
proc fx_and {} {
    set x [fx_xor]
    while {[fx_isop {& *}]} { incr ::fx_i; set x [list and $x [fx_xor]] }
    return $x
}
proc fx_xor {} {
    set x [fx_un]
    while {[fx_isop {^}]} { incr ::fx_i; set x [list xor $x [fx_un]] }
    return $x
}
proc fx_un {} {
    if {[fx_isop {!}]} { incr ::fx_i; return [list not [fx_un]] }
    set t [fx_peek]
    if {$t eq ""} { error "function ends too early" }
    incr ::fx_i
    switch [lindex $t 0] {
        id    { return [list var [lindex $t 1]] }
        const { return [list const [lindex $t 1]] }
    }
    if {[lindex $t 1] eq "("} {
        set x [fx_or]
        if {![fx_isop {)}]} { error "missing )" }
        incr ::fx_i
        return $x
    }
    error "unexpected '[lindex $t 1]'"
}
proc fx_vars {tree} {
    switch [lindex $tree 0] {
        var   { return [list [lindex $tree 1]] }
        const { return {} }
        not   { return [fx_vars [lindex $tree 1]] }
        default { lsort -unique [concat [fx_vars [lindex $tree 1]] [fx_vars [lindex $tree 2]]] }
    }
}
# value under an assignment (dict var -> 0/1)
proc fx_eval {tree env} {
    switch [lindex $tree 0] {
        var   { dict get $env [lindex $tree 1] }
        const { lindex $tree 1 }
        not   { expr {![fx_eval [lindex $tree 1] $env]} }
        and   { expr {[fx_eval [lindex $tree 1] $env] && [fx_eval [lindex $tree 2] $env]} }
        or    { expr {[fx_eval [lindex $tree 1] $env] || [fx_eval [lindex $tree 2] $env]} }
        xor   { expr {[fx_eval [lindex $tree 1] $env] ^ [fx_eval [lindex $tree 2] $env]} }
    }
}
# fully parenthesized Verilog (names get PREFIX)
proc fx_verilog {tree {prefix ""}} {
    switch [lindex $tree 0] {
        var   { return $prefix[lindex $tree 1] }
        const { return "1'b[lindex $tree 1]" }
        not   { return "(~[fx_verilog [lindex $tree 1] $prefix])" }
        and   { return "([fx_verilog [lindex $tree 1] $prefix] & [fx_verilog [lindex $tree 2] $prefix])" }
        or    { return "([fx_verilog [lindex $tree 1] $prefix] | [fx_verilog [lindex $tree 2] $prefix])" }
        xor   { return "([fx_verilog [lindex $tree 1] $prefix] ^ [fx_verilog [lindex $tree 2] $prefix])" }
    }
}
# all assignments of VARS (first = most significant), as dicts
proc assignments {vars} {
    set n [llength $vars]; set r {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set e [dict create]
        for {set j 0} {$j < $n} {incr j} { dict set e [lindex $vars $j] [expr {($k >> ($n - 1 - $j)) & 1}] }
        lappend r $e
    }
    return $r
}
# Liberty "when" string of an assignment: A&!B
proc when_of {env} { join [lmap {k v} $env {expr {$v ? $k : "!$k"}}] & }

# ------------------------------------------------------------------ what a cell is
# drive of an output: parallel fingers of the weaker of the n and p devices whose drain or source is OUT
proc cell_drive {devices out} {
    set n 0; set p 0
    foreach d $devices {
        lassign $d dev dr g s
        if {$dr ne $out && $s ne $out} continue
        if {[string match nfet* $dev]} { incr n } else { incr p }
    }
    expr {max(1, min($n, $p))}
}

# dict: name cell func kind spec inputs outputs supplies devices area ports body netlist maxcap(per output)
proc cell_info {cell {netlist ""}} {
    set f [func_of $cell]
    if {![dict exists $::LIBCELLS $f]} { error "cell '$cell': no Liberty description of '$f' in char/lib_cells.tcl" }
    set c [circuit_of $cell]
    set name ${::LIB}__$cell
    set i [dict merge [dict get $::LIBCELLS $f] [dict create name $name cell $cell func $f model [model_of $cell]]]
    foreach k {inputs outputs supplies devices} { dict set i $k [dict get $c $k] }
    lassign [lef_size $cell] w h
    dict set i area [format %.4f [expr {$w * $h}]]
    if {$netlist eq ""} { set netlist [file join $::BUILD cells $cell $name.rc.spice] }
    dict set i netlist $netlist
    set mc [dict create]
    foreach o [dict get $i outputs] { dict set mc $o [fmt [expr {$::MAXCAP_1X * [cell_drive [dict get $i devices] $o]}]] }
    dict set i maxcap $mc
    check_spec $i
    return $i
}
proc rc_netlist {i} {
    set nl [dict get $i netlist]
    if {![file exists $nl]} { error "no RC netlist $nl (make rc)" }
    lassign [read_subckt $nl [dict get $i name]] ports body
    foreach x [concat [dict get $i inputs] [dict get $i outputs]] {
        if {$x ni $ports} { error "[dict get $i cell]: pin $x is not a port of the RC netlist" }
    }
    list $ports $body
}

# the libcell spec must name exactly the circuit's pins
proc check_spec {i} {
    set cell [dict get $i cell]; set spec [dict get $i spec]
    set in [dict get $i inputs]; set out [dict get $i outputs]
    switch [dict get $i kind] {
        comb - tie - dyn {
            if {[lsort [dict keys $spec]] ne [lsort $out]} { error "$cell: char/lib_cells.tcl outputs {[dict keys $spec]} != circuit outputs {$out}" }
            dict for {o fn} $spec {
                foreach v [fx_vars [fx_parse $fn]] { if {$v ni $in} { error "$cell: function of $o uses $v, not an input" } }
            }
            foreach v [dict get $i static] { if {$v ni $in} { error "$cell: static pin $v is not an input" } }
        }
        phys { if {[llength $in] || [llength $out]} { error "$cell: a physical cell with signal pins" } }
        seq {
            set outs [dict keys [dict get $spec outputs]]
            if {[lsort $outs] ne [lsort $out]} { error "$cell: char/lib_cells.tcl outputs {$outs} != circuit outputs {$out}" }
            foreach k {clocked_on next_state clear preset} {
                if {![dict exists $spec $k]} continue
                foreach v [fx_vars [fx_parse [dict get $spec $k]]] { if {$v ni $in} { error "$cell: $k uses $v, not an input" } }
            }
        }
        default { error "$cell: unknown kind [dict get $i kind]" }
    }
}
# the level of that edge at time T
proc edge_at {t50 slew v0 v1 t} {
    set pt ""; set pv $v0
    foreach {tk vk} [edge_pts $t50 $slew $v0 $v1] {
        if {$t <= $tk} { return [expr {$pt eq "" ? $vk : $pv + ($vk - $pv) * ($t - $pt) / ($tk - $pt)}] }
        set pt $tk; set pv $vk
    }
    return $v1
}
# PWL points of a pulse from V0 to V1 whose edges cross 50 % at T50 and T50 + WIDTH: the rising edge up to the
# middle of the pulse, the falling edge after it (a pulse narrower than its edges never reaches V1)
proc pulse_pts {t50 width slew v0 v1} {
    set tm [expr {$t50 + $width / 2.0}]
    set t2 [expr {$t50 + $width}]
    set p {}
    foreach {t v} [edge_pts $t50 $slew $v0 $v1] { if {$t < $tm} { lappend p $t $v } }
    lappend p $tm [expr {$v1 > $v0 ? min([edge_at $t50 $slew $v0 $v1 $tm], [edge_at $t2 $slew $v1 $v0 $tm]) \
                                   : max([edge_at $t50 $slew $v0 $v1 $tm], [edge_at $t2 $slew $v1 $v0 $tm])}]
    foreach {t v} [edge_pts $t2 $slew $v1 $v0] { if {$t > $tm} { lappend p $t $v } }
    return $p
}
# the same edge as PWL text for a bench whose slew is the ngspice parameter SPARAM and whose 50 % time is T50 (ns)
proc edge_param {t50 sparam v0 v1} {
    set p {}
    foreach {u x} [dict get $::EDGE [expr {$v1 > $v0 ? "rise" : "fall"}]] {
        lappend p "'${t50}n + $u * $sparam'" [format %.6g [expr {$v0 + ($v1 - $v0) * $x}]]
    }
    join $p " "
}

