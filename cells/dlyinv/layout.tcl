# Delay inverter Y = !A with a switchable load: an inverter (0.65 / 1.00 um) whose output Y reaches a MOS
# capacitor (CAP nfet fingers, gate c, drain and source on VGND) through an nfet switch gated by S.  S = 1
# adds the capacitor; S = 0 leaves only the switch's drain on Y.  The logic is an inverter for either S.
# Chains of dlyinv_1 are the delay lines of the two-phase clock generator (pipeline/gen.v): a select bit
# drives the S pins of 2, 4 or 8 neighbouring inverters of a line.  Switched on, a pair of neighbours delays
# each edge through the line by about 31 ps at tt and 40 ps at ss (measured in the 14-stage line: one rising
# and one falling output each; a rising output gains more than a falling one, since the nfet switch passes a
# low fully and a high only to VDD - Vt).  Three capacitor fingers (CAP): with two the pair step was 26 ps at
# tt, and eight 3-bit steps then reached only 67 % duty and +/-90 ps skew at 1 GHz (pipeline/gen.tcl says why
# the codes stay 3 bits); three reach 71-79 % and -123..+91 ps (tt) / -167..+99 ps (ss).
# Columns (n row): capacitor fingers from the left between VGND strips, the inverter (A) and the switch (S)
# right of it: VGND c VGND .. A Y S c.  The p row holds only the inverter's pfet under A.
# A's contact steps left of its gate (column g-1, track 6) and S's right of its gate (track 4), so neither
# pad sits beside Y's strap; c runs on met1 from the switch's contact to the capacitor gates' contact.
#         drive  wn    wp    cap fingers
set DLYINV {
    1        0.65  1.00  3
}
proc layout_dlyinv {drive} {
    lassign [table_row $::DLYINV $drive 4] wn wp cap
    set g [expr {2 * $cap + 1}]
    cell_begin [cellname_of dlyinv $drive] 0 [expr {$g + 3}]
    set n {VGND}; set p {-}
    for {set k 0} {$k < $cap} {incr k} { lappend n c VGND; lappend p - - }
    lset p end VPWR
    lappend n A Y S c; lappend p A Y
    place_row n $n $wn nfet_01v8
    place_row p $p $wp pfet_01v8
    auto_wire
    li1 [expr {$g + 1}] n [expr {$g + 1}] p
    pc_beside [expr {$g - 1}] 6 $g
    # capacitor gates: joined by poly on track 4 with their contact left of the first one
    polyw 1 n 1 4
    if {$cap > 1} { polyw 1 4 [expr {2 * $cap - 1}] 4; for {set c 3} {$c < $g} {incr c 2} { polyw $c n $c 4 } }
    pc 1 4
    # switch gate: its contact right of it on track 4
    polyw [expr {$g + 2}] n [expr {$g + 2}] 4
    pc_beside [expr {$g + 3}] 4 [expr {$g + 2}]
    # c: switch contact (n row) to the capacitor contact, on met1 below the channel
    dvia [expr {$g + 3}] n
    dvia 1 4
    dm1 [expr {$g + 3}] n [expr {$g + 3}] 3 1 3 1 4
    pin A [expr {$g - 1}] 6 < input
    pin S [expr {$g + 3}] 4 > input
    pin Y [expr {$g + 1}] 5 - output
    cell_end
}
source [file join [file dirname [info script]] .. .. tcl kit_dyn.tcl]
