# lane: a corner's CPU time with two interpolator copies

With the second interpolator copy in the lane (commit e8537fc), one lane corner at tt cost about 5,300 CPU s, against about 2,400 s that CI can carry for a lane corner. Every ngspice run now writes its CPU seconds at the end of its log, and the lane prints them by deck. The table gives the split at tt. The first column comes from `signoff sim signoff/prakal.toml lane --corner tt --at wscale=1` on that commit with only the CPU record added, stopped when the lane transient began, with that transient's deck then run by hand with ngspice in a scratch folder. Aperture and threshold are runs of a small deck repeated by a search, 11 and 26 times.

| Deck | Before, e8537fc | Lane changes with KLU, cc8ae4b | New interpolator with KLU, 6705dc1 |
|---|---|---|---|
| common_mode | 0.0 | 0.0 | 0.0 |
| pulse | 22.3 | 23.5 | 18.0 |
| aperture | 2.5 | 2.5 | 3.1 |
| pi_held | 1,570 | 1,510 | 383 |
| threshold | 15.4 | 15.4 | 15.4 |
| lane | 3,697 | 1,185 | 970 |
| Total (cpu_seconds) | about 5,310 | 2,737 | 1,389 |

All figures are CPU seconds from the same command at each commit. Aperture and threshold before are taken from the run at cc8ae4b, which uses the same decks.

## Where the lane transient went

The lane transient has 10,460 circuit equations. Before the change it ran 31,697 time points at the 0.5 ps largest step, about 0.11 CPU s each, and 79 % of that is the loading of the BSIM-CMG devices. Matrix factor and solve took 16 %. Its operating point took about 160 CPU s, because ngspice first tried the dynamic and the true gmin ladders, both of which fail on this circuit, before source stepping found the answer. Every node was kept in memory for all 31,697 points, so ngspice grew to 2.6 GB.

## What was changed

The lane deck now runs with these settings:

- The largest step and tstep are 1.5 ps.
- Only the vectors that are written out are saved.
- The run stops two clk periods after the last ck2 window that can be compared, so at tt it is 195 bits long instead of 232.

Commits cc8ae4b to d43689d also used KLU in place of the default sparse solver and went straight to source stepping for the operating point (`gminsteps=0`). Both were taken out in 7e552f0, because at ff on d43689d the lane's operating point failed with either of them (`signoff sim signoff/prakal.toml lane --corner ff,ss -j 2 --at wscale=1`, then the ff deck by hand with each option alone). With neither, the gmin ladders fail and source stepping then succeeds, as before. The ladders cost about 160 CPU s a corner, and KLU had saved about 13 % of the transient.

Each setting was tried on the first 1.5 ns of the lane at tt, against the 0.5 ps deck. Every row but the first saves only the written vectors and goes straight to source stepping.

| Step (ps) | KLU | Time points | Transient CPU s | Worst clk edge shift (ps) |
|---|---|---|---|---|
| 0.5, as before | no | 3,262 | 365 | 0 |
| 1 | no | 1,773 | 200 | 0.07 |
| 1.5 | yes | 1,292 | 140 | 0.19 |
| 2 | no | 1,005 | 118 | 0.35 |
| 2 | yes | 1,005 | 103 | 0.35 |

At tt, source stepping alone gave the same operating point as the full ladder, within 0.5 nV, in 17 CPU s. KLU moved no vector by more than 0.15 mV and took factor and solve from 16 to 5 CPU s. Saving only the written vectors changes no number in the output file. The 2 ps step was not taken, because it moves clk's edges by 0.35 ps, more than the 0.25 ps step of the aperture search that places the sampling instant.

The two full runs below were made at tt on e8537fc and cc8ae4b, with KLU and source stepping alone in the second, and used the same block characterisation (model_code 61, model_thr_code 33). The differences are within the resolutions of the lane's own searches, which are 0.25 ps in time and 0.2 mV in voltage.

| Figure | 0.5 ps, 232 bits | 1.5 ps, 195 bits |
|---|---|---|
| prbs7_errors | 0 | 0 |
| bits_compared | 136 | 136 |
| eye_height_mvppd | 136.915 | 137.076 |
| eye_width_ui | 0.92901 | 0.92953 |
| timing_margin_clk_ui | 0.44962 | 0.45077 |
| timing_margin_clkb_ui | 0.44543 | 0.44673 |
| energy_pj_per_bit | 0.10466 | 0.10483 |
| Lane transient CPU s | 3,697 | 1,185 |

## What was not changed

The channel keeps its 50 sections. It adds about 2,600 of the lane's 10,460 equations, but they are linear and cheap to load. In the pulse deck, 10 sections saved 7.4 CPU s over 11,146 points, which is under 1 % of a lane point's cost. Fewer sections also change the channel. At 20 sections the pulse at the channel output moves by 2.9 % of its peak and the loss at 16 GHz by 0.6 dB (fit.py's model with the loss refitted to 8.0 dB at 8 GHz). At 10 sections the pulse deck's differential slicer input moves by up to 17.9 mV.

The pulse deck keeps its 0.5 ps step, because a 1 ps step moves the pulse by up to 0.34 mV and the model's code and threshold follow from it. Saving only slp and sln left its output unchanged, but its CPU time did not fall measurably. The aperture and threshold searches together cost under 20 CPU s a corner.

## Still open

At tt on 6705dc1 the corner cost 1,389 CPU s (lane transient 970 s, held-still interpolator run 383 s) and at ss 1,189 s (720 s and 422 s), both with KLU and source stepping alone. That is within what CI can carry but above the plan's 600 s. Without those two options, on 7e552f0, ss cost 1,784 CPU s (lane transient 1,257 s, held-still run 483 s) with the same lane figures to the printed digits. A 2 ps step would save about a quarter of the transient, but it moves clk's edges by 0.35 ps. Comparing 16 words, the fewest that give the 127 bits the lane's row asks for, would save 8 of 195 bits. Neither reaches 600 s, so that target stays open.
