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

## First round: step, saved vectors and run length

The lane deck was given these settings:

- The largest step and tstep are 1.5 ps.
- Only the vectors that are written out are saved.
- The run stopped two clk periods after the last ck2 window that can be compared, so at tt it was 195 bits long instead of 232.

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

## Second round: start state and run length

On 6a59675 the lane's operating point failed at ff. The dynamic and true gmin ladders, source stepping and ngspice's transient operating point all failed ("timestep too small", trouble at iref) after 244 CPU s, so that corner gave no lane figure (`signoff sim signoff/prakal.toml lane --corner ff --at wscale=1`, model_code 40). At tt and ss the operating point still came from source stepping, after 3,448 and 4,076 Newton iterations, about 190 CPU s a corner.

The lane transient now starts from rest (uic) with every node of its analog part set by `.ic`. Those values come from the operating point of a small deck (lane_start) that holds the bench sources, the channel and rx_lane's analog blocks with rx_lane's own instance and node names: termination, bias, CTLE, the four slicers with their clocks held low, and thr_dac. It solves in under a second at every corner. The bench source rests at the common mode until the first bit is launched at 0 s. No DC current then flows in the channel, so its inductors, which `.ic` can't set, start at their operating point with zero current. The interpolator, clock buffers, divider and demultiplexers start from 0 V and come up in the first nanosecond. Against the run from the operating point at tt, clk differs by under 0.2 mV from 3 ns to 10 ns and the supply current by under 0.1 mA from 3 ns on.

The run is also shorter. The words are taken after 16 settling bits instead of 32, 16 words (128 bits) are compared instead of 17, and the run stops one clk period after the last window instead of two. At tt that is 169 bits instead of 195.

While checking this we found that the bench source wrote its edge times with five significant digits. After 10 ns every other edge fell on a 1 ps grid, 0.5 ps early or late, and some edges lasted 14 or 16 ps. The last 12 compared bits at tt were launched there. The times now have seven digits, which leaves the pulse deck unchanged.

### Attempts at tt

All runs use the block figures of the baseline (model_code 30, model_thr_code 33). CPU seconds depend on the machine's load, which was 13 to 16 during the baseline and the hand runs and 6 to 11 during the run on 6a0e539, so the Newton iteration counts are given as well. They do not depend on the load.

| Attempt | Command and commit | Lane CPU s | Newton iterations (time points) | Kept |
|---|---|---|---|---|
| Baseline, 195 bits from the operating point | `signoff sim signoff/prakal.toml lane --corner tt --at wscale=1`, 6a59675 | 1,404 | 40,115 (10,626) | |
| Start from lane_start, edge times fixed, 195 bits | lane transient by hand, f6302f1 | 1,000 | 36,623 (10,582) | yes |
| As above with 16 settling bits and 16 words, 169 bits | `signoff sim signoff/prakal.toml lane --corner tt --at wscale=1`, 6a0e539 | 904 | 31,757 (9,178) | yes |
| `reltol=2e-3`, first 4 ns | by hand, f6302f1 | 335 | 3.34 a point against 3.46 | no |

The looser reltol saved under 4 % of the iterations and moved the slicer input by up to 0.66 mV after the first nanosecond, so it was dropped. Device bypass is not available for these models, because ngspice's OSDI interface evaluates every instance at every Newton iteration and has no bypass test.

| Figure | 6a59675 | f6302f1, 195 bits | 6a0e539 |
|---|---|---|---|
| prbs7_errors | 0 | 0 | 0 |
| bits_compared | 136 | 136 | 128 |
| eye_height_mvppd | 137.843 | 138.102 | 138.102 |
| eye_width_ui | 0.929189 | 0.935594 | 0.935594 |
| timing_margin_clk_ui | 0.460973 | 0.460863 | 0.461623 |
| timing_margin_clkb_ui | 0.457675 | 0.457515 | 0.456406 |
| energy_pj_per_bit | 0.099659 | 0.099700 | 0.099652 |

Timing margins and energy hold within their resolution. Eye height rose by 0.26 mV and eye width by 0.0064 UI (0.40 ps), both from the new start and the edge-time fix, while the shorter run changed neither of them.

The width is mostly the fix. Over the bits before 10 ns the two starts give 0.93376 and 0.93559 UI, which is 0.11 ps apart, so about 0.29 ps of the rise comes from the jittered edges leaving the window.

The height is start-up. The slicer input of the run from the operating point differs from the new one by 1.4 mV on average in the second nanosecond, 0.5 mV in the fourth and 0.04 mV in the ninth, so the channel and CTLE forget how the run began with a time constant of about 2 ns. The old start held bit 0 (low) for all earlier time, which is further from the pattern's mean than the common mode. On the new run the eye over 128 bits is the same for windows that start anywhere from bit 8 to bit 44, because its lowest sample at the centre lies about 45 bits in. A window from bit 48 leaves that sample out and meets its repeat 127 bits later, which is higher by 0.31 mV on the new run and 0.33 mV on the old one. So the eye height of either run is low by about 0.3 mV or more against the settled eye, more than the 0.2 mV resolution. This was not changed here, because settling it would take about 80 more bits (5 ns).

### Every corner

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| model_code | 30 | 30 | 44 | 44 | 40 | 40 |
| prbs7_errors | 0 | 0 | 0 | 0 | no operating point | 0 |
| bits_compared | 136 | 128 | 136 | 128 | | 128 |
| eye_height_mvppd | 137.843 | 138.102 | 128.191 | 129.023 | | 130.456 |
| eye_width_ui | 0.929189 | 0.935594 | 0.904944 | 0.904673 | | 0.956584 |
| timing_margin_clk_ui | 0.460973 | 0.461623 | 0.404429 | 0.402996 | | 0.455212 |
| timing_margin_clkb_ui | 0.457675 | 0.456406 | 0.395201 | 0.395105 | | 0.461096 |
| energy_pj_per_bit | 0.099659 | 0.099652 | 0.0878614 | 0.0866063 | | 0.118554 |
| cpu_seconds_pi_held | 598.9 | 410.8 | 420.3 | 392.6 | | 408.5 |
| cpu_seconds_lane | 1,404.1 | 904.1 | 1,211.0 | 798.8 | 243.6, failed | 1,003.5 |
| Lane Newton iterations | 40,115 | 31,757 | 36,593 | 28,206 | | 33,162 |
| cpu_seconds | 2,075.6 | 1,363.7 | 1,675.6 | 1,238.9 | | 1,455.3 |

Every column comes from `signoff sim signoff/prakal.toml lane --corner CORNER --at wscale=1`, before on 6a59675 and after on 6a0e539. The held-still interpolator run is the same deck in both, less three periods at its end (1 % of its time points), so its CPU figures show how much the load moved them.

At ss the eye height rose by 0.83 mV. On the run from the operating point, windows of 128 bits that start from bit 8 to bit 40 give 128.740 mV, and windows from bit 44 on, which take in more of the edges after 10 ns, give the printed 128.191 mV. Against 128.740 mV the new start adds 0.28 mV, as at tt. The energy at ss fell by 1.4 %. The run from the operating point draws 28 µA more supply current than the new one, the same from 2 ns to the end of the run, while clk, clkb and ck2 agree within 0.04 mV from 6 ns to 10 ns. So some node keeps a different DC state after the source-stepped operating point, which is not seen at tt.

The node is the interpolator's hold-stage choice. Both ss decks were run by hand to 2.4 ns with every node saved (the ss decks of the two runs above, with `.tran 1.5p 2.4e-9 2.397e-9 1.5p`), and the largest differences are pol and polb in the pi cell. From the operating point pol is low, so the hold stage's enable follows the strobe and its 18 latches are clocked in every period. From rest pol is high, the enable stays high and those latches do not switch, which fits the lower current. pol is the capture clock sampled on the falling strobe while rstb is low, so at ss and code 44 that sample came out differently after the two starts. Either the capture clock's edge lies close to the strobe's there, or the start from rest has not settled when rstb rises at 4.25 periods. The clocks are the same either way. Note also that the pi cell expects the logic to hold code 0 while rstb is low, because the code moves the spacing of the two stages, but the lane bench holds the model's code from the start, so neither start chooses pol as the chip will.

## Still open

The target of 600 CPU s a corner is out of reach with changes to the lane bench alone. The best corner is ss at 1,238.9 CPU s, with tt at 1,363.7 s and ff at 1,455.3 s. At tt the held-still interpolator run alone costs 411 to 599 CPU s, and the lane transient 904 s.

The lane transient's 9,178 time points are 30 % more than its 1.5 ps step needs, because the corners of the four clock sources are breakpoints, eight a period, and after each of them ngspice restarts at a tenth of the step. Each point takes 3.46 Newton iterations, and 83 % of the time is the loading of the BSIM-CMG devices. The interpolator cell holds 1,734 of those devices, and its capture flops and select latches are clocked in every period while the code is held. A 2 ps step moves clk's edges by 0.35 ps, and a 3 ps step in the held-still run moves its phases by about 0.35 ps more than the 2 ps step does (see "Interpolator: devices and CPU time of the two-copy clock path"), so neither was taken.
