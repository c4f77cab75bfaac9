# pi: clkb copy loses codes at quadrant boundaries at ss 0 C

The second-stage latches are open while the strobe is high and close as it falls. The first stage takes the code on the output's rising edge, four inverters late, and its outputs change 9 to 38 ps after the strobe falls at tt but 17 to 46 ps before it falls at ss 0 C, because the output's path from the input phases (about 150 ps) stretches far more over corners than the strobe's (about 25 ps). At ss 0 C the clkb copy's latches took q0 of code 48 on one strobe and w0 on the next, the strobe select briefly picked the new quadrant, and one clkb edge was lost on the steps up to codes 32 and 48. Through clkbuf this also cost clk an edge, so the worst clk duty read 72 %.

| Attempt | Change | Result | Run |
|---|---|---|---|
| 1 | first stage on the output's rising edge (design as committed) | ss 100 C: 64 codes held on both copies. ss 0 C: 64 on clk, 62 on clkb (32 and 48 missing) | `signoff sim signoff/prakal.toml pi --corner ss` |
| 2 | first stage on the output's falling edge, net selects following the first stage whenever the net is free, and the quadrant into the strobe select two inverters late | a hand-run transient of both copies at ss 0 C over codes 46, 47 and 48 was clean, but the full run held 63 codes on clkb at ss 0 C (16 missing), 61 at ss 100 C (16, 32, 48) and 62 on clk at tt (31, 32) | `signoff sim signoff/prakal.toml pi --corner ss --at temp=0,100` and `--corner tt --at temp=25` |

Attempt 2 was taken back. A lasting fix needs the hand-over from the first stage to the second to hold over the whole 55 ps by which their spacing moves over corners, for example a second stage that takes the code on the strobe edge farthest from the first stage's change, chosen once after power-up.
