# Jitter tolerance

We estimate how much sinusoidal jitter the lane tolerates on the model, with the whole of rx_logic closed around the real-number lane. The Prakal specification asks for 0.1 UIpp at 40 MHz as a stretch row of the model (model_sj_tolerance). The model bench finds the largest amplitude at 40 MHz that runs without an error or a slip on each of its 16 seeds, and prints the worst of them as `sj_tolerance_uipp`. Like every model figure it is an estimate, with 1.5 mV rms of noise at the slicer, 0.01 UI rms of random jitter and the clock walk of σR = σS = 1e-5.

## The sj mode of the model

A run in the sj mode starts as the track mode does. The estimator starts 0.5 UI off the lock point with the clock 0.4 % off in frequency and the walk on, and the model declares lock on the first run of 256 words with the phase error inside 0.1 UI. On the word that completes that run the jitter is turned on from zero phase, and every bit after it is checked by the PRBS31 checker until the bit count is reached. The jitter is held in absolute time, so it stays at exactly the frequency asked for while the lane's clock walks.

The jitter is applied to the sampling instants of all three slicers, not to the data edges. The receiver only sees the instant relative to the data, and 0.25 UIpp at 40 MHz moves by at most 0.004 UI across the two UI either side of the main cursor (0.02 UI across the ten in which the pulse holds nearly all of its energy), so the two are the same test with the sign reversed. On the instants it costs one sine a clk period, where jittered data would need a phase for every bit in the pulse's history.

A seed that does not lock within 65,536 words stops the run with an error, which fails the bench. That is twice the slowest lock seen so far (30,675 words at tt, seed 3). The model also counts a slip each time the phase error of the even sample, unwrapped every clk period, passes half a UI from the lock point. A slip fails an amplitude just as a bit error does, because the self-synchronising checker can step over a slipped bit without an error. At ss, seed 9 slipped twice at 0.2 UIpp with no bit error.

| Plusarg | Meaning |
|---|---|
| `+mode=sj` | lock as in the track mode, then jitter from the lock word on |
| `+sj_uipp=A` | peak-to-peak amplitude in UI, 0 to 64, required |
| `+sj_mhz=F` | frequency in MHz, above 0 and up to 1,000, required |
| `+bits=N` | bits checked after lock (1e6 unless given) |

| Printed figure | Meaning |
|---|---|
| `lock_words` | words from the estimator's start to lock |
| `sj_errors` | bit errors after lock |
| `sj_slips` | slips after lock |
| `sj_bits` | bits checked after lock |
| `sj_peak_error_ui` | largest phase error of the even sample after lock, jitter included |
| `sj_error_gain` | the phase error's component at the jitter frequency over half the amplitude |

The error gain is 1 when the loop does not move at all (cut loop) and falls towards 0 where the loop follows the jitter. It is found by correlating the phase error with the applied sine over every clk period after lock.

## The search in the model bench

The model bench runs a bisection on each of the seeds 1 to 16, on a grid of 0.025 UIpp from 0.025 to 0.775 UIpp. Every seed takes exactly five runs of 400,000 checked bits, the first at 0.4 UIpp. The search takes every amplitude above a failing one to fail as well. A seed that fails even at 0.025 UIpp gives 0, and a seed that passes at 0.775 UIpp gives the top of the grid, which the bench prints as `sj_grid_top_uipp`. The 80 runs took 76 s at tt, 71 s at ss and 75 s at ff.

| Bench figure | Meaning |
|---|---|
| `sj_tolerance_uipp` | smallest of the seeds' tolerated amplitudes, the row's figure |
| `sj_worst_seed` | seed that gave it (the lower seed on a tie) |
| `sj_seeds`, `sj_bits_per_amplitude`, `sj_mhz` | 16, 400,000 and 40 |
| `sj_seedN_uipp` | each seed's own tolerated amplitude |

The noise and jitter that the model assumes are printed by the same bench as `model_noise_mv` and `model_jitter_ui_rms`.

## Results at 40 MHz

The figures come from `signoff sim signoff/prakal.toml model --corner CORNER --out build/final_model_CORNER` on commit b63d178. Each is the worst of 16 seeds, with 400,000 bits checked at each amplitude. The error gain is that of seed 1's run at 0.2 UIpp in the same bisection.

| Corner | Tolerance (UIpp) | Worst seed | Range over the seeds (UIpp) | Error gain, seed 1 | Row |
|---|---|---|---|---|---|
| tt | 0.250 | 7 | 0.250 to 0.375 | 1.19 | met |
| ss | 0.175 | 6 | 0.175 to 0.325 | 1.20 | met |
| ff | 0.200 | 6 | 0.200 to 0.350 | 1.17 | met |

Note that the loop makes 40 MHz jitter worse rather than better. The phase error at the jitter frequency is 1.17 to 1.20 times the jitter itself. The loop's bandwidth lies between 5 and 10 MHz (see the sweep below), and above it the correction comes late enough to add to the error, as in a loop with little phase margin. The jitter then has to fit into what the tracking error of about 2 codes rms (Timing budget, Result at every corner) leaves of the eye. At tt, seed 7 ran clean at 0.25 UIpp with a peak phase error of 0.40 UI, and took 6 bit errors and no slip at 0.275 UIpp with a peak of 0.45 UI, at the edge of the eye. At ff the worst seed fails the same way (3 errors at 0.225 UIpp with a peak of 0.48 UI), while at ss the worst seeds fail by slipping. Seed 6 peaked at 0.31 UI at 0.175 UIpp and slipped 4 times at 0.2 UIpp.

### With the probit estimator

The estimator now scores each error-slicer sign by its probit likelihood with the level predicted from the decisions. `signoff sim signoff/prakal.toml model --corner CORNER` on commit 80151cb gives these figures, each the worst of 16 seeds with 400,000 bits at each amplitude, with the tracking error of the same bench's lock runs (worst of 16 seeds of 1e6 bits).

| Corner | Tolerance (UIpp) | Worst seed | Tracking error, worst seed (codes rms) | Row |
|---|---|---|---|---|
| tt | 0.300 | 4 | 1.445 (seed 10) | met |
| ss | 0.175 | 13 | 1.162 (seed 6) | met |
| ff | 0.275 | 4 | 1.549 (seed 10) | met |

The tolerance rose at tt and ff with the lower tracking error and is unchanged at ss.

## Tolerance against frequency

`make sj-sweep CORNER=tt` runs the model bench and then `lane/sj_sweep.py` on its parameters. The sweep takes seeds 1 to 4 at each frequency, six bisection runs of 400,000 bits each on a grid of 0.025 UIpp at 40 MHz and above. Below 40 MHz the grid step grows as 40 MHz over the frequency (0.5 UIpp at 2 MHz), because the loop follows more of the jitter there. It also makes one run of seed 1 at 0.2 UIpp for the error gain. The figures below come from `python3 lane/sj_sweep.py build/sj_sweep_tt/model_params.txt doc/plots/sj_tolerance_tt.png --title "model at tt, commit b63d178"` on commit b63d178, with the tt parameters of the model bench run above. It took about 4 minutes.

| Frequency (MHz) | Grid step (UIpp) | Tolerance, worst of seeds 1 to 4 (UIpp) | Worst seed | Error gain, seed 1 |
|---|---|---|---|---|
| 2 | 0.5 | 4.0 | 1 | 0.06 |
| 5 | 0.2 | 0.8 | 1 | 0.39 |
| 10 | 0.1 | 0.2 | 1 | 1.04 |
| 20 | 0.05 | 0.25 | 3 | 1.20 |
| 40 | 0.025 | 0.35 | 1 | 1.19 |
| 80 | 0.025 | 0.325 | 3 | 1.14 |
| 160 | 0.025 | 0.35 | 1 | 1.05 |

The loop follows jitter below about 5 MHz and gives nothing back from 10 MHz up, where the error gain peaks at 1.2 between 20 and 40 MHz. The lowest tolerance of the sweep is at 10 MHz rather than at 40 MHz, although its grid of 0.1 UIpp only places it between 0.2 and 0.3 UIpp. Note also that the 40 MHz figure of these four seeds is above the bench's 0.25 UIpp, because the bench's worst seed (7) is not among them.

![Tolerated sinusoidal jitter and error gain against frequency, model at tt, from the sweep above](plots/sj_tolerance_tt.png)
