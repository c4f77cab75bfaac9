# pi: code torn by the decode ahead of the flops

With the xor decode (w xor q0, q0 xor q1) placed ahead of the retiming flops, q1 reached its flop about 20 ps before the decoded unit selects, because q0 passes two inverters and a pass gate first. On the step from code 3 to 61 the rck edge fell between the two, so the odd net switched to ck270 one period before the units moved. Three units then fought the other thirteen, the blend node stopped at 0.31 V and one clk pulse was lost (145 ps high). The decode was moved behind the flops, so every flop input is a plain code line and a torn capture still gives one of the 64 codes for that period.
