# model: no lock with the odd slicer's measured instant at the slow corner

The lane script first gave the model the odd slicer's sampling instant from clkb's measured rising edge for each code. At ss the interpolator's duty error puts that edge 62 to 76 ps after clk instead of 62.5 ps (lane bench at ss in make check), and the model's estimator then wandered (phase error 9 codes rms, the code sweeping all 64 values with no frequency offset) and never met its lock criterion with seeds 1 and 2. With the odd instant half a period after the even one, the same corner locks in code mode and the transistor lane at that code runs error-free. The model keeps the half period for now, and the lane bench prints the measured clkb offset (clkb_after_clk_min_ps and clkb_after_clk_max_ps). The cause in the estimator is not found yet, and the interpolator's duty error is the fix that matters.
