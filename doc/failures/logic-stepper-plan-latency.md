# Logic: the word-rate code plan added three code steps to the timing loop and was dropped

The stepper plans a word's four bus states at the mid-word ck2 edge, one ck2 period after map_est's estimate changes at a word boundary, by four chained moves from the target phase and slope. The plan is registered and its first state goes onto the bus at that same edge, through its decoder and the bus XOR. The next three ck2 edges pick the other states from the registered plan. This is deser2's old timing with the move rules of lane/stepper.py, so CODE_STEPS is 6, PREDICT_STEPS 14 and THRESHOLD_STEPS 6.

Commit 81b8b3f had planned the four states at a word boundary instead, to give the path from the estimate to the plan a whole word. That plan went out at the four ck2 edges after the boundary that loaded it, the falling one first. Its first code left 2.5 ck2 periods after the estimate instead of 1, which is three code steps, so CODE_STEPS went to 9 and PREDICT_STEPS to 17. The model's code check passed with them (0 of 8,193 words paired with the wrong code in the logic bench's lock case), and one code step either way gave over 1,800 mismatched words in 2,000.

With the longer loop the model bench missed model_wake at tt and ff. The wakes that failed locked half a UI off after a slope change during idle, with P11 near 1 code^2, and slipped until mu was pulled in. With PREDICT_STEPS 15, 18 or 19 some seeds also had PRBS31 errors, so 17 was the only horizon near the latency that held the loop. No estimator or horizon change recovered the wake row (see below), while the same move rules at the old timing met every row, so the word-rate plan was dropped on commit 399e7f1.

## Measurement

All runs use the parameter files that the model bench wrote at tt, ss and ff on commit 6c8703a (`signoff sim signoff/prakal.toml model --corner C --out DIR`), which do not depend on the logic. Lock is the worst of the 16 track seeds (`model/obj_dir/Vlane_model +params=model_params.txt +mode=track +seed=N`) and wake the worst of the 32-wake runs of seeds 1 to 4 (`+mode=wake +seed=N +wakes=32`), as the bench takes them. The last column counts the runs of seeds 1 to 12 at the three corners whose worst wake ends its errors past word 64, so 36 runs in all. The first row is the model built on commit 6c8703a and the second the model built on commit 81b8b3f, whose figures the whole model bench gave again on that commit.

| Logic | Lock tt, ss, ff (words) | Wake tt, ss, ff (words) | Runs past 64 of 36 |
|---|---|---|---|
| before the plan (deser2's stepper) | 1,923, 1,093, 1,838 | 25, 37, 34 | 2 |
| word-rate plan, CODE_STEPS 9, PREDICT_STEPS 17 | 3,644, 1,163, 1,807 | 82, 63, 221 | 7 |
| the new move rules at the old timing, CODE_STEPS 6, PREDICT_STEPS 14 | 2,219, 1,390, 2,954 | 35, 43, 48 | 1 |
| commit 399e7f1, the design | 2,219, 1,390, 2,954 | 35, 43, 48 | 1 |

The third row was a check on the cause: the plan was loaded at the mid-word edge and its first state taken straight from the first move, which puts the chained moves back into one ck2 period. It met every row, so the move rules themselves cost little and the three code steps cost the wakes. The fourth row is the design of commit 399e7f1, which the whole model bench gave again (`signoff sim signoff/prakal.toml model --corner C` for tt, ss and ff). Its PRBS31 errors are 0, tracking is 1.448, 1.185 and 1.551 codes rms, and SJ tolerance is 0.300, 0.200 and 0.250 UIpp, against 0.275, 0.225 and 0.225 UIpp on commit 81b8b3f.

## Tried and not kept

Each of these was a change to commit 81b8b3f, built into the model and run as above, and none was committed.

| Change | Lock tt, ss, ff | Wake tt, ss, ff | Runs past 64 |
|---|---|---|---|
| PREDICT_STEPS 15 | 7,067, 6,080, 9,973 | 256, 256, 256 | not run |
| PREDICT_STEPS 16 | 3,570, 1,742, 2,584 | 254, 109, 256 | not run |
| PREDICT_STEPS 18 | 2,701, 1,570, 16,637 | 157, 256, 81 | not run |
| PREDICT_STEPS 19 | 23,257, 1,354, 21,590 | 256, 256, 256 | not run |
| horizon of 16.5 code steps | 3,655, 2,316, 2,590 | 250, 45, 103 | 7 |
| horizon of 17.5 code steps | 3,042, 983, 10,485 | 252, 87, 112 | 10 |
| plan loaded on the falling edge, 1.5 ck2 periods after the estimate (CODE_STEPS 12, PREDICT_STEPS 16) | 7,064, 842, 9,909 | 33, 67, 149 | 10 |
| the same with PREDICT_STEPS 15 | 11,524, 1,440, 7,976 | 256, 82, 254 | 8 |
| the same with PREDICT_STEPS 17 | 7,667, 1,420, 16,637 | 238, 256, 256 | 10 |
| mu's step in a gear 1/4 code a word instead of 1/8 (GEAR_MU_STEP 2) | not run | 149, 46, 231 | 10 |
| wake slope spread 4 (code/word)^2 instead of 1 | not run | 25, 252, 46 | 5 |
| wake gear of 256 words instead of 128 | not run | 44, 123, 78 | 6 |
| FAR_CODES 10, offsets in nine bits | 2,047, 1,737, 2,123 | 165, 256, 79 | 7 |
| FAR_CODES 12, offsets in nine bits | 3,381, 1,737, 5,049 | 63, 39, 37 | 3 |
| FAR_CODES 15, offsets in nine bits | 2,146, 1,737, 16,147 | 37, 39, 54 | 4 |
| acquisition process noise halved | 1,940, 970, 5,428 | 78, 87, 46 | 5 |
| acquisition process noise a quarter | 2,475, 844, 5,004 | 33, 82, 78 | 8 |
| tracking process noise halved | 2,890, 1,504, 2,338 | 148, 51, 72 | 8 |
| FAR_CODES 12 and acquisition process noise halved | 1,955, 938, 9,460 | 30, 255, 67 | 5 |
| offsets scored up to 16 codes, FAR_CODES kept at 8 | 2,146, 1,737, 16,147 | 37, 39, 54 | 4 |

No change met every row. The wider offsets came closest, with every wake row met but lock at ff missed on seed 9 (16,147 words). On that seed the lock gear moves mu away from the true slope from every start of the search (0, then 8 codes a word above and below the last good slope), so the loop settles on wrong slopes until the walk brings the true one near. The spread over seeds shows that one seed more or less decides most rows. With the plan's latency the estimator needs its own rework for a longer loop, which a change of one setting does not give.

## Still open

The targets, the four chained moves and the first state's decoder are again one ck2 period's path, from the estimate's registers to the bus registers. That is the stepper case of "flow: map_est's update is about twenty word periods long" (−8.75 ns at the slow corner on deser2's stepper), which the word-rate plan was meant to close, and it stays open. A register stage there costs code steps in the loop, which the wake row showed the estimator does not yet take.
