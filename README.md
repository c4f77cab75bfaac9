# Prakal

Prakal is the receive half of a 16 Gb/s NRZ lane for the line ports of a switch or retimer chip, on the ASAP7 FinFET kit at 0.70 V. It takes the signal from the pad through termination and a one-stage CTLE to half-rate StrongARM slicers, and makes 16-bit words at 1 GHz. Timing is recovered at baud rate by a MAP estimator, which replaces the usual Mueller-Muller detector and loop filter and drives a CMOS phase interpolator.

It is a pre-layout design on predictive models. Every block of the data path is a hand-written transistor subcircuit, and the logic and the real-number model are SystemVerilog.

```
 bench source 0.45 Vppd, 50 ohm a leg, 15 ps edges
   |
 channel (RLGC ladder, 8 dB at 8 GHz) + pad and ESD, 150 fF a leg
   |
 rx_term (50 ohm a leg to vcm) --> ctle --+--> slicer (even, clk)   --> demux14 --+
                                          +--> slicer (odd, clkb)   --> demux14 --+--> logic (RTL)
                                          +--> slicer_err (even, clk) -> demux14 -+    words at 1 GHz
                                                 ^ thp/thn
                                              thr_dac <--- threshold code ------------ adapt, map_est
 bench I/Q 8 GHz --> pi (two cores, one code) --> clkbuf x2 --> clk, clkb --> slicers, divider, demuxes
                      ^
                      +--------- interpolator code <------------------------------------ map_est
```

## Results

The [datasheet](doc/datasheet.md) gives the lane's ports, registers and operating modes, every locked row by corner with its limit and state, the energy by block and the plots, each figure with the run that made it. It names the same .ci/run as the table below, which is its summary.

Figures from the transistor lane are schematic-level ngspice runs with junction areas and estimated wire loads. Figures from the model are estimates with the noise and jitter that it states (1.5 mV rms at the slicer, 0.01 UI rms random jitter, σR = σS = 1e-5). ngspice's devices are silent in transient, so a transistor run proves no error rate beyond the bits it compared.

The figures below come from one run of `.ci/run` (`make check`, then `signoff run signoff/prakal.toml`) on commit 21de188, in a clean clone with an empty HOME, on 2026-12-22, which took 86 minutes on 8 cores (360 CPU minutes, user and system) and ended SIGNOFF OPEN with exit 0, spec 35 of 40 items with the five failures on the pending list, and the four planted faults caught. Lane figures are the transistor lane's, each from 169 simulated bits of which 128 are compared after 16 settling bits. Model figures are the model bench's at the same corner, with the whole logic (rx_logic) closed around the real-number lane, 16 seeds of 1e6 PRBS31 bits and 4 seeds of 32 wakes a corner, each printed as the worst.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 errors, transistors (bits compared) | 0 (128) | 0 (128) | 0 (128) | 0, at least 127 compared; met with the code held still, failing at tt while the code moves (pi_step_longest_period) |
| Eye height at the slicer input (mVppd) | 136.7 | 127.6 | 134.9 | 60 at ss |
| Eye width at the slicer input (UI) | 0.930 | 0.899 | 0.956 | 0.45 at ss |
| Timing margin at the model's code, worse of clk and clkb (UI) | 0.457 | 0.393 | 0.437 | stretch |
| Eye width needed by the timing budget (UI) | 0.812 | 0.725 | 0.819 | |
| Energy, interpolator and clock buffers included (pJ/bit) | 0.105 | 0.088 | 0.124 | 0.8 at tt |
| Model eye width against transistors (%) | 0.23 | 0.98 | 0.00 | 20 |
| Interpolator code found by rx_logic on the model | 61 | 44 | 39 | |
| Model lock from 0.5 UI at 0.4 % offset, worst of 16 seeds (words) | 1,612 | 883 | 1,459 | 4,096 |
| Model PRBS31 errors, worst of 16 seeds of 1e6 bits, estimate | 0 | 0 | 0 | 0 |
| Model words with errors after 1 µs idle, worst of 4 seeds of 32 wakes, estimate (map_est_wake_walk: 1 and 2 of 768 wakes past 64 on seeds 1 to 24, at tt and ff) | 20 | 37 | 31 | 64 |
| Model tracking error, worst of 16 seeds (codes rms) | 1.45 | 1.22 | 1.55 | |
| γ table against the measured slope, worst pattern (%) | 0.5 | 3.8 | 4.9 | 25 |
| Interpolator INL held still, worse copy (degrees) | | 0.52 at 100 C, 3.74 at 0 C | | 15 at ss |
| Interpolator codes held still, codes that fail to advance | | 64, 0 at 0 C and 100 C | | 64, 0 at ss |
| Interpolator stepped at the lane's rate, longest clk or clkb period (ps) | 250.1 | 138.7 at 100 C, 139.3 at 0 C | 143.9 | 150, own row |
| Interpolator stepped at the lane's rate, shortest pulse (ps) | 45.7 | 49.6 at 100 C, 48.8 at 0 C | 42.9 | 40, own row |
| Logic bench: failed checks, cases, cases where calibration can't succeed | 0, 10, 5 | | | 0, at least 3, at least 1 |
| Reset test in Icarus: unknown output bits (bits checked) | 0 (1,464,000) | | | 0 |
| Flow: route violations, worst setup slack at slow, worst hold slack at fast, derate | 10,479, −20.640 ns, −0.070 ns, 5.00 % | | | 0, 0, 0, at least 5 % |
| Slicer, clk at 50 % to the rising output (q or qb) at 90 %, 20 mV (ps) | | 30.5 at 0 C, 33.2 at 100 C | | 50 at ss |
| Untrimmed slicer offset sigma, 40 seeds (mV) | | 5.30 (error slicer at code 32) | | 6 at ss |
| CTLE boost at 8 GHz, ff devices at 100 C and 0.665 V (dB) | | | 5.20 | 5 to 7, own row |
| Channel loss at 8 GHz (dB) | 8.00 | | | 7.9 to 8.1 |
| Channel pulse against the inverse FFT of S21 (%) | 0.22 | | | 5 |

The interpolator cell holds two cores at one code. The clk core takes the quadrature phases in order and the clkb core takes them half a period round, each through its own clock buffer. Through rx_logic the model locks within 1,612 words on its worst seed at every corner, with a tracking error of 1.22 to 1.55 codes rms, and its PRBS31 runs are error-free at every corner. With the model's code latency at the seven clk periods measured on the transistor interpolator, the timing budget needs less eye than the lane gives at tt, ss and ff, but not at ss with doubled wires, where the step settling of a chain that loses clock periods takes 0.27 UI a side. The flow routes rx_logic in one router iteration and leaves its violations, map_est's setup miss and five input paths short of hold. These and every other open row are in `signoff/pending`, and the design review in `doc/design_review.rst` gives the state of each case.

The model tolerates 0.250 UIpp of sinusoidal jitter at 40 MHz at tt, 0.225 at ss and 0.250 at ff in the CI run above, each the worst of 16 seeds with 400,000 bits checked at each amplitude, against the stretch row's 0.1. `doc/jitter_tolerance.md` gives how the figure is found and a sweep against frequency.

### Doubled wire loads

No analog block is drawn, so the lane and the interpolator are also run at ss with every estimated wire load doubled (wscale = 2). The table gives each figure of the same CI run at ss with wscale = 1 and 2. `doc/doubled_wires.md` says how they move.

| Bench | Figure | wscale = 1 | wscale = 2 | Difference |
|---|---|---|---|---|
| lane | PRBS7 errors (bits compared) | 0 (128) | 0 (128) | 0 |
| lane | Eye height (mVppd) | 127.6 | 126.5 | −1.1 |
| lane | Eye width (UI) | 0.899 | 0.898 | −0.002 |
| lane | Timing margin, clk (UI) | 0.402 | 0.404 | +0.002 |
| lane | Timing margin, clkb (UI) | 0.393 | 0.379 | −0.015 |
| lane | Eye width needed by the timing budget (UI) | 0.725 | 1.094 | +0.369 |
| lane | Interpolator code found by rx_logic | 44 | 7 | −37 |
| lane | Energy (pJ/bit) | 0.0884 | 0.0951 | +0.0067 |
| pi | INL, worse copy (deg) | 0.52 | 1.03 | +0.51 |
| pi | Codes that fail to advance | 0 | 0 | 0 |
| pi | Codes held still, each copy | 64 | 64 | 0 |
| pi | Duty, clk and clkb (%) | 50.43, 50.39 | 51.07, 51.09 | +0.65, +0.70 |
| pi | clk to clkb spacing error (ps) | 0.285 | 0.280 | −0.005 |
| pi | Longest clk or clkb period over the lane-rate step run (ps) | 138.67 | 363.30 | +224.63 |
| pi | Shortest pulse over the lane-rate step run (ps) | 49.57 | 41.17 | −8.40 |
| pi | Settling error of the edge before the next step, worse copy (ps) | 4.14 | 17.00 | +12.86 |

### Cost of a lane corner

A lane corner runs the pulse, aperture, held-still interpolator and threshold decks that characterise its blocks, the model through rx_logic, and then the lane transient. Its CPU seconds at tt, from `signoff sim signoff/prakal.toml lane --corner tt --at wscale=1`, were 2,076 before the lane's start and run length were changed (commit 6a59675) and 1,364 after (commit 6a0e539). The machine was loaded differently in the two runs (load average 13 to 16 before, 3 to 11 after), so the Newton iterations of the lane transient, which don't depend on load, are the firmer measure: 40,115 before and 31,757 after. In the .ci/run on commit eacc22e a corner cost 1,459 to 1,740 CPU s, of which the lane transient took 865 to 1,136 s and the held-still interpolator run 483 to 512 s, and that run took 40 minutes on 8 cores against the 30 it aims at. In the .ci/run on commit bc6b47f, which shared the machine with the release run, a corner cost 1,374 to 1,582 CPU s, and in the CI run above 1,024 to 1,174 CPU s with the machine to itself. All are above the 600 s target. The attempts and their figures are in `doc/failures/lane-corner-cost.md`.

![Eye at the slicer input, typical corner, lane bench of the run above](doc/plots/eye_tt.png)

![Eye at the slicer input, slow corner, lane bench of the run above](doc/plots/eye_ss.png)

![Channel loss](doc/plots/channel_loss.png)

![Training trace of the model through rx_logic, with the typical corner's parameters from the .ci/run of commit 8eaa306, seed 1, drawn by doc/plots/make_plots.py training](doc/plots/training_tt.png)

Rows not yet met, and parts of the specification not built yet, are listed in `signoff/pending`, which CI prints.

### Release

No release can be cut yet. A release may carry only rows that analysis and three recorded attempts show out of reach, and most rows in `signoff/pending` have fewer attempts than that or are parts not yet built. `signoff run signoff/prakal.toml --release` was run once, in a clean clone of commit 8eaa306 (81 minutes), and ended SIGNOFF FAIL with exit 1. Its spec check passed 29 of 34 items and failed model_lock and the four flow rows, which a release does not take while they are open, and its faults check caught all three planted faults. model_lock has been met since the probit estimator (commit 895580f), and flow_derate since the flow bench joined the sign-off configuration (commit 78b3ad1), so three flow rows of the locked rows are open now. The release run was not repeated.

| Pending row | Recorded attempts | Best figure | Where the attempts are |
|---|---|---|---|
| lane_cost | 9 (three or more) | 1,238.9 CPU s a corner (ss, commit 6a0e539) against 600 | failure notes on the lane corner's cost and on the two interpolator copies |
| map_est_wake_walk | over 30 model runs, without named commits, 12 with the probit estimator and 5 on its wake gear's slope step | 1, 0 and 2 of 768 wakes over 64 words at tt, ss and ff (seeds 1 to 24, commit 4e47b4e) | failure note on the wake walk change |
| model_wake_ff_rc_high | found at a crossed corner with the slope step limit that took ff hot (133 words before) to 43 | 105 words at ff with R and C x1.15, against 64 | crossed corners document |
| cursor_adaptation | 1 | 25.1 % at tt, 48.3 at ss and 49.0 at ff against 25 % (commit 1de06c6) | failure note on the wake walk change (the tracking spread in sigma) |
| logic_lane_delay | 2, and a word-rate plan of the stepper's moves (nineteen settings) | the model at seven clk periods holds every met model row; the word-rate plan's three extra code steps missed model_wake | failure notes on the lane's code latency and on the stepper's plan latency |
| slicer_err_high_codes | 2 measurements, no design change | 7.80 mV at code 63, 5.30 mV at the row's code 32 | pending line and `make slicer-offset-codes` |
| map_est_pipeline | 3 | 42,878 cells against 10,000 (commit 399e7f1); 36,634 with four lanes, not kept | `doc/flow.md` and the failure note on the batch covariance loop |
| flow_violations, flow_setup_slack, flow_hold_slack, flow_cost | 1 to 3 flow settings each | 10,523 violations after one router iteration, setup −20.914 ns (map_est), hold −0.0739 ns, 4,149 CPU s (commit 78b3ad1) | `doc/flow.md` and the flow's failure notes |
| pi_step_longest_period, pi_step_longest_period_wire2x, pi_step_ff_rc_high | 3 (a held strobe quadrant, the down arrival kept on its label, both together) | 250.1 ps at tt, 363.3 ps with doubled wires, against 150 | failure note on the lane-rate step run |
| pi_code_capture | none on the routed arrival | the bus changes 399 to 531 ps after ck2 at the slow corner, against 108 to 273 (commit 78b3ad1) | `doc/flow.md` |
| pi_inl_budget | no attempt aimed at the row itself | 10.1 degrees at ff against the budget's 6 | timing budget document |

Only lane_cost, map_est_wake_walk and map_est_pipeline carry three attempts or more with their figures.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the lane top rx_lane |
| channel/ | the channel model, its generator and bench |
| benches/ | block testbenches (ngspice decks and scripts), the slicer mismatch bench, the logic bench and the Icarus reset test |
| lane/ | the lane and model benches, and the measurements they make |
| budget/ | the timing budget, recomputed from block figures |
| model/ | the real-number model in SystemVerilog, run in Verilator |
| rtl/ | the logic under rx_logic on ck2: deser2, the code stepper, pi_decoder, PRBS generator and checker, registers, sequencer, adaptation, MAP estimator and tables (probit_table.sv is written by probit_table.py) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | measurement, model and logic unit tests (pytest), with their inputs in tests/cases/ |
| doc/ | the datasheet, design review, crossed-corner runs, doubled-wire, timing budget and jitter tolerance results, planted faults, failure notes, and plots with their generator |

## Running

The project needs ngspice 45 with OSDI, Verilator 5, Icarus Verilog, Yosys, OpenROAD with the ORFS flow under `$FLOW_HOME`, Python 3 (the make targets install the packages in `requirements.txt` into build/venv), the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make check` | the whole test: builds the model, lints and synthesises the logic, runs the tests, then `signoff run signoff/prakal.toml` |
| `make lane` | the typical lane alone, with its figures and the eye plot in build/plots |
| `signoff sim signoff/prakal.toml BENCH --corner tt` | one bench at one corner |
| `make sj-sweep CORNER=tt` | the model bench, then the model's jitter tolerance from 2 to 160 MHz, drawn into doc/plots (`doc/jitter_tolerance.md`) |
| `make flow` | rx_logic through the kit's stock ORFS flow into build/flow, and the flow's route violations, slack, derate and cells by module from its reports (`doc/flow.md`); the same script is the flow bench of `signoff/prakal.toml` in CI |
| `make cells` | rx_logic's cells by module and in all from the flow's own synthesis, into build/cells (about six minutes on two cores, `doc/flow.md`) |
| `make slicer-offset-codes` | the error slicer's offset sigma at ss at thr_dac codes 48 and 63 (`OFFSET_CODES` sets others), beside the row's code 32 |
| `python3 budget/timing_budget.py --jitter 0.01ui --tracking 0.019ui --code-step 5codes --inl 6deg --spacing-error 1ps --aperture 0.625ps` | the timing budget a side of the eye, and the eye width needed (`doc/timing_budget.md`) |

`.ci/run` installs what the project uses and runs `make check`.
