# model: no lock in track mode at the fast corner

With the block figures of the fast corner, the model's track mode (0.5 UI start, 0.4 % frequency offset, random walk and jitter on) did not lock within 16,384 words with seeds 1 and 2, and locked after 5,982 words with seed 3. Code mode, with no offset, locks after 511 words at that corner, and the typical and slow corners lock in track mode after 2,038 and 718 words. Taking the odd slicer's instant as half a period after the even one instead of from clkb made no difference. The likely cause is the interpolator's step, which runs from 0.8 to 3.1 ps a code at the fast corner, while the estimator counts every code as 1.95 ps, so its gain moves by a factor of four as the offset sweeps the code. It is not fixed yet, and the model rows stay on the pending list at that corner.
