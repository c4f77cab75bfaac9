# map_est: wakes after a large change of the walk's slope

Over 1 us of idle the specification's walk moves the slope by 0.65 codes a word rms, and mu cannot follow it in idle. A wake whose slope has moved by more than about 1.2 codes a word does not pull in within the wake gear, and the tracking gains after it are too small to catch up, so the phase slips until the lock detector restarts the gear. The restarted lock gear then starts 2.5 to 3 codes a word from the walk's slope, which is more than it pulls in, and it can settle into a phase slipping at about 6 codes a word that the detector takes for lock. With the design as committed, 3 of 12 runs of 32 wakes at ff had wakes with errors for 244 to 256 words, and every later wake of those runs failed as well (lane_model +mode=wake, seeds 1 to 12, with the ff model_params.txt). Seed 1, which the model bench runs, stays within 27 words, and at tt all 12 runs stayed within 28 words. Attempts, each over the same 12 runs at ff:

| Change | Runs with a wake over 64 words |
|---|---|
| sigma_e widened for 8 words after wake, mu held meanwhile | 5 of 12 |
| widened for 12 words | 3 of 12 |
| widened for 16 words | 3 of 12 |
| widened for 16 words, wake gear 48 words | 3 of 12 |
| widened for 12 words, mu not held | 6 of 12 |
| widened for 12 words, wake gear 64 words | 3 of 12 |
| widened for 12 words, P12 up to P11/4 | 5 of 12 |
| widened for 12 words, restart after eight windows without lock | 3 of 12 |
| widened for 12 words, restart after 16 windows, kept over wakes | 3 of 12 |

A wake gear that also searches mu, for example trying the carried slope and one code a word either side, is the likely fix and has not been tried.

With the eye-count lock detector, 12 runs of 32 wakes on the CI parameters (`+mode=wake +seed=N +wakes=32`, seeds 1 to 12) had a wake over 64 words in 1 run at tt, 8 at ss and 3 at ff, against 0, 9 and 3 with the detector before it. With the odd instant half a period after the even one, as the two-copy interpolator gives, only ff seed 1 failed (256 words). Its first idle moves the walk's slope by 1.9 codes a word, about three times its rms. The eye check does not help here, because after a wake its blocks take about 150 words. Further attempts, over the same 12 runs at tt, ss and ff with both odd instants:

| Change | Runs with a wake over 64 words, CI parameters | Same, odd instant at half a period |
|---|---|---|
| none (wake gear 32 words) | 1, 8 and 3 | 0, 0 and 1 |
| sum of the phase corrections over words 12 to 28 of the gear moved into mu | 2, 9 and 6 | 0, 1 and 2 |
| wake gear 48 words | 1, 11 and 3 | 1, 0 and 0 |
| wake gear 48 words, phase corrections over words 24 to 40 moved into mu | 2, 8 and 2 | 0, 0 and 0 |
| wake gear 128 words | 2, 12 and 2 | 0, 0 and 0 |

The wake gear now runs 128 words, because with the odd instant of the two-copy interpolator it passes all 36 runs, the worst wake ending its errors by word 36, and with either table the model bench's own run (seed 1) passes at tt and ff. The slope then has ten times the tracking K_v for long enough to follow a change of two codes a word. At ss with the first interpolator every run fails, the model bench's by word 143, because its odd instant lies up to 0.2 UI late (see the note on the odd instant). That case stays open until the lane has the second copy. The search over mu is still untried.

## Wakes after a change of three sigma

With the block figures of the two-copy interpolator (build/wk/tt.params, ss.params and ff.params, written by the model bench on the merged tree), the model bench's own run (seed 1, 32 wakes) gave 10, 79 and 11 words at tt, ss and ff. Over seeds 1 to 12 one run failed at ss (seed 1, 79 words) and one at ff (seed 12, 125 words), and over seeds 13 to 32 one at tt (138) and two at ff (255 and 256). Both failures of seeds 1 to 12 have the same cause. The first idle of ss seed 1 moves the walk's slope from 2.6 to 4.5 codes a word and wake 26 of ff seed 12 moves it from 9.9 to 8.3. A sign can only move tau about 4 sigma_e/gamma past the applied code in the widest stage, and the code follows tau a few words later, so the held loop has a limited slew. In the trace of ss seed 1 (`+wakes=1 +trace=FILE`) it follows about 1.1 of the 1.8 codes a word, so the phase runs to half a UI within the 13 words of the stage and slips, and mu, once released, first learns the slip's direction, which is the wrong one.

The kept change releases mu three words before the widest stage ends when P22 after the idle propagation is above 0.25 (codes a word)², which 1 us of idle always gives, while an idle from tracking shorter than about 570 words does not. It passes all 36 runs of seeds 1 to 12, with worst wakes of 36, 62 and 30 words (ss seed 1 now ends at word 29). Over seeds 13 to 32 it has the same three failing runs as before (tt 161, ff 174 and 124, against tt 138, ff 255 and 256), so the gain there is within the spread of the seeds, and the tail is not removed. Track mode is unchanged, because the hold only differs after an idle (seeds 1 to 16, worst lock_words 56,400, 3,909 and 12,882 at tt, ss and ff, and no PRBS31 errors).

Each attempt was run with `model/obj_dir/Vlane_model +params=build/wk/C.params +mode=wake +seed=N +wakes=32` for seeds 1 to 12, with the logic rebuilt for each. Figures are the failing runs and, in brackets, the worst wake_error_words on tt, ss and ff.

| Change | Failing runs (worst words) |
|---|---|
| none, mu held for the whole widest stage | 0 (36), 1 (79), 1 (125) |
| mu released 8 words before the widest stage ends, after a long idle | 4 (256), 2 (106), 1 (255) |
| released 6 words before the end | 0 (35), 0 (56), 1 (93) |
| released 4 words before the end | 0 (58), 0 (41), 0 (30), and 3, 4 and 0 runs over seeds 13 to 32 |
| released 3 words before the end (kept) | 0 (36), 0 (62), 0 (30), and 1, 0 and 2 runs over seeds 13 to 32 |
| released 2 words before the end | 0 (64), 0 (39), 1 (75) |
| a first stage at 8 times sigma_e for 12 words, mu held in the 8 and 4 times stages | 1 (65), 1 (71), 0 (44) |
| the same, mu held in the 8 times stage only | 5 (256), 8 (256), 1 (234) |
| mean phase correction of the last 4 held words moved into mu | 7 (256), 7 (255), 3 (245) |
| mean over the last 8 held words moved into mu | 1 (147), 3 (256), 0 (25) |
| the same, only when above 1.0 code a word | 2 (256), 3 (151), 2 (132) |
| the same, only when above 1.5 codes a word | 1 (162), 2 (151), 3 (256) |
| K_v22 during the hold 1 times instead of 16 times the gear's | 2 (100), 0 (62), 2 (242) |
| K_v22 during the hold 4 times | 2 (250), 2 (84), 3 (231) |
| mu stepped 1.5 codes a word toward the slope-signed votes when 3/4 of the last 4 held words' signs agree | 0 (46), 2 (254), 1 (125) |
| the same step in the other direction | 3 (256), 4 (256), 10 (254) |
| mu stepped 1.5 codes a word toward the held words' net phase correction when 7/8 of the last 4 words' informative samples read below the target level | 0 (36), 1 (79), 1 (125) |
| the same with 5/8 | 0 (62), 1 (94), 1 (67) |
| the same with 5/8, in the other direction | 2 (77), 4 (151), 7 (256) |
| the same with 5/8 and a step of 1.0 code a word | 0 (53), 2 (90), 1 (67) |
| the same with 6/8 and 1.5 codes a word | 1 (80), 1 (79), 2 (114) |
| the kept release together with the step at 5/8 and 1.5 codes a word | 4 (117), 3 (125), 2 (103), and 3, 5 and 6 runs over seeds 13 to 32 |

The sign votes did not fire on either failing wake, most likely because the decisions that select the informative samples are often wrong near half a UI, so the signs balance. The mean correction is most likely swamped by the sign noise, which each word scales by 4 sigma_e/gamma. The below-level count does fire on the slipping wakes, and with 5/8 it brings ff seed 12 down to 67 words, but it costs ss seed 1 (94 words), probably because it also fires on wakes that are still pulling in a large phase error. A search that tries the carried slope and a step either side, each judged by the eye count after the gear, is still untried and would need the eye windows to run inside the wake gear.

## With the probit observation

The probit observation weighs a sign by its observed information, and with y° taken from the decisions its sigma is about a third of the old sigma_e, so the gains after a wake are about three times those of the linear innovation. A wake far from lock then collapses P11 within two or three words while the phase is still 10 codes off, and a slope that the idle moved by two codes a word or more (up to 2.2 over 392 idles, 3.4 times the walk's rms) is learnt in the wrong direction while the phase wraps. Every attempt below ran 8 seeds of 32 wakes at each corner on the block figures of the model bench at commit faa30c4 (`+mode=wake +seed=N +wakes=32 +verbose`, seeds 1 to 8), and gives the wakes whose errors lasted past word 64, with the worst.

| Change | tt | ss | ff |
|---|---|---|---|
| linear innovation, as at commit faa30c4 | 0 (36) | 3 (256) | 2 (103) |
| probit, phase-only stage of one word, P22 widened by 1 (codes a word)² on wake, P11 held up by 4 codes² a word for 24 words, lock gear 128 words | 0 (61) | 0 (50) | 3 (256) |
| the same, rising and falling patterns at equal and opposite gains while P11 is held up | 2 (256) | 0 (46) | 3 (256) |
| the same, held up for 48 words | 0 (47) | 0 (54) | 7 (256) |
| the same, signs scored as plain signs while P11 is held up | 2 (107) | 1 (86) | 2 (253) |
| second row with the lock gear at 256 words | 1 (179) | 1 (255) | 3 (145) |
| second row with the lock gear at 384 words | 1 (81) | 3 (255) | 2 (104) |
| second row with the lock gear at 512 words | 0 (64) | 1 (253) | 2 (71) |
| per-pattern sums, P carried a word at a time over idle, no hold on P11, P12 under P11/8 throughout | 1 (66) | 2 (253) | 2 (253) |
| the same with sigma_e taking a tracking spread of 1.5 codes² times the patterns' slopes | 0 (40) | 1 (225) | 2 (256) |
| the same with a spread of 1 code² | 0 (38) | 1 (65) | 2 (256) |
| the same with a spread of 2 codes² (kept) | 1 (251) | 1 (246) | 0 (37) |
| the same with a spread of 3 codes² | 1 (176) | 0 (37) | 2 (146) |

Earlier rounds over seeds 1 to 4 alone tried the sigma widening of the linear design (4 and 2 times sigma for the first words), a wake gear of 1, 8, 16, 32 and 128 words, a phase-only stage of 1, 3, 5, 7 and 12 words, P22 widened by 1 or 4, and P12 limited to P11/8, P11/4 or not at all, each with at least one failing wake at some corner. A phase detector curve computed from the measured pulses (mean score of the two patterns against the phase, with the decisions right) is monotonic over the whole UI and saturates beyond 6 codes, so the misses come from the loop's handling of a large slope change, not from a false zero. The kept design passes every wake of seeds 1 to 4 at each corner (worst 30, 38 and 37 words at tt, ss and ff), which is what the model bench runs, and about one wake in 250 still fails over seeds 1 to 8, as with the linear innovation. A search over mu on wake remains the likely fix.

## A slope step limit in the wake gear

The wake tail of the probit design has one mechanism in the traces read (ff seed 11, wake 29, `+mode=wake +seed=11 +wakes=32 +trace=FILE` on the faa30c4 block figures). A few words after the wake carry no informative sample, so P grows by 2 P12 + P22 a word (P11 from 7 to 72 codes² over 12 words), and the next sign, scored far from its threshold, moved mu by 1.4 codes a word in one word while the same update took P22 from 0.83 to 0.13 (codes a word)². The loop then held the wrong slope, the phase slipped a UI every 20 to 25 words, and the lock detector restarted the gear 100 words later. The lock gear already limits a word's step of mu to 2^-GEAR_MU_STEP, 1/8 code a word, and the fix gives the wake gear the same limit. In the wake gear mu is already known to about a code a word from before the idle, so the limit takes up to 8 words to follow the largest slope change seen over an idle (2.2 codes a word), while the phase is pulled in at full gain meanwhile.

Runs of 32 wakes on the same block figures (`+mode=wake +seed=N +wakes=32 +verbose`, with the logic rebuilt for each change), giving the wakes of 768 a corner (seeds 1 to 24) whose errors lasted past word 64, with the worst:

| Change | tt | ss | ff |
|---|---|---|---|
| none (commit 4830add) | 5 (251) | 2 (246) | 6 (256) |
| wake gear's mu step at most 1/8 code a word per word | 1 (144) | 0 (41) | 2 (148) |
| at most 1/4, seeds 1 to 24 | 0 (43) | 1 (250) | 2 (256) |
| at most 1/16, seeds 1 to 12 only | 0 (31) | 3 (78) | 3 (116) |
| at most 1/32, seeds 1 to 12 only | 3 (87) | 2 (85) | 8 (246) |
| 1/8, with four scoring lanes (kept) | 1 (148) | 0 (55) | 1 (103) |

The lock runs are unchanged by the limit (the lock gear had it already). The tail is down from about one wake in 180 to one in 1,150, and is not gone: the search over mu on wake is still untried.
