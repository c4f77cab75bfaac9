# pi: unit selects glitched on quadrant crossings

A version of pi that keeps every unit off a phase net while that net changes phase (net hold masks) first decoded the masks from the retimed code (q0r, q1r) through two pass-gate XOR stages and two NOR stages. On the step from 42 to 48 at tt the weight flops moved the unit selects about 50 ps before the select rails had taken the new quadrant, so for that time several units sat on ck180 and one clk edge came 15 ps early. Decoding the masks from the incoming code lines instead, so that every unit is already on the shared net when the flops take a quadrant-crossing code, removed the glitch (shortest pulse 57 ps on that step at tt).
