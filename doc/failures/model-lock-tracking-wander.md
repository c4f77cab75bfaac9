# model: lock row missed through tracking wander

The model counts lock from the first run of 256 words with the sampling phase within 0.1 UI (3.2 codes) of the lock point. With the eye-count lock detector the 16 seeds of each corner's CI parameters gave a worst lock of 25,100 words at tt (seed 5), 10,719 at ss (seed 12) and 7,684 at ff (seed 16), against 4,096 allowed (`model/obj_dir/Vlane_model +params=model_params.txt +mode=track +seed=N`, seeds 1 to 16). The first three seeds at tt lock in 912 to 6,909 words. The figure is a matter of when the wander first stays inside the band for 256 words, not of acquisition.

The wander is the estimator's own tracking error. Over the 1e6 checked bits the phase error is 1.8 to 2.0 codes rms at every corner (tracking_rms_codes), and 6,400 of about 62,500 words at tt lie outside the band (words_outside_band). With the walk and the offset turned off it is still 1.5 codes rms at tt (`+walk=0 +freq_offset=0`, seeds 1 to 4). map_est's own P11 settles near 2 codes² in tracking, four to ten times the plan's 0.2 to 0.5, and the timing budget assumes 0.019 UI rms where we see 0.06 UI. The cause is the information per word. About two informative samples a word carry signs with sigma_e of 2.58 DAC steps at tt and 3.09 at ss, set by the second and third cursors (-4.7 and -2.2 mV at tt) that the observation y° = T leaves in. Those cursors also split the samples into clusters either side of the target level, which leaves the sign flat for about a code either side of lock. The interpolator's uneven steps are not the cause: with the tt tables replaced by a linear one the error stays at 1.84 to 1.95 codes rms (seeds 1 to 4, 300,000 bits).

| Attempt | Change | Figure |
|---|---|---|
| 1 | K_v in tracking four and 16 times larger | tt lock at or past 16,384 words on 11 and 16 seeds, ss PRBS31 errors on 10 and 16 seeds |
| 2 | K_v in tracking four and 16 times smaller | tt worst 17,347 and ss PRBS31 errors on 14 seeds (up to 445) with four, errors on 47 of the 48 seeds with 16 |
| 3 | K_v11 alone four and 16 times smaller | tt worst 20,289 with both, ss PRBS31 errors on 4 and 5 seeds |
| 4 | sigma_e scaled by 0.6, 0.8 and 1.3 | tracking_rms_codes 2.03 to 2.13, 1.88 to 2.06 and 1.81 to 1.96 at tt on seeds 1 to 8, against 1.85 to 1.99 |
| 5 | Threshold stepped one code above and below the level in alternate words, the step added back into the innovation | mean words outside the band 6,252 at tt, 4,544 at ss and 7,005 at ff, against 6,738, 3,946 and 4,726 |
| 6 | Eye windows only outside tracking | 6,013, 3,413 and 4,194; kept at every other cycle in tracking (6,392, 3,698 and 4,511) so lock can still be lost on a closed eye |
| 7 | The flat patterns (+1, +1, +1) and (-1, +1, -1) folded in as well, with y° - T = +-(h1 + h-1) from the cursor levels taken back out of the sign | 6,211 and 3,723 words outside at tt and ss, and PRBS31 errors on 13 of 16 seeds at ff, whose flat entries of the gamma table have never been checked against the pulse |
| 8 | Target level and folded samples restricted to d[n-2] = +1 (filter_depth 1), slope_factor and main_slope from timing_gains at that depth | tt 3,418, ss 14,376 (51 PRBS31 errors), ff 8,232 (34 errors); tth 2,812, ssh 14,376, ffh 11,053 (62 errors) |
| 9 | Threshold's rounding to a whole DAC step taken back out of each sign (kept), depth 0, 1 and 2 | depth 0: tt 15,776, ss 6,285 (3 errors), ff 8,138, tth 8,091, ssh 4,819, ffh 3,314. Depth 1: tt 4,080, ss 9,318 (27 errors), ff 5,454 (128), tth 3,032, ssh 8,609, ffh 10,144 (372). Depth 2: errors at every corner, up to 91,072 at ffh |
| 10 | Target level four times slower in tracking, depth 0 and 1 | depth 1: tt 2,507, ss 9,108 (39 errors), ff 9,574 (626), tth 2,070, ssh 9,108, ffh 5,297 (161). Depth 0: tt 13,890, ff 17,392, ffh 11,617 |
| 11 | The flat patterns folded in again, their gains from a register holding h1' + h-1' measured from the pulse (gamma_ones_steps 0.059 and gamma_alternate_steps -0.426 at tt against 0.060 and -0.424 from a numpy sweep), depth 0 with attempt 9, and again with the level eight times slower | tt 42,736 (1,304 errors) and ff 53,435 (214,596 errors), then tt 63,311 and ff 30,439 (40,039 errors) |
| 12 | sigma_e in the register load taken as 1/(2 f(0)), with f the residual's density at the threshold from its characteristic function, which gives 4.07, 3.08 and 1.68 steps against 2.58, 3.09 and 1.51 from the rms, with attempt 9 | tt 35,152, ss 12,923 (3 errors), ff 7,533, tth 25,451, ssh 8,937, ffh 5,478 |
| 13 | Target level four times slower only once tracking, so that it still follows the phase through acquisition, with attempt 9 | tt 13,708, ss 7,444 (3 errors), ff 17,392, tth 11,636, ssh 4,800, ffh 2,930 |

Each attempt was run over seeds 1 to 16 at tt, ss and ff with the CI parameters copied into build/, as the model bench runs them. Attempts 1, 2 and 4 ran with the first version of the eye count (see the note on the small inner eye), which differs only in when lock is reported. With the odd instant set half a period after the even one, as the two-copy interpolator will give, the worst locks are 9,516, 11,095 and 6,762 words and no seed has a PRBS31 error. The row needs more information per word, for example a y° that takes the second cursor from the decisions or an error slicer threshold chosen per sample, and stays open.

Attempts 8 to 13 were run over seeds 1 to 16 on build/ci/{tt,ss,ff}.params and the *h files with the odd instant half a period after the even one (`model/obj_dir/Vlane_model +params=FILE +mode=track +seed=N`, with `+filter_depth=N` and, for depths 1 and 2, copies of the files whose slope_factor and main_slope come from lane.py's timing_gains at that depth). Figures are the worst lock_words.

The filter of attempt 8 follows a numpy estimate of the Fisher information that the informative signs carry a word near lock (2e6 PRBS bits on each corner's pulse with 1.5 mV of noise and 0.01 UI of jitter). For depths 0, 1 and 2 it is 0.021, 0.071 and 0.122 codes^-2 at tt, 0.067, 0.049 and 0.078 at ss, and 0.098, 0.121 and 0.064 at ff. At tt the second and third cursors dominate the spread and the filter pays. At ss the cursors beyond h2 (-3.4, -1.8 and -0.9 mV) keep the spread wide, so halving the count loses more than the narrower spread gains, and at ff h3 is almost zero, so depth 2 only halves the count again. The runs also show a cost that the estimate misses. With one or half a folded sample a word the signs move the phase by at most a few tenths of a code a word, so when the walk turns and mu lags, the phase runs 10 to 15 codes off before it is pulled back (tt seed 12 at depth 2, a slope error of 0.3 codes a word carried the phase from 0 to +15 codes in 120 words, with 422 PRBS31 errors). That is where the PRBS31 errors of depths 1 and 2 come from.

Attempt 9 came out of the depth 1 traces at ff, where thr_code flipped between two steps about every 7 words and the phase error 4 to 8 words later differed by 0.5 codes between the two. adapt now reports the threshold less the fractional target level with each observed word, and map_est adds it to each sign's innovation. At depth 1 it cuts the mean words outside the band over the 16 seeds from 3,755, 5,040 and 7,227 to 3,263, 4,861 and 5,102 at tt, ss and ff. At depth 0, where sigma_e is large against a step, the mean is unchanged within 3 % (6,499, 3,605 and 4,419 against 6,391, 3,697 and 4,510), so its lower worst locks there are more likely the spread of the seeds than a gain. The 12 runs of 32 wakes per file (`+mode=wake +seed=N +wakes=32`, seeds 1 to 12) give 1, 12, 3, 0, 0 and 0 runs with a wake over 64 words on tt, ss, ff, tth, ssh and ffh, against 2, 12, 2, 0, 0 and 0 before. The model bench's own wake run at ff (seed 1) now ends its errors at word 65 of a wake half a UI off, against 27 before. The filter stays in the logic as a register (filter_depth, reset to 0), because at tt it is the only change that met the row. A depth chosen per corner from the pulse would meet the row at tt, tth and ffh and still miss ss, ssh and ff.

The flat patterns of attempts 7 and 11 carry the main cursor's slope, which the target level follows within a few tens of words, so the gains in the table hold for fast errors only. Slowing the level did not help them. Attempt 12 makes sigma_e match the signs' real slope at tt, as a numpy sweep of the sign's mean against phase confirms, yet the lock got worse there, and attempt 13 moved the seeds about without a trend. Small changes move single seeds by a factor of two or more (ff seed 9 locks after 4,801 words before attempt 9, 8,138 with it and 17,392 with attempt 13), so a change is judged here by all six files together.

The row stays open. With attempt 9 the worst tracking_rms_codes is 2.01 at tt, 1.77 at ss and 1.99 at ff, and the runs suggest that about 1.7 codes rms is needed to lock within 4,096 words on the worst of 16 seeds. What is left to try is an estimate of the second cursor in the logic, so that the samples the filter drops can be folded in with their own offset rather than left out.
