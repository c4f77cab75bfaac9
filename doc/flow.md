# Logic flow

rx_logic goes through the kit's stock OpenROAD flow (ORFS) for ASAP7, from `flow/run.sh`. The script runs ORFS from `$FLOW_HOME` with `flow/config.mk` and writes everything under `build/flow`. Synthesis maps to the kit's slow Liberty (CORNER = WC), and from the floorplan on the timer holds the slow and the fast corner together (CORNERS = slow fast), so setup repair sees the slow cells and hold repair the fast ones. The constraints are in `flow/constraint.sdc`, in ps and fF as the kit's Liberty is.

The flow bench (`make flow`, which runs `flow/bench.py`) runs the whole flow from an empty folder and then reads its figures from the flow's own reports: the router's last violation count, the worst setup slack at the slow corner, the worst hold slack at the fast corner and the derate. The derate is read back from the SDC that the timer writes at the end, so it is the derate that was applied. A failed step, a missing report or a line that cannot be read makes the bench fail.

## Clocks

The whole logic runs on the recovered clock. ck2 comes in from the divider, and deser2 divides it by two for the word clock. Every ck2 edge can step the interpolator by up to 6 codes, and each such step shortens one clk period by 6/64 of 125 ps (11.7 ps). A ck2 period holds two steps and a word four, so the shortest periods are 476 ps for ck2, 238 ps for each of its half periods and 953 ps for the word clock. We constrain exactly those.

| Clock | Source | Period (ps) | High time (ps) | Setup uncertainty (ps) |
|---|---|---|---|---|
| ck2 | port ck2 | 476 | 238 | 14 |
| word_clk | the first gate after deser2's toggle register, ck2 divided by 2 | 952 | 476 | 14 |

The uncertainty is the clock jitter on top of the steps. The specification's random jitter of 0.01 UI rms gives 0.88 ps rms over the two edges of a period, or 6.2 ps at the 7 sigma of a 1e-12 rate. A step also moves the phase by its codes' INL, so a 6-code step can differ from 11.7 ps by twice the held-still INL. The worst INL measured so far is 10.1 degrees at ff (3.5 ps, `signoff sim signoff/prakal.toml pi --corner ff` on commit 36c53ee), which gives 7.0 ps. Together that is 13.2 ps, and we take 14 ps. Hold checks take no uncertainty, because jitter does not move an edge against itself.

The word clock is created on the gate after the register, not on the register's output, because the clock tree builder stops on a generated clock at a register's own output. The SDC finds that gate from the register's name and marks it dont_touch, so the flow's buffer removal keeps it.

Cells and nets are derated by 5 % at both corners, early by 0.95 and late by 1.05.

## Ports

| Ports | Direction | Clock | Max delay (ps) | Min delay (ps) |
|---|---|---|---|---|
| ev, od, er | in | ck2 rising | 100 | 0 |
| reg_write, reg_addr, reg_wdata | in | ck2 rising | 238 | 0 |
| rst_n, idle_req | in | none | 952 (set_max_delay, no hold check) | |
| pi_q, pi_w | out | ck2 rising and falling | −49 | −108 |
| thr_code, reg_rdata | out | ck2 rising | 238 | 0 |
| word, locked, flag_no_transitions, flag_level_rail, flag_no_lock | out | word_clk | 476 | 0 |
| word_clk | out | forwarded clock, not constrained | | |

Inputs are driven by BUFx2 and every output carries 2 fF.

The demultiplexers launch their outputs on the ck2 rising edge through their own local ck2 phases, so the slicer bits change a flop delay after the edge. 100 ps covers that at the slow corner, and a minimum of 0 ps makes hold repair assume the earliest change. rst_n and idle_req each go through a two-register synchroniser, so they get a bound of one word and no hold check.

### Code bus to the interpolator

The interpolator takes the code bus in flops clocked from its own output. Case S1 of the design review asks for the whole bus to be captured on one ck4 edge mid-way through its 250 ps valid window, and the bus constraints put every change of pi_q and pi_w between two such edges. We measured where the capture clock rises after each ck2 edge at the divider's output, with `python3 flow/capture_edge.py --corner CORNER` on commit 2238141 (both interpolator copies, clkbuf, divider and the lane's clock loads, at codes 0 and 24). The table gives code 0.

| Corner | First capture edge after ck2 rising (ps) | After ck2 falling (ps) |
|---|---|---|
| ss | 64.4 | 57.4 |
| tt | 78.3 | 74.6 |
| ff | 87.9 | 85.8 |

The codes moved these by under 1 ps. Capture edges follow every 125 ps, and the edge taken is the third after the launching ck2 edge, 307 to 338 ps after it. The bus must settle 20 ps before the earliest of these and must not change until 20 ps after the latest edge before it (88 ps after the launch), which covers the capture flops and the wire to them. Relative to the next ck2 edge, 238 ps after the launch, that is an output delay of −49 ps for setup and −108 ps for hold, on both ck2 edges, because the bus is the XOR of a rising-edge and a falling-edge register. For example, a code launched at a ck2 rising edge must reach the pins between 108 ps and 273 ps later (287 ps less the 14 ps of jitter) at every corner.

Note that the interpolator's first stage is clocked on every clk edge, not only on the one ck4 edge in each ck2 half period. The clk edge between the two ck4 edges (182 to 213 ps after the launch) then falls inside the window in which the constraints let the bus change.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | |
| HOLD_SLACK_MARGIN | 10 ps | |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | repair after the tree against the SDC read again with the tree built |
| SETUP_SLACK_MARGIN | −1,000,000 ps | setup repair is held off while map_est's update is far longer than a word |
| SYNTH_ARGS, ABC_AREA | -noabc, 1 | Yosys's own abc pass did not finish on map_est within 40 minutes |
| SKIP_REPORT_METRICS | 1 | the stock reports took about five minutes a stage |
| SYNTH_HDL_FRONTEND | slang | |

The failure notes on the flow's synthesis time and on map_est's setup miss give the runs behind those two rows.

## Results

The flow is run by `make flow` and is not yet a bench of the sign-off configuration, because a run on rx_logic as it stands takes longer than CI can give it. It joins CI once map_est is split over several words, and until then its four rows stand in the pending list.

The flow has not yet run to the end on this netlist within one working session, so the bench's four figures are still to come. The figures below are from the stages that ran, on the flow files of commit 4cebbb7 (`flow/run.sh` with the floorplan and the clock tree on 3 threads and placement on 2). The synthesis settings were given on the make command line before they went into `flow/config.mk`, and every stage ran with the stock reports on.

| Stage | Wall time | Figure |
|---|---|---|
| Synthesis | 18 min 18 s | 121,375 cells, 11,700 µm² |
| Floorplan | 2 min 15 s | die 175 µm square at 40 % utilisation |
| Global placement | 16 min 25 s | |
| Resizing | 5 min 31 s | |
| Detailed placement | 6 min 6 s | worst setup slack −17.41 ns, 1,668 setup and 2 hold endpoints failing (ideal clocks) |
| Clock tree, before the repair that follows it | over 15 min, most of it in the stock reports | worst setup slack −17.58 ns, 1,675 setup and 2,132 hold endpoints failing |
| Hold repair after the tree, stopped after 10 iterations | over 10 min | 2,113 hold endpoints failing, worst −648.7 ps, total −739.5 ns |

After detailed placement the shortest periods the logic could run at were 7.46 ns for ck2 and 18.36 ns for the word clock (`report_clock_min_period` in the placement report), against 476 ps and 952 ps. The cause is map_est, as the failure note on map_est's setup miss explains, and the flow's setup row cannot be met until the estimator is rebuilt.

After the clock tree, ck2 reaches its registers 308 to 435 ps after the port and the word clock 553 to 1,034 ps after it, because the word clock's tree starts below deser2's toggle register. The worst hold misses are on paths from ck2 into the word clock domain (reset_sync to serdes.codes, and the register port into forced_code). Hold repair gained about 2.5 ps an iteration on them, and the run was stopped there, and ck2's latency alone is longer than the 273 ps that the code bus constraints allow after the ck2 edge. The failure note on the word clock's latency gives the figures and the changes that the logic needs.

## Cells by module

`make cells` runs the flow's own synthesis script twice on rx_logic, once as `make flow` runs it for the total and once with the hierarchy kept for the figures by module, and prints both (`flow/cells.py`, 452 s of wall time and 886 CPU s on commit e32b13e). Keeping the hierarchy stops optimisation across module ports, so its sum is a few percent above the flat total. The figures below are from commit e32b13e, and the column before it from commit 895580f, the first probit version with per-pattern sums. The kept hierarchy moves a module's count by up to about 1,300 cells from run to run with its neighbours: regs, whose source is unchanged since 895580f, gave 7,338 cells on commit 4e47b4e and 6,007 on e32b13e.

| Module | Cells, commit 895580f | Cells, commit e32b13e | Target |
|---|---|---|---|
| map_est, with its eight probit tables and three reciprocal tables | 43,390 | 42,066 | 10,000 |
| regs | 7,446 | 6,007 | |
| deser2 | 2,795 | 2,795 | |
| adapt | 2,168 | 2,168 | |
| gamma_table | 1,509 | 1,509 | |
| prbs_check, prbs_gen, sequencer, pi_decoder and rx_logic's own logic | 1,786 | 1,800 | |
| rx_logic, hierarchy kept | 59,094 | 56,345 | |
| rx_logic, flat | 54,242 | 53,680 | 20,000 |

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
