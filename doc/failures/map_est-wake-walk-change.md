# map_est: wakes after a large change of the walk's slope

Over 1 us of idle the specification's walk moves the slope by 0.65 codes a word rms, and mu cannot follow it in idle. A wake whose slope has moved by more than about 1.2 codes a word does not pull in within the wake gear, and the tracking gains after it are too small to catch up, so the phase slips until the lock detector restarts the gear. At ff this happened in 3 of 384 wakes (lane_model +mode=wake, seeds 1 to 12 of 32 wakes each, with the ff model_params.txt), with errors for 244 to 256 words after those wakes, while seed 1, which the model bench runs, stays within 27 words. At tt all 384 wakes stopped within 57 words. Attempts, each over the same 384 wakes at ff:

| Change | Wakes over 64 words |
|---|---|
| sigma_e widened for 8 words after wake, mu held meanwhile | 5 |
| widened for 12 words | 3 |
| widened for 16 words | 3 |
| widened for 16 words, wake gear 48 words | 3 |
| widened for 12 words, mu not held | 5 |
| widened for 12 words, wake gear 64 words | 3 |
| widened for 12 words, P12 up to P11/4 | 5 |

The counts above include the wakes after a failed one, which before the eight-window restart began from a slipping loop. A wake gear that also searches mu, for example trying the carried slope and one code a word either side, is the likely fix and has not been tried.
