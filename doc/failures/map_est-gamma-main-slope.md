# map_est: symmetric gamma table against a lopsided response

With the gamma table filled only from the central differences of the adapted cursors times the slope factor, its two informative entries are equal and opposite, because h1 = h-1 at the lock point. On this channel the CTLE leaves h1 and h-1 near zero there and the main cursor still rising steeply, so the measured gains of (-1, +1, +1) and (+1, +1, -1) differ by far more than their sign: -0.50 and 0.19 DAC steps a code at tt, -0.48 and 0.05 at ff. The best single factor still left 46 % of error at tt and 81 % at ff (gamma_error_pct from `signoff sim signoff/prakal.toml model --corner tt` and `--corner ff`), and the estimator gave the weak pattern as much weight as the strong one. With the same estimator settings the symmetric table failed to lock within 16,384 words on 1 of 8 seeds at tt and 3 of 8 at ff, and the measured gains put in by hand on none (lane_model +mode=track +bits=300000 with each corner's model_params.txt). gamma_table now takes a second register, main_slope, which the lane script sets to the main cursor's own slope at the lock point and which enters as -d[n]*main_slope. Both entries then match the measured gains up to rounding.
