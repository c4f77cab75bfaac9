# demux14 setup with doubled wires at ss

With every wire load doubled at ss, the demux bench gives setup_margin_ps = 4 against the 10 ps target, with hold_margin_ps = 35 and no errors in 144 bits at the 60 ps decision (`signoff sim signoff/prakal.toml demux --corner ss --at wscale=2`). The same bench gives 16 ps at ss with normal wires.

The first failing data time is 68 ps, and only er1 in the second group fails, in both duty copies. That bit is launched on clk edge 10, just before the 6-code step, so it has 113.3 ps to reach the ck4 flops. A scratch run at that data time showed the error copy's stream changing 62 ps after its input (two latches, the second tied open), 16.5 ps after clk edge 11. ck4 rose 52 ps after that clk edge, with ck4b trailing it by 7 to 16 ps, and the half_a master had not flipped before ck4 shut it.

No fix has been tried yet. The path can be shortened by taking the tied-open latch out of the even and error copies, or by faster masters in the ck4 flops. Either change must be rerun at tt, ss and ff.
