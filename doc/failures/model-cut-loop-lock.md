# model: lock reported with the timing loop cut

With the code held at the start code (`model/obj_dir/Vlane_model +params=tests/cases/model_clear.params +mode=track +bits=100000 +seed=5 +cut_loop`) the phase slips two codes a word, yet map_est reported lock for 2,816 words, and 3,200 words after the changes below. The model test that expects no lock is kept as a strict expected failure.

The trace (`+trace=`) shows the cause. mu stays within 0.3 codes a word of zero, because the lock gear bounds it near its start, and the sampling phase runs through the whole UI every 16 words. The slope-signed error signs then lean in fewer than three blocks of a window, because the decisions that classify the informative samples are wrong whenever the phase is near the crossing, so the window counts as good.

| Attempt | Change | Figure |
|---|---|---|
| 1 | A word whose applied code is more than 8 codes from tau counts against the window | estimator_locked_words = 3200, no change, because tau never leaves the held code |

The first attempt is kept, because it catches a slip that mu follows while the codes do not, and with it the worst of 32 wakes on tests/cases/lane_tt.params ended its errors by word 12 against 33 without it (`+mode=wake +seed=1 +wakes=32`). A detector that sees this slip needs a statistic that the decisions cannot fake, such as an eye-opening count taken with the error slicer moved to half the target level in the cursor windows.
