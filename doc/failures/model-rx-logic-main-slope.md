# model: lock, PRBS31 and wake rows through rx_logic

With rx_logic in place of map_est alone, the model bench (`signoff sim signoff/prakal.toml model --corner tt,ss,ff`) missed most of its rows. The worst of 16 seeds and 32 wakes were as follows.

| Corner | lock_words (seed) | prbs31_errors (seed) | wake_error_words (wake) | gamma_error_pct |
|---|---|---|---|---|
| tt | 4,761 (9) | 83 (5) | 255 (16) | 74.9 |
| ss | 1,976 (12) | 21 (13) | 32 (18) | 29.9 |
| ff | 7,892 (16) | 126 (1) | 156 (16) | 398 |

The first cause is the gamma table's main-cursor slope. gamma_table takes it from a main_slope input, which rx_logic leaves unconnected because the register block has no main_slope register, so the model cannot load it and the table runs with zero there. That is the gamma error above. In a scratch copy of rx_logic with main_slope tied to the tt file's value (40, 0.156 steps a code), seeds 1 to 64 all locked within 3,244 words on tests/cases/lane_tt.params (`model/obj_dir/Vlane_model +params=tests/cases/lane_tt.params +mode=track +bits=100000 +seed=N`), against 3,127 words for map_est alone in the estimator's word-level harness with the same map_est, and the worst of 32 wakes ended its errors by word 33. The harness's latency, bit order and register loads are therefore not the cause. The model also checks at every word clock edge that deser2's record of the codes, which map_est pairs with the decisions, equals the codes the samples were taken at, and the logic bench's lock case finds no word where it differs. rx_logic needs a main_slope register that the lane script loads with the others.

The second cause is that map_est's lock detector can stay low while the loop tracks, and the logic then restarts the estimator. On tt seed 5 the model locked at word 2,362 after reset and ran without a bit error, with the phase error wandering as far as 0.43 UI at times, and the lock detector never asserted. The sequencer's 4,096-word timing time-out restarted the estimator from mu = 0 at word 4,181, with the phase error at 0.03 codes, and the new acquisition cost the 83 errors. On ss seed 13 (tests/cases/lane_ss.params) the phase error had stayed within 0.15 UI for 650 words when the estimator reopened P and restarted its gear at word 1,748, and the new acquisition cost the 21 errors. map_est alone has no sequencer time-out, so its harness shows the first of these only as a slow lock figure.

At ff the missing slope matters most, and tying it is not enough. With main_slope tied to 55 in the scratch copy, 14 of 64 seeds on tests/cases/lane_ff.params still took over 4,096 words and 10 never locked within 16,384. Seed 12 is one of them, a false frequency lock in which mu ran to -12.8 codes a word while the walk needed about +2 and the lock detector asserted. map_est alone had 5 and 4 such seeds of 64, so the row misses at ff either way and rx_logic's bring-up makes it worse.
