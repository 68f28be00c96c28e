# Rising-edge D flop with active-low asynchronous set and reset, outputs Q and Q_N; set wins when both are low.
#   Rh = !RESET_B;  master: ma = !D (CLK low) | ma = !mb (CLK high);  mb = !(SET_B & (ma | Rh))
#   slave: s = !mb (CLK high) | s = !sb (CLK low);  sb = !(SET_B & (s | Rh));  Q = !s, Q_N = !Q
#   SET_B low forces mb = sb = 1 (Q = 1, Q_N = 0) whatever RESET_B does; RESET_B low alone forces mb = sb = 0
#   (Q = 0, Q_N = 1).  Q_N = !Q (not !sb: sb rises through two hvt pfets in series, 530 ps CLK-to-Q_N).
#   The latches are the crossed C2MOS latches of tcl/kit_flop.tcl.
# Columns (0.22 um): clock inverters 2..6, master 10..18 (node ma 14), OAI mb 18..24, inverter Rh 28..30,
# OAI sb 34..40, slave 40..48 (node s 44, mirrored), outputs 52..56 (Q 52, Q_N 56).
# Each OAI's n side is S in series with (X || Rh): its stack node appears twice (n1 at 20 and 24, n2 at 34
# and 38), joined along li1 track 3.  Its output reaches the latch's X (mb) or Y (sb) through met1.
source [file join [file dirname [info script]] .. .. tcl kit_flop.tcl]

set DFBBP_ROWS {
    {2  {cb CLK VGND cb c} {cb CLK VPWR cb c}}
    {10 {VGND mb k1 CLK ma cb u1 D VGND S n1 ma mb Rh n1} {VPWR D t1 CLK ma cb j1 mb VPWR S mb ma p1 Rh VPWR}}
    {28 {Rh R VGND} {Rh R VPWR}}
    {34 {n2 Rh sb s n2 S VGND sb u2 cb s c k2 mb VGND} {VPWR Rh p2 s sb S VPWR mb j2 cb s c t2 sb VPWR}}
    {52 {Q s VGND Q QN} {Q s VPWR Q QN}}
}
# Contacts: CLK, cb->I2 | S ma Rh (OAI mb) | RESET_B | Rh s S (OAI sb) | s, Q for the outputs (in the breaks,
# on poly bars under Q and Q_N; Q reaches its contact at 58 on met1 track 4).  CLK reaches the master's clock
# contact along li1 track 4 (under the clock inverters' met1) and track 3 from column 10.  li1: mb along track 5 from latch X to latch X, Rh along 6, SET_B along 7.
set DFBBP_WIRES {
    pcs   {{0 5} {5 5} {19 7} {21 4} {23 6} {29 3} {35 6} {37 4} {39 7} {50 5} {58 5}}
    poly  {{3 5 0 5} {53 5 50 5} {55 5 58 5}}
    li    {{4 5 5 5} {8 7 11 7} {17 5 41 5} {19 7 39 7} {23 6 35 6} {20 n 20 3 24 3 24 n} {34 n 34 3 38 3 38 n}
           {20 4 21 4} {38 4 37 4} {0 5 0 4 10 4 10 3} {41 4 40 4} {29 3 31 3} {52 n 52 p} {56 n 56 p}}
    vias  {{2 2} {2 10} {6 1} {6 9} {4 5} {20 4} {22 2} {20 9} {18 5} {28 2} {28 9} {28 6} {38 4} {36 2}
           {38 9} {40 4} {50 5} {52 4} {58 5}}
    m1    {{6 1 48 1} {2 10 42 10} {2 2 2 10} {2 5 4 5} {6 1 6 9} {14 3 20 3 20 4} {22 2 22 9 18 9 18 5}
           {28 2 28 9} {44 3 38 3 38 4} {36 2 36 9 40 9 40 4} {44 8 50 8 50 5} {52 4 58 4 58 5}}
    pins  {{CLK 0 5 < input} {D 8 7 - input} {SET_B 25 7 - input} {RESET_B 31 3 - input}
           {Q 52 6 - output} {Q_N 56 7 - output}}
}
set DFBBP_W {{2 6 0.65 1.00} {10 24 0.42 0.70} {28 30 0.42 0.70} {34 48 0.42 0.70} {52 56 0.65 1.00}}
#          drive
set DFBBP {
    1
}
proc layout_dfbbp {drive} {
    table_row $::DFBBP $drive 1
    cell_begin [cellname_of dfbbp $drive] 0 58
    set rows [flop_rows $::DFBBP_ROWS]
    place_row n [dict get $rows n] [flop_widths $rows n $::DFBBP_W] nfet_01v8
    place_row p [dict get $rows p] [flop_widths $rows p $::DFBBP_W] pfet_01v8_hvt
    auto_wire
    crossed_latch 14 1 0
    crossed_latch 44 -1
    draw_wires $::DFBBP_WIRES
    cell_end
}
