# map_est: eye count against a small inner eye

The first eye count took every even sample decided +1 in an eye window and counted those below half the target level. On the triangle pulse of the logic unit tests the pattern (-1, +1, -1) sits at a third of the target level in lock, so a third of the counted samples read low with the phase exactly right, and rx_logic never reached tracking (`/work/venv/bin/python -m pytest -q tests/test_logic_units.py -k triangle`). The specification's smallest eye leaves the same third. With the threshold at a quarter of the level the triangle still showed 4 to 7 lows in blocks of 30 to 45 samples, and the real pulses' rate over a full turn fell to 6 to 7 %.

Most of those lows came from the testbench, which applied thr_code to samples taken in the ck2 period before the edge that put it out, so the last counted word of an eye window was taken back at the target level. The model's new check of every counted eye word (eye_words_checked, eye_mismatch_words in scenario mode) shows rx_logic's own timing is right there: 1 mismatch in 263 words, at a change of the target level. The testbench now gives the threshold the latency that lines its words up with adapt's accounting (THRESHOLD_PS).

The count now takes only the informative samples, which sit at the target level in lock whatever h1 is. A numpy sweep of the triangle, the clear Gaussian pulse and the tt, ss and ff pulses gives no low sample within 0.15 UI of lock and 14 to 25 % over a full turn at half the level, so the threshold stays at half. The triangle tests reach tracking by word 1,000 at all three offsets.
