# demux14 front latches too slow at ss

At ss the first version (LVT, 2-fin C2MOS latches) gave 6 errors in 72 bits in the demux bench, all in the even and error copies. A late decision (60 ps after clk) reached the stream about 75 ps later, because in those copies the ck8 latch is tied transparent but still adds its delay of about 37 ps, so the ck8b latch saw its input after clk had risen and the stream glitched. We moved every device in demux14 and the divider to SLVT and widened the two front latches to 3 fins. The same bench then passed 72 of 72 bits at ss and at ss with doubled wires, with the setup margin still under 10 ps there.
