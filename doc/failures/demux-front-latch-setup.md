# demux14 front latches too slow at ss

At ss the first version (LVT, 2-fin C2MOS latches) gave 6 errors in 72 bits in the demux bench, all in the even and error copies. A late decision (60 ps after clk) reached the stream about 75 ps later, because in those copies the ck8 latch is tied transparent but still adds its delay of about 37 ps, so the ck8b latch saw its input after clk had risen and the stream glitched. We moved every device in demux14 and the divider to SLVT and widened the two front latches to 3 fins. The same bench then passed 72 of 72 bits at ss and at ss with doubled wires, with the setup margin still under 10 ps there.

That front stage also took the odd copy from clk against clkb, which is unsafe once clk and clkb come from separate interpolators, because a latch pair on the two is open end to end while both are high. It was rebuilt so that each latch is opened by one clock and its own local inverse. The even and error copies retime on one latch that is open while clk is low and closes on the next clk edge, and the odd copy on a flop on clkb. This also removes the tied-open latch from ahead of the closing one in the even and error copies. The demux bench, with clk and clkb as separate sources at 47 and 53 % duty both ways round, then gave setup_margin_ps = 16 and hold_margin_ps = 35 with no errors in 144 bits (`signoff sim signoff/prakal.toml demux --corner ss`). The hold figure is the floor of the bench's search, which stops at data 5 ps after the clock edge.
With the wider front latches and ck4 flops that the doubled-wire case needed, the same ss run gives setup_margin_ps = 24 and hold_margin_ps = 35.
