# sky130_lp_sc_12t__dfbbp: see layout.tcl; clock and latch circuits are in tcl/flop_circuit.tcl.
# OAI mb = !(SET_B & (ma | Rh)): n SET_B in series with ma || Rh (stack node n1), p SET_B || (ma, Rh in series).
source [file join [file dirname [info script]] .. .. tcl flop_circuit.tcl]
circuit sky130_lp_sc_12t__dfbbp_1 {CLK D RESET_B SET_B} {Q Q_N} "[flop_clock_circuit]
    nfet_01v8     Rh RESET_B VGND VNB 0.42
    pfet_01v8_hvt Rh RESET_B VPWR VPB 0.70
    [master_latch_circuit D]
    nfet_01v8     n1 SET_B VGND VNB 0.42
    nfet_01v8     mb ma  n1   VNB 0.42
    nfet_01v8     mb Rh  n1   VNB 0.42
    pfet_01v8_hvt mb SET_B VPWR VPB 0.70
    pfet_01v8_hvt p1 ma  mb   VPB 0.70
    pfet_01v8_hvt VPWR Rh p1  VPB 0.70
    nfet_01v8     n2 SET_B VGND VNB 0.42
    nfet_01v8     sb s   n2   VNB 0.42
    nfet_01v8     sb Rh  n2   VNB 0.42
    pfet_01v8_hvt sb SET_B VPWR VPB 0.70
    pfet_01v8_hvt p2 s   sb   VPB 0.70
    pfet_01v8_hvt VPWR Rh p2  VPB 0.70
    [slave_latch_circuit]
    nfet_01v8     Q   s  VGND VNB 0.65
    pfet_01v8_hvt Q   s  VPWR VPB 1.00
    nfet_01v8     Q_N Q  VGND VNB 0.65
    pfet_01v8_hvt Q_N Q  VPWR VPB 1.00
"
