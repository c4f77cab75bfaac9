# model: lock, PRBS31 and wake rows through rx_logic

With rx_logic in place of map_est alone, the model bench (`signoff sim signoff/prakal.toml model --corner tt,ss,ff`) missed most of its rows. The worst of 16 seeds and 32 wakes were as follows.

| Corner | lock_words (seed) | prbs31_errors (seed) | wake_error_words (wake) | gamma_error_pct |
|---|---|---|---|---|
| tt | 4,761 (9) | 83 (5) | 255 (16) | 74.9 |
| ss | 1,976 (12) | 21 (13) | 32 (18) | 29.9 |
| ff | 7,892 (16) | 126 (1) | 156 (16) | 398 |

The first cause was the gamma table's main-cursor slope. gamma_table takes it from a main_slope input, which rx_logic left unconnected because the register block had no main_slope register, so the table ran with an unknown value there. The register is now at address 0x0e (signed Q4.8 DAC steps a code, reset to zero), and the model writes the parameter file's main_slope to it after the slope factor.

The second cause was that the sequencer's 4,096-word timing time-out restarted the estimator from mu = 0. On tt seed 5 the model locked at word 2,362 and ran without a bit error, the lock detector stayed low, and the restart at word 4,181 cost 83 errors. The time-out now raises flag_no_lock and leaves the estimator running, because map_est restarts its own gear after 16 windows without lock. A wake that times out goes back to timing acquisition in the same way.

After both fixes and the lock-count fix in the note on map_est's saturated count, the binary gave the figures below on the parameter files in tests/cases (`model/obj_dir/Vlane_model +params=tests/cases/lane_CORNER.params +mode=track +seed=N` for seeds 1 to 16, 1e6 bits each, and `+mode=wake +seed=1 +wakes=32`). These are binary runs, not the signoff bench.

| Corner | Worst lock_words (seed) | Seeds with PRBS31 errors | wake_error_words |
|---|---|---|---|
| tt | 3,161 (10) | none | 12 |
| ss | 2,392 (3) | seed 15, 3 errors | 256 |
| ff | no lock in 16,384 (12) | seed 12, 499,971 errors | 11 |

tt now meets all three rows in these runs. At ss, seed 15 locked at word 808 and stayed locked, and the 3 errors came at words 61,312 and 61,314, where the walk ran at about 10 codes a word and the phase error had sat 2 to 4 codes on one side for tens of words. This is a tracking lag at the fastest walk and was there before the changes above (3 errors on the same seed with the register alone). The ss wake run lost the lane from wake 9 on, and every wake after it ran its errors to the end of the 256-word watch. With the register alone the same run also gave 256 words, first at wake 4. Neither ss failure has been traced further.

At ff, seeds 5, 6 and 16 locked after 5,561, 4,174 and 8,585 words, and seed 12 is a false frequency lock, with mu at about -16 codes a word against the walk's +0.7 to +7.6, reported locked by the detector. The notes on map_est's false frequency lock and on the cut loop give the detector's weakness. No change to the acquisition has been tried since, so the ff row stays open.

The model bench through signoff at tt (`PATH=/work/venv/bin:$PATH signoff sim signoff/prakal.toml model --corner tt`), which runs on parameters measured from the current circuits (slope_factor 0.3443, main_slope_steps 0.1537, gamma_error_pct 1.16), gave lock_words = 5384 (seed 14), prbs31_errors = 0 over 16 seeds of 1e6 bits, and wake_error_words = 27 over 32 wakes. The lock row misses. On seed 14 with that run's parameter file, map_est locked at word 852 and mu followed the walk within about 0.2 codes a word from then on, but the phase error left the model's ±3.2-code band (0.1 UI) every few hundred words by up to 5 codes. The model counts lock from the first run of 256 words inside the band, which came at word 5,384. The wander is the tracking loop's own phase noise at this corner's smaller slope factor, and no change for it has been tried.
