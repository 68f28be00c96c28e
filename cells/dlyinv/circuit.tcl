# Delay inverter with a switchable load: inverter A -> Y, switch S between Y and c, CAP capacitor nfets on c
# (gate c, drain and source VGND; CAP = 3 as in the table of cells/dlyinv/layout.tcl, where the sizes and
# the reasons are).
circuit sky130_lp_sc_12t__dlyinv_1 {A S} {Y} {
    nfet_01v8 Y    A VGND VNB 0.65
    pfet_01v8 Y    A VPWR VPB 1.00
    nfet_01v8 c    S Y    VNB 0.65
    nfet_01v8 VGND c VGND VNB 0.65 3
}
