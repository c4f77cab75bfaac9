# pi: runt pulses on steps inside a quadrant at ss

At ss (100 C) the sweep still shows clk pulses of 5 to 16 ps on downward steps of 6 codes that stay inside a quadrant (15 to 9, 31 to 25), and at ss with doubled wire loads 11 ps. On 15 to 9 the units move while the even and odd nets are both high, as intended, but the blend node at ss crosses the restore threshold about 30 ps after the nets, so the new weight meets a blend edge that is still in progress, r1 gives a 27 to 29 ps pulse and clkbuf loses it (one 180 ps pulse on clk). The retiming clock is taken from the output, so across codes and corners the update cannot be placed where the even and odd nets agree. Clocking the unit selects from the earlier phase of the selected pair, about a quarter period before the blend edge, is the next thing to try.
