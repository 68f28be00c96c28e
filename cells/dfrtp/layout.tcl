# Rising-edge D flop, active-low asynchronous reset: two crossed C2MOS latches (tcl/kit_flop.tcl).
#   D -> inv -> Dn;  master: ma = !Dn (CLK low) | ma = !mb (CLK high);  mb = NAND(ma, RESET_B)
#   slave: s = !mb (CLK high) | s = !sb (CLK low);  sb = NAND(s, RESET_B);  Q = !sb
#   CLK -> inv -> cb -> inv -> c.  RESET_B low forces mb = sb = 1: Q = 0 in either clock phase, and the
#   master holds "0" (ma = 0) through a reset released while CLK is high.
# Columns (0.22 um): clock inverters 2..6, input inverter 10..12, master 12..20 (node ma at 16), NAND mb 20..24,
# NAND sb 28..32, slave 32..40 (node s at 36, mirrored), output inverter 44..46.  Widths: DFRTP_W.
source [file join [file dirname [info script]] .. .. tcl kit_flop.tcl]

# The clock inverters and the input inverter; the core (tcl/kit_flop.tcl flop_core) has its master at 16.
set DFRTP_ROWS {
    {2  {cb CLK VGND cb c} {cb CLK VPWR cb c}}
    {10 {Dn D VGND} {Dn D VPWR}}
}
# Routing outside the core (column track ...).  Contacts: CLK, cb->I2, D, Q's gates (in the break, 43).
# Q's inverter takes sb from the slave's Y contact (38,7) on met1 track 7.  CLK reaches the master's clock contact
# along li1 track 4 (under the clock inverters' met1), then over Dn on met1 track 3 from column 8 to 12.
set DFRTP_WIRES {
    pcs   {{0 5} {5 5} {8 5} {43 5}}
    poly  {{3 5 0 5} {11 5 8 5}}
    li    {{4 5 5 5} {10 n 10 p} {46 n 46 p} {0 5 0 4 8 4 8 3}}
    vias  {{2 2} {2 10} {6 1} {6 9} {4 5} {10 7} {43 5} {8 3} {12 3}}
    m1    {{6 1 40 1} {2 10 34 10} {2 2 2 10} {2 5 4 5} {6 1 6 9} {10 7 14 7} {38 7 43 7 43 5} {8 3 12 3}}
    pins  {{CLK 0 5 < input} {D 8 5 - input} {RESET_B 26 7 - input} {Q 46 5 - output}}
}
# Device widths by column range {first last wn wp}; 0.42 elsewhere.  The clock inverters drive c and cb across
# the cell from a diffusion run of their own; Q has its own run.
set DFRTP_W [concat {{2 6 0.65 1.00} {10 12 0.42 0.70} {44 48 0.65 1.00}} [flop_core_widths 16]]
# The output inverter from column 44: fingers of n 0.65 / p 1.00 sharing Q at 46; its gates join on a poly bar
# (track 5) that runs under Q to the sb contact at 43 in the diffusion break.
# align: the column put on a vertical routing track (pins D and RESET_B land on tracks clear of met1 either
# way); chosen per drive so the implant at the right edge ends 0.34 from it, not 0.36 (0.36 leaves exactly
# 0.375 to decap_4's implant, which Magic does not close and nsdm.1/psdm.1 reject).
#          drive  fingers align
set DFRTP {
    1      1       8
    2      2       10
}
proc out_stage {fingers} {
    set n {VGND sb Q}; set p {VPWR sb Q}
    if {$fingers == 2} { lappend n sb VGND; lappend p sb VPWR }
    return [list 44 $n $p]
}
proc layout_dfrtp {drive} {
    lassign [table_row $::DFRTP $drive 3] fingers align
    set last [expr {44 + 2 * $fingers}]
    cell_begin [cellname_of dfrtp $drive] 0 [expr {max(46, $last)}] 0 1 $align
    set rows [flop_rows [concat $::DFRTP_ROWS [flop_core_rows 16 Dn] [list [out_stage $fingers]]]]
    place_row n [dict get $rows n] [flop_widths $rows n $::DFRTP_W] nfet_01v8
    place_row p [dict get $rows p] [flop_widths $rows p $::DFRTP_W] pfet_01v8_hvt
    auto_wire
    flop_core 16
    draw_wires $::DFRTP_WIRES
    polyw [expr {$last - 1}] 5 43 5
    cell_end
}
