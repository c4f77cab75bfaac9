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
