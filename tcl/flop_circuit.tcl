# Hand-written circuits of the flop parts (tcl/kit_flop.tcl), sourced by cells/df*/circuit.tcl.
# Lines for tcl/circuit.tcl: DEVICE DRAIN GATE SOURCE BODY W.  Nets: c, cb the clock phases; ma/mb the
# master latch node and its complement, s/sb the slave's; k t u j (1 master, 2 slave) latch stack nodes.
#
# Sizes and why (ss, 1.60 V, 100 C, the slow corner; every pull-up is pfet_01v8_hvt, two in series in each
# latch stack).  With the master's pfets at 0.42 and both of its clocked gates on c, dfbbp_1 at 0.8 GHz,
# 40 % high, closed its slave undecided: c fell about 240 ps after CLK (cb rises through the clock inverter's
# hvt pfet into every cb gate of the cell), so the master began to charge ma only then, through two 0.42
# hvt pfets, and ma was 0.8 V at the edge; at 60 % high dfrtp_1 and dfstp_1 missed a bit the same way.
# Now (char/resolve.tcl measures it):
#   - the master's clocked pfet and its feedback nfet take CLK itself: the master opens as CLK falls, not
#     two inverter delays later.  The price: CLK's pin capacitance 2.70 -> 4.9 fF at ss (reports/flops.md;
#     1.1 um more gate and the CLK wire to the master), and a 0-0 overlap of CLK and cb at CLK's fall in
#     which both latches' input pfets conduct; a race through it must cross ma, mb and s within one
#     inverter delay, and char/resolve.tcl (D changing while CLK is high) passes at tt and ss;
#   - the master's pfets (and every pfet of their diffusion run: the first NAND or OAI, dfrtp's input
#     inverter) are 0.70, as the slave's already were: the most a pfet of the crossed latch may be
#     (tcl/kit_flop.tcl), with no column more;
#   - c still clocks the slave: CLK there would let D run through both latches while cb is still low
#     after CLK rises, and the slave needs the full high phase anyway.
# Result at ss, each flop alone (char/resolve.tcl scan): dfbbp_1 decides every bit to 1.02 GHz at 40 % high
# (failed 0.8 before) and to 0.90 GHz at 60 %; dfrtp_1 and dfstp_1 pass 1.0 GHz at 60 % (failed 0.8 before).
# A bigger cb inverter (two fingers, tried on the RC netlist) opened the master sooner at 60 % high but shut
# the slave sooner at 40 % high (dfbbp_1 then failed at 0.95 GHz, 40 % high): left at one finger.

# the clock inverters: CLK -> cb -> c
proc flop_clock_circuit {} {
    return "
    nfet_01v8     cb CLK VGND VNB 0.65
    pfet_01v8_hvt cb CLK VPWR VPB 1.00
    nfet_01v8     c  cb  VGND VNB 0.65
    pfet_01v8_hvt c  cb  VPWR VPB 1.00
    "
}
# master latch: ma = !Y while CLK is low, ma = !mb while CLK is high (n 0.42, p 0.70); clocked by CLK and cb
proc master_latch_circuit {Y} {
    return "
    nfet_01v8     k1 mb  VGND VNB 0.42
    nfet_01v8     ma CLK k1   VNB 0.42
    nfet_01v8     u1 cb  ma   VNB 0.42
    nfet_01v8     VGND $Y u1  VNB 0.42
    pfet_01v8_hvt t1 $Y  VPWR VPB 0.70
    pfet_01v8_hvt ma CLK t1   VPB 0.70
    pfet_01v8_hvt j1 cb  ma   VPB 0.70
    pfet_01v8_hvt VPWR mb j1  VPB 0.70
    "
}
# slave latch: s = !mb while CLK is high, s = !sb while CLK is low (0.70 pfets); clocked by cb and c
proc slave_latch_circuit {} {
    return "
    nfet_01v8     VGND sb u2  VNB 0.42
    nfet_01v8     u2 cb  s    VNB 0.42
    nfet_01v8     s  c   k2   VNB 0.42
    nfet_01v8     k2 mb  VGND VNB 0.42
    pfet_01v8_hvt VPWR mb j2  VPB 0.70
    pfet_01v8_hvt j2 cb  s    VPB 0.70
    pfet_01v8_hvt s  c   t2   VPB 0.70
    pfet_01v8_hvt t2 sb  VPWR VPB 0.70
    "
}
# The flop core: master (input Y), mb = !(ma & R), slave, sb = !(s & R); R active-low forces mb = sb = 1.
proc flop_core_circuit {Y R} {
    return "[master_latch_circuit $Y]
    nfet_01v8     n1 $R  VGND VNB 0.42
    nfet_01v8     mb ma  n1   VNB 0.42
    pfet_01v8_hvt mb ma  VPWR VPB 0.70
    pfet_01v8_hvt VPWR $R mb  VPB 0.70
    nfet_01v8     sb s   n2   VNB 0.42
    nfet_01v8     n2 $R  VGND VNB 0.42
    pfet_01v8_hvt VPWR $R sb  VPB 0.70
    pfet_01v8_hvt sb s   VPWR VPB 0.70
    [slave_latch_circuit]"
}
