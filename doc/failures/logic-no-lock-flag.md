# logic: no flag when the timing loop is cut

With the code disconnected from the sampling instant and the bits 0.4 % fast, so that the phase slips two codes a word and no lock can be right, the sequencer reached tracking by word 600 and stayed there, and the PRBS31 checker counted 2,218 errors in 1,000 words. flag_no_lock never rose. The same happens in the reset testbench, whose slicer streams do not depend on the code at all. The cause is map_est's lock detector, which accepts a window whose slope-signed error signs are balanced. A slipping phase passes through every part of the eye within each window, so its signs balance as well as those of a locked loop. The case was kept as an expected failure in the unit tests. A fix needs the detector to see the slip, for example with windows shorter than the time to slip one UI at the slope bound, or with a check that the signs stay balanced in every short window. No fix has been tried yet.

The unit test now passes and is a plain test (`/work/venv/bin/python -m pytest -q tests/test_logic_units.py -k cut`). The sequencer raises flag_no_lock 4,096 words into timing acquisition and no longer restarts the estimator there, and the detector did not report lock in the test's 4,400 words. The same slip on the model's Gaussian pulse locked as well until map_est gained the eye count described in the note on the cut loop, which mends the weakness.
