# pipeline/: the robustness harness of the two-phase Domino and ILP chains (issue 7)

Tcl writes every ngspice deck; one ngspice session per corner (tt and ss run in parallel), driven through a
pipe (`ngspice -p`).  Each chain is its own circuit (`deck_<chain>.cir`, each with the corner's trimmed
models), all `source`d into that one session; a point `setcirc`s its chain, `alter`s the clock and data
sources, runs `tran`, writes the stage outputs and dynamic nodes (`wrdata`) and `destroy all`s.  A point
simulates only its own chain, so it repeats bit for bit whatever ran before it (make test relies on that),
and the matrix holds one chain (half the time of both in one circuit).

| file | what |
|---|---|
| `chain.tcl` | the ten-stage chains as netlist text from one table (`chain_cells`: stages, tie cell, dummy loads, launch/capture flops); netlist source `cells` (the cells' RC extractions) or `block` (the routed chains block's extraction, `chain_block`) |
| `sim.tcl` | the decks, the ngspice session, one point (clocks, data, timing), the judgement and failure classes, the placement of the flops' clock edges (`calibrate`), the flop alone (`flop_point`) |
| `sweep.tcl` | entry point: `sweep`, `report`, `confirm`, `case`; the searches (coarse duty grid + bisection, skew by doubling + bisection, best duty), the frequency-limit scan, the loss-of-a-one runs, the time-step check |
| `report.tcl` | reports/robustness.md, and reading its edge and flop-clock tables back for `make test` |
| `pipeline.mk` | `make sweep` and the `make test` entries (included by the Makefile) |

    make sweep                      # both corners in parallel, writes reports/robustness.md (its run time is in it)
    make sweep PIPE_LAUNCH=ideal    # the fallback: an ideal source into stage 1 and an ideal sampler of stage 10
    make sweep PIPE_SOURCE=cells    # the cells' own RC netlists joined without wiring, instead of the block

## Launch and capture by dfbbp_1

A dfbbp_1 (its RC extraction) launches into stage 1 and another captures stage 10.  Clocking them from CLK1 or
CLK2 (or their inverses) makes the flops the limit of the duty window: at high duty the short phase, (1 - D) T,
is shorter than the flop's minimum pulse, and a launch edge tied to CLK1's fall needs its CLK-to-Q (300-520 ps)
to fit in CLK1's low phase.  So each flop has its own clock of the chain's period, high 40 % of it (the flop's
master, open while its clock is low, is the slow half at ss), and its edge is placed from what the flop does in
the chain, measured at the start of each sweep (`calibrate`, reported in the table "Flop clocks"):

- launch (role CLK1B, driven by CLKL): rises LTCQ + (1 - D) T/2 before CLK1, LTCQ the middle of the flop's Q
  transition (from leaving its old level by 25 % of VDD to arriving within 25 % of the new), so that Q moves
  only in the middle of stage 1's precharge (CLK1 low) and is at its bit through stage 1's evaluation;
  its D changes 100 ps after each launch edge (negative hold), leaving it the rest of the period for setup.
- capture (role CLKC, one clock per chain): rises CAPD after the end of stage 10's 1.  Stage 10 is a CLK2
  stage: its 1 ends when CLK2 falls and it precharges, or, in the ILP chain, when stage 9's next bit cuts it
  short during the overlap (CLK1's next rise + a measured delay, if that comes first: an ILP 1 needs its DYN
  high, which the next input can still discharge).  The flop samples D before its edge (negative hold), so the
  edge comes after that end; CAPD is the latest edge that still captures at the test frequency at the
  family's lowest working duty, less 50 ps, which leaves the most setup to a weak, late 1.  CLKC follows CLK2
  and CLK1, so duty and skew move it with stage 10's pulse.
- the judgement names a flop failure as such: class `launch` (stage 1's input moved while CLK1 was high) or
  `capture` (the flop took the wrong bit though every stage was right; named only when the chain has no failure of
  its own).  The report's edge table shows
  the class beyond each edge, so a flop-limited edge would show.

The flop's own highest frequency (alone, `flop_fmax`, reported in reports/robustness.md) bounds the test frequency: the chains
themselves go faster (the frequency-limit scan runs them with the ideal launch/capture for that reason).

## Block source (the default)

The chains are simulated as laid out: the Magic RC extraction of the routed `blocks/chains` block (`make
chains`), with its wiring and its own dfbbp_1 launching and capturing.  A block description (`PIPE_BLOCK_<FAM>`,
written by blocks/chains/describe.tcl) is a Tcl dict: `file` (the extracted netlist), `subckt`, `portmap` (our
roles CLK1 CLK2 IN O1..O10 VPWR VGND VPB VNB, and with the block's own flops CLK1B D Q CLKC SB0 RB0 -> its port
names), `tie` (other ports held at 0 or 1), `dynmap` (O1..O10 -> each stage's dynamic node inside it) and
`variants`: `ideal`, the chain without its flops (the frequency-limit scan drives stage 1 and reads stage 10
directly), and `whole`, the chain in the whole block.  `file` holds the chain and what its clocks see:
describe.tcl cuts the clock generator, the decaps and the other chain out of the block's netlist but keeps
the other chain's clocked parts (its clock-gated transistors, the nets they switch and whatever hangs only on
those), which load CLK1 and CLK2 as on the chip: the bare cut moved crossings by up to 6.9 ps, this one by
0.3-0.6 ps, at 11-14 s a point against 27-34 s for the whole block; the cut is checked against the same cut
of the flattened schematic (model, W, L of every transistor).  `make sweep` measures the cut (`cut_check`: each family's best-duty point and both sides of
its edges again in the whole block) and the report states it.  The harness drives CLK1 and CLK2 at the
generator's output pins, CLK1B and CLKC at the flops' clock pins.  The planted-fault case takes the ILP chain
of the block merged with the cut ilp_inv_1 (blocks/chains/chains.mk case_ilp_clk_cut_build).

## Tests (`make test`)

`pipeline/edges_<corner>` re-simulates the passing and the failing point of every edge the committed report
states (each must come out as reported), with the flop clocks the report states; `pipeline/case_sliding`
(tests/cases/pipeline_sliding.tcl) runs Domino 2 % above its reported maximum duty, which must be classified
sliding (and at the maximum, which must pass); `pipeline/case_ilp_clk_cut` takes the ILP chain of the block merged with the cut
NAND-to-CLK ilp_inv_1 and must see it fail where the sound chain passes.  Damaged claims that must be rejected
(`case -damaged`): `case_edge_swapped` (Domino's maximum duty stated one step too high) and
`case_sliding_inside` (sliding claimed at a passing point).

Time: on two free cores (taskset -c 0,1, make -j2, everything else built) these checks took 13.5 min: 32
points a corner, 750 s (tt) and 724 s (ss) of ngspice on the block's extraction, the 0.4 GHz points about
twice as long as the 0.8 GHz ones.  That is over issue 7's 10 minutes.  The time step is capped at the 20 ps
print step even where no edge moves; a probe with the cap at 100 ps (ngspice's default truncation-error
control otherwise) ran a 0.4 GHz point in 12.5 s instead of 23.5 s but moved crossings by 15-27 ps, so the cap
is what holds the accuracy: a cheaper point needs a tighter truncation control with a looser cap, or a shorter
judged sequence, and every verdict measured again (a new `make sweep`, its time-step check included).
