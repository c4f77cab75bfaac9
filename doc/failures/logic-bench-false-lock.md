# logic bench: lock asserted on a rotating phase and on a dead input

Two cases of the logic bench fail because rx_logic's locked output rises when the lane is not locked. With a 10 % frequency offset, far beyond the stepper's 4.2 %, seed 8 (`lane_model +mode=scenario +freq_offset=0.1 +seed=8 +words=8192` on tests/cases/model_clear.params) never raises flag_no_lock, and locked rises at word 981. The model's phase error never stays within 0.1 UI and the logic's own PRBS31 checker never locks, so the estimator's lock detector passed the statistics of a phase that rotates through the eye. With the same seed, 4.5 % raised flag_no_lock at word 4,180 and then locked at 5,014, while 5, 6, 8 and 20 % and -5 % raised the flag and never locked. The first version of the lock detector also locked at 6 %, at word 2,645. With the input dead and the slicers' offsets (2 and -1.5 mV) inside their noise (1.5 mV), seed 6, flag_no_transitions rises when the target level reaches zero, as it should, but the estimator then starts and locked rises at word 853. The lock detector in map_est needs a test that a rotating or absent signal fails, for example that the error slicer's level statistics agree with the adapted target and that the decisions carry the transitions a locked lane sees. Both cases stay in the bench as listed misses until it has one.

With the main_slope register, the sequencer time-out that no longer restarts the estimator, and the fix in the note on map_est's saturated count, the bench (`PATH=/work/venv/bin:$PATH signoff sim signoff/prakal.toml logic --corner tt`) gave failures = 8, cases = 9 and unsuccessful_cases = 2. The dead noisy input still locks, and the 6 % case now locks as the 10 % case does, so each fails its three checks on lock and flag_no_lock. At 6 % the walk is about 30 codes a word, past the 21-code bound on mu, and the model's phase error spreads over ±15 codes while every window of the detector counts as good (`model/obj_dir/Vlane_model +params=tests/cases/model_clear.params +mode=scenario +seed=8 +words=8192 +freq_offset=0.06 +trace=FILE`). The old detector passed this case only because its count of good windows had saturated during the gear.

The sequencer now takes no lock while a stream is quiet or the target level is under 8 codes (about 22 mV, under the 30 mV half eye that the specification's smallest eye at the slicer gives), and drops tracking when either happens. The dead noisy input, whose target level wanders between 0 and 2 codes, then never locks. The phase step case had also started to fail, because the model reported the phase error of the one word after the step, and with lock now at word 661 that word's tracking error was -2.1 codes against 1.6 codes rms over the 256 words before (-10.13 for a step of 8). The model now reports the jump across the step word, which gives -8.000. After both, the bench gave failures = 6, cases = 9 and unsuccessful_cases = 3, the six being the three checks of each of the 6 % and 10 % cases.

With the eye count described in the note on the cut loop, both offset cases raise flag_no_lock 4,096 words after timing acquisition starts and never lock, and the bench gives failures = 0, cases = 9 and unsuccessful_cases = 5 (`PATH=/work/venv/bin:$PATH signoff sim signoff/prakal.toml logic --corner tt`). The lock case's check that the model's in-band run begins before locked asserts depends on the tracking wander described in the note on the lock row. On seed 1 it holds with lock at word 917 and the run from word 827, while seeds 2, 3, 5 and 6 of the same case would fail it.
