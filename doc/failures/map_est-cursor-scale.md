# map_est: adapted cursors off by the noise scale

The taps adapt h_k/sigma along the probit score, so they settle on h_k over the noise that the error slicer really sees, while the level and phase terms of z use the sigma_e register. When sigma_e left out the phase's own spread in tracking, the adapted cursors of a pulse with known h2 to h7 (tests/cases/model_cursors.params) came out 20 to 42 % short over seeds 9 to 12, always worst on h2, and loading 1.5 times sigma_e brought them within 10 to 16 %. sigma_e now adds a tracking spread of 2 codes^2 times the level slopes of the two informative patterns, which was chosen over 1, 1.5 and 3 codes^2 on the lock and wake rows (doc/failures/map_est-wake-walk-change.md). With it the known pulse's cursors come out 20 to 36 % long on seeds 9 to 12 (35.6 % on the bench's seed 9), and the model bench's worst over 16 seeds is 29.0, 26.9 and 38.0 % at tt, ss and ff (signoff sim model on commit 80151cb), against 25 %. One fixed spread can't fit every pulse, because the share of the noise that the phase adds grows with the pulse's slope. Estimating the noise in the logic, from the mean information of the signs, is the likely fix and is not built (cursor_adaptation in signoff/pending).
