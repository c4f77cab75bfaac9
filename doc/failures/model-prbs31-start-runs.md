# PRBS31 from the all-ones state

The first code-mode runs never locked, and the phase wandered by up to 15 codes even with noise and jitter turned off. The source's PRBS31 was started from the all-ones state, and its first few thousand bits come in long runs with too few isolated transitions, so the informative patterns were rare and their error-slicer signs were split. The target level also climbed towards the plateau of the long runs. The generator now starts from a state drawn from the seeded random source, and the same runs lock in 250 to 500 words.
