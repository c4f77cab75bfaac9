# model: lock reported with the timing loop cut

With the code held at the start code (`model/obj_dir/Vlane_model +params=tests/cases/model_clear.params +mode=track +bits=100000 +seed=5 +cut_loop`) the phase slips two codes a word, yet map_est reported lock for 2,816 words, and 3,200 words after the changes below. The model test that expects no lock is kept as a strict expected failure.

The trace (`+trace=`) shows the cause. mu stays within 0.3 codes a word of zero, because the lock gear bounds it near its start, and the sampling phase runs through the whole UI every 16 words. The slope-signed error signs then lean in fewer than three blocks of a window, because the decisions that classify the informative samples are wrong whenever the phase is near the crossing, so the window counts as good.

| Attempt | Change | Figure |
|---|---|---|
| 1 | A word whose applied code is more than 8 codes from tau counts against the window | estimator_locked_words = 3200, no change, because tau never leaves the held code |

The first attempt is kept, because it catches a slip that mu follows while the codes do not, and with it the worst of 32 wakes on tests/cases/lane_tt.params ended its errors by word 12 against 33 without it (`+mode=wake +seed=1 +wakes=32`).

The fix is an eye count that the decisions cannot fake. adapt now puts the error slicer at half the target level in eye windows of three words, and map_est counts the informative samples (d[n-1] and d[n+1] unequal, d[n] = +1) that read below it. Such a sample sits at the target level in lock whatever the size of h1, so a low one means a phase more than about 0.2 UI off. Over a full turn of the phase about one in six reads low (numpy sweep of the tt, ss and ff pulses with 1.5 mV of noise), and none within 0.15 UI of lock. Lock needs the last two blocks of 32 such samples without a low one. With it the same run gives estimator_locked_words = 0 and prbs31_errors = 7967, and the model test is a plain test again.
