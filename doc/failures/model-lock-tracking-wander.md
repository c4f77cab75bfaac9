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

Each attempt was run over seeds 1 to 16 at tt, ss and ff with the CI parameters copied into build/, as the model bench runs them. Attempts 1, 2 and 4 ran with the first version of the eye count (see the note on the small inner eye), which differs only in when lock is reported. With the odd instant set half a period after the even one, as the two-copy interpolator will give, the worst locks are 9,516, 11,095 and 6,762 words and no seed has a PRBS31 error. The row needs more information per word, for example a y° that takes the second cursor from the decisions or an error slicer threshold chosen per sample, and stays open.
