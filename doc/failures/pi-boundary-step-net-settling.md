# pi: runt pulses on steps down from a quadrant boundary

On a step down from a boundary (0 to 58, 48 to 42, 32 to 26, 16 to 10) the phase net that was free at the boundary must change phase before the units come onto the mid net, which blends it. The net's select latch first opened only while the strobe was high, so the net changed about 45 ps before the units moved, while its change needs some 60 ps to pass the pre-interpolation stage. The chained step run at ss 100 C gave clk pulses of 33.9 to 39.2 ps after each of these steps, and clkb took up to 6 periods to settle (`signoff sim signoff/prakal.toml pi --corner ss`). The latch now follows the first stage whenever the net is free, so the net changes as soon as the first stage takes the code, about a period before the units move.
