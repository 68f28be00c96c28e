# tclsh blocks/chains/describe.tcl RC_NETLIST DIR : the block descriptions pipeline/chain.tcl chain_block reads,
# one per family, DIR/chains_<fam>.tcl: file, subckt, portmap (chain_cells' roles -> the RC netlist's ports),
# tie (the other chain's inputs, held idle) and dynmap (each stage's DYN node inside the subckt, labelled by the
# flow's inner probes).  Every port and node named must exist in the netlist.
source [file join [file dirname [info script]] config.tcl]
proc die {m} { puts "error: $m"; exit 1 }
if {[llength $argv] != 2} { die "usage: describe.tcl RC_NETLIST DIR" }
lassign $argv rc dir
set rc [file normalize $rc]
set sub [dict get $::BLOCK top]_rc
if {[catch {ch_subckt $rc $sub} r]} { die $r }
lassign $r ports body
# roles with a block port: the clocks, stage 1's input (the launch flop's Q), the stage outputs, the flops' pins
set roles {CLK1 CLK2 IN CLK1B CLKC D Q SB0 RB0}
for {set k 1} {$k <= $::NSTAGE} {incr k} { lappend roles O$k }
# an idle chain: clocks and data low, set/reset released
set IDLE {CLK1B 0 CLKC 0 D 0 SB0 1 RB0 1}
foreach fam [dict get $::BLOCK families] {
    set pm [dict create VPWR VPWR VGND VGND]
    foreach r $roles { dict set pm $r [chain_net $fam $r] }
    dict for {r p} $pm { if {$p ni $ports} { die "$rc: subckt $sub has no port $p (role $r of $fam)" } }
    set tie {}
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
    set f [file join $dir chains_$fam.tcl]
    set fh [open $f w]
    puts $fh [list about "the $fam chain of the routed chains block, for pipeline/chain.tcl chain_block (blocks/chains/describe.tcl)"]
    puts $fh [list file $rc]
    puts $fh [list subckt $sub]
    puts $fh [list portmap $pm]
    puts $fh [list tie $tie]
    puts $fh [list dynmap $dyn]
    close $fh
    puts "wrote $f"
}
