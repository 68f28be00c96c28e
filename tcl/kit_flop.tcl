# Flip-flop additions to the cell kit (tcl/kit.tcl): thin met1 routing over the rows and the crossed C2MOS latch.
# Sourced by cells/df*/layout.tcl.  A candidate for merging into kit.tcl.
#
# Routing grid of a flop: columns 0.22 apart (kit), tracks 0.34 apart.  With 0.42 um devices the n strips end
# at y 0.92 and the p strips start at 3.16, so li1 runs in the channel on tracks 3..8.  met1 runs on tracks
# 1..10 as 0.14 wide lines; an mcon gets a pad long in x (0.29 x 0.23), so lines on neighbouring tracks pass a
# pad 0.155 apart, and two pads need two columns between them (or two tracks).

# mcon at (column, track) with its li1 landing and a met1 pad 0.06 past the cut in x, 0.03 in y
proc via_h {c j} {
    set x [col_x $c]; set y [track_y $j]
    set h [expr {[iu [T mcon]] / 2}]
    prect viali [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    prect locali [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    prect metal1 [expr {$x-$h-12}] [expr {$y-$h-6}] [expr {$x+$h+12}] [expr {$y+$h+6}]
}

# Poly contact in the channel.  On track 8 (next to the p strips) it sits 0.035 lower: licon.9 + psdm.5a want
# 0.235 from a poly contact to p diffusion, track 8 gives 0.205.
proc pcc {c j} {
    set dy [expr {$j == 8 ? -7 : 0}]
    pc_at [col_x $c] [expr {[track_y $j] + $dy}]
}

# met1 path of minimum width 0.14 on (column, track) points
proc m1 {args} { wpath metal1 $args [iu 0.14] }

# several items of one kind, each a list of arguments: draw_all li1 {{1 3 4 3} {2 5 2 6}}
proc draw_all {what items} { foreach it $items { $what {*}$it } }

# A flop's rows: segments {start_column {n tokens} {p tokens}} merged into one token list a row, "-" elsewhere
proc flop_rows {segs} {
    set last 0
    foreach s $segs { lassign $s c0 n; set last [expr {max($last, $c0 + [llength $n] - 1)}] }
    set rows [dict create n [lrepeat [expr {$last + 1}] -] p [lrepeat [expr {$last + 1}] -]]
    foreach s $segs {
        lassign $s c0 n p
        foreach side {n p} toks [list $n $p] {
            set r [dict get $rows $side]
            dict set rows $side [lreplace $r $c0 [expr {$c0 + [llength $toks] - 1}] {*}$toks]
        }
    }
    return $rows
}

# Widths of a row's devices, left to right: {first_col last_col wn wp} ranges, 0.42 outside them
proc flop_widths {rows side ranges} {
    set toks [dict get $rows $side]
    set w {}
    for {set c 1} {$c < [llength $toks]} {incr c 2} {
        if {[lindex $toks $c] eq "-"} continue
        set wi 0.42
        foreach r $ranges {
            lassign $r c0 c1 wn wp
            if {$c >= $c0 && $c <= $c1} { set wi [expr {$side eq "n" ? $wn : $wp}] }
        }
        lappend w $wi
    }
    return $w
}

# An unbridged gate column: the n gate's poly rises to a contact on track jn, the p gate's falls to track jp.
proc split_gate {c jn jp} {
    polyw $c n $c $jn
    pcc $c $jn
    polyw $c p $c $jp
    pcc $c $jp
}

# The crossed C2MOS latch around its storage node at column m; dir 1 as drawn below, -1 mirrored.
#   n: sup  X  .  c  NODE  cb  .  Y  sup      (X, Y: the two data gates; c, cb: bridged clock gates)
#   p: sup  Y  .  c  NODE  cb  .  X  sup      columns m-4 .. m+4
# The n and p clock devices of the two stages share a column, so both clock gates are bridged.  The node
# joins its n and p contacts by a met1 column (the channel beside its clock gates is theirs).  The c contact
# (track 3) reaches a met1 drop to track 1 at m-4, the cb contact (track 7) one up to track 10 at m+2.
# X's contacts (n, p) both sit on track 5 and join along it; Y's (p on 7, n on 3) cross X in met1 at m-2.
# The master (feed 0) leaves out the c drop at m-4: its clock gate at m-1 takes CLK, which each cell brings
# to the contact on li1 (tcl/flop_circuit.tcl says why).
# Contacts use tracks 3..7 only, so the p devices may be up to 0.73 wide (track 7 contact to p diffusion
# 0.235, licon.9 + psdm.5a); the n devices must stay 0.42 (track 3).  Track 6 stays free across the latch.
set ::LATCH {
    pcs   {{-1 3} {1 7}}
    split {{-3 5 7} {3 3 5}}
    li    {{-1 3 -4 3} {1 7 2 7} {-3 5 3 5} {-3 7 -2 7} {-2 4 3 4 3 3}}
    vias  {{-4 3} {2 7} {-2 7} {-2 4} {0 2} {0 9}}
    m1    {{-4 3 -4 1} {2 7 2 10} {-2 7 -2 4} {0 2 0 9}}
}
proc crossed_latch {m dir {feed 1}} {
    set skip [expr {$feed ? {} : {{-4 3} {-4 3 -4 1}}}]
    set mir {apply {{m dir pts} {
        set out {}
        foreach {c j} $pts { lappend out [expr {$m + $dir * $c}] $j }
        return $out
    }}}
    foreach p [dict get $::LATCH pcs] { pcc {*}[{*}$mir $m $dir $p] }
    foreach s [dict get $::LATCH split] {
        lassign $s c jn jp
        split_gate [expr {$m + $dir * $c}] $jn $jp
    }
    foreach p [dict get $::LATCH li] { li1 {*}[{*}$mir $m $dir $p] }
    foreach k {vias m1} what {via_h m1} {
        foreach p [dict get $::LATCH $k] { if {$p ni $skip} { $what {*}[{*}$mir $m $dir $p] } }
    }
}

# Draw a wiring table (keys pcs poly li vias m1 pins), each entry a list of arguments
proc draw_wires {w} {
    foreach {key what} {pcs pcc poly polyw li li1 vias via_h m1 m1 pins pin} {
        if {[dict exists $w $key]} { draw_all $what [dict get $w $key] }
    }
}

# ---------------------------------------------------------------- the flop core
# Master latch (node ma at column M), NAND mb = !(ma & R), NAND sb = !(s & R), slave latch (node s at M+20,
# mirrored).  R is the active-low asynchronous input (RESET_B or SET_B: forcing mb = sb = 1).  Y is the
# master's input net (the data, or its complement).  Two diffusion runs: master + first NAND (M-4..M+8),
# second NAND + slave (M+12..M+24, 0.70 pfets: they charge s and sb); a break between (M+9..M+11).
#   mb: li1 along track 5 from the master's X through the NANDs to the slave's X
#   R:  li1 along track 7 between the NAND contacts (a pin there is clear of met1)
#   ma, s: met1 track 3 from the latch nodes to their NAND contacts
# The clock lines (met1 track 1 for c, 10 for cb) must reach M+24 and M+18: the cell draws them from its
# clock inverters, and brings CLK to the master's clock contact (M-1, 3) or its li1 at M-4.
proc flop_core_rows {M Y} {
    list [list [expr {$M - 4}] [list VGND mb k1 CLK ma cb u1 $Y VGND R n1 ma mb] \
                               [list VPWR $Y t1 CLK ma cb j1 mb VPWR R mb ma VPWR]] \
         [list [expr {$M + 12}] {sb s n2 R VGND sb u2 cb s c k2 mb VGND} {VPWR s sb R VPWR mb j2 cb s c t2 sb VPWR}]
}
# Columns relative to M; track numbers as they are
set ::FLOP_CORE {
    pcs   {{5 7} {7 3} {13 3} {15 7}}
    li    {{6 3 7 3} {3 5 17 5} {5 7 15 7} {14 3 13 3} {16 4 17 4}}
    vias  {{6 3} {6 9} {6 5} {8 2} {8 5} {12 2} {14 9} {14 3} {16 4}}
    m1    {{0 3 6 3} {6 9 6 5} {8 2 8 5} {12 2 12 4} {14 9 14 4} {12 4 16 4} {20 3 14 3}}
}
proc flop_core {M} {
    crossed_latch $M 1 0
    crossed_latch [expr {$M + 20}] -1
    dict for {key items} $::FLOP_CORE {
        set moved {}
        foreach it $items {
            set o {}
            foreach {c j} $it { lappend o [expr {$c + $M}] $j }
            lappend moved $o
        }
        dict set w $key $moved
    }
    draw_wires $w
}
# width ranges of the core's runs: 0.70 pfets in both (tcl/flop_circuit.tcl says why)
proc flop_core_widths {M} { list [list [expr {$M - 4}] [expr {$M + 24}] 0.42 0.70] }
