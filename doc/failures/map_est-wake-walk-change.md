# map_est: wakes after a large change of the walk's slope

Over 1 us of idle the specification's walk moves the slope by 0.65 codes a word rms, and mu cannot follow it in idle. A wake whose slope has moved by more than about 1.2 codes a word does not pull in within the wake gear, and the tracking gains after it are too small to catch up, so the phase slips until the lock detector restarts the gear. With the design as committed, 6 of 384 wakes at ff kept errors for 244 to 256 words (lane_model +mode=wake, seeds 1 to 12 of 32 wakes each, with the ff model_params.txt), four of them in a row at the end of seed 12, while seed 1, which the model bench runs, stays within 27 words. At tt all 384 wakes stopped within 57 words. Attempts, each over the same 12 runs at ff:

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

Before the eight-window restart a failed wake left the loop slipping for every later wake of its run. A wake gear that also searches mu, for example trying the carried slope and one code a word either side, is the likely fix and has not been tried.
