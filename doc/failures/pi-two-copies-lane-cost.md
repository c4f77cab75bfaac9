# Interpolator: the two-copy clock path is not in the lane yet

The two-copy interpolator (commit a3faf39 in the history) takes clkb from a second copy at the same code with its phases rotated half a period, captures the code in two stages, and sets each clock buffer's duty from both copies' rising edges. Its pi bench at ss gave 64 codes, 2.9 degrees of INL and 0 non-monotonic codes at 100 C, and 64 codes and 5.9 degrees on the clk copy at 0 C, with the clk-to-clkb spacing within 0.3 ps of 62.5 ps. In the lane script's held-still characterisation of the merged tree, clkb sat 62.2 to 62.5 ps after clk at tt, ss and ff, against 57.0 to 74.8 ps for the first interpolator in make check on commit 8fcedb9.

It was kept out of the lane for three reasons. The clkb copy loses codes 32 and 48 at ss 0 C, because the handover from the first capture stage to the second is a race whose spacing moves about 55 ps over corners. Steps down from a quadrant boundary leave 33.7 ps runt pulses and settle in up to five periods. And two copies carry about 2,600 devices, so the held-still run takes about 25 CPU minutes a corner and the lane bench at tt, ss and ff did not finish within its 45 minutes (`signoff sim signoff/prakal.toml lane --corner tt,ss,ff -j 3 --at wscale=1` on the merged tree, with other runs on the machine).

The fix for the race is a second stage that takes the code on whichever strobe edge lies farthest from the first stage's change. The cost needs the characterisation shared between benches or a coarser time step for the held-still run, and a lane transient that does not slow down by the second copy's device count.
