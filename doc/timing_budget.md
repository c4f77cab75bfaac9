# Timing budget

The timing budget adds up, for one side of the eye at the slicer input, how far the sampling instant can move from the point that the model chose. It is written for 1e6 error-free bits, so the random terms are summed in rms and multiplied by Q = 4.9, while the other terms add linearly. The eye width needed is twice the total of one side. `budget/timing_budget.py` computes the table from block figures, and the lane bench runs it at its own corner with the figures it has just measured.

| Row | Block figure | Row in UI |
|---|---|---|
| Random jitter and tracking | random jitter and the model's phase error in tracking, UI rms (tracking also in codes) | Q times the rms sum |
| Code sawtooth and quantisation | rms code step a word, in codes | an eighth of the step plus half a code |
| Interpolator INL | held-still INL of the worse copy, in degrees | 1.5 times the INL |
| clk to clkb spacing error | largest distance of the spacing from 62.5 ps, in ps | as given |
| Interpolator step settling | distance of a code's last edge before the next step from the code's held phase, worse copy, in ps | as given |
| Slicer aperture uncertainty | spread of the sampling instant over the input's swing, in ps | as given |

A UI is 62.5 ps, and a 125 ps period holds 64 codes and 360 degrees, so a code is 1/32 UI and 180 degrees make one UI.

## Running the script

Every figure carries its unit:

```
python3 budget/timing_budget.py --jitter 0.01ui --tracking 0.019ui --code-step 5codes \
    --inl 6deg --spacing-error 1ps --step-settling 0ps --aperture 0.625ps
```

These are the figures of the Budgets section of the Prakal architecture, which has no step settling row, and the script gives back its table at 0.216 UI a side and `eye_width_needed_ui = 0.433`, which the architecture rounds to 0.217 and 0.44. A missing, negative or garbled figure stops the script, and so does a unit that its row does not take (`--inl 2ps`). From Python, `budget()` takes the same figures as numbers in the units of the table above.

## Figures in the lane bench

The lane bench prints the inputs (`budget_jitter_ui_rms`, `budget_tracking_ui_rms`, `budget_code_step_codes`, `budget_inl_deg`, `budget_spacing_error_ps`, `budget_step_settling_ps`, `budget_aperture_ps`), each row (`budget_random_ui` to `budget_side_ui`) and `eye_width_needed_ui`. They come after the model's eye and before the transistor run, and the eye that the transistor run measures (`eye_width_ui`) follows.

Jitter is the model's stated 0.01 UI rms. Tracking error and code step come from track runs of the model on the model bench's seeds 1 to 16, each of 1e6 PRBS31 bits after lock with the specification's random walk and the 0.4 % offset. Each run prints `tracking_rms_codes` and `slope_peak_codes`, the largest slope that the estimator held over the checked words, and the budget takes the code sawtooth at that slope for every seed. The bench prints the seed that needs the widest eye (`budget_seed`). We need these runs because the code run that finds the interpolator code has the walk and the offset turned off, so its code hardly moves. One seed is not enough, because the walk differs a lot from seed to seed. The rms code step a word, which the budget took before, understates the sawtooth of the seed whose walk runs fastest.

Note that the model's phase error is that of the applied code, so it already holds the code's quantisation and whatever INL the estimator's phase table leaves. The budget counts these twice, which errs on the safe side.

INL and spacing error come from the held-still sweep of both interpolator copies that the lane already runs for its phase table. The step settling error can't come from the lane's own run, because the lane holds its code. It is the pi bench's `settling_error_ps`, the largest distance over both copies of a code's last clock edge before the next step from the code's held phase, in the lane-rate step run (see doc/pi_sweep.md). Benches share no results, so `STEP_SETTLING_PS` in lane/timing_inputs.py holds the figure of each lane condition (tt, ss, ss with doubled wires, ff) with the run that made it, and the lane bench takes the one of its own corner. A condition that the pi bench has not run, such as a hand run, takes the largest of them and says so on stderr. The slow entry is the worse of the 0 C and 100 C runs.

The aperture uncertainty is the spread of the slicer's sampling instant between a 5 mVppd step and a step of twice the pulse's peak, each found to 0.05 ps by the same search against the clock as the lane's `aperture_ps`. The instant itself needs no row, because the model already places the sample with it. Only its movement with the input's size is uncertain. Taking the two ends assumes that the instant moves one way as the step grows.

## Result at every corner

The `.ci/run` of commit eacc22e in a clean clone printed the budget at every lane corner, at the interpolator code that rx_logic found on that corner's model.

| Corner | Worst seed | Tracking (UI rms) | Code step (codes a word) | INL (deg) | Spacing error (ps) | Aperture (ps) | Total a side (UI) | eye_width_needed_ui | eye_width_ui, transistors |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 0.0681 | 5.87 | 6.90 | 0.26 | 0.48 | 0.445 | 0.890 | 0.930 |
| ss | 6 | 0.0521 | 5.39 | 0.53 | 0.29 | 0.75 | 0.318 | 0.635 | 0.899 |
| ss, doubled wires | 6 | 0.0522 | 5.39 | 0.97 | 0.29 | 0.79 | 0.323 | 0.645 | 0.900 |
| ff | 10 | 0.0733 | 5.96 | 10.14 | 0.21 | 0.41 | 0.496 | 0.991 | 0.956 |

The budget is met at tt and ss, with and without doubled wires, and missed at ff, where the tracking term alone takes 0.362 UI a side.

With the model's code latency at seven clk periods (commit e6a8d38), the `.ci/run` of commit 8eaa306 printed the budget again.

| Corner | Worst seed | Tracking (UI rms) | Code step (codes a word) | INL (deg) | Spacing error (ps) | Aperture (ps) | Total a side (UI) | eye_width_needed_ui | eye_width_ui, transistors |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 0.0643 | 5.60 | 6.90 | 0.26 | 0.48 | 0.426 | 0.852 | 0.930 |
| ss | 6 | 0.0523 | 5.39 | 0.53 | 0.29 | 0.75 | 0.319 | 0.638 | 0.899 |
| ss, doubled wires | 6 | 0.0531 | 5.39 | 0.97 | 0.29 | 0.79 | 0.327 | 0.654 | 0.900 |
| ff | 10 | 0.0583 | 5.69 | 10.14 | 0.21 | 0.41 | 0.422 | 0.844 | 0.957 |

The budget is now met at every corner. The tracking error fell at ff (0.0583 UI rms against 0.0733), because rx_logic now predicts the phase for the code latency that the transistor interpolator really has.

## Result at tt

The figures below come from `signoff sim signoff/prakal.toml lane --corner tt --at wscale=1 --out build/lane_tt` on commit 4c231e6. Seed 6 needs the widest eye.

| Row | Block figure | UI a side |
|---|---|---|
| Random jitter and tracking | 0.01 UI rms and 2.302 codes rms (0.0719 UI) | 0.356 |
| Code sawtooth and quantisation | 5.615 codes a word | 0.038 |
| Interpolator INL | 8.448 degrees | 0.070 |
| clk to clkb spacing error | 0.272 ps | 0.004 |
| Slicer aperture uncertainty | 0.479 ps | 0.008 |
| Total a side | | 0.476 |

The eye width needed is 0.952 UI, and the transistor eye of the same run is 0.929 UI wide, with a timing margin of 0.458 UI at the model's code. The budget is therefore not met at tt. Over the 16 seeds the tracking error ranged from 1.96 to 2.30 codes rms and the code step from 1.6 to 6.5 codes a word. Seed 1's figures alone give 0.842 UI through the script. The tracking term is three times the architecture's, and the failure note on the timing budget at tt gives the cause. The budget's steps add under 2 % to the lane's 1,698 CPU s: 5.4 CPU s for the instants, and 23 CPU s for all of the bench's model runs, the code and eye runs included.
