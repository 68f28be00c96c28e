# Liberty views: re-simulation and comparison with the kit

Written by `char/lib_report.tcl` from `sky130_lp_sc_12t__tt_025C_1v80.lib` and the re-simulation check (`char/lib_check.tcl`).

## Re-simulated arc and leakage state per cell (fresh bench, same RC netlist; limit 10 %)

| cell | corner | arc | result | worst error | leakage state | table (nW) | simulated (nW) |
|---|---|---|---|---|---|---|---|
| inv_1 | tt | A -> Y cell_rise (combinational, timing group 0 of pin Y) | PASS | -0.9 % | !A | 0.0002082 | 0.0002083 |
| inv_1 | ss | A -> Y cell_rise (combinational, timing group 0 of pin Y) | PASS | -0.6 % | !A | 0.0067113 | 0.0067113 |
| inv_2 | tt | A -> Y cell_fall (combinational, timing group 0 of pin Y) | PASS | -3.1 % | A | 1.0088208 | 1.0088188 |
| inv_2 | ss | A -> Y cell_fall (combinational, timing group 0 of pin Y) | PASS | -2.5 % | A | 5.6415200 | 5.6415168 |
| inv_4 | tt | A -> Y cell_fall (combinational, timing group 0 of pin Y) | PASS | -3.6 % | A | 2.0176380 | 2.0176290 |
| inv_4 | ss | A -> Y cell_fall (combinational, timing group 0 of pin Y) | PASS | -2.9 % | A | 11.2829760 | 11.2829680 |
| buf_2 | tt | A -> X cell_fall (combinational, timing group 0 of pin X) | PASS | -1.1 % | A | 0.5048262 | 0.5048251 |
| buf_2 | ss | A -> X cell_fall (combinational, timing group 0 of pin X) | PASS | -1.0 % | A | 2.8333760 | 2.8333696 |
| buf_8 | tt | A -> X cell_fall (combinational, timing group 0 of pin X) | PASS | -1.6 % | A | 1.5148638 | 1.5148944 |
| buf_8 | ss | A -> X cell_fall (combinational, timing group 0 of pin X) | PASS | -1.5 % | A | 8.5064160 | 8.5064480 |
| clkbuf_4 | tt | A -> X cell_fall (combinational, timing group 0 of pin X) | PASS | -1.3 % | A | 0.5047290 | 0.5047229 |
| clkbuf_4 | ss | A -> X cell_fall (combinational, timing group 0 of pin X) | PASS | -1.0 % | A | 2.8267840 | 2.8267872 |
| nand2_1 | tt | B -> Y cell_rise (combinational, timing group 1 of pin Y) | PASS | -0.9 % | A&!B | 0.0002087 | 0.0002091 |
| nand2_1 | ss | B -> Y cell_rise (combinational, timing group 1 of pin Y) | PASS | -0.6 % | A&!B | 0.0067126 | 0.0067116 |
| nor2_1 | tt | A -> Y cell_rise (combinational, timing group 0 of pin Y) | PASS | -0.8 % | !A&!B | 0.0004148 | 0.0004149 |
| nor2_1 | ss | A -> Y cell_rise (combinational, timing group 0 of pin Y) | PASS | -1.0 % | !A&!B | 0.0105374 | 0.0105374 |
| conb_1 | tt | - | PASS | - | (one) | 0.0000000 | 0.0000003 |
| conb_1 | ss | - | PASS | - | (one) | 0.0000000 | 0.0000002 |
| tap_1 | tt | - | PASS | - | - | - | - |
| tap_1 | ss | - | PASS | - | - | - | - |
| fill_1 | tt | - | PASS | - | - | - | - |
| fill_1 | ss | - | PASS | - | - | - | - |
| fill_2 | tt | - | PASS | - | - | - | - |
| fill_2 | ss | - | PASS | - | - | - | - |
| decap_4 | tt | - | PASS | - | - | - | - |
| decap_4 | ss | - | PASS | - | - | - | - |
| dom_buf_1 | tt | CLK -> X cell_rise (combinational, timing group 1 of pin X) | PASS | -0.4 % | A&CLK | 0.5058691 | 0.5058670 |
| dom_buf_1 | ss | CLK -> X cell_rise (combinational, timing group 1 of pin X) | PASS | -0.3 % | A&CLK | 2.8308176 | 2.8308176 |
| dom_ao21_1 | tt | A2 -> X cell_rise (combinational_rise, timing group 1 of pin X) | PASS | -0.5 % | !A1&!A2&!B1&CLK | 0.5046246 | 0.5046280 |
| dom_ao21_1 | ss | A2 -> X cell_rise (combinational_rise, timing group 1 of pin X) | PASS | -0.5 % | !A1&!A2&!B1&CLK | 2.8302816 | 2.8302832 |
| ilp_inv_1 | tt | CLK -> Y cell_rise (combinational, timing group 1 of pin Y) | PASS | -0.7 % | !A&!CLK | 0.5046131 | 0.5045983 |
| ilp_inv_1 | ss | CLK -> Y cell_rise (combinational, timing group 1 of pin Y) | PASS | -0.6 % | !A&!CLK | 2.8335648 | 2.8335696 |
| ilp_aoi21_1 | tt | A2 -> Y cell_fall (combinational_fall, timing group 1 of pin Y) | PASS | -0.4 % | A1&A2&B1&CLK | 1.0317348 | 1.0317451 |
| ilp_aoi21_1 | ss | A2 -> Y cell_fall (combinational_fall, timing group 1 of pin Y) | PASS | -0.3 % | A1&A2&B1&CLK | 5.8448496 | 5.8448592 |
| dlyinv_1 | tt | A -> Y cell_rise when S (combinational, timing group 1 of pin Y) | PASS | -2.4 % | - | - | - |
| dlyinv_1 | ss | A -> Y cell_rise when S (combinational, timing group 1 of pin Y) | PASS | -2.0 % | - | - | - |
| dfrtp_1 | tt | RESET_B -> Q cell_fall (clear, timing group 1 of pin Q) | PASS | -4.6 % | CLK&D&RESET_B&Q | 0.0162664 | 0.0162795 |
| dfrtp_1 | ss | RESET_B -> Q cell_fall (clear, timing group 1 of pin Q) | PASS | -3.7 % | CLK&D&RESET_B&Q | 0.0328932 | 0.0329009 |
| dfrtp_2 | tt | CLK -> Q cell_rise (rising_edge, timing group 0 of pin Q) | PASS | -0.5 % | !CLK&!D&!RESET_B&!Q | 0.0139281 | 0.0139514 |
| dfrtp_2 | ss | CLK -> Q cell_rise (rising_edge, timing group 0 of pin Q) | PASS | -0.6 % | !CLK&!D&!RESET_B&!Q | 0.0263576 | 0.0263712 |
| dfstp_1 | tt | CLK -> Q cell_rise (rising_edge, timing group 0 of pin Q) | PASS | -0.7 % | !CLK&!D&!SET_B&Q | 0.0060261 | 0.0060375 |
| dfstp_1 | ss | CLK -> Q cell_rise (rising_edge, timing group 0 of pin Q) | PASS | -0.7 % | !CLK&!D&!SET_B&Q | 0.0283109 | 0.0283142 |
| dfbbp_1 | tt | CLK -> Q_N cell_fall (rising_edge, timing group 0 of pin Q_N) | PASS | -0.3 % | !CLK&D&RESET_B&SET_B&Q | 0.0141708 | 0.0141489 |
| dfbbp_1 | ss | CLK -> Q_N cell_fall (rising_edge, timing group 0 of pin Q_N) | PASS | +0.6 % | !CLK&D&RESET_B&SET_B&Q | 0.0348833 | 0.0348635 |

## Against the kit's tt_025C_1v80 table at 0.1 ns slew, 5 fF (delay, ns)

| cell | kit namesake | arc | ours | kit | ours / kit |
|---|---|---|---|---|---|
| inv_1 | sky130_fd_sc_hd__inv_1 | A -> Y cell_rise | 0.0852 | 0.0842 | 1.01 |
| inv_1 | sky130_fd_sc_hd__inv_1 | A -> Y cell_fall | 0.0640 | 0.0589 | 1.09 |
| inv_2 | sky130_fd_sc_hd__inv_2 | A -> Y cell_rise | 0.0623 | 0.0690 | 0.90 |
| inv_2 | sky130_fd_sc_hd__inv_2 | A -> Y cell_fall | 0.0466 | 0.0419 | 1.11 |
| inv_4 | sky130_fd_sc_hd__inv_4 | A -> Y cell_rise | 0.0527 | 0.0636 | 0.83 |
| inv_4 | sky130_fd_sc_hd__inv_4 | A -> Y cell_fall | 0.0400 | 0.0335 | 1.19 |
| buf_2 | sky130_fd_sc_hd__buf_2 | A -> X cell_rise | 0.1079 | 0.1199 | 0.90 |
| buf_2 | sky130_fd_sc_hd__buf_2 | A -> X cell_fall | 0.1238 | 0.1455 | 0.85 |
| buf_8 | sky130_fd_sc_hd__buf_8 | A -> X cell_rise | 0.1067 | 0.0978 | 1.09 |
| buf_8 | sky130_fd_sc_hd__buf_8 | A -> X cell_fall | 0.1278 | 0.1352 | 0.95 |
| clkbuf_4 | sky130_fd_sc_hd__clkbuf_4 | A -> X cell_rise | 0.1459 | 0.1402 | 1.04 |
| clkbuf_4 | sky130_fd_sc_hd__clkbuf_4 | A -> X cell_fall | 0.1543 | 0.1565 | 0.99 |
| nand2_1 | sky130_fd_sc_hd__nand2_1 | A -> Y cell_rise | 0.0970 | 0.0915 | 1.06 |
| nand2_1 | sky130_fd_sc_hd__nand2_1 | A -> Y cell_fall | 0.0845 | 0.0724 | 1.17 |
| nand2_1 | sky130_fd_sc_hd__nand2_1 | B -> Y cell_rise | 0.0877 | 0.0997 | 0.88 |
| nand2_1 | sky130_fd_sc_hd__nand2_1 | B -> Y cell_fall | 0.0858 | 0.0748 | 1.15 |
| nor2_1 | sky130_fd_sc_hd__nor2_1 | A -> Y cell_rise | 0.1392 | 0.1439 | 0.97 |
| nor2_1 | sky130_fd_sc_hd__nor2_1 | A -> Y cell_fall | 0.0747 | 0.0657 | 1.14 |
| nor2_1 | sky130_fd_sc_hd__nor2_1 | B -> Y cell_rise | 0.1302 | 0.1295 | 1.01 |
| nor2_1 | sky130_fd_sc_hd__nor2_1 | B -> Y cell_fall | 0.0669 | 0.0595 | 1.12 |
| conb_1 | sky130_fd_sc_hd__conb_1 | (no delay arcs) | | | |
| tap_1 | (none) | | | | |
| fill_1 | (none) | | | | |
| fill_2 | (none) | | | | |
| decap_4 | sky130_fd_sc_hd__decap_4 | (no delay arcs) | | | |
| dom_buf_1 | (none) | | | | |
| dom_ao21_1 | (none) | | | | |
| ilp_inv_1 | (none) | | | | |
| ilp_aoi21_1 | (none) | | | | |
| dlyinv_1 | (none) | | | | |
| dfrtp_1 | sky130_fd_sc_hd__dfrtp_1 | CLK -> Q cell_rise | 0.4343 | 0.3504 | 1.24 |
| dfrtp_1 | sky130_fd_sc_hd__dfrtp_1 | CLK -> Q cell_fall | 0.4246 | 0.3860 | 1.10 |
| dfrtp_1 | sky130_fd_sc_hd__dfrtp_1 | RESET_B -> Q cell_fall | 0.2033 | 0.2326 | 0.87 |
| dfrtp_2 | sky130_fd_sc_hd__dfrtp_2 | CLK -> Q cell_rise | 0.4375 | 0.3628 | 1.21 |
| dfrtp_2 | sky130_fd_sc_hd__dfrtp_2 | CLK -> Q cell_fall | 0.4379 | 0.4093 | 1.07 |
| dfrtp_2 | sky130_fd_sc_hd__dfrtp_2 | RESET_B -> Q cell_fall | 0.2150 | 0.2568 | 0.84 |
| dfstp_1 | sky130_fd_sc_hd__dfstp_1 | CLK -> Q cell_rise | 0.3702 | 0.5271 | 0.70 |
| dfstp_1 | sky130_fd_sc_hd__dfstp_1 | CLK -> Q cell_fall | 0.3465 | 0.3769 | 0.92 |
| dfstp_1 | sky130_fd_sc_hd__dfstp_1 | SET_B -> Q cell_rise | 0.3326 | 0.3830 | 0.87 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | CLK -> Q cell_rise | 0.4059 | 0.5285 | 0.77 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | CLK -> Q cell_fall | 0.3741 | 0.4596 | 0.81 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | RESET_B -> Q cell_fall | 0.5737 | 0.3587 | 1.60 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | SET_B -> Q cell_rise | 0.3742 | 0.3999 | 0.94 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | CLK -> Q_N cell_rise | 0.4310 | 0.4212 | 1.02 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | CLK -> Q_N cell_fall | 0.4183 | 0.4655 | 0.90 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | RESET_B -> Q_N cell_rise | 0.6314 | 0.3211 | 1.97 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | SET_B -> Q_N cell_fall | 0.3873 | 0.3337 | 1.16 |

## Cell leakage against the kit's tt_025C_1v80 (cell_leakage_power, mean over the states, pW)

| cell | ours | kit | ours / kit |
|---|---|---|---|
| inv_1 | 252.31 | 5.33 | 47.37 |
| inv_2 | 504.62 | 4.25 | 118.79 |
| inv_4 | 1009.24 | 4.46 | 226.15 |
| buf_2 | 756.93 | 3.93 | 192.40 |
| buf_8 | 2775.37 | 7.42 | 374.03 |
| clkbuf_4 | 1261.23 | 4.60 | 274.13 |
| nand2_1 | 252.30 | 2.12 | 119.13 |
| nor2_1 | 181.21 | 1.97 | 92.00 |
| conb_1 | 0.00 | 3.24 | 0.00 |
| dom_buf_1 | 504.88 | - | - |
| dom_ao21_1 | 504.99 | - | - |
| ilp_inv_1 | 762.60 | - | - |
| ilp_aoi21_1 | 764.01 | - | - |
| dlyinv_1 | 252.31 | - | - |
| dfrtp_1 | 13.14 | 11.65 | 1.13 |
| dfrtp_2 | 15.03 | 10.66 | 1.41 |
| dfstp_1 | 10.99 | 9.96 | 1.10 |
| dfbbp_1 | 14.78 | 13.56 | 1.09 |

## Characterization time

Every cell at tt and ss from an empty build/char on 2 cores (`make lib-time`: taskset -c 0,1, make -j2
liberty; cells, RC netlists and models already built): **484 s wall (8.1 min)**, 944 s user + 24 s system CPU.
The machine's load average was 2.32 before and 4.04 after (8 cores shared with other jobs), so the times are
upper bounds for two free cores.

| cell | tt (s) | ss (s) |
|---|---|---|
| inv_1 | 0.7 | 0.7 |
| inv_2 | 1.2 | 1.1 |
| inv_4 | 2.0 | 1.9 |
| buf_2 | 1.6 | 1.6 |
| buf_8 | 5.4 | 5.6 |
| clkbuf_4 | 2.7 | 2.5 |
| nand2_1 | 2.3 | 2.3 |
| nor2_1 | 3.2 | 3.6 |
| conb_1 | 0.1 | 0.1 |
| tap_1 | 0.0 | 0.0 |
| fill_1 | 0.0 | 0.0 |
| fill_2 | 0.0 | 0.0 |
| decap_4 | 0.0 | 0.0 |
| dom_buf_1 | 4.0 | 3.9 |
| dom_ao21_1 | 10.1 | 10.2 |
| ilp_inv_1 | 6.3 | 6.3 |
| ilp_aoi21_1 | 18.1 | 18.2 |
| dlyinv_1 | 3.2 | 3.2 |
| dfrtp_1 | 76.5 | 77.0 |
| dfrtp_2 | 83.5 | 78.8 |
| dfstp_1 | 69.8 | 66.3 |
| dfbbp_1 | 195.4 | 189.5 |

Sum of the cells' times: 959 s (they run two at a time).  Flop searches that stopped before
their 5 ps tolerance (a warning in the cell's log): 0.
