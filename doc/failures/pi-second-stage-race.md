# pi: second stage caught the first stage mid-change at ss 0 C

The second-stage latches are open while the strobe is high and close as it falls. With the first stage on the output's rising edge, four inverters late, its outputs changed 9 to 38 ps after the strobe fell at tt but 17 to 46 ps before it fell at ss 0 C, because the output's path from the input phases (about 150 ps) stretches far more over corners than the strobe's (about 25 ps). At ss 0 C the clkb copy's latches then took q0 of code 48 on one strobe and w0 on the next, the strobe select briefly picked the new quadrant, and one clkb edge was lost on steps up to codes 32 and 48, which also cost clk an edge through clkbuf (`signoff sim signoff/prakal.toml pi --corner ss`, run at temp = 0: 62 codes held on clkb). The first stage now takes the code on the output's falling edge, which moves its changes half a period away from the strobe's falling edge at every corner. A hand-run transient of both copies at ss 0 C over codes 46, 47 and 48 then shows the second stage taking each code whole and no lost edge.
