Design review
=============

Before any design work the plan was reviewed against the requirements alone. Concrete cases were worked through it by reading and arithmetic, with small numpy models of the estimator's update, and no circuit was run. The plan was fixed for each fault below (R1 to R10), and no requirement was eased. A second reading of the plan and the specification, again with no simulation, added five cases (S1 to S5), entered here with their state.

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
     - Pending (``rtl_adapt_cursors``). The first adapt moves only the target level, so no window exists yet and the estimator sees every word.
   * - R2
     - The sign innovation was taken against the predicted phase although the sample was taken at a code applied several words earlier. The loop is then unstable at acquisition gains.
     - blocker
     - The innovation uses the applied code, σ_e·e_n + γ_n(c_n − τ̂), with the codes kept in a FIFO and a loop latency of at most 3 words.
     - Built in ``rtl/map_est.sv`` (3-word latency). Model track mode locks at tt and ss in the model bench, but not at ff (``model_lock``). The logic bench case with a phase step is pending (``bench_logic``).
   * - R3
     - The specification's random walk carries the frequency about 1 % rms, beyond a slew of 4 codes a word.
     - blocker
     - The code steps at every ck2 edge, up to 6 codes a step (24 codes a word).
     - The model steps four times a word, 6 codes at most. The RTL stepper is pending (``rtl_deser2``), and so is the interpolator's shortest pulse over 6-code steps (``pi`` bench, printed).
   * - R4
     - After 1 µs of idle the phase is a fresh acquisition, and simplified wakes kept errors past 64 words.
     - major
     - Acquisition gear with σR and σS ten times larger for 512 words at lock and 32 after wake.
     - The gear is built for lock. Wake is pending (``model_wake``, ``wake_cases``).
   * - R5
     - The even slicer retimed on clkb left about 8 ps of setup at the slow corner.
     - major
     - A latch transparent while clkb is high closes on the next clk edge, so a late decision still has about 60 ps of setup.
     - Built in ``circuits/demux14.sp``. The ``demux`` deck decodes 72 bits at every corner, with 20 ps of setup margin at tt (``signoff sim``) but 8 ps at ss (the same deck run by hand) against the 10 ps target (``demux_setup_slow``).
   * - R6
     - The odd stream retimed on clk raced the ck4 edge, so the bit order could change between corners.
     - blocker
     - The odd stream is taken on clkb, half a period later, so all three streams change after clkb edges.
     - Built in ``circuits/demux14.sp``. The lane's comparison checks the bit order, and the lane runs error-free at tt, ss and ff. The doubled-wire lane is pending (``prbs7_errors_wire2x``).
   * - R7
     - The code lines reach the interpolator over a path longer than its period, so no fixed change point holds at every corner.
     - major
     - The interpolator retimes its code lines in its own flops, clocked from its output.
     - Built in ``circuits/pi.sp``. See also S1.
   * - R8
     - The model's sampling instant left out the clock buffer and the slicer's aperture, so the code found on the model would sample the transistor eye about half a UI late.
     - blocker
     - The lane script measures, at each corner, the delay from the bench's ck0 edge at code 0 through the interpolator and clock buffer to each slicer's sampling instant.
     - The lane bench at tt, ss and ff prints ``ck0_to_sample_ps`` and ``aperture_ps``, and the transistor lane runs error-free at the model's code. The odd slicer's instant is still taken as half a period after the even one (``model_odd_instant``).
   * - R9
     - γ in volts per UI against τ and P in codes made S·P11 1,024 times too large.
     - major
     - The table holds γ divided by 32, in DAC steps per code, and every unit is stated.
     - Built in ``rtl/gamma_table.sv``. Model code and track modes lock.
   * - R10
     - The timing budget left out interpolator INL while the code sweeps and the odd phase's duty and skew, and took tracking from the posterior.
     - major
     - Internal targets of 6 degrees INL, 50 ± 0.5 % duty, 0.6 ps skew and a latency of at most 3 words. The eye must be 0.44 UI wide, and we design for 0.60 UI at the slow corner.
     - ``pi`` bench prints INL, duty and skew. ``budget/timing_budget.py`` is pending (``budget_timing``).
   * - S1
     - The code bus can be captured torn at a quadrant crossing, because no timing is set between the logic and the interpolator's 8 GHz flops.
     - major
     - Capture the whole code bus in the interpolator on one ck4 edge in the middle of its valid window, and constrain the logic's outputs to that edge.
     - Still open, listed as ``pi_code_capture``. The lane holds its code still, so no run shows it yet.
   * - S2
     - A dead input reads as 0101 from the slicers' offsets, and no flag is raised.
     - major
     - Count transitions within the even and odd streams separately, and raise the time-out flag when either is static for 256 words or the target level falls to zero.
     - Not built yet (``dead_input_flag`` with ``rtl_sequencer``).
   * - S3
     - One fixed wake seed can land near lock and pass the wake row by luck.
     - major
     - Run 32 or more wakes a corner with phases spread over 1 UI, 0.5 UI included, and report the worst.
     - Not built yet (``wake_cases``).
   * - S4
     - A 10-bit mantissa rounds away the idle covariance growth after a few microseconds, so P22 stops growing.
     - major
     - Freeze P in idle, count the words, and on wake propagate P over that count and add K_v(t_idle) once, with a stated ceiling.
     - Not built yet (``idle_covariance``).
   * - S5
     - The logic can close timing at 500 ps while 6-code steps shorten the recovered ck2 period to 477 ps.
     - major
     - Constrain ck2 at 476 ps, its half periods at 238 ps and the word clock at 953 ps, less jitter, with the 5 % derate kept.
     - Not built yet (``flow_clock_constraints`` with ``bench_flow``).
