# model: lock and wake rows through rx_logic at tt

With rx_logic in place of map_est alone, the tt model rows failed on the lane's own parameters (tests/cases/lane_tt.params, `model/obj_dir/Vlane_model +params=tests/cases/lane_tt.params +mode=track +seed=N` and `+mode=wake +seed=1`). Seeds 5 and 9 locked after 4,964 and 4,761 words, and the worst of 32 wakes kept errors to word 249. The same file with map_est alone, in the estimator's word-level harness at the time, locked every seed within 2,656 words and ended every wake's errors by word 56.

The cause is the gamma table's main-cursor slope. gamma_table takes it from a main_slope input, which rx_logic leaves unconnected because the register block has no main_slope register, so the model cannot load it and the table runs with zero there. The code mode then prints a gamma error of 74.9 % against the measured slopes (`signoff sim signoff/prakal.toml model --corner tt`). In a scratch copy of rx_logic with main_slope tied to 40 (0.156 steps a code, the file's value), the worst lock over the 16 seeds was 2,672 words (seed 5) and the worst wake 34 words (wake 9), so the harness's latency, bit order and register loads are not the cause. rx_logic needs a main_slope register that the lane script loads with the others.

That scratch run still showed 17 PRBS31 errors on seed 7, in words 4,184 to 4,187 after reset. The model's phase error had stayed within 0.16 UI since it locked, 1,149 words after the estimator's start at word 85, but map_est's lock detector had not asserted. The sequencer's 4,096-word timing time-out therefore restarted the estimator from mu = 0 at word 4,181, and the phase slipped during the new acquisition. map_est alone has no time-out, so its harness cannot show this.

At ff the missing slope matters more, with a gamma error of 398 % in the code mode, and the lane's ff parameters (tests/cases/lane_ff.params) locked after 7,892 words on the worst of 16 seeds. With main_slope tied to 55 in the scratch copy, 14 of 64 seeds (1 to 64, `+mode=track +bits=100000`) still took over 4,096 words and 10 never locked within 16,384. Seed 12 is one of them, a false frequency lock in which mu ran to -12.8 codes a word while the walk needed about +2 and the lock detector asserted. map_est alone in the estimator's harness, with the same map_est, had 5 and 4 such seeds of 64, so the row misses at ff either way and rx_logic's bring-up makes it worse. At tt the same 64 seeds all locked within 3,244 words through the scratch copy and within 3,127 alone.
