# model: odd slicer's instant from clk inverted

The first lane script gave the model the odd slicer's instant from clkb's measured rising edge, and at ss, where clkb was clk inverted, that edge lay 62 to 76 ps after clk instead of 62.5 ps. The model's estimator then never met its lock criterion with seeds 1 and 2, so the model went back to half a period after the even instant. It now takes clkb's measured edge again. With the ss block figures of that interpolator (clkb 62.1 to 75.7 ps after clk) and a monotonic stand-in for its phase table, the estimator locks on 16 of 16 seeds but a wake can slip for the whole 256 watched words, while the same runs with the odd instant at half a period wake within 41 words (lane_model +mode=wake, seeds 1 to 3). The odd decisions set d[n-1] and d[n+1] of every informative sample, so an odd instant 0.2 UI late misreads the patterns near a data edge. The fix is clkb from its own interpolator copy, whose spacing stays within 62.5 +- 1 ps.
