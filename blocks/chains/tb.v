// Test bench of the routed chains block with our cells' Verilog models (cells/*/model.v), the dynamic gates'
// outputs delayed by `GATE_DELAY (blocks/chains/chains.sh sim adds it: a zero-delay model of a two-phase
// pipeline whose clocks overlap races by construction, a stage would take the next bit in the overlap).
// Clocks: period 2 ns, CLK1 high 1.05 ns from 0, CLK2 the same from 1.0 ns (50 ps overlap at each edge);
// each chain's launch flop on CLK1's inverse (its fall), its capture flop on CLK1's rise, as pipeline/chain.tcl.
// Bit n enters D at CLK1's rise in cycle n, is launched at its fall, evaluated by stage k in cycle
// n + ceil(k/2) (odd k on CLK1, even on CLK2) and captured at CLK1's rise in cycle n + 6.  Every stage output
// of both chains is checked in the middle of its evaluation (Domino: the bit; ILP: inverted at odd stages), and
// every captured bit; then the launch flops' asynchronous SET_B and RESET_B.
`timescale 1ns/1ps
module tb;
  localparam N = 48;                       // bits launched
  reg CLK1 = 0, CLK2 = 0, d = 0, set_b = 1, reset_b = 1;
  wire dom_q, ilp_q;
  chains dut (.CLK1(CLK1), .CLK2(CLK2),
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
  initial forever begin CLK1 = 1; #1.05 CLK1 = 0; #0.95; end
  initial begin #1.0; forever begin CLK2 = 1; #1.05 CLK2 = 0; #0.95; end end
  initial begin
    // a run of ones and zeros, then PRBS7
    for (n = 0; n < N; n = n + 1) begin
      if (n < 10) bits[n] = (n % 5) < 3;
      else begin bits[n] = lfsr[6] ^ lfsr[5]; lfsr = {lfsr[5:0], bits[n]}; end
      ones = ones + bits[n];
    end
  end
  // D takes bit n at CLK1's rise in cycle n (t = 2n)
  initial for (n = 0; n < N; n = n + 1) begin #0.01 d = bits[n]; #1.99; end
  // the checks, half a phase into each evaluation: at 2c + 0.5 the odd stages (CLK1) hold bit c - 1 - (k-1)/2
  // and the capture flops bit c - 6; at 2c + 1.5 the even stages (CLK2) hold bit c - k/2
  integer c, b;
  initial begin
    #0.5;
    for (c = 0; c < N; c = c + 1) begin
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
      #1.0;
      for (k = 2; k <= 10; k = k + 2) begin
        b = c - k / 2;
        if (b >= 0 && b < N - 6) begin
          check(dom_o[k] === bits[b], "Domino stage output", b, k);
          check(ilp_o[k] === bits[b], "ILP stage output", b, k);
        end
      end
      #1.0;
    end
  end
  initial begin
    #(N * 2.0 + 0.25);
    // the launch flops' asynchronous inputs (CLK1 high: no launch edge meanwhile)
    reset_b = 0; #0.2;
    check(dut.dom_in === 0 && dut.ilp_in === 0, "RESET_B low clears the launch flops", -1, 0);
    set_b = 0; #0.2;
    check(dut.dom_in === 1 && dut.ilp_in === 1, "SET_B low sets the launch flops (and wins)", -1, 0);
    reset_b = 1; set_b = 1; #0.2;
    if (errors == 0)
      $display("PASS chains: %0d bits (%0d ones) through both ten-stage chains, %0d checks (every stage, every capture, set/reset)", N - 6, ones, checks);
    else $display("FAIL chains: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
