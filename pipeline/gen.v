// Two-phase clock generator (issue 6): structural Verilog of library cells only (sky130_lp_sc_12t), top
// clkgen2ph.  From one input clock CK it makes CLK1 (high while CK is high) and CLK2 (high while CK is low),
// each high for half a period plus an overlap chosen by D[2:0], with CLK2 shifted against CLK1 by a skew
// chosen by S[2:0].  D and S are static select pins.  Characterized at 1 GHz with 50 fF on each output by
// pipeline/gen.tcl (tap table pipeline/gen_taps.md): at tt the duty cycle runs from about 49 % (D = 0) to
// 71 % (D = 7) in steps of 3.1 %, the skew from about -123 ps (S = 0) to +91 ps (S = 7) in steps of 31 ps
// (S = 4 gives 0 ps); at ss 48-79 % and -167..+99 ps (S = 4: -14 ps).  The duty code moves the skew by under
// 2 ps (tt) and 7 ps (ss), the skew code the duty cycles by under 0.6 %.
//
// Delay line (clkgen_line): fourteen dlyinv_1 in series (an inverter whose S pin switches a MOS capacitor onto
// its output).  Code bit k switches the capacitors of 2^(k+1) neighbouring inverters, so every step holds as
// many rising as falling outputs: the line delays a rising and a falling input nearly alike by its insertion
// delay plus code x u, u = one rising plus one falling switched capacitor (a rising output gains a little more:
// the falling edge lags by about 2 ps a code at tt, 4 at ss, which is the skew code's small pull on CLK2's duty).
//
// Phase (clkgen_phase, on its clock c): x = line(c) at the skew code s, then
//   set:   x rise -> inverter -> line(0), the reference -> r falls -> pulse -> q rises            (1 latch gate)
//   reset: x fall             -> line(d), the overlap   -> e falls -> pulse -> qb rises, q falls (2 latch gates)
// q is a NAND2 set/reset latch (clkgen_latch), the phase = buf_8(buf_2(q)); set wins while both pulses are low.
// The pulses (clkgen_pulse: low for three slow-inverter delays, about 200 ps at tt, from a falling input) make
// each path's edge the only one that counts, so neither edge of c can end a phase early or late, at any code.
// Both paths enter their line with a falling input, and the skew line's rising and falling delays are equal:
// the phase is high for half a period plus d x u plus a small fixed offset.  The set path's inverter (a NAND2
// fall from its A input into two inverter inputs) stands against the reset path's second latch gate (the
// same fall into the same load); q and qb carry the same load (a NAND2 input and an inverter input each).
//
// CLK1 is a phase on ck1 with s = SKEW1 = 2 (tied), CLK2 one on ckb with s = S: ckb = inv_2(CK) shortens a high
// pulse by about 10 ps, ck1 = inv_1(ckb) by about 20 (twice as much), so ck1's high time equals ckb's and the
// two phases get the same duty cycle (within about 1 %); each carries one phase and one inverter input.
// CLK2 then lags CLK1 by (S - SKEW1) x u less the inv_1's delay (about 2 u): S = 4 is the code nearest zero
// skew at tt and ss.  The ties come from one conb_1.
`timescale 1ns/1ps

// out = in delayed by the insertion delay + code x u (code = s[2:0]); fourteen inverters: not inverting
module clkgen_line (input in, input [2:0] s, output out);
    wire [12:0] n;
    sky130_lp_sc_12t__dlyinv_1 e0  (.A(in),    .S(s[0]), .Y(n[0]));
    sky130_lp_sc_12t__dlyinv_1 e1  (.A(n[0]),  .S(s[0]), .Y(n[1]));
    sky130_lp_sc_12t__dlyinv_1 e2  (.A(n[1]),  .S(s[1]), .Y(n[2]));
    sky130_lp_sc_12t__dlyinv_1 e3  (.A(n[2]),  .S(s[1]), .Y(n[3]));
    sky130_lp_sc_12t__dlyinv_1 e4  (.A(n[3]),  .S(s[1]), .Y(n[4]));
    sky130_lp_sc_12t__dlyinv_1 e5  (.A(n[4]),  .S(s[1]), .Y(n[5]));
    sky130_lp_sc_12t__dlyinv_1 e6  (.A(n[5]),  .S(s[2]), .Y(n[6]));
    sky130_lp_sc_12t__dlyinv_1 e7  (.A(n[6]),  .S(s[2]), .Y(n[7]));
    sky130_lp_sc_12t__dlyinv_1 e8  (.A(n[7]),  .S(s[2]), .Y(n[8]));
    sky130_lp_sc_12t__dlyinv_1 e9  (.A(n[8]),  .S(s[2]), .Y(n[9]));
    sky130_lp_sc_12t__dlyinv_1 e10 (.A(n[9]),  .S(s[2]), .Y(n[10]));
    sky130_lp_sc_12t__dlyinv_1 e11 (.A(n[10]), .S(s[2]), .Y(n[11]));
    sky130_lp_sc_12t__dlyinv_1 e12 (.A(n[11]), .S(s[2]), .Y(n[12]));
    sky130_lp_sc_12t__dlyinv_1 e13 (.A(n[12]), .S(s[2]), .Y(out));
endmodule

// a low pulse on p from each falling edge of x, three slow inverters (dlyinv_1, capacitor on) wide
module clkgen_pulse (input x, input hi, output p);
    wire xn, d1, d2, d3;
    sky130_lp_sc_12t__inv_1 i0 (.A(x), .Y(xn));
    sky130_lp_sc_12t__dlyinv_1 i1 (.A(xn), .S(hi), .Y(d1));
    sky130_lp_sc_12t__dlyinv_1 i2 (.A(d1), .S(hi), .Y(d2));
    sky130_lp_sc_12t__dlyinv_1 i3 (.A(d2), .S(hi), .Y(d3));
    sky130_lp_sc_12t__nand2_1 un (.A(d3), .B(xn), .Y(p));
endmodule

// the latch: set by a low pulse on sp, reset by a low pulse on rp (set wins while both are low)
module clkgen_latch (input sp, input rp, output clk);
    wire q, qb, qd, x;
    sky130_lp_sc_12t__nand2_1 uq  (.A(qb), .B(sp), .Y(q));
    sky130_lp_sc_12t__nand2_1 uqb (.A(q), .B(rp), .Y(qb));
    sky130_lp_sc_12t__inv_1 ud (.A(qb), .Y(qd));
    sky130_lp_sc_12t__buf_2 uo1 (.A(q), .X(x));
    sky130_lp_sc_12t__buf_8 uo2 (.A(x), .X(clk));
endmodule

// a phase: high while c is high (delayed by code s), for half a period plus code d x u plus an offset
module clkgen_phase (input c, input [2:0] s, input [2:0] d, input hi, input lo, output clk);
    wire x, xa, xad, r, e, sp, rp;
    clkgen_line ls (.in(c), .s(s), .out(x));
    sky130_lp_sc_12t__nand2_1 ia (.A(x), .B(hi), .Y(xa));
    sky130_lp_sc_12t__inv_1 iad (.A(xa), .Y(xad));
    clkgen_line lr (.in(xa), .s({lo, lo, lo}), .out(r));
    clkgen_line ld (.in(x), .s(d), .out(e));
    clkgen_pulse ps (.x(r), .hi(hi), .p(sp));
    clkgen_pulse pr (.x(e), .hi(hi), .p(rp));
    clkgen_latch l (.sp(sp), .rp(rp), .clk(clk));
endmodule

module clkgen2ph (input CK, input [2:0] D, input [2:0] S, output CLK1, output CLK2);
    wire hi, lo, ckb, ck1, dm;
    sky130_lp_sc_12t__conb_1 tie (.HI(hi), .LO(lo));
    sky130_lp_sc_12t__inv_2 ickb (.A(CK), .Y(ckb));
    sky130_lp_sc_12t__inv_1 ick1 (.A(ckb), .Y(ck1));
    sky130_lp_sc_12t__inv_1 idum (.A(ck1), .Y(dm));
    // SKEW1 = 2
    clkgen_phase p1 (.c(ck1), .s({lo, hi, lo}), .d(D), .hi(hi), .lo(lo), .clk(CLK1));
    clkgen_phase p2 (.c(ckb), .s(S), .d(D), .hi(hi), .lo(lo), .clk(CLK2));
endmodule
