# tclsh blocks/chains/describe.tcl RC_NETLIST DIR : the block descriptions pipeline/chain.tcl chain_block reads,
# one per family, DIR/chains_<fam>.tcl: file, subckt, portmap (chain_cells' roles -> the RC netlist's ports),
# tie (the other chain's inputs, held idle) and dynmap (each stage's DYN node inside the subckt, labelled by the
# flow's inner probes).  Every port and node named must exist in the netlist.
# With the clock generator (config.tcl CLKGEN 1) the descriptions read DIR/rc/<top>_rc_ideal.spice: the RC
# netlist without the generator's transistors, so that the harness's ideal sources drive CLK1 and CLK2 at the
# generator's output pins alone (proc cut_generator says how and what it checks; the generator's ports are
# then tied low).  DIR/<top>_sch.spice (the LVS schematic) gives the generator's transistor count.
source [file join [file dirname [info script]] config.tcl]
proc die {m} { puts "error: $m"; exit 1 }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
if {[llength $argv] != 2} { die "usage: describe.tcl RC_NETLIST DIR" }
lassign $argv rc dir
set rc [file normalize $rc]
set top [dict get $::BLOCK top]
set sub ${top}_rc
if {[catch {ch_subckt $rc $sub} r]} { die $r }
lassign $r ports body

# the schematic's transistors in instances named PREFIX*: each cell subckt's X lines times its instances
proc sch_devices {sch prefix} {
    set per {}; set cur ""; set n 0
    foreach line [split [slurp $sch] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cur]} { dict set per $cur 0; continue }
        if {[regexp -nocase {^\.ends} $line]} { set cur ""; continue }
        if {$cur ne "" && [regexp {^X} $line]} { dict incr per $cur }
    }
    foreach line [split [slurp $sch] \n] {
        if {[regexp "^X$prefix\\S*\\s.*\\s(\\S+)\$" $line -> cell]} {
            if {![dict exists $per $cell]} { die "$sch: no subckt $cell" }
            incr n [dict get $per $cell]
        }
    }
    return $n
}

# The RC netlist BODY without the generator: its nets are those reached from its ports (config.tcl GEN ports)
# through transistors' drains, gates and sources, never through CLK1, CLK2 or the supplies (a node is a net's
# name or name.tN / name.nN of its resistor tree).  Out go the transistors on those nets, their resistors, and
# the capacitors between them and ground; a capacitor from one of them to another net now goes to ground (a
# quiet generator net held by its source).  Checks: as many transistors out as the schematic's generator
# instances hold, and CLK1 and CLK2 left on transistor gates only (no driver).  Returns the new body.
proc cut_generator {body sch} {
    set stop {CLK1 CLK2 VPWR VGND}
    set gports [lmap {p n} [dict get $::GEN ports] {expr {$n in $stop ? [continue] : $n}}]
    set lines [split $body \n]
    # transistors: index -> the nets of drain, gate, source
    set tnets {}; set bynet {}
    foreach line $lines {
        if {![regexp {^X} $line]} continue
        set ns [lmap n [lrange $line 1 3] {lindex [split $n .] 0}]
        set i [dict size $tnets]
        dict set tnets $i $ns
        foreach n $ns { dict lappend bynet $n $i }
    }
    set gen [dict create]; set todo $gports
    while {[llength $todo]} {
        set todo [lassign $todo n]
        if {[dict exists $gen $n] || $n in $stop} continue
        dict set gen $n 1
        if {![dict exists $bynet $n]} continue
        foreach i [dict get $bynet $n] { lappend todo {*}[dict get $tnets $i] }
    }
    set ::GENNETS $gen
    set out {}; set cut 0; set i 0
    foreach line $lines {
        switch -regexp -- $line {
            {^X} {
                set gn 0
                foreach n [dict get $tnets $i] { if {[dict exists $gen $n]} { set gn 1 } }
                incr i
                if {$gn} { incr cut; continue }
            }
            {^R} { if {[gnet [lindex $line 1]] || [gnet [lindex $line 2]]} continue }
            {^C} {
                lassign $line name a b v
                set ga [gnet $a]; set gb [gnet $b]
                if {($ga || $a eq "0" || $a eq "VGND") && ($gb || $b eq "0" || $b eq "VGND")} continue
                if {$ga} { set line "$name VGND $b $v" } elseif {$gb} { set line "$name $a VGND $v" }
            }
        }
        lappend out $line
    }
    foreach line $out {
        if {[regexp {^X} $line]} {
            foreach k {1 3} {
                set n [lindex [split [lindex $line $k] .] 0]
                if {$n in {CLK1 CLK2}} { die "after the generator cut $n is still driven: [lrange $line 0 5]" }
            }
        }
    }
    set want [sch_devices $sch [dict get $::GEN prefix]]
    if {$cut != $want} { die "the generator cut took $cut transistors out of the RC netlist, its instances hold $want" }
    puts "generator cut: $cut transistors out ([dict size $gen] nets); CLK1 and CLK2 left on gates only"
    join $out \n
}
proc gnet {n} { dict exists $::GENNETS [lindex [split $n .] 0] }

# one description file: about, file, subckt, portmap, tie, then EXTRA (key value ...)
proc write_desc {f about file pm tie {extra {}}} {
    set fh [open $f w]
    puts $fh [list about "$about (blocks/chains/describe.tcl)"]
    foreach {k v} [concat [list file $file subckt $::sub portmap $pm tie $tie] $extra] { puts $fh [list $k $v] }
    close $fh
    puts "wrote $f"
}

set file $rc
set gtie {}
if {$::CLKGEN} {
    set sch [file join $dir ${top}_sch.spice]
    if {![file readable $sch]} { die "no schematic $sch for the generator's transistor count" }
    set body [cut_generator $body $sch]
    set file [file join [file dirname $rc] ${sub}_ideal.spice]
    set fh [open $file w]
    puts $fh "* $rc without the clock generator (blocks/chains/describe.tcl): CLK1 and CLK2 for ideal sources"
    puts $fh ".subckt $sub $ports\n$body\n.ends"
    close $fh
    puts "wrote $file"
    foreach {- n} [dict get $::GEN ports] { if {$n ni {CLK1 CLK2}} { dict set gtie $n 0 } }
}
# roles with a block port: the clocks, stage 1's input (the launch flop's Q), the stage outputs, the flops' pins
set roles {CLK1 CLK2 IN CLK1B CLKC D Q SB0 RB0}
for {set k 1} {$k <= $::NSTAGE} {incr k} { lappend roles O$k }
# an idle chain: clocks and data low, set/reset released
set IDLE {CLK1B 0 CLKC 0 D 0 SB0 1 RB0 1}
foreach fam [dict get $::BLOCK families] {
    set pm [dict create VPWR VPWR VGND VGND]
    foreach r $roles { dict set pm $r [chain_net $fam $r] }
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
    write_desc [file join $dir chains_$fam.tcl] \
        "the $fam chain of the routed chains block, for pipeline/chain.tcl chain_block" $file $pm $tie [list dynmap $dyn]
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
