# Logic flow

rx_logic goes through the kit's stock OpenROAD flow (ORFS) for ASAP7, from `flow/run.sh`. The script runs ORFS from `$FLOW_HOME` with `flow/config.mk` and writes everything under `build/flow`. Synthesis maps to the kit's slow Liberty (CORNER = WC), and from the floorplan on the timer holds the slow and the fast corner together (CORNERS = slow fast), so setup repair sees the slow cells and hold repair the fast ones. The constraints are in `flow/constraint.sdc`, in ps and fF as the kit's Liberty is.

The flow is the `flow` bench of `signoff/prakal.toml`. `flow/bench.py` runs the whole flow from an empty folder and reads its figures from the flow's own reports, which `flow/final_report.tcl` writes after the final extraction: the router's last violation count, the worst setup and hold slack at each corner (the rows take setup at slow and hold at fast), the derate, and the earliest and latest change of the interpolator bus after the ck2 edge. The derate is read back from the SDC that the timer writes at the end, so it is the derate that was applied. Beside the flow's synthesis the bench runs the same synthesis once more with the hierarchy kept, for the cells by module (see below), and it prints the wall and CPU seconds of every flow step. A failed step, a missing report or a line that cannot be read makes the bench fail.

## Clock

All of rx_logic runs on ck2. The word-rate registers load on deser2's word enable, which is high in the ck2 cycle that ends a word, and word_clk is a toggle register that only drives its port, so the clock tree has one root. Every ck2 edge can step the interpolator by up to 6 codes, and each such step shortens one clk period by 6/64 of 125 ps (11.7 ps). A ck2 period holds two steps, so its shortest period is 476 ps and its shortest half period 238 ps, and we constrain exactly those.

| Clock | Source | Period (ps) | High time (ps) | Setup uncertainty (ps) |
|---|---|---|---|---|
| ck2 | port ck2 | 476 | 238 | 14 |

The uncertainty is the clock jitter on top of the steps. The specification's random jitter of 0.01 UI rms gives 0.88 ps rms over the two edges of a period, or 6.2 ps at the 7 sigma of a 1e-12 rate. A step also moves the phase by its codes' INL, so a 6-code step can differ from 11.7 ps by twice the held-still INL. The worst INL measured so far is 10.1 degrees at ff (3.5 ps, `signoff sim signoff/prakal.toml pi --corner ff` on commit 36c53ee), which gives 7.0 ps. Together that is 13.2 ps, and we take 14 ps. Hold checks take no uncertainty, because jitter does not move an edge against itself.

Cells and nets are derated by 5 % at both corners, early by 0.95 and late by 1.05.

## Multicycle paths

A word-rate register takes new data only at a word enable, two ck2 cycles after the last one, so paths among these registers and from them to the word outputs have two cycles for setup, and their hold check stays at the launching edge (set_multicycle_path 2 -setup and 1 -hold). The SDC names the registers by their instance paths in the flat netlist and stops if a pattern finds none.

| Registers (flat names) | Loads |
|---|---|
| control.\*, level.\*, gains.\*, estimator.\*, pattern_source.\*, pattern_check.\* | on the word enable |
| code_stepper.codes\* | on the word enable |
| word\*, idle_sync\*, forced\*, first_code\* (rx_logic's own) | on the word enable |

Registers that load at other times keep single-cycle paths, also where they take data from a word-rate register. thr_code and the stepper's plan (code_stepper.last, plan_codes and plan_bus) load in the cycle after the word enable, at the mid-word edge, the stepper's bus registers load at every ck2 edge (rise_bus on the rising and fall_bus on the falling one), and deser2 and regs load at every edge.

## Ports

| Ports | Direction | Clock | Max delay (ps) | Min delay (ps) | Cycles |
|---|---|---|---|---|---|
| ev, od, er | in | ck2 rising | 100 | 0 | 1 |
| reg_write, reg_addr, reg_wdata | in | ck2 rising | 238 | 0 | 2 |
| rst_n, idle_req | in | none | 952 (set_max_delay, no hold check) | | |
| pi_q, pi_w | out | ck2 rising and falling | −49 | −108 | 1 |
| thr_code, reg_rdata | out | ck2 rising | 238 | 0 | 2 |
| word, locked, flag_no_transitions, flag_level_rail, flag_no_lock | out | ck2 rising | 476 | 0 | 2 from the word-rate registers |
| word_clk | out | not constrained (the user's word clock) | | | |

Inputs are driven by BUFx2 and every output carries 2 fF.

The demultiplexers launch their outputs on the ck2 rising edge through their own local ck2 phases, so the slicer bits change a flop delay after the edge. 100 ps covers that at the slow corner, and a minimum of 0 ps makes hold repair assume the earliest change. Note that the clock tree delays ck2 inside rx_logic by about 150 ps at the fast corner and 290 ps at the slow one, so every path from these pins needs hold delay about as long as the tree's latency. thr_code changes once a word, and the register port is specified to hold its inputs and to be read two ck2 cycles after they change, so both have two cycles. rst_n and idle_req each go through a two-register synchroniser, so they get a bound of one word and no hold check.

### Code bus to the interpolator

The interpolator takes the code bus in flops clocked from its own output. Case S1 of the design review asks for the whole bus to be captured on one ck4 edge mid-way through its 250 ps valid window, and the bus constraints put every change of pi_q and pi_w between two such edges. We measured where the capture clock rises after each ck2 edge at the divider's output, with `python3 flow/capture_edge.py --corner CORNER` on commit 2238141 (both interpolator copies, clkbuf, divider and the lane's clock loads, at codes 0 and 24). The table gives code 0.

| Corner | First capture edge after ck2 rising (ps) | After ck2 falling (ps) |
|---|---|---|
| ss | 64.4 | 57.4 |
| tt | 78.3 | 74.6 |
| ff | 87.9 | 85.8 |

The codes moved these by under 1 ps. Capture edges follow every 125 ps, and the edge taken is the third after the launching ck2 edge, 307 to 338 ps after it. The bus must settle 20 ps before the earliest of these and must not change until 20 ps after the latest edge before it (88 ps after the launch), which covers the capture flops and the wire to them. Relative to the next ck2 edge, 238 ps after the launch, that is an output delay of −49 ps for setup and −108 ps for hold. For example, a code launched at a ck2 rising edge must reach the pins between 108 ps and 273 ps later (287 ps less the 14 ps of jitter) at every corner.

The stepper now decodes its planned states before they are registered, and the bus is the XOR of a rising-edge and a falling-edge register (rise_bus and fall_bus) with nothing else behind it, so a state leaves one register at its own ck2 edge. Both output delays are therefore given against both ck2 edges. Against the edge that launches a bit they set the window above, and against the other edge they give a looser check that never binds (a setup check 476 ps after the launch and a hold check 238 ps before it). The window itself is unchanged, since it is fixed by the capture edge and not by the logic. What the registers change is the path into it: the tree's latency to the bus registers, their clock-to-output delay, the XOR and the port buffer, all of which must fit between 108 and 273 ps after the edge at the pin. The bench prints the bus's earliest and latest change after the launching edge at both corners for the interpolator's capture measurement.

Note that the interpolator's first stage is clocked on every clk edge, not only on the one ck4 edge in each ck2 half period. The clk edge between the two ck4 edges (182 to 213 ps after the launch) then falls inside the window in which the constraints let the bus change.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNER; CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | WC; slow fast, the kit's WC and BC NLDM Liberty | synthesis at the slow corner, both corners from the floorplan on |
| SYNTH_HDL_FRONTEND, SYNTH_ARGS, ABC_AREA | slang, -noabc, 1 | Yosys's own abc pass did not finish on map_est within 40 minutes (failure note on the flow's synthesis time) |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.40 | global routing uses about 15 % of the tracks, and a smaller core (45 %, 0.55) made the router's first iteration slower and left more violations (failure note on the router's cost) |
| GPL_TIMING_DRIVEN, GPL_ROUTABILITY_DRIVEN | 0, 0 | run time, with routing demand low and setup decided by map_est |
| HOLD_SLACK_MARGIN | 10 ps | a small margin over the routed parasitics |
| TNS_END_PERCENT, PRAKAL_SETUP_PASSES | 0, 5 | setup repair on the worst endpoint only, a map_est path many ns long, for 5 passes |
| PRAKAL_HOLD_PASSES | 20 | hold repair passes |
| PRE_FLOORPLAN_TCL, PRE_GLOBAL_ROUTE_TCL | `flow/repair_limits.tcl` | gives every repair_timing call of the stock scripts the pass counts above |
| SKIP_LAST_GASP | 1 | the last sizing pass runs over every failing endpoint |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | repair after the tree against the SDC read again with the tree built |
| DETAILED_ROUTE_END_ITERATION | 0 | the router's first iteration (iteration 0) only |
| SKIP_ANTENNA_REPAIR_POST_DRT | 1 | the antenna repair after routing routes again |
| SKIP_REPORT_METRICS | 1 | the stock reports took about five minutes a stage |
| POST_FINAL_REPORT_TCL | `flow/final_report.tcl` | the report that the bench reads |

This ORFS does not read MAX_REPAIR_TIMING_ITER, and its ASAP7 platform sets the global router's layer adjustment to 0.25 in its own FASTROUTE_TCL, so ROUTING_LAYER_ADJUSTMENT has no effect there. The pass counts are given by `flow/repair_limits.tcl`, which wraps the stock scripts' repair_timing_helper. repair_timing's own iteration limit is not used, because the resizer stops on an assertion when it reaches it (failure note on the repair iteration limit).

The flow must fit in 3,600 CPU s to join CI, and it does not. Most of the time goes to the detailed router, whose first iteration alone costs about 1,900 to 2,100 CPU s on rx_logic's 57,000 cells, and to pin access, which global routing and the router each compute again for about 400 to 700 CPU s. The router's later iterations, which bring the violations down, would each cost about as much again, so the flow stops after the first and the bench prints the violations it leaves.

## Results

The figures below come from `signoff sim signoff/prakal.toml flow --corner tt` on commit 78b3ad1 (the bench runs the flow on 3 threads, `flow/run.sh` with PRAKAL_FLOW_CORES at its default of 3), on the machine shared with two other workers. The bench ran 30 min 27 s of wall time and 4,347 CPU s, of which the flow's steps took 4,149 CPU s and the hierarchical synthesis for the cells by module 174.

| Figure | Value | Row |
|---|---|---|
| Route violations after the router's first iteration | 10,523 | flow_violations, at most 0 |
| Worst setup slack, slow corner | −20.914 ns | flow_setup_slack, at least 0 |
| Worst setup slack, fast corner | −9.177 ns | |
| Worst hold slack, fast corner | −0.0739 ns | flow_hold_slack, at least 0 |
| Worst hold slack, slow corner | −0.1095 ns | |
| Derate | 5.00 % | flow_derate, at least 5 % |
| map_est's worst setup slack, slow and fast | −20.914 and −9.177 ns | |
| Bus setup slack, slow and fast | −0.258 and +0.002 ns | |
| Bus hold slack, slow and fast | +0.291 and +0.098 ns | |

Of the four rows only flow_derate is met. The setup misses are map_est's, as the failure note on its setup miss explains: its worst path (to estimator.p12) is about 21 ns long at the slow corner against the two ck2 cycles (952 ps) it has, and no repair closes that. The routing violations are those that the router's first iteration leaves, mostly end-of-line keep-outs on M2, which its later iterations would clear at a cost the flow cannot pay (failure note on the router's cost).

Five hold endpoints still miss at the fast corner, and two at the slow corner, all on paths from input pins, because ck2 reaches rx_logic's registers through a tree of about 150 ps at the fast corner and 290 ps at the slow corner while the inputs may change at the ck2 edge at the pin. Note that the slow corner misses by more than the fast one.

| Endpoint | From | Hold slack, fast (ps) | Hold slack, slow (ps) |
|---|---|---|---|
| serdes.odd_second[0] | od[0] | −73.9 | −109.5 |
| registers.force_code[5] | reg_wdata | −26.0 | −0.4 |
| registers.force_code[4] | reg_wdata | −16.7 | +9.8 |
| registers.slope_factor[7] | reg_wdata | −9.3 | +33.0 |
| registers.main_slope[10] | reg_wdata | −5.5 | +33.6 |

These are from OpenSTA on the run's `6_final.odb` with its `6_final.spef` and both corners loaded, the way the final report reads them. od[0] also feeds odd_after, which takes it on the falling ck2 edge with half a period for setup, and hold repair stops on odd_second[0] with the message that it cannot repair all hold checks within the margin. In the same run, 542 endpoints missed hold after the clock tree and before repair, by up to 302 ps over both corners (`4_1_cts.log`), the worst on the paths from the slicer-bit pins into deser2 and from the register port into regs. Repair inserted 509 hold buffers after the tree and 141 after global routing.

### Interpolator bus after the ck2 edge

The bus's earliest and latest change after the ck2 edge that launched it, at rx_logic's ck2 pin, from the routed and extracted layout of the same run. The capture edge measurement (`flow/capture_edge.py` and the pending row pi_code_capture) takes these as the bus's arrival.

| Corner | Earliest (ps) | Latest (ps) | Window the SDC asks for (ps) |
|---|---|---|---|
| slow | 399 | 531 | 108 to 273 |
| fast | 206 | 271 | 108 to 273 |

At the fast corner the bus changes 206 to 271 ps after the edge, inside the window with 2 ps to spare for setup. At the slow corner it changes 399 to 531 ps after the edge, 258 ps later than the window allows, because the clock tree alone takes about 290 ps to rx_logic's registers there. The bus registers sit on the same balanced tree as every other register, so the short ck2 branch that the plan gives them is not built by the stock flow.

### Step times

| Step | Wall time (s) | CPU (s) |
|---|---|---|
| 1_1_yosys_canonicalize | 1 | 1 |
| 1_2_yosys | 195 | 200 |
| 1_synth | 5 | 5 |
| 2_1_floorplan | 16 | 31 |
| 2_2_floorplan_macro | 4 | 4 |
| 2_3_floorplan_tapcell | 5 | 5 |
| 2_4_floorplan_pdn | 5 | 5 |
| 3_1_place_gp_skip_io | 23 | 44 |
| 3_2_place_iop | 4 | 4 |
| 3_3_place_gp | 31 | 59 |
| 3_4_place_resized | 29 | 43 |
| 3_5_place_dp | 23 | 23 |
| 4_1_cts | 95 | 215 |
| 5_1_grt | 274 | 687 |
| 5_2_route | 904 | 2,612 |
| 5_3_fillcell | 8 | 8 |
| 6_1_fill | 8 | 7 |
| 6_1_merge | 8 | 8 |
| 6_report | 168 | 188 |
| all flow steps | 1,806 | 4,149 |
| hierarchical synthesis, beside the flow's | 180 | 174 |

### Runs on the way

| Run | Settings that differ | What came out |
|---|---|---|
| `flow/run.sh` on commit e5b40dd with the RTL of b44efa0 | 30 %, 0.40, 50 setup passes, 10 router iterations | floorplan 119 CPU s, placement 155, clock tree 741, global routing 1,160 (pin access 134 s and setup repair 243 s of wall time, after 242 s of setup repair in the clock tree step), router's pin access 388 and its first iteration 1,923 CPU s with 10,237 violations and 15 GB; stopped in the second iteration |
| `signoff sim` on commit 033cd3e | 45 %, 0.55, DETAILED_ROUTE_END_ITERATION 1 | synthesis 238 CPU s, floorplan 58, placement 173, clock tree 248, global routing 1,029 (pin access 232 s of wall time), router's pin access 716 and first iteration 2,131 CPU s with 12,175 violations; the router then began a second iteration, and the run was stopped |

After the clock tree and before any hold repair, 542 endpoints missed hold by up to 286 ps over both corners (commit 033cd3e, `4_1_cts.log`). The worst are the paths from the slicer-bit pins into deser2 and from the register port into regs, which need as much hold delay as the clock tree's latency. Repair stops with serdes.odd_second[0] at −0.21 ns after the tree and −0.18 ns after global routing (commit 033cd3e), with the message that it cannot repair all hold checks within the margin. od[0] also feeds odd_after, which takes it on the falling ck2 edge with half a period for setup, and in the first run that path missed setup at the slow corner by 560 ps after hold repair.

## Cells by module

The flow's synthesis is flat, and its combinational cells carry no module in their names, so the flow alone gives only the total. The flow bench therefore runs the same synthesis once more with the hierarchy kept (SYNTH_HIERARCHICAL = 1, SYNTH_MINIMUM_KEEP_SIZE = 0, up to the netlist only), beside the flow's own synthesis on a second core, and prints each module's cells from it, as `make cells` does. In the flow bench's run above it gave the figures in the last column of the table below (commit 78b3ad1, rx_logic with the stepper in its own module), with the flat synthesis at 54,054 cells.

`make cells` runs the flow's own synthesis script twice on rx_logic, once as `make flow` runs it for the total and once with the hierarchy kept for the figures by module, and prints both (`flow/cells.py`, 452 s of wall time and 886 CPU s on commit e32b13e). Keeping the hierarchy stops optimisation across module ports, so its sum is a few percent above the flat total. The figures below are from commit e32b13e, and the column before it from commit 895580f, the first probit version with per-pattern sums. The kept hierarchy moves a module's count by up to about 1,300 cells from run to run with its neighbours: regs, whose source is unchanged since 895580f, gave 7,338 cells on commit 4e47b4e and 6,007 on e32b13e.

| Module | Cells, commit 895580f | Cells, commit e32b13e | Cells, commit 78b3ad1 | Target |
|---|---|---|---|---|
| map_est, with its eight probit tables and three reciprocal tables | 43,390 | 42,066 | 42,953 | 10,000 |
| regs | 7,446 | 6,007 | 4,746 | |
| deser2 | 2,795 | 2,795 | 165 | |
| stepper, with its four pi_decoders (in deser2 before) | | | 3,104 | |
| adapt | 2,168 | 2,168 | 2,253 | |
| gamma_table | 1,509 | 1,509 | 1,561 | |
| prbs_check, prbs_gen, sequencer, pi_decoder (in the stepper since 78b3ad1's RTL) and rx_logic's own logic | 1,786 | 1,800 | 1,933 | |
| rx_logic, hierarchy kept | 59,094 | 56,345 | 56,715 | |
| rx_logic, flat | 54,242 | 53,680 | 54,054 | 20,000 |

map_est came from about 131,000 generic gates to 43,390 cells because each word now reduces to sums of score and information for the two informative patterns, so four narrow products a word replace the 32 full-width multipliers that formed every sample's innovation. gamma_table forms only the two entries that map_est uses (4,274 cells before). The phase search covers the predicted quadrant and four codes either side, and the exponents of the floating-point arithmetic are nine bits wide, which together took 2,028 cells off the first probit version (45,418). Since commit 4e47b4e the float-times-fixed products and the fixed-to-float conversions each normalise with one shifter in place of two or three (the lane model's outputs were byte-identical before and after); map_est is 1,324 cells smaller and rx_logic 562 flat, at the scale of the run-to-run spread above.

Two larger cuts were tried on the way and dropped, each measured on a tree that was not committed (commit 4830add with the change; failure note on the batch covariance loop). Scoring only the first four informative samples of a word gave map_est 36,634 cells and rx_logic 47,824 flat, but the loop then slipped under sinusoidal jitter at ff on one seed in 48. A covariance loop that folds eight words at once on one shared multiplier and two adders came to 41,474 cells for map_est alone with those four lanes, against 37,416 without it, and it failed the wakes, because a batch folded at its first word carries no slope information. The rest of map_est is the floating-point covariance update of every word, the four reads of the phase correction table that set each quarter's offset, and the lock detector. The targets are not met, and `map_est_pipeline` stays in the pending list with these figures. Once the logic runs on ck2 with a word enable, two ck2 periods a word would let four lanes score all eight samples.

To see where map_est's cells go, it was synthesised alone with Yosys's generic gates (`synth -flatten -noabc`, no kit mapping) on commit eae957c, once as it is and once with each part below held constant. The figures are generic gates, not kit cells, so only the differences mean anything.

| Part held constant | Generic gates | Difference |
|---|---|---|
| none | 48,707 | |
| each sample's z and its table read (the level, offset and cursor terms) | 34,711 | 13,996 |
| the floating-point covariance update of each word | 38,914 | 9,793 |
| the two float-times-fixed products that move tau and mu | 44,094 | 4,613 |
| the windowed phase search | 44,768 | 3,939 |
| the four correction reads that set each quarter's offset | 46,732 | 1,975 |
| the wake's P22 sum | 47,402 | 1,305 |

The rest, about 13,000, is the lock detector, the per-pattern sums, the taps and the state. Each sample's z sums six signed taps and two products, eight times a word, so that path is the first to narrow or share.
