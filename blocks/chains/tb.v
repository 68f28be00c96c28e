// Test bench of the routed chains block with our cells' Verilog models (cells/*/model.v), the dynamic gates'
// outputs delayed by `GATE_DELAY (blocks/chains/chains.sh sim adds it: a zero-delay model of a two-phase
// pipeline whose clocks overlap races by construction, a stage would take the next bit in the overlap).
// Clocks, period 2 ns.  With the clock generator (`CLKGEN, blocks/chains/config.tcl CLKGEN 1): CK a 50 % clock,
// CLK1 and CLK2 the generator's (the block's inner nets), the dlyinv_1 model delayed by `DLY_FAST, or by
// `DLY_SLOW when its S is high (chains.sh sim), so that a line of fourteen delays 14 F + 2 c d for code c
// (d = SLOW - FAST): CLK1 is high for T/2 + 2 D d, CLK2 the same and later by 2 (S - 2) d (the model has no
// inverter delay: its skew code 2 is zero skew; the circuit's is 4).  The chains run at D = 3, S = 2 (an
// overlap of 6 d at each edge, under `GATE_DELAY); afterwards every duty code at S = 4 and every skew code at
// D = 3 (pipeline/gen.tcl's taps) must give exactly those high times and that skew.  Without it: CLK1 high
// 1.05 ns from 0, CLK2 the same from 1.0 ns (50 ps overlap at each edge).
// Each chain's launch flop is clocked by CLK1's inverse (its fall), its capture flop by CLK1 (its rise), as
// pipeline/chain.tcl.  Counting cycles from CLK1's rise at which the test starts: bit n enters D just after
// CLK1's rise in cycle n, is launched at its fall, evaluated by stage k in cycle n + ceil(k/2) (odd k on CLK1,
// even on CLK2) and captured at CLK1's rise in cycle n + 6.  Every stage output of both chains is checked half
// a nanosecond after its clock's rise (Domino: the bit; ILP: inverted at odd stages), and every captured bit;
// then the launch flops' asynchronous SET_B and RESET_B.
`timescale 1ns/1ps
module tb;
  localparam N = 48;                       // bits launched
  reg d = 0, set_b = 1, reset_b = 1;
  wire dom_q, ilp_q;
`ifdef CLKGEN
  reg CK = 0;
  reg [2:0] dsel = 3, ssel = 2;
  wire CLK1 = dut.CLK1, CLK2 = dut.CLK2;
  chains dut (.CK(CK), .D0(dsel[0]), .D1(dsel[1]), .D2(dsel[2]), .S0(ssel[0]), .S1(ssel[1]), .S2(ssel[2]),
`else
  reg CLK1 = 0, CLK2 = 0;
  chains dut (.CLK1(CLK1), .CLK2(CLK2),
`endif
    .dom_clk_l(~CLK1), .dom_clk_c(CLK1), .dom_d(d), .dom_set_b(set_b), .dom_reset_b(reset_b), .dom_q(dom_q),
    .ilp_clk_l(~CLK1), .ilp_clk_c(CLK1), .ilp_d(d), .ilp_set_b(set_b), .ilp_reset_b(reset_b), .ilp_q(ilp_q));
  wire [10:1] dom_o = {dut.dom_o10, dut.dom_o9, dut.dom_o8, dut.dom_o7, dut.dom_o6,
                       dut.dom_o5, dut.dom_o4, dut.dom_o3, dut.dom_o2, dut.dom_o1};
  wire [10:1] ilp_o = {dut.ilp_o10, dut.ilp_o9, dut.ilp_o8, dut.ilp_o7, dut.ilp_o6,
                       dut.ilp_o5, dut.ilp_o4, dut.ilp_o3, dut.ilp_o2, dut.ilp_o1};
  reg [N-1:0] bits;
  integer errors = 0, checks = 0, n, k, ones = 0;
  reg [6:0] lfsr = 7'h33;
  task check(input ok, input [8*48-1:0] what, input integer nb, input integer stage);
    begin
      checks = checks + 1;
      if (ok !== 1'b1) begin
        errors = errors + 1;
        if (errors < 20) $display("FAIL %0s: bit %0d stage %0d at %0t", what, nb, stage, $time);
      end
    end
  endtask
`ifdef CLKGEN
  initial forever begin #1.0 CK = 1; #1.0 CK = 0; end
`else
  initial forever begin CLK1 = 1; #1.05 CLK1 = 0; #0.95; end
  initial begin #1.0; forever begin CLK2 = 1; #1.05 CLK2 = 0; #0.95; end end
`endif
  initial begin
    // a run of ones and zeros, then PRBS7
    for (n = 0; n < N; n = n + 1) begin
      if (n < 10) bits[n] = (n % 5) < 3;
      else begin bits[n] = lfsr[6] ^ lfsr[5]; lfsr = {lfsr[5:0], bits[n]}; end
      ones = ones + bits[n];
    end
  end
  // cycle c: D takes bit c just after CLK1's rise; half a nanosecond later the odd stages (CLK1) hold bit
  // c - 1 - (k-1)/2 and the capture flops bit c - 6; half a nanosecond after CLK2's rise the even stages hold
  // bit c - k/2
  integer c, b;
  reg done = 0;
`ifdef CLKGEN
  localparam what = ", the generator's taps";
`else
  localparam what = "";
`endif
  initial begin
    repeat (4) @(posedge CLK1);            // the generator's latches and lines settled
    for (c = 0; c < N; c = c + 1) begin
      #0.01 d = bits[c];
      #0.49;
      for (k = 1; k <= 10; k = k + 2) begin
        b = c - 1 - (k - 1) / 2;
        if (b >= 0 && b < N - 6) begin
          check(dom_o[k] === bits[b], "Domino stage output", b, k);
          check(ilp_o[k] === ~bits[b], "ILP stage output", b, k);
        end
      end
      if (c >= 6) begin
        check(dom_q === bits[c - 6], "Domino captured bit", c - 6, 11);
        check(ilp_q === bits[c - 6], "ILP captured bit", c - 6, 11);
      end
      @(posedge CLK2); #0.5;
      for (k = 2; k <= 10; k = k + 2) begin
        b = c - k / 2;
        if (b >= 0 && b < N - 6) begin
          check(dom_o[k] === bits[b], "Domino stage output", b, k);
          check(ilp_o[k] === bits[b], "ILP stage output", b, k);
        end
      end
      @(posedge CLK1);
    end
    // the launch flops' asynchronous inputs (CLK1 high: no launch edge meanwhile)
    #0.25 reset_b = 0; #0.2;
    check(dut.dom_in === 0 && dut.ilp_in === 0, "RESET_B low clears the launch flops", -1, 0);
    set_b = 0; #0.2;
    check(dut.dom_in === 1 && dut.ilp_in === 1, "SET_B low sets the launch flops (and wins)", -1, 0);
    reset_b = 1; set_b = 1; #0.2;
`ifdef CLKGEN
    gen_taps;
`endif
    done = 1;
  end
`ifdef CLKGEN
  // the generator's taps: a code set, three periods to settle, then one period's edges
  real r1, f1, r2, f2, hi1, hi2, skew, dly;
  integer dc, sc, j;
  task gen_tap(input integer dcode, input integer scode);
    begin
      dsel = dcode; ssel = scode;
      repeat (3) @(posedge CK);
      @(posedge CLK1) r1 = $realtime; @(negedge CLK1) f1 = $realtime;
      @(posedge CLK2) r2 = $realtime; @(negedge CLK2) f2 = $realtime;
      hi1 = (f1 - r1) * 1000; hi2 = (f2 - r2) * 1000; skew = (r2 - r1 - 1.0) * 1000;
      if (skew > 1000) skew = skew - 2000;   // CLK2 rose before CLK1 fell: the next rise was taken
      dly = (`DLY_SLOW - `DLY_FAST) * 1000;
      checks = checks + 1;
      if (hi1 < 1000 + 2 * dcode * dly - 1 || hi1 > 1000 + 2 * dcode * dly + 1 ||
          hi2 < 1000 + 2 * dcode * dly - 1 || hi2 > 1000 + 2 * dcode * dly + 1 ||
          skew < 2 * (scode - 2) * dly - 1 || skew > 2 * (scode - 2) * dly + 1) begin
        errors = errors + 1;
        $display("FAIL generator D=%0d S=%0d: CLK1 high %0.0f ps, CLK2 high %0.0f ps (want %0.0f), skew %0.0f ps (want %0.0f)",
          dcode, scode, hi1, hi2, 1000 + 2 * dcode * dly, skew, 2 * (scode - 2) * dly);
      end
    end
  endtask
  task gen_taps;
    begin
      for (j = 0; j < 8; j = j + 1) gen_tap(j, 4);
      for (j = 0; j < 8; j = j + 1) gen_tap(3, j);
      $display("generator: 16 taps (D 0-7 at S 4, S 0-7 at D 3) checked against the line model");
    end
  endtask
`endif
  initial begin
    wait (done);
    if (errors == 0)
      $display("PASS chains: %0d bits (%0d ones) through both ten-stage chains, %0d checks (every stage, every capture, set/reset%0s)", N - 6, ones, checks, what);
    else $display("FAIL chains: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
