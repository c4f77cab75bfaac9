# Doubled wire loads

No analog block of the lane is drawn, so the design stands in for its layout by doubling every estimated wire load (wscale = 2, 0.3 fF a local net) at the slow corner (ss devices, 0.665 V, 100 C, R and C +15 %). The lane and the interpolator bench are run there as rows of their own, and the table below shows how each figure moves from wscale = 1 to 2.

Every figure comes from the schematic, in the `.ci/run` of commit eacc22e in a clean clone on 2026-12-20 (`signoff run signoff/prakal.toml`, lane bench at ss and at ss with wscale=2, pi bench at ss 100 C and at ss with wscale=2). The lane compares 128 bits of PRBS7 after 16 settling bits, of 169 simulated, at the interpolator code that rx_logic found on the model of that corner.

| Bench | Figure | wscale = 1 | wscale = 2 | Difference |
|---|---|---|---|---|
| lane | PRBS7 errors (bits compared) | 0 (128) | 0 (128) | 0 |
| lane | Eye height at the slicer input (mVppd) | 127.6 | 128.4 | +0.8 |
| lane | Eye width at the slicer input (UI) | 0.899 | 0.900 | +0.001 |
| lane | Timing margin at the model's code, clk (UI) | 0.402 | 0.403 | +0.001 |
| lane | Timing margin at the model's code, clkb (UI) | 0.393 | 0.381 | -0.012 |
| lane | Eye width needed by the timing budget (UI) | 0.635 | 0.645 | +0.010 |
| lane | Interpolator code found by rx_logic | 44 | 39 | -5 |
| lane | Energy (pJ/bit) | 0.0884 | 0.0948 | +0.0065 |
| pi | INL, worse copy (deg) | 0.52 | 1.03 | +0.51 |
| pi | Codes that fail to advance | 0 | 0 | 0 |
| pi | Codes held still, each copy | 64 | 64 | 0 |
| pi | Duty, clk and clkb (%) | 50.43, 50.39 | 51.07, 51.09 | +0.65, +0.70 |
| pi | clk to clkb spacing error (ps) | 0.285 | 0.280 | -0.005 |
| pi | Shortest pulse over the step run (ps) | 46.77 | 50.35 | +3.58 |
| pi | Settling after a step, worse copy (periods) | 3 | 2 | -1 |

The eye hardly moves (0.8 mV and 0.001 UI, within what the lane's 128 bits resolve). The clock path takes the extra load as delay. The sampling instant moves from 41.2 to 51.8 ps after ck0, and rx_logic finds a code five lower, which puts the sample back at the same point of the eye. The clkb phase's margin drops by 0.012 UI, the largest move, and energy rises 7 % with the switched capacitance.

The first run with doubled wires stopped at the interpolator's phase table, because code 48 was not held still on either copy. The note "pi: code 48 not held still at ss with doubled wire loads" gives the cause and the three changes to the interpolator and its clock buffers. The demultiplexers were run at the same condition with their own deck and kept 16 ps of setup margin against the 10 ps target (note "demux14 setup with doubled wires at ss").
