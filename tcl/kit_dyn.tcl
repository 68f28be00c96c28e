# Kit additions for the dynamic gates (cells/dom_*, cells/ilp_*).  Sourced by their layout.tcl after tcl/kit.tcl.
# Candidates for tcl/kit.tcl: a diffusion joiner, a hand-placed keeper, paths and vias at free coordinates.
# Coordinates: X/Y turn a column or track (kit grid) into internal units; a number given as "=um" is taken as
# micrometres as it is, so off-grid devices (a long-L keeper) can be wired with the same procedures.

proc X {c} { expr {[string index $c 0] eq "=" ? [iu [string range $c 1 end]] : [col_x $c]} }
proc Y {j} { expr {[string index $j 0] eq "=" ? [iu [string range $j 1 end]] : [track_y $j]} }

# a path on layer (locali / metal1) through points {c j c j ...} given as columns/tracks or =um, w wide (um)
proc dpath {layer w pts} {
    set h [expr {[iu $w] / 2}]
    set prev {}
    foreach {c j} $pts {
        set x [X $c]; set y [Y $j]
        if {$prev ne ""} {
            lassign $prev px py
            prect $layer [expr {min($px,$x)-$h}] [expr {min($py,$y)-$h}] [expr {max($px,$x)+$h}] [expr {max($py,$y)+$h}]
        }
        set prev [list $x $y]
    }
}
proc dli {args} { dpath locali [T li_w] $args }
# met1 as wide as a via's pad (0.23 um): a narrower path leaving a pad makes a notch Magic flags as met1.2
proc dm1 {args} { dpath metal1 0.23 $args }
proc dm1n {args} { dpath metal1 [T m1_w] $args }

# mcon with its met1 pad at a column/track or =um point: met1 encloses it by 0.03 um in x and 0.06 um in y
# (met1.4, met1.5; the kit's via_m1 has no x enclosure, which Magic and KLayout flag as met1.4)
# (the 0.06 um along x instead with LONG x: a pad 0.06 um lower, as beside an input pad above it)
proc dvia {c j {long y}} {
    set x [X $c]; set y [Y $j]
    set h [expr {[iu [T mcon]] / 2}]
    lassign [expr {$long eq "x" ? {12 6} : {6 12}}] ex ey
    prect viali [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    prect metal1 [expr {$x-$h-$ex}] [expr {$y-$h-$ey}] [expr {$x+$h+$ex}] [expr {$y+$h+$ey}]
    prect locali [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# via1 at a column/track point: a 0.26 um contact (one 0.15 um cut, 0.055 um border) with met1 and met2 pads
# 0.32 um along LONG (x or y) for the 0.085 um end enclosure (via.5a, m2.5), 0.26 um across
proc dvia1 {c j long} {
    set x [X $c]; set y [Y $j]
    set h [iu 0.13]; set l [iu 0.16]
    prect via1 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    if {$long eq "x"} { set dx $l; set dy $h } else { set dx $h; set dy $l }
    foreach m {metal1 metal2} { prect $m [expr {$x-$dx}] [expr {$y-$dy}] [expr {$x+$dx}] [expr {$y+$dy}] }
}
proc dm2 {args} { dpath metal2 0.26 $args }

# Diffusion joiner: two node columns of one net with no gate between, painted at the narrower width w from the
# row's outer edge.  Why: devices of different widths cannot share a contact (the width step would sit at the
# narrow gate, poly.4); here the step sits at the wide device's contact, 0.44 um from the narrow gate.
proc pjoin {c1 c2 w} {
    set y1 [iu [T pdiff_y1]]
    prect pdiff [X $c1] [expr {$y1 - [iu $w]}] [X $c2] $y1
}

# A long-L pfet keeper (off the 0.22 grid) whose right contact sits at column c, on the row's outer edge.
# Its left (source) contact is strapped to VPWR.  Returns {gate_x source_x} in internal units.
# The generator puts each contact l/2 + 0.145 um from the gate centre (measured on its output).
proc keeper_long {c w l} {
    set d [expr {[iu $l] / 2 + [iu 0.145]}]
    set xg [expr {[X $c] - $d}]
    set xs [expr {$xg - $d}]
    set y [expr {[iu [T pdiff_y1]] - [iu $w] / 2}]
    place_device pfet_01v8 $w $l $xg $y
    set h [expr {[iu [T li_w]] / 2}]
    prect locali [expr {$xs-$h}] $y [expr {$xs+$h}] $::C(H)
    list $xg $xs
}

# Gate contact of a keeper below its diffusion (inside the p row, clear of the channel), pad centre at (xp, y).
# y = KPAD_Y keeps the licon 0.235 um from the keeper's diffusion (licon.9 with psdm.5a); the poly block joins
# pad and gate end, up to 0.075 um below the diffusion (poly.4), so no neck is narrower than poly.1.
set KPAD_Y 2.85
proc keeper_pad {xg l xp w} {
    set y [iu $::KPAD_Y]
    pc_at $xp $y
    set hp [expr {[iu [T pc_poly]] / 2}]; set hl [expr {[iu $l] / 2}]
    set top [expr {[iu [T pdiff_y1]] - [iu $w] - [iu 0.075]}]
    prect poly [expr {min($xp-$hp, $xg-$hl)}] [expr {$y - [iu [T pc_polyh]] / 2}] [expr {max($xp+$hp, $xg+$hl)}] $top
}

# a label on an internal net (no port): names the node in the extracted netlists, so benches can probe it
proc net_label {name layer c j} {
    set x [X $c]; set y [Y $j]
    box values $x $y $x $y
    label $name c $layer
}

# ---------------------------------------------------------------- the dynamic gates
# One footed dynamic stage (precharge pfet and footer nfet on CLK, pull-down network, keeper) and a family's
# output stage, on one column plan.  Columns (0.22 um, gates odd):
#   n row: pull-down network in columns 0..6, footer 7, VGND 8 shared with the output stage's first nfet
#   p row: keeper with its DYN contact at column 4, joined (0.42 um diffusion) to the precharge DYN at 6,
#          precharge gate 7 (bridged to the footer), VPWR 8 shared with the output stage
# DYN leaves the n row at column 4 on li1 to track 3 and column 3, and runs on met1 (an internal net may; it
# crosses the output net's li1) up column 3 and along track 5 to the output stage's DYN gate contact; the
# precharge drain (column 6) joins it (dyn_precharge_<family>).
# Gate contacts alternate tracks 4 and 6 on neighbouring gate columns (poly.2); on li1 track 5 stays free for
# Domino's X, which crosses the cell to its keeper.
#
# pull-down networks: n-row tokens from column 0, input contacts {pin column track}, f contacts to join
set DYN_PDN {
    buf  {{- - - - DYN A f CLK VGND}          {A 5 4}                 {}}
    ao21 {{f A2 n1 A1 DYN B1 f CLK VGND}      {A2 1 4 A1 3 6 B1 5 4}  {0 6}}
}

proc dyn_gate {name family pdn sites kw kl} {
    lassign [dict get $::DYN_PDN $pdn] ntok pads fjoin
    set wn 0.65; set wp 1.00
    # the columns to centre in the cell: ILP ends at 18; its buffer-type pull-down leaves columns 0..1 empty
    # (the keeper's source at 2 is leftmost), while Domino's long keeper reaches back to column 0
    set c0 [expr {$family eq "ilp" && [lindex $ntok 0] eq "-" ? 2 : 0}]
    cell_begin $name $c0 [expr {$family eq "dom" ? 11 : 18}] $sites
    if {$family eq "dom"} {
        place_row n [concat $ntok {DYN X}] $wn nfet_01v8
        place_row p {- - - - - - DYN CLK VPWR DYN X} $wp pfet_01v8
    } else {
        place_row n [concat $ntok {CLK m DYN NA - - - Y NA VGND}] $wn nfet_01v8
        # the keeper (gate NA, column 3) is the row's only narrow device; place_row puts its contact strip
        # point inside it, which also lies inside the wide devices' contacts
        place_row p {- - VPWR NA DYN - DYN CLK VPWR CLK NA DYN VPWR - - - Y NA VPWR} \
            [list $kw $wp $wp $wp $wp] pfet_01v8
    }
    auto_wire
    pjoin 4 6 $kw
    # inputs of the pull-down network
    foreach {pin c j} $pads {
        polyw $c n $c $j
        pc $c $j
        # the pad beside DYN's contact (4,3) reaches to column 7, where a router's via has room
        if {$c == 5 && $j == 4} { dli 5 4 7 4 }
        pin $pin $c $j - input
    }
    # f: a node of three devices needs a second contact; joined on met1 along the n contacts' centre line
    if {[llength $fjoin]} {
        lassign $fjoin a b
        dvia $a n; dvia $b n; dm1n $a n $b n
        net_label f metal1 $a n
    }
    # CLK: footer and precharge share column 7
    pc 7 6
    # DYN: li1 up from the n contact, met1 over to column 3, up it and along track 5 (0.17 um wide) to the
    # output stage's DYN gate contact (Domino 9, ILP 11; track 4); the precharge drain (column 6, p row) joins
    # that run (dyn_precharge_<family>).  Why this way: OpenROAD found no access point to A, B1 and
    # CLK when DYN ran on met1 along track 4 and up column 6 (over the input pad (5,4), beside CLK's (7,6));
    # on track 5 the run keeps 0.14 um from a router's via on either, and the input pad at (5,4) reaches on
    # li1 to column 7 (dyn_gate), away from DYN's contact at (4,3).
    set g [expr {$family eq "dom" ? 9 : 11}]
    dli 4 n 4 3
    dvia 4 3 x
    pc $g 4
    dvia $g 4
    dm1 4 3 3 3 3 4
    dpath metal1 0.14 [list 3 4 3 5 $g 5]
    dpath metal1 0.26 [list $g 5 $g 4]
    dyn_precharge_$family $g
    net_label DYN locali 4 3
    dyn_out_$family $kw $kl
    cell_end
}

# The precharge drain's DYN (column 6, its p-row contact) joins the track-5 run.  met1 beside CLK's contact
# (7,6) would block a router's via there, so not down column 6:
# Domino: met1 0.14 um wide to column 5 and down it, between AO21's A1 (3,6) and CLK (7,6) with room for a
#   via on either (a met2 link down column 9 left none beside AO21's B1).
proc dyn_precharge_dom {g} {
    dvia 6 p
    dpath metal1 0.29 {6 p 5 p}
    dpath metal1 0.14 {5 p 5 5}
}
# ILP: column 5 would cross NA's met1 (y 2.96), so on met2 to the output stage's DYN gate contact (G, 4): a
# via at y 3.45 um, above NA and 0.24 um below the VPWR rail, across at that height and down column G.
set DYN_LINK_Y 3.45
proc dyn_precharge_ilp {g} {
    set y =$::DYN_LINK_Y
    dvia 6 $y
    set x [X 6]; set yy [Y $y]
    prect metal1 [expr {$x - [iu 0.16]}] [expr {$yy - [iu 0.145]}] [expr {$x + [iu 0.16]}] [expr {$yy + [iu 0.145]}]
    dvia1 6 $y x
    dvia1 $g 4 y
    dm2 6 $y $g $y $g 4
}

# Domino: output inverter (columns 8..10) and a long-L keeper gated by X, left of column 4.
# X crosses the cell on track 5 to the keeper's gate contact, which sits inside the p row below the keeper.
# The inverter's gate contact (9,4) is next to X's column 10, so X steps around it through column 11.
proc dyn_out_dom {kw kl} {
    lassign [keeper_long 4 $kw $kl] xg xs
    # pad 0.27 um left of the gate centre keeps X's vertical clear of a contact at (3,6) (AO21's A1)
    set xp [expr {$xg - [iu 0.27]}]
    keeper_pad $xg $kl $xp $kw
    set xpu =[um $xp]
    dli 10 p 10 5 $xpu 5 $xpu =$::KPAD_Y
    dli 10 n 10 3 11 3 11 5 10 5
    pin CLK 7 6 - input
    pin X 10 5 - output
}

# ILP: static NAND(DYN, CLK) in columns 8..12 (n: VGND CLK m DYN NA, p: VPWR CLK NA DYN VPWR), a break, and the
# output inverter in 16..18 (Y inward, its gate contact outward at column 18 where no gate follows).
# The NAND's CLK nfet is at VGND and its DYN nfet at NA: in precharge DYN is high and joins m to NA (high), so
# at CLK rise the CLK nfet must first empty m while DYN is already falling.  With CLK at NA instead, m sits at
# VGND and NA drops at once: schematic, tt, A1&A2 path: Y pulse 0.88 V against 0.09 V.
# CLK: the NAND's CLK gates (column 9) join the footer/precharge column 7 by a poly block on track 6 under the
# CLK contact (7,6); the CLK pin is that contact, so cutting the block at column 8 leaves the NAND's CLK input
# floating (tests/cases/ilp_clk_cut.tcl).
# NA: every contact on met1 (the NAND's DYN contact (11,4) sits beside its n drain, so no li1 rises there):
# from the n drain (12) across the break to column 14, to the inverter's contact (18,5) across Y, and up to
# y 2.96 um along the p row (over the contacts, clear of DYN's via at (6,7)) to the keeper's gate contact
# (column 3) and the NAND's p drain (10).  DYN reaches the precharge drain on li1 down to track 7 (met1 there
# would meet NA's).
proc dyn_out_ilp {kw kl} {
    set h [expr {[iu [T pc_polyh]] / 2}]
    prect poly [expr {[X 7] - [iu [T pc_poly]] / 2}] [expr {[Y 6] - $h}] [expr {[X 9] + [iu [T l]] / 2}] [expr {[Y 6] + $h}]
    keeper_pad [X 3] 0.15 [X 3] $kw
    set ym =2.96
    dvia 12 n
    dvia 3 =$::KPAD_Y
    dvia 10 p
    dm1 12 n 14 n 14 5 18 5
    dm1 14 5 14 $ym 3 $ym 3 =$::KPAD_Y
    dm1 10 $ym 10 p
    pc_beside 18 5 17
    dvia 18 5
    net_label NA metal1 14 5
    li1 16 n 16 p
    pin CLK 7 6 < input
    pin Y 16 5 < output
}
