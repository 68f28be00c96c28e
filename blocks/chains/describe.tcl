# tclsh blocks/chains/describe.tcl RC_NETLIST DIR ?FAMILY...? : the block descriptions pipeline/chain.tcl
# chain_block reads, one per family (default every family), DIR/chains_<fam>.tcl: file, subckt, portmap
# (chain_cells' roles -> the RC netlist's ports), tie (ports held at 0 or 1: the other chain's), dynmap (each stage's DYN node inside the subckt, labelled by
# the flow's inner probes) and variants (ideal: the chain without its flops; whole: the whole block).  Every
# port and node named must exist in the netlist.
# With the clock generator (config.tcl CLKGEN 1) the RC netlist first loses the generator's transistors
# (DIR/rc/<top>_rc_ideal.spice), so that the harness's ideal sources drive CLK1 and CLK2 at the generator's
# output pins alone (proc cut_generator says how and what it checks; the generator's ports are then tied low).
# Each chain is then cut out of it alone (proc cut_chain): DIR/rc/<top>_rc_<fam>_chain.spice, and without its
# flops <top>_rc_<fam>_noflops.spice.  DIR/<top>_sch.spice (the LVS schematic) checks both cuts.
source [file join [file dirname [info script]] config.tcl]
proc die {m} { puts "error: $m"; exit 1 }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
if {[llength $argv] < 2} { die "usage: describe.tcl RC_NETLIST DIR ?FAMILY...?" }
set fams [lrange $argv 2 end]
lassign $argv rc dir
if {![llength $fams]} { set fams [dict get $::BLOCK families] }
foreach f $fams { if {$f ni [dict get $::BLOCK families]} { die "unknown family '$f' (know [dict get $::BLOCK families])" } }
set rc [file normalize $rc]
set top [dict get $::BLOCK top]
set sub ${top}_rc
if {[catch {ch_subckt $rc $sub} r]} { die $r }
lassign $r ports body

# The schematic's transistors in the instances named PREFIX* (a list of prefixes), flattened: {graph keys}, graph
# as net_graph's (the instance's pins on the block's nets, its inner nets named <instance>/<net>) and keys:
# index -> the transistor's model, W and L (dev_key)
proc sch_flat {sch prefixes} {
    set subs [dict create]; set cur ""
    set lines [split [slurp $sch] \n]
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cur pins]} { dict set subs $cur [list $pins {}]; continue }
        if {[regexp -nocase {^\.ends} $line]} { set cur ""; continue }
        if {$cur ne "" && [regexp {^X} $line]} { dict set subs $cur [list [lindex [dict get $subs $cur] 0] [concat [lindex [dict get $subs $cur] 1] [list $line]]] }
    }
    set tnets {}; set bynet {}; set keys {}
    foreach line $lines {
        if {![regexp {^X(\S+)\s+(.*)\s(\S+)$} $line -> inst nets cell] || ![dict exists $subs $cell]} continue
        if {![llength [lmap p $prefixes {expr {[string match $p* $inst] ? 1 : [continue]}}]]} continue
        lassign [dict get $subs $cell] pins devs
        set map [dict create]
        foreach p $pins n $nets { dict set map $p $n }
        foreach d $devs {
            set ns [lmap n [lrange $d 1 3] {expr {[dict exists $map $n] ? [dict get $map $n] : "$inst/$n"}}]
            set i [dict size $tnets]
            dict set tnets $i $ns
            foreach n $ns { dict lappend bynet $n $i }
            dict set keys $i [dev_key $d]
        }
    }
    list [list $tnets $bynet] $keys
}
# a transistor's model, W and L, from a schematic line (W=) or an extracted one (w=)
proc dev_key {line} {
    set k [lsearch -inline -regexp [lrange $line 4 end] {^sky130_}]
    foreach p {w l} {
        set v [lsearch -inline -regexp -nocase [lrange $line 4 end] "^$p="]
        lappend k [format %.3f [string range $v 2 end]]
    }
    return $k
}

# The RC netlist BODY (a list of lines) as a graph: transistor index -> the nets of its drain, gate and source
# (a node is a net's name or name.tN / name.nN of its resistor tree), and net -> its transistors.
proc net_graph {lines} {
    set tnets {}; set bynet {}
    foreach line $lines {
        if {![regexp {^X} $line]} continue
        set ns [lmap n [lrange $line 1 3] {bnet $n}]
        set i [dict size $tnets]
        dict set tnets $i $ns
        foreach n $ns { dict lappend bynet $n $i }
    }
    list $tnets $bynet
}
proc bnet {n} { lindex [split $n .] 0 }
# the nets reached from SEEDS through transistors' drains, gates and sources, never through a net of STOP
proc reach {graph seeds stop} {
    lassign $graph tnets bynet
    set got [dict create]; set todo $seeds
    while {[llength $todo]} {
        set todo [lassign $todo n]
        if {[dict exists $got $n] || $n in $stop} continue
        dict set got $n 1
        if {![dict exists $bynet $n]} continue
        foreach i [dict get $bynet $n] { lappend todo {*}[dict get $tnets $i] }
    }
    return $got
}
# BODY without the transistors on the nets GONE (a dict), their resistors, and the capacitors between them and
# ground; a capacitor from one of them to a kept net now goes to ground (a quiet net, held by its source or
# idle).  With DECAPS also the transistors whose drain, gate and source are all supplies (decap_4: inert
# between the ideal supplies).  Returns {body cut}, cut the number of transistors taken out.
proc cut_nets {body gone {decaps 0}} {
    set out {}; set cut 0
    foreach line [split $body \n] {
        switch -regexp -- $line {
            {^X} {
                set ns [lmap n [lrange $line 1 3] {bnet $n}]
                set g [expr {$decaps && [llength [lsearch -all -inline -not -regexp $ns {^(VPWR|VGND)$}]] == 0}]
                foreach n $ns { if {[dict exists $gone $n]} { set g 1 } }
                if {$g} { incr cut; continue }
            }
            {^R} { if {[dict exists $gone [bnet [lindex $line 1]]] || [dict exists $gone [bnet [lindex $line 2]]]} continue }
            {^C} {
                lassign $line name a b v
                set ga [dict exists $gone [bnet $a]]; set gb [dict exists $gone [bnet $b]]
                if {($ga || $a in {0 VGND}) && ($gb || $b in {0 VGND})} continue
                if {$ga} { set line "$name VGND $b $v" } elseif {$gb} { set line "$name $a VGND $v" }
            }
        }
        lappend out $line
    }
    list [join $out \n] $cut
}
proc transistors {body} { llength [lsearch -all -regexp [split $body \n] {^X}] }

# The RC netlist BODY without the generator: its nets are those reached from its ports (config.tcl GEN ports),
# never through CLK1, CLK2 or the supplies.  Checks: as many transistors out as the schematic's generator
# instances hold, and CLK1 and CLK2 left on transistor gates only (no driver).  Returns the new body.
proc cut_generator {body sch} {
    set gports [lmap {p n} [dict get $::GEN ports] {expr {$n in {CLK1 CLK2} ? [continue] : $n}}]
    set gone [reach [net_graph [split $body \n]] $gports {CLK1 CLK2 VPWR VGND}]
    lassign [cut_nets $body $gone] out cut
    foreach line [split $out \n] {
        if {[regexp {^X} $line]} {
            foreach k {1 3} {
                set n [bnet [lindex $line $k]]
                if {$n in {CLK1 CLK2}} { die "after the generator cut $n is still driven: [lrange $line 0 5]" }
            }
        }
    }
    set want [dict size [lindex [sch_flat $sch [dict get $::GEN prefix]] 0 0]]
    if {$cut != $want} { die "the generator cut took $cut transistors out of the RC netlist, its instances hold $want" }
    puts "generator cut: $cut transistors out ([dict size $gone] nets); CLK1 and CLK2 left on gates only"
    return $out
}

# One chain of the block alone, for the sweep harness: BODY without the other chains (their transistors reached
# from their roles' nets, never through CLK1, CLK2 or the supplies) but for their clocked parts, and without the
# decaps (inert between the ideal supplies).  The clocked parts stay because they load the clock wires: every
# transistor of another chain gated by CLK1 or CLK2 keeps the nets it switches, and with them every transistor
# whose nets are all kept (a precharge pfet and its floating DYN, a footer, an ILP gate's NAND and keeper);
# cutting them off moved stage crossings by up to 7 ps against the whole block.  With NOFLOPS the chain's own
# launch and capture flops go too (reached from their clock, data and set/reset nets and the launch flop's Q_N,
# never through stage 1's input, stage 10's output or the tie cell's HI on the capture flop's SET_B and
# RESET_B), for the ideal launch and capture of the frequency-limit scan.  A point then solves one chain and a
# few clock loads: 12-17 s at tt, 0.8 GHz, against 56-57 s in the whole block (measured); make sweep measures
# what the cut changes (reports/robustness.md, netlist).  Check: the same cut of the LVS schematic, flattened,
# keeps the same transistors (model, W, L).
proc cut_chain {body sch fam noflops} {
    set gone [cut_gone [net_graph [split $body \n]] $fam $noflops]
    lassign [cut_nets $body $gone 1] out cut
    # the schematic's chains (decaps and the generator are not in it: both are cut from BODY already)
    lassign [sch_flat $sch [lmap f [dict get $::BLOCK families] {chain_inst $f ""}]] sgraph skeys
    set sgone [cut_gone $sgraph $fam $noflops]
    set want {}
    dict for {i ns} [lindex $sgraph 0] {
        if {![llength [lmap n $ns {expr {[dict exists $sgone $n] ? 1 : [continue]}}]]} { lappend want [dict get $skeys $i] }
    }
    set got [lmap l [split $out \n] { expr {[regexp {^X} $l] ? [dev_key $l] : [continue]} }]
    if {[lsort $got] ne [lsort $want]} {
        die "the $fam chain cut (noflops $noflops) left [llength $got] transistors, the same cut of the schematic [llength $want]"
    }
    puts "the $fam chain cut (noflops $noflops): [llength $got] transistors, as the schematic's"
    return $out
}
# the nets of GRAPH whose transistors go when FAM is cut out alone (see cut_chain)
proc cut_gone {graph fam noflops} {
    set seeds {}
    foreach other [dict get $::BLOCK families] {
        if {$other ne $fam} { foreach r [chain_roles] { lappend seeds [chain_net $other $r] } }
    }
    set stop {CLK1 CLK2 VPWR VGND}
    set gone [reach $graph $seeds $stop]
    dict for {i ns} [lindex $graph 0] {
        lassign $ns d g s
        if {$g in {CLK1 CLK2}} { dict unset gone $d; dict unset gone $s }
    }
    if {$noflops} {
        set fseeds [concat [lmap r {CLK1B CLKC D Q SB0 RB0} {chain_net $fam $r}] ${fam}_qn0]
        set gone [dict merge $gone [reach $graph $fseeds [concat $stop [lmap r {IN O10 HI} {chain_net $fam $r}]]]]
    }
    return $gone
}
# the roles with a block port: the clocks, stage 1's input (the launch flop's Q), the flops' pins, the outputs
proc chain_roles {} {
    set roles {CLK1 CLK2 IN CLK1B CLKC D Q SB0 RB0}
    for {set k 1} {$k <= $::NSTAGE} {incr k} { lappend roles O$k }
    return $roles
}

# one description file: about, file, subckt, portmap, tie, then EXTRA (key value ...)
proc write_desc {f about file pm tie {extra {}}} {
    set fh [open $f w]
    puts $fh [list about "$about (blocks/chains/describe.tcl)"]
    foreach {k v} [concat [list file $file subckt $::sub portmap $pm tie $tie] $extra] { puts $fh [list $k $v] }
    close $fh
    puts "wrote $f"
}

set sch [file join $dir ${top}_sch.spice]
if {![file readable $sch]} { die "no schematic $sch (the transistor counts of the cuts)" }
set file $rc
set gtie {}
if {$::CLKGEN} {
    set body [cut_generator $body $sch]
    set file [file join [file dirname $rc] ${sub}_ideal.spice]
    set fh [open $file w]
    puts $fh "* $rc without the clock generator (blocks/chains/describe.tcl): CLK1 and CLK2 for ideal sources"
    puts $fh ".subckt $sub $ports\n$body\n.ends"
    close $fh
    puts "wrote $file"
    foreach {- n} [dict get $::GEN ports] { if {$n ni {CLK1 CLK2}} { dict set gtie $n 0 } }
}
# an idle chain: clocks and data low, set/reset released
set IDLE {CLK1B 0 CLKC 0 D 0 SB0 1 RB0 1}
# each chain three ways: alone with its flops (the harness's netlist), alone without them (ideal launch and
# capture: the frequency-limit scan), and the whole block beside the other chain (make sweep measures the cut)
foreach fam $fams {
    set pm [dict create VPWR VPWR VGND VGND]
    foreach r [chain_roles] { dict set pm $r [chain_net $fam $r] }
    dict for {r p} $pm { if {$p ni $ports} { die "$rc: subckt $sub has no port $p (role $r of $fam)" } }
    set tie $gtie
    foreach other [dict get $::BLOCK families] {
        if {$other eq $fam} continue
        dict for {r v} $IDLE { dict set tie [chain_net $other $r] $v }
    }
    set dyn {}
    for {set k 1} {$k <= $::NSTAGE} {incr k} {
        set n ${fam}_dyn$k
        if {![regexp "\[ \n\]$n\[ \n.\]" $body]} { die "$rc: no node $n (the DYN probe of stage $k)" }
        dict set dyn O$k $n
    }
    # alone: the ports left on no transistor (the other chain's, and without the flops their pins) are held at 0
    # (quiet wires); without its flops the chain keeps only the roles of its stages
    set ipm [dict filter $pm script {r p} {expr {$r ni {CLK1B CLKC D Q SB0 RB0}}}]
    set alone {}
    foreach {v noflops vpm} [list chain 0 $pm noflops 1 $ipm] {
        set f [file join [file dirname $rc] ${sub}_${fam}_$v.spice]
        set cb [cut_chain $body $sch $fam $noflops]
        spit $f "* $file: the $fam chain alone[expr {$noflops ? ", without its flops" : ""}] (blocks/chains/describe.tcl)\n.subckt $sub $ports\n$cb\n.ends\n"
        puts "wrote $f ([transistors $cb] transistors)"
        set vtie $tie
        set bynet [lindex [net_graph [split $cb \n]] 1]
        foreach p $ports { if {$p ni [dict values $vpm] && ![dict exists $vtie $p] && ![dict exists $bynet $p]} { dict set vtie $p 0 } }
        dict set alone $v [dict create file $f portmap $vpm tie $vtie]
    }
    set variants [dict create ideal [dict get $alone noflops] whole [dict create file $file tie $tie]]
    write_desc [file join $dir chains_$fam.tcl] "the $fam chain of the routed chains block, for pipeline/chain.tcl chain_block" \
        [dict get $alone chain file] $pm [dict get $alone chain tie] [list dynmap $dyn variants $variants]
}

# the generator in the block, for pipeline/gen.tcl block (its taps on the block's RC extraction, the chains as
# its load): the whole RC netlist, the generator's port bits (gen.tcl's names) -> the block's, every chain
# input held idle
if {$::CLKGEN} {
    set pm [dict create vdd VPWR 0 VGND]
    dict for {b n} [dict get $::GEN ports] { dict set pm [string map {[ _ ] {}} $b] $n }
    dict for {r p} $pm { if {$p ni $ports} { die "$rc: subckt $sub has no port $p (generator bit $r)" } }
    set tie {}
    foreach fam [dict get $::BLOCK families] { dict for {r v} $IDLE { dict set tie [chain_net $fam $r] $v } }
    write_desc [file join $dir chains_gen.tcl] "the clock generator in the routed chains block, for pipeline/gen.tcl block" \
        $rc $pm $tie
}
