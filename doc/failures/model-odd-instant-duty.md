# model: odd slicer's instant from clk inverted

The first lane script gave the model the odd slicer's instant from clkb's measured rising edge, and at ss, where clkb was clk inverted, that edge lay 62 to 76 ps after clk instead of 62.5 ps. The model's estimator then never met its lock criterion with seeds 1 and 2, so the model went back to half a period after the even instant. It now takes clkb's measured edge again. With the ss block figures of that interpolator (clkb 62.1 to 75.7 ps after clk, and a phase table that steps back at codes 16 and 48) the model locks on 16 of 16 seeds and runs 1e6 PRBS31 bits each without error, but from the 21st wake on every wake of seed 1 slips for the whole 256 watched words (`signoff sim signoff/prakal.toml model --corner ss`, wake_error_words = 256). With the odd instant put back at half a period and the same table, seed 1 wakes within 26 words, while 2 of 6 seeds still have a wake that fails (lane_model +mode=wake with the odd_sample_ps line of that run's model_params.txt replaced). The odd decisions set d[n-1] and d[n+1] of every informative sample, so an odd instant 0.2 UI late misreads the patterns near a data edge. The fix is clkb from its own interpolator copy, whose spacing stays within 62.5 +- 1 ps.
