# ro_div: two enable-gated ring oscillators, each feeding a divide-by-256 ripple chain of eight dfrtp_1,
# and a readout path that uses the remaining flops.  Data only; gen_verilog.tcl and flow.tcl read it.
set ::BLOCK [dict create \
    top          ro_div \
    ring_stages  31 \
    div_stages   8 \
    utilization  60 \
    aspect       1.0 \
    core_margin  4.6 \
    density      0.60 \
    probes       {ri_clk rn_clk di_q0 di_q1 dn_q0 dn_q1} \
]
# ring stage count: 31 (odd; the inverter ring is nand2_1 + 30 inv_1, the NAND ring 31 nand2_1).  OpenSTA on
# the route: inverter ring 2.67 ns at tt, 3.84 ns at ss; NAND ring 3.86 / 5.71 ns.  The first dfrtp_1 needs
# clock-to-Q + inv_1 + setup (about 0.8 ns tt, 1.3 ns ss) and a 0.32 / 0.53 ns pulse: the fastest ring leaves
# it 1.8 / 2.5 ns of setup slack and over 3x the pulse width, while a short ring (a 2-6 ns period) keeps an
# ngspice run of a few periods short.
#
# hand placement of each ring: instance prefix, first row (from the bottom), first site column
set ::RINGPLACE {
    ri_  1  4
    rn_  4  4
}
