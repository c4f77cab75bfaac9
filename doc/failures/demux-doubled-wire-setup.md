# demux14 setup with doubled wires at ss

With every wire load doubled at ss, the one-clock demux14 (3-fin front latches, 2-fin ck4 flops) gave setup_margin_ps = 4 against the 10 ps target, with hold_margin_ps = 35 and no errors in 144 bits at the 60 ps decision (`signoff sim signoff/prakal.toml demux --corner ss --at wscale=2`). With normal wires it gave 16 ps at ss.

Only er1 in the second group failed, in both duty copies, from a data time of 68 ps on. That bit is launched on clk edge 10, just before the 6-code step, so it has 113.3 ps to reach the ck4 flops. A scratch run at that data time showed the error copy's stream changing 62 ps after its input (two latches, the second tied open) and 16.5 ps after clk edge 11. ck4 rose 52 ps after that clk edge, with ck4b trailing it by 7 to 16 ps, and the half_a master had not flipped before ck4 shut it.

We widened the front latches to 4 fins and the ck4 flops to 3 fins. Scratch runs of one search step of the bench (two groups, 48 bits over both duty copies) at ss with doubled wires then passed at 72 and 76 ps and failed at 80 ps on the same bit, which puts the setup margin near 16 ps.

The full bench with doubled wires at ss then gave setup_margin_ps = 16 and hold_margin_ps = 35 (the floor of the deck's search), with no errors in 144 bits over both duty copies (`signoff sim signoff/prakal.toml demux --corner ss --at wscale=2`, commit 9904abd). The latest passing data time was 76 ps and the search failed at 80 ps, so the margin lies between 16 and 20 ps.
