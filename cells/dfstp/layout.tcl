# Rising-edge D flop, active-low asynchronous set: the flop core of tcl/kit_flop.tcl with D straight into the
# master (no input inverter).
#   master: ma = !D (CLK low) | ma = !mb (CLK high);  mb = NAND(ma, SET_B)
#   slave: s = !mb (CLK high) | s = !sb (CLK low);  sb = NAND(s, SET_B);  Q = !s
#   SET_B low forces mb = sb = 1, so s = 0 and Q = 1 in either clock phase; the master holds "1" (mb = 1)
#   through a set released while CLK is high.
# Columns (0.22 um): clock inverters 2..6, core 10..38 (master node at 14, slave node at 34), output inverter
# 42..44 (Q at 44), its gate contact at 41 in the diffusion break.
source [file join [file dirname [info script]] .. .. tcl kit_flop.tcl]

set DFSTP_ROWS {
    {2  {cb CLK VGND cb c} {cb CLK VPWR cb c}}
    {42 {VGND s Q} {VPWR s Q}}
}
# Routing outside the core.  Contacts: CLK, cb->I2, Q's gate.  CLK reaches the master's clock contact along li1
# track 4 (under the clock inverters' met1) and track 3 from column 10.  D joins the master's Y contact (11,7) along
# li1 track 7 (its pin at 8, clear of met1); Q's gate takes s from the slave node on met1 track 8.
set DFSTP_WIRES {
    pcs   {{0 5} {5 5} {41 5}}
    poly  {{3 5 0 5} {43 5 41 5}}
    li    {{4 5 5 5} {8 7 11 7} {44 n 44 p} {0 5 0 4 10 4 10 3}}
    vias  {{2 2} {2 10} {6 1} {6 9} {4 5} {41 5}}
    m1    {{6 1 38 1} {2 10 32 10} {2 2 2 10} {2 5 4 5} {6 1 6 9} {34 8 41 8 41 5}}
    pins  {{CLK 0 5 < input} {D 8 7 - input} {SET_B 24 7 - input} {Q 44 5 - output}}
}
set DFSTP_W [concat {{2 6 0.65 1.00} {42 44 0.65 1.00}} [flop_core_widths 14]]
#          drive  align
set DFSTP {
    1      8
}
proc layout_dfstp {drive} {
    set align [table_row $::DFSTP $drive 2]
    cell_begin [cellname_of dfstp $drive] 0 44 0 1 $align
    set rows [flop_rows [concat $::DFSTP_ROWS [flop_core_rows 14 D]]]
    place_row n [dict get $rows n] [flop_widths $rows n $::DFSTP_W] nfet_01v8
    place_row p [dict get $rows p] [flop_widths $rows p $::DFSTP_W] pfet_01v8_hvt
    auto_wire
    flop_core 14
    draw_wires $::DFSTP_WIRES
    cell_end
}
