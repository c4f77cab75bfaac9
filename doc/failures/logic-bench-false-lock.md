# logic bench: lock asserted on a rotating phase and on a dead input

Two cases of the logic bench fail because rx_logic's locked output rises when the lane is not locked. With a 6 % frequency offset, beyond the stepper's 21.3 codes a word, seed 8 (`lane_model +mode=scenario +freq_offset=0.06 +seed=8 +words=8192` on tests/cases/model_clear.params) never raises flag_no_lock, and locked rises at word 2,645 with mu at 7.6 codes a word against the 30.7 needed. The model's phase error never stays within 0.1 UI and the logic's own PRBS31 checker never locks, so the estimator's lock detector passed statistics of a phase that rotates through the eye. With seed 1, offsets of 4.5, 10 and 20 % and -5 % did the same (locked at words 3,926, 1,398, 3,606 and 1,429 of 6,000), and at 6 and 8 % flag_no_lock was raised 4,096 words after the start but locked still rose later (words 5,991 and 5,078). With the input dead and the slicers' offsets (2 and -1.5 mV) inside their noise (1.5 mV), seed 6, flag_no_transitions rises when the target level reaches zero, as it should, but the estimator then starts and locked rises at word 854. The lock detector in map_est needs a test that a rotating or absent signal fails, for example that the error slicer's level statistics agree with the adapted target and that the data decisions carry the transitions a locked lane sees. The cases stay in the bench as listed misses until it has one.
