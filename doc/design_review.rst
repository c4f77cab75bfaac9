Design review
=============

Before any design work the plan was reviewed against the requirements alone. Concrete cases were worked through it by reading and arithmetic, with small numpy models of the estimator's update, and no circuit was run. The plan was fixed for each fault below (R1 to R10), and no requirement was eased. A second reading of the plan and the specification, again with no simulation, added five cases (S1 to S5), entered here with their state. The review of the first lane (L1 to L8) and of the revised plan (P1 to P5) follow in their own tables.

The last column says what covers each case now. "Lane, tt" means the lane bench at the typical corner (``signoff sim signoff/prakal.toml lane --corner tt``), and "pending" points at a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - Cursor windows of 64 words in every 1,024 leave the estimator blind for 1,024 UI, and about 42 % of windows end with the phase outside the half-eye.
     - blocker
     - Windows of two words in every 32, alternating the two cursor levels, with a stored threshold code for each level.
     - Built in ``rtl/adapt.sv``: two window words in every 32, alternating the pre- and post-cursor levels, with map_est predicting only in those words. Unit tests of the window schedule in ``tests/test_logic_units.py``; the model rows run through it (``model_prbs31_errors``).
   * - R2
     - The sign innovation was taken against the predicted phase although the sample was taken at a code applied several words earlier. The loop is then unstable at acquisition gains.
     - blocker
     - The innovation uses the applied code, σ_e·e_n + γ_n(c_n − τ̂), with the codes kept in a FIFO and a loop latency of at most 3 words.
     - Built in ``rtl/map_est.sv`` with the applied codes recorded by ``rtl/deser2.sv``. The model checks at every word that the codes map_est pairs with it are those its samples were taken at. The logic bench's phase-step case passes. The model rows at every corner are still open (``model_lock``). With the interpolator's measured latency the loop takes three and a half words, half a word over the fix (``logic_lane_delay``).
   * - R3
     - The specification's random walk carries the frequency about 1 % rms, beyond a slew of 4 codes a word.
     - blocker
     - The code steps at every ck2 edge, up to 6 codes a step (24 codes a word).
     - Built in ``rtl/deser2.sv``: one step of up to 6 codes at each ck2 edge, split at quadrant boundaries, with unit tests. The model applies the codes rx_logic puts on the bus. The interpolator's shortest pulse over 6-code steps is printed by the ``pi`` bench.
   * - R4
     - After 1 µs of idle the phase is a fresh acquisition, and simplified wakes kept errors past 64 words.
     - major
     - Acquisition gear with σR and σS ten times larger for 512 words at lock and 32 after wake.
     - Built: the gear runs 512 words after lock and 128 after wake, and in both gears a word moves mu by at most 1/8 code a word. The wake row runs 4 seeds of 32 wakes a corner. Over seeds 1 to 24 (768 wakes a corner) 1, 0 and 2 wakes at tt, ss and ff still keep errors past 64 words, against 5, 2 and 6 before the wake gear had the step limit (``map_est_wake_walk``, failure note on the wake walk change).
   * - R5
     - The even slicer retimed on clkb left about 8 ps of setup at the slow corner.
     - major
     - A latch transparent while clkb is high closes on the next clk edge, so a late decision still has about 60 ps of setup.
     - Built in ``circuits/demux14.sp``. The ``demux`` deck decodes 144 bits at every corner with clk and clkb duty at 47 and 53 %, with 24 ps of setup margin at ss, 32 at tt, 36 at ff and 16 at ss with doubled wires (``signoff sim``).
   * - R6
     - The odd stream retimed on clk raced the ck4 edge, so the bit order could change between corners.
     - blocker
     - The odd stream is taken on clkb, half a period later, so all three streams change after clkb edges.
     - Built in ``circuits/demux14.sp``. The lane's comparison checks the bit order, and the lane runs error-free at tt, ss and ff, and at ss with doubled wires.
   * - R7
     - The code lines reach the interpolator over a path longer than its period, so no fixed change point holds at every corner.
     - major
     - The interpolator retimes its code lines in its own flops, clocked from its output.
     - Built in ``circuits/pi.sp``. See also S1.
   * - R8
     - The model's sampling instant left out the clock buffer and the slicer's aperture, so the code found on the model would sample the transistor eye about half a UI late.
     - blocker
     - The lane script measures, at each corner, the delay from the bench's ck0 edge at code 0 through the interpolator and clock buffer to each slicer's sampling instant.
     - The lane bench at tt, ss and ff prints ``ck0_to_sample_ps`` and ``aperture_ps``, and the model takes the odd slicer's instant from clkb's measured edge.
   * - R9
     - γ in volts per UI against τ and P in codes made S·P11 1,024 times too large.
     - major
     - The table holds γ divided by 32, in DAC steps per code, and every unit is stated.
     - Built in ``rtl/gamma_table.sv``. Model code and track modes lock.
   * - R10
     - The timing budget left out interpolator INL while the code sweeps and the odd phase's duty and skew, and took tracking from the posterior.
     - major
     - Internal targets of 6 degrees INL, 50 ± 0.5 % duty, 0.6 ps skew and a latency of at most 3 words. The eye must be 0.44 UI wide, and we design for 0.60 UI at the slow corner.
     - The ``pi`` bench prints INL and duty. ``budget/timing_budget.py`` recomputes the budget, and the lane bench prints it at its corner from its own figures and the model's tracking on 16 seeds. At tt the eye needed is 0.952 UI against a transistor eye of 0.929 UI, because the tracking error is 2.30 codes rms where the plan took 0.6 (``model_lock``).
   * - S1
     - The code bus can be captured torn at a quadrant crossing, because no timing is set between the logic and the interpolator's 8 GHz flops.
     - major
     - Capture the whole code bus in the interpolator on one ck4 edge in the middle of its valid window, and constrain the logic's outputs to that edge.
     - Built in ``circuits/pi.sp`` as P1's two stages, with a hold stage between them chosen at reset. The logic's outputs are constrained to change between two ck4 capture edges at both flow corners (``flow/constraint.sdc``), but the first stage still clocks on every clk edge, so the edge between them can take a torn code, and at ff 0 C one step's bus change lands on the first stage's clock and leaves a 31.6 ps pulse (``pi_code_capture``).
   * - S2
     - A dead input reads as 0101 from the slicers' offsets, and no flag is raised.
     - major
     - Count transitions within the even and odd streams separately, and raise the time-out flag when either is static for 256 words or the target level falls to zero.
     - Built in ``rtl/sequencer.sv``, with unit tests and two dead-input cases in the logic bench (clean offsets and noisy), both of which raise the flag.
   * - S3
     - One fixed wake seed can land near lock and pass the wake row by luck.
     - major
     - Run 32 or more wakes a corner with phases spread over 1 UI, 0.5 UI included, and report the worst.
     - Built: the model bench runs 32 wakes a corner at phases k/32 UI, 0.5 UI included, and prints the worst and the count.
   * - S4
     - A 10-bit mantissa rounds away the idle covariance growth after a few microseconds, so P22 stops growing.
     - major
     - Freeze P in idle, count the words, and on wake propagate P over that count and add K_v(t_idle) once, with a stated ceiling.
     - Built in ``rtl/map_est.sv``, with an Icarus test of the covariance after 1,000 idle words and the logic bench's long-idle case (P11 at 256, P12 zero, P22 kept).
   * - S5
     - The logic can close timing at 500 ps while 6-code steps shorten the recovered ck2 period to 477 ps.
     - major
     - Constrain ck2 at 476 ps, its half periods at 238 ps and the word clock at 953 ps, less jitter, with the 5 % derate kept.
     - Built in ``flow/constraint.sdc``: ck2 at 476 ps with 238 ps half periods, the word clock as ck2 divided by two (952 ps), 14 ps of jitter as setup uncertainty and the 5 % derate on cells and nets. The flow misses setup by about 19 ns inside map_est (``flow_setup_slack``, ``map_est_pipeline``).

Review of the first lane
------------------------

The first lane was reviewed by reading its netlists and benches and by simulation: the interpolator and clock buffer at fixed and stepped codes over corners, a second interpolator copy in a scratch deck, the model in track mode over ten seeds, and the whole CI on a loaded machine.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - L1
     - clkb is clk inverted, so its rising edge follows clk's high time and lands 58.9 to 76.9 ps after clk's over codes and corners.
     - blocker
     - A second interpolator copy at the same code, phases rotated half a period, through its own clock buffer with a dummy slicer load. The model uses clkb's measured edge.
     - Built. The pi cell holds two cores at one code, the clkb core on the phases half a period round and its selects half a period behind, each with its own clkbuf and the dummy error slicer on clkb. clkb follows clk by 62.2 to 62.3 ps at every code in the lane benches at tt, ss and ff, and the model takes the odd instant from clkb's measured edge.
   * - L2
     - At ss the blend node swings 0.07 to 0.50 V, so a step settles over three or four periods and the duty moves with the code.
     - major
     - A code's phase settles within two periods after any step.
     - Built for held codes: duty 50.2 to 51.1 % at every corner and crossing, doubled wires at ss included. Steps settle in two periods at tt, ff and ss with doubled wires, three at ss with normal wires (``pi_step_settling``).
   * - L3
     - Quadrant crossings lose a period or leave runt pulses, at tt too.
     - blocker
     - The update strobe comes from the input phases, the whole bus is captured on one edge, and the stepper splits a crossing at the boundary.
     - Built: the stepper's split in ``rtl/deser2.sv`` and the strobe and two-stage capture in ``circuits/pi.sp``. The pi bench's step run crosses every quadrant boundary. Its shortest pulse is 46.5 to 50.4 ps at every corner and crossing but ff devices with R and C at 1.15, where one step leaves 32.8 ps (``pi_step_settling``, ``pi_code_capture``).
   * - L4
     - The pi bench reads one period after a three-period hold and drops codes that are still settling.
     - minor
     - Phases are measured with each code held still, and settling is a figure of its own.
     - Built in ``benches/pi_bench.py`` and ``lane/pi_phase.py``: each code is held still on both cores, and settling and the shortest pulse come from a chained step run of the whole cell.
   * - L5
     - γ from central differences is 2.9 to 3.4 times the measured slope, so the estimator follows its own codes; μ̂ is unbounded.
     - blocker
     - γ from the adapted cursors times a slope factor set from the measured pulse, c_n from the measured phase table, μ̂ bounded, a lock detector that reopens P.
     - Built. ``gamma_table`` also takes the main cursor's own slope (``main_slope``), because at the h1 = h−1 lock point the two informative patterns' slopes differ by up to ten times. The model bench prints ``gamma_error_pct`` at every corner. The lock detector counts informative samples below half the target level in eye windows, so a slipping phase or a dead input no longer reports lock, and the logic bench's no-lock cases pass. The estimator's tracking error keeps ``model_lock`` open.
   * - L6
     - Model rows were judged on one seed.
     - major
     - 16 or more seeds a corner and 32 or more wakes, worst printed.
     - Built in the model bench, which prints the worst seed and the counts.
   * - L7
     - The lane script's own time-outs failed CI on a loaded machine, and a lane corner cost about 1,550 CPU s.
     - major
     - No time-out shorter than the bench's minutes, work limited by counts, 600 CPU s a lane corner.
     - The scripts hold no time-outs. The lane transient runs at a 1.5 ps step with only its written vectors saved, starts from its analog blocks' operating point and compares 128 bits. A lane corner costs about 1,240 to 1,460 CPU s with both cores, above the 600 s target (``lane_cost``).
   * - L8
     - ``make lane`` had no step that installs Python packages, printed nothing for its whole run, and wrote over the committed eye plot.
     - minor
     - ``make lane`` and ``make check`` build their own environment, the lane prints its progress, and plots go to build/.
     - Built in the Makefile and ``lane/ngspice.py`` (each deck is named as it starts); ``.ci/run`` runs ``make check`` on a clean clone.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - P1
     - A strobe from the bench's phases is asynchronous to the code bus, so a torn capture brings back runt pulses.
     - blocker
     - Two stages: capture on the interpolator's own output, then update the units on an input-phase strobe chosen by the registered quadrant.
     - Built in ``circuits/pi.sp``. The output constraint for the flow is open (``pi_code_capture``).
   * - P2
     - With clk and clkb from independent copies, a latch pair on clk and clkb levels can be transparent end to end.
     - major
     - Latch pairs take one clock and its own local inverse; each copy's duty stays within 50 ± 3 %.
     - Built in ``circuits/demux14.sp`` and ``circuits/divider.sp``. The ``demux`` deck runs clk and clkb as separate sources at 47 and 53 % duty both ways round.
   * - P3
     - Full blend swing and linear blending cannot both hold with 15 ps input edges.
     - major
     - The rule is settling within two periods; pre-interpolated 45-degree phases are one way to meet it.
     - Built with 45-degree pre-interpolated phases in ``pi_core``. Settling holds at tt and ff, not at ss (``pi_step_settling``).
   * - P4
     - Clipping P11 alone at T²/4 leaves P indefinite, and a wake correction moves μ̂ by 8.7 codes a word.
     - major
     - Where P11 saturates, P12 is zeroed and P22 kept.
     - Built in ``rtl/map_est.sv``. The logic bench's long-idle case checks P11, P12 and P22 after 10 µs of idle.
   * - P5
     - Every step on two copies costs about 13,500 CPU s over three corners.
     - major
     - CI runs one chained transient; the full sweep is a make target.
     - Built: CI runs one chained step run a corner, and ``make pi-sweep`` runs every step (``doc/pi_sweep.md``).

Review of the trained lane
--------------------------

The lane as it stood with the logic, the model, the corners and part of the flow was reviewed by simulation and reading (M1 to M10), and the plan revised for it went to one more reviewer (Q1 to Q5). The rows below are the estimator's cases. "Model bench" means ``signoff sim signoff/prakal.toml model --corner C`` on commit 80151cb, worst of 16 seeds (lock and PRBS31) or of 4 seeds of 32 wakes.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - M1
     - With y° = T the error slicer's signs carry too little information to track the walk within the lock row's band, so lock took 11,821 words at tt and 4,911 at ff on the worst seed.
     - blocker
     - y° from the decisions, T plus h2 to h7, and each sign scored by its probit likelihood and weighted by its observed information.
     - Built in ``rtl/map_est.sv`` with ``rtl/probit_table.sv``. Model bench: worst lock 1,923, 1,093 and 1,838 words at tt, ss and ff (seeds 8, 14 and 16), no PRBS31 error in 16 × 1e6 bits, tracking 1.45, 1.16 and 1.55 codes rms. Met.
   * - M2
     - The threshold reaches the slicer half a word after adapt changes it, so the word after each eye window was folded at the old threshold.
     - major
     - map_est takes the threshold of each half word.
     - Built, with a threshold FIFO one word deeper than the code FIFO (failure note on the threshold pairing). The model checks every even sample's threshold against the one map_est pairs with it, and the logic bench's lock case requires no mismatch over 8,193 words, 1,384 of them with a threshold change inside the word. Met.
   * - M3
     - map_est was 131,000 generic gates with a 12 ns covariance loop, so the flow never reached routing.
     - blocker
     - Per-pattern sums by adds, a state path of registered narrow products within six words, a multicycle covariance loop on one shared floating-point unit, a forward phase correction, and targets of 10,000 cells for map_est and 20,000 for rx_logic.
     - Partly built: per-pattern sums, gamma_table with two entries, a phase table of corrections with a windowed search, nine-bit exponents, and float conversions on one shifter each. ``make cells`` on commit e32b13e: map_est 42,066 cells and rx_logic 53,680 flat. Three recorded attempts at the targets; in the third a covariance loop folding eight words at once on one shared multiplier and two adders failed the wakes (255, 256 and 256 words at tt, ss and ff) and was no smaller, and four scoring lanes (36,634 cells) slipped under jitter at ff, so neither was kept (doc/failures/map_est-batch-covariance-loop.md). The covariance update still runs in one word, so the split and the targets are open (``map_est_pipeline``). A single forward correction was tried and left up to 3.6 codes of error at ff, so the search stays (doc/flow.md).
   * - Q2
     - ĥ_k/σ from the plain correlation of e_n with d[n−k] is biased, to 9 to 37 % of the true cursors.
     - major
     - Adapt along the probit score, ĥ_k/σ += 2^−m·s_n·d[n−k].
     - Built, one tap a word in turn. The model bench prints the adapted cursors against the pulse: worst error 29.0, 26.9 and 38.0 % of the largest cursor at tt, ss and ff against 25 %, and the logic bench's cursors case misses by 35.6 %, listed. Open (``cursor_adaptation``): the taps settle on h over the noise at the error slicer, which sigma_e only approximates.
   * - Q3
     - A shared floating-point unit needs at least 18 words for the idle carry, so the first tens of words after a wake would run at tracking gains.
     - major
     - Past about 120 idle words P is diag(T²/4, P22 + N·K_v22), and the wake word takes its gains from it.
     - Built: P goes on a word at a time in idle, P11 stops at T²/4 with P12 cleared, and P22 takes the walk summed in fixed point on wake, so the wake word's gain is the acquisition gain. The logic bench's wake case checks P11 = 256 codes² and the gain 256/(1 + 256·S) in the first folding word (18.88 against 18.93 on seed 3). Model bench: worst wake 30, 38 and 37 words at tt, ss and ff over 128 wakes. Met; one wake in about 250 still fails over seeds 1 to 8 (``map_est_wake_walk``).
   * - Q5
     - The timing budget took the sawtooth at 5 codes a word and left out the step settling.
     - major
     - The sawtooth at the worst seed's slope and the settling error of the edge before the next step, both measured.
     - The sawtooth is taken at the largest slope each seed's run held (``slope_peak_codes``, ``lane/timing_inputs.py``), in the lane bench at every corner. The settling term waits for the interpolator's lane-rate step rows.

The rows below are the clocking, stepper and interpolator cases. "Flow bench" means ``signoff sim signoff/prakal.toml flow --corner tt`` on commit 78b3ad1 (one clock, the stepper with its moves planned at word rate), and "pi bench" means ``signoff sim signoff/prakal.toml pi`` at the named condition, on commit dd86739 at tt and ff and, at ss, on a copy of commit 828dd40 with the stepper of commit 1de06c6, which the pi bench of dd86739 equals.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - M4
     - The word clock came from deser2's toggle register, so the clock tree built a second tree below it, 553 to 1,034 ps behind ck2, and 2,113 endpoints missed hold.
     - blocker
     - One clock. Word-rate registers on ck2 behind a word enable, with two-cycle setup and one-cycle hold among them and to the word outputs.
     - Built (commit b44efa0): every word-rate register loads on ck2 when ``serdes.word_enable`` is high, and word_clk clocks nothing inside. The lane model gave byte-identical outputs on 181 runs before and after. Flow bench: one tree, hold −0.0739 ns at the fast corner on five input paths after repair (the worst od[0] into deser2, which also feeds a falling-edge register), setup −20.914 ns on map_est. Open (``flow_hold_slack``, ``flow_setup_slack``).
   * - M5
     - deser2 chained four steps inside a ck2 period, 1.6 ns too long, and the bus left its registers through XOR, decoder and buffers (691 ps against 273).
     - blocker
     - Plan the word's four states at word rate and register them, decode ahead of the bus registers on a short ck2 branch, and measure the capture edge and code latency on the routed tree.
     - Partly built. The stepper is its own module (``rtl/stepper.sv``), the decode is ahead of the bus registers, and the bus leaves them through one XOR. The word-rate plan was built (commit 81b8b3f) and dropped, because its three extra code steps missed model_wake at tt and ff (82 and 221 words) over nineteen estimator and horizon changes (failure note on the stepper's plan latency), so the chained moves are again one ck2 period's path. Flow bench: the bus changes 399 to 531 ps after ck2 at the slow corner against 108 to 273, through a 290 ps tree with no short branch. Open (``pi_code_capture``, ``logic_lane_delay``).
   * - M6
     - At ss both interpolator copies lost a clock period on every step down from a quadrant boundary, because a move swapped a net and put units on it in one strobe.
     - blocker
     - A boundary code has two labels, and a move changes the label or moves units, never both. pi_decoder carries weight 16.
     - Built (commits 81b8b3f and 1de06c6), with one change found by the pi bench: a boundary reached going down keeps its own label and is relabelled alone at the next edge, because landing it as the quadrant below in one move still lost a period at ss (246.1 ps). pi bench: ss 0 C and 100 C keep every period (139.3 and 138.7 ps, shortest pulse 48.8 ps), ff too (143.9 ps), but tt now loses one after the even-net relabels (250.1 ps). Open (``pi_step_longest_period``).
   * - M7
     - The step figures were judged by no row, the chain held each code eight periods where the lane steps every two, and a step that lost a period read as settled.
     - major
     - Rows on the longest period and shortest pulse over a chain stepped at the lane's rate, and the settling error of the edge before the next step in the timing budget.
     - Built: the chain makes one stepper move every two clk periods through every boundary both ways with the arrival swept over a period, and rows pi_step_longest_period and pi_step_shortest_pulse (at most 150 ps, at least 40 ps) hold it at tt, ss at 0 C and 100 C, ff and ss with doubled wires. The settling error (0.9 to 17.0 ps) enters the lane's timing budget from ``lane/timing_inputs.py``. The pulse row is met everywhere (41.17 ps at worst, doubled wires); the period row is open at tt and with doubled wires (363.3 ps), and the crossing of ff with R and C at 1.15 gives a 30.8 ps pulse outside CI (``pi_step_ff_rc_high``).
   * - Q1
     - A relabel made only before steps down let a step up from (2, 16) to (3, 1) swap a net and put a unit on it, and cut the reach to 16 codes a word.
     - blocker
     - Every move either changes the label or moves units, a boundary reached in the direction of travel keeps the label that lets travel go on, a reversal relabels first, and μ̂ stays within the stepper's reach.
     - Built in ``lane/stepper.py``, the RTL and the pi bench's chain, with the down-arrival change of M6: going up the reach is 21.3 codes a word, going down 16, and μ̂ is bounded at 21 and −16 codes a word. Unit tests check the RTL against the reference over every boundary, both reaches and 300 random words. Model bench on commit 1de06c6: worst lock 1,612, 883 and 1,459 words, wake 20, 37 and 31 words, SJ 0.25, 0.225 and 0.25 UIpp at tt, ss and ff, no PRBS31 error. Met for the model; the interpolator rows as in M6 and M7.
