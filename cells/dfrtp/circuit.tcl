# sky130_lp_sc_12t__dfrtp: see layout.tcl for the topology; the core and clock circuits are in
# tcl/flop_circuit.tcl.  Input inverter D -> Dn (n 0.42, p 0.70: the master's diffusion run), output inverter sb -> Q.
source [file join [file dirname [info script]] .. .. tcl flop_circuit.tcl]
proc dfrtp_body {won wop fo} {
    return "[flop_clock_circuit]
    nfet_01v8     Dn D   VGND VNB 0.42
    pfet_01v8_hvt Dn D   VPWR VPB 0.70
    [flop_core_circuit Dn RESET_B]
    nfet_01v8     Q  sb  VGND VNB $won $fo
    pfet_01v8_hvt Q  sb  VPWR VPB $wop $fo
    "
}
circuit sky130_lp_sc_12t__dfrtp_1 {CLK D RESET_B} {Q} [dfrtp_body 0.65 1.00 1]
circuit sky130_lp_sc_12t__dfrtp_2 {CLK D RESET_B} {Q} [dfrtp_body 0.65 1.00 2]
