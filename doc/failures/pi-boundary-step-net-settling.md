# pi: runt pulses on steps down from a quadrant boundary

On a step down from a boundary (0 to 58, 48 to 42, 32 to 26, 16 to 10) the phase net that was free at the boundary must change phase before the units come onto the mid net, which blends it. Its select latch opens only while the strobe is high, so the net changes about 45 ps before the units move, while the change needs some 60 ps to pass the pre-interpolation stage. The chained step run at ss 100 C gave clk pulses of 33.9 to 39.2 ps after each of these steps (`signoff sim signoff/prakal.toml pi --corner ss`, first version of the bench, whose settling windows did not yet allow for the capture latency). Letting the latch follow the first stage whenever the net is free was tried together with attempt 2 of the note on the clkb copy's lost codes and was taken back with it, so this case is still open.

With the bench's settling windows moved on by the capture latency, the committed circuits give at ss 100 C a shortest pulse of 33.74 ps and a worst settling of 3 periods on clk and 5 on clkb over the 24 chained steps (`signoff sim signoff/prakal.toml pi --corner ss --at temp=0,100`).
