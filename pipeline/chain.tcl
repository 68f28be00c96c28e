# The ten-stage two-phase chains (issue 7), written as ngspice netlist text.  Sourced by pipeline/sweep.tcl.
#
# Per family, stages 1..10 alternate S C S C ... (S = simple, C = complex); odd stages are clocked by CLK1,
# even stages by CLK2 (one gate per phase, no latches):
#   family  S               C
#   dom     dom_buf_1  (A)  dom_ao21_1  (data on A1, A2 tied high, B1 tied low)
#   ilp     ilp_inv_1  (A)  ilp_aoi21_1 (the same)
# The complex stage's data bit takes the series path: A1 is the top nfet of the A1-over-A2 stack (next to
# DYN), so it discharges DYN through three series devices (A1, A2, footer) with the body effect on A1;
# B1 (the parallel single nfet) is held off.  A2 high and B1 low come from one conb_1 tie cell per chain
# (HI, LO), as a routed block would tie them.
# Load: every S stage drives the next C stage's A1 and also the A input of a dummy inv_1 (fan-out 2: an
# inv_1 input is a 0.65 um nfet and a 1.00 um pfet gate, about 2.5x the 0.65 um nfet gate of a dynamic
# input); every C stage drives only the next S stage's A (fan-out 1).  Stage 10 (C) drives the capture
# (an inv_1 input standing for the flop's D with the ideal capture, the dfbbp_1's D otherwise).
# The dummy inv_1 outputs are left open.
#
# Netlist source (switchable, `source` key of the chain spec):
#   cells   each cell's Magic RC extraction, build/cells/<c>/<lib>__<c>.rc.spice, joined at their ports with
#           ideal wires (no wiring R or C between cells: the routed chain block's extraction adds it);
#           a cell may be replaced by another netlist (CELL=PATH), e.g. the cut ilp_inv_1 of the planted fault.
#   block   the routed chain block's extraction, a file holding .subckt NAME with ports given in the spec
#           (not built yet: blocks/chains*; chain_block below).
#
# Launch and capture (`launch` key):
#   ideal   the documented fallback, the default of `make sweep` (PIPE_LAUNCH in pipeline/pipeline.mk): the
#           data source drives stage 1 directly and changes TCQ after CLK1's fall (the launch edge: stage 1
#           precharging); the harness reads stage 10 at CLK1's rise (the capture edge: stage 10 still
#           evaluating whenever the phases overlap).  Stage 10 drives an inv_1 input standing for the flop's D.
#   dfbbp   two dfbbp_1 (RC extraction, SET_B and RESET_B tied high by the conb_1): the launch flop is clocked
#           by CLK1's inverse (rising at CLK1's fall), its D from the data source, its Q into stage 1; the
#           capture flop is clocked by CLK1 (rising edge), D from stage 10, and the harness reads its Q half a
#           period after the edge.  Stage 10 then drives the flop's D instead of the inv_1.
set LIB sky130_lp_sc_12t
set FAMILY {
    dom {S dom_buf_1 C dom_ao21_1 out X}
    ilp {S ilp_inv_1 C ilp_aoi21_1 out Y}
}
set NSTAGE 10
set SUPPLY {VPWR vdd VPB vdd VGND 0 VNB 0}

proc ch_slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# ports and body of subckt NAME in FILE
proc ch_subckt {file name} {
    set ports {}; set body {}; set in 0
    # continuation lines (+) joined: a block's port list runs over several
    foreach line [split [regsub -all {\n\+} [ch_slurp $file] " "] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> n rest]} {
            if {$n eq $name} { set in 1; set ports $rest }
            continue
        }
        if {$in && [regexp -nocase {^\.ends} $line]} { return [list $ports $body] }
        if {$in} { append body $line \n }
    }
    error "$file has no subckt $name"
}

# the stage's cell, its kind (S or C) and clock phase (1 or 2)
proc ch_stage {fam k} {
    set kind [expr {$k % 2 ? "S" : "C"}]
    list [dict get $::FAMILY $fam $kind] $kind [expr {$k % 2 ? 1 : 2}]
}

# The chain's cells, the one statement of its topology (chain_netlist writes it for ngspice, the chains block
# blocks/chains/gen_verilog.tcl as Verilog): a list of {name cell conn}, name the stage number 1..10, L<k> the
# dummy inv_1 load on stage k, T the tie cell, F0/F1 the launch/capture dfbbp_1 (launch dfbbp); conn maps each
# pin to a role: IN (stage 1's input), O<k> (stage k's output), CLK1 CLK2, HI LO (the tie cell's outputs),
# L<k> (a dummy load's output); the flops: CLK1B (launch clock, CLK1's inverse) D Q, CLKC (capture clock,
# CLK1), SB0 RB0 SB1 RB1 (each flop's SET_B and RESET_B), QN0 QN1.
proc chain_cells {fam launch} {
    set cells {}
    set prev IN
    for {set k 1} {$k <= $::NSTAGE} {incr k} {
        lassign [ch_stage $fam $k] c kind ph
        set conn [dict create CLK CLK$ph [dict get $::FAMILY $fam out] O$k]
        if {$kind eq "S"} {
            dict set conn A $prev
        } else {
            set conn [dict merge $conn [dict create A1 $prev A2 HI B1 LO]]
        }
        lappend cells [list $k $c $conn]
        # the dummy load of S stages and of stage 10 (standing for the capture flop's D)
        if {$kind eq "S" || ($k == $::NSTAGE && $launch eq "ideal")} {
            lappend cells [list L$k inv_1 [dict create A O$k Y L$k]]
        }
        set prev O$k
    }
    lappend cells {T conb_1 {HI HI LO LO}}
    if {$launch eq "dfbbp"} {
        # launch: clocked by CLK1's inverse (its rising edge is CLK1's fall); capture: clocked by CLK1 (its rise)
        lappend cells {F0 dfbbp_1 {CLK CLK1B D D SET_B SB0 RESET_B RB0 Q IN Q_N QN0}}
        lappend cells [list F1 dfbbp_1 [dict create CLK CLKC D O$::NSTAGE SET_B SB1 RESET_B RB1 Q Q Q_N QN1]]
    }
    return $cells
}

# One chain as netlist text.  spec: dict with
#   fam      dom | ilp
#   tag      prefix of every node and instance (several chains share one deck)
#   source   cells | block
#   subst    (cells) dict CELL -> netlist path replacing that cell's extraction
#   celldir  (cells) build/cells
#   clk1 clk2 in   the nets of the clocks and of the data entering stage 1
# Returns a dict: text (subckts and instances), out (list of stage output nets), dyn (list of DYN nodes),
# cells (the netlists used).
proc chain_netlist {spec} {
    set fam [dict get $spec fam]; set tag [dict get $spec tag]
    if {![dict exists $::FAMILY $fam]} { error "unknown family '$fam' (dom or ilp)" }
    set src [dict get $spec source]
    if {$src eq "block"} { return [chain_block $spec] }
    if {$src ne "cells"} { error "unknown netlist source '$src' (cells or block)" }
    set subst [expr {[dict exists $spec subst] ? [dict get $spec subst] : {}}]
    set text "* chain $tag: family $fam, ten stages S C S C ..., from the cells' RC extractions\n"
    set used {}
    set defs [dict create]
    # each distinct cell once, its subckt renamed per chain (a substituted copy must not clash)
    set launch [expr {[dict exists $spec launch] ? [dict get $spec launch] : "ideal"}]
    if {$launch ni {ideal dfbbp}} { error "unknown launch '$launch' (ideal or dfbbp)" }
    set need [list [dict get $::FAMILY $fam S] [dict get $::FAMILY $fam C] inv_1 conb_1]
    if {$launch eq "dfbbp"} { lappend need dfbbp_1 }
    foreach c $need {
        set name ${::LIB}__$c
        set file [expr {[dict exists $subst $c] ? [dict get $subst $c] : \
            [file join [dict get $spec celldir] $c $name.rc.spice]}]
        if {![file exists $file]} { error "no RC netlist $file (run make rc)" }
        lassign [ch_subckt $file $name] ports body
        dict set defs $c [list ${tag}_$c $ports]
        append text ".subckt ${tag}_$c $ports\n$body.ends\n"
        lappend used $c $file
    }
    # the roles of chain_cells as this deck's nets: the flops' set/reset tied high by the chain's conb_1
    set net [dict create IN [dict get $spec in] CLK1 [dict get $spec clk1] CLK2 [dict get $spec clk2] \
        CLKC [dict get $spec clk1] SB0 ${tag}_hi RB0 ${tag}_hi SB1 ${tag}_hi RB1 ${tag}_hi]
    if {$launch eq "dfbbp"} { dict set net CLK1B [dict get $spec clk1b]; dict set net D [dict get $spec d] }
    set out {}; set dyn {}
    foreach c [chain_cells $fam $launch] {
        lassign $c name cell conn
        set conn [dict map {p r} $conn { expr {[dict exists $net $r] ? [dict get $net $r] : "${tag}_[string tolower $r]"} }]
        append text [ch_inst $defs $cell x$tag$name $conn]
        if {[string is integer $name]} { lappend out ${tag}_o$name; lappend dyn x$tag$name.DYN }
    }
    set q [expr {$launch eq "dfbbp" ? "${tag}_q" : ""}]
    dict create text $text out $out dyn $dyn cells $used q $q launch $launch
}

proc ch_inst {defs c name conn} {
    lassign [dict get $defs $c] sub ports
    set nodes {}
    foreach p $ports {
        if {[dict exists $conn $p]} { lappend nodes [dict get $conn $p]
        } elseif {[dict exists $::SUPPLY $p]} { lappend nodes [dict get $::SUPPLY $p]
        } else { error "cell $c: port $p is not wired by the chain (cut or renamed pin?)" }
    }
    dict for {p -} $conn { if {$p ni $ports} { error "cell $c has no port $p (cut or renamed pin?)" } }
    return "$name $nodes $sub\n"
}

# The routed chain block's extraction (blocks/chains: build/chains/chains_<fam>.tcl describes it).  spec keys
# file, subckt; portmap: a dict from our roles to its port names: CLK1 CLK2, IN (stage 1's input), O1..O10
# (stage outputs), the supplies, and when the block holds the launch/capture dfbbp_1 (launch dfbbp) CLK1B D Q
# (launch clock and data, captured output), CLKC (capture clock, driven by CLK1), SB0 RB0 (launch flop's
# SET_B RESET_B, held high); tie: optional dict port -> 0 | 1 for the block's other inputs (another chain's);
# dynmap: O1..O10 -> the name of each stage's dynamic node inside it.  With the flops in the block IN is an
# output (the launch flop's Q): the ideal launch cannot drive it.
proc chain_block {spec} {
    foreach k {file subckt portmap dynmap} { if {![dict exists $spec $k]} { error "block source needs '$k'" } }
    set tag [dict get $spec tag]
    lassign [ch_subckt [dict get $spec file] [dict get $spec subckt]] ports body
    set pm [dict get $spec portmap]
    set tie [expr {[dict exists $spec tie] ? [dict get $spec tie] : {}}]
    set launch [expr {[dict exists $spec launch] ? [dict get $spec launch] : "ideal"}]
    set flops [dict exists $pm D]
    if {$flops && $launch ne "dfbbp"} { error "the block launches with its own dfbbp_1: use launch dfbbp" }
    if {!$flops && $launch ne "ideal"} { error "the block has no launch flop: use launch ideal" }
    set role [dict create CLK1 [dict get $spec clk1] CLK2 [dict get $spec clk2] IN [dict get $spec in]]
    if {$flops} {
        dict set role CLK1B [dict get $spec clk1b]; dict set role D [dict get $spec d]; dict set role Q ${tag}_q
        dict set role CLKC [dict get $spec clk1]; dict set role SB0 vdd; dict set role RB0 vdd
    }
    for {set k 1} {$k <= $::NSTAGE} {incr k} { dict set role O$k ${tag}_o$k }
    set nodes {}
    foreach p $ports {
        set i [lsearch -exact [dict values $pm] $p]
        set r [expr {$i >= 0 ? [lindex [dict keys $pm] $i] : ""}]
        if {[dict exists $role $r]} { lappend nodes [dict get $role $r]
        } elseif {[dict exists $::SUPPLY $r]} { lappend nodes [dict get $::SUPPLY $r]
        } elseif {[dict exists $tie $p]} { lappend nodes [expr {[dict get $tie $p] ? "vdd" : "0"}]
        } else { lappend nodes ${tag}_$p }
    }
    set out {}; set dyn {}
    for {set k 1} {$k <= $::NSTAGE} {incr k} {
        lappend out ${tag}_o$k; lappend dyn x${tag}.[dict get $spec dynmap O$k]
    }
    dict create text ".subckt ${tag}_block $ports\n$body.ends\nx$tag $nodes ${tag}_block\n" \
        out $out dyn $dyn cells [list block [dict get $spec file]] q [expr {$flops ? "${tag}_q" : ""}] launch $launch
}
