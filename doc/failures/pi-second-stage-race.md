# pi: clkb copy loses codes at quadrant boundaries at ss 0 C

The second-stage latches were open while the strobe was high and closed as it fell. The first stage takes the code on the output's rising edge, four inverters late, and its outputs changed 9 to 38 ps after the strobe fell at tt but 17 to 46 ps before it fell at ss 0 C, because the output's path from the input phases (about 150 ps) stretches far more over corners than the strobe's (about 25 ps). At ss 0 C the clkb copy's latches took q0 of code 48 on one strobe and w0 on the next, the strobe select briefly picked the new quadrant, and one clkb edge was lost on the steps up to codes 32 and 48. Through clkbuf this also cost clk an edge, so the worst clk duty read 72 %.

Hand runs of the pi bench's step deck with the capture clock and strobe probed showed the size of the problem. Over one quadrant the capture clock moves 31 ps against the strobe, and over corners the whole range moves by about 60 ps: from 1 to 32 ps before the falling strobe at ff to 12 to 45 ps after it at ss 0 C, with 19 ps (ff) to 45 ps (ss 100 C) of flop clock-to-output on top. No single strobe edge clears that range.

| Attempt | Change | Result | Run |
|---|---|---|---|
| 1 | first stage on the output's rising edge (design as committed) | ss 100 C: 64 codes held on both copies. ss 0 C: 64 on clk, 62 on clkb (32 and 48 missing) | `signoff sim signoff/prakal.toml pi --corner ss` |
| 2 | first stage on the output's falling edge, net selects following the first stage whenever the net is free, and the quadrant into the strobe select two inverters late | a hand-run transient of both copies at ss 0 C over codes 46, 47 and 48 was clean, but the full run held 63 codes on clkb at ss 0 C (16 missing), 61 at ss 100 C (16, 32, 48) and 62 on clk at tt (31, 32) | `signoff sim signoff/prakal.toml pi --corner ss --at temp=0,100` and `--corner tt --at temp=25` |
| 3 | one second stage for both cores, and the strobe's polarity chosen while rstb is low by a flop that samples the capture clock on the falling strobe | no code lost in the 24-step chain at tt, ff, ss 0 C and ss 100 C, but with the polarity flipped one core's units changed 31 ps before its next rising edge, and at ss 0 C that edge came 12 ps late after the step 28 to 32 | hand runs of the step deck at the four conditions |
| 4 | as 3, but the strobe is fixed so the clk core's units change just after the end phase rises, and the choice opens or clocks a hold stage between the first and second stage; the clkb core's selects follow half a period later | see below | `signoff sim signoff/prakal.toml pi` at each corner |

Attempt 4 is the design now committed. The second stage always takes the code on the rising strobe. While rstb is low the logic holds code 0, and a flop samples the capture clock, two inverters late, on the falling strobe. When the first stage changes near the falling strobe the flop reads high, the hold stage stays open and the code passes straight on to the rising strobe. Otherwise the hold stage closes on the falling strobe, so the code is taken half a period earlier. Either way the hand-over sees at least 17 ps on each side. The choice holds from the release of rstb, because the decision depends on the code.

In the hand runs of attempt 4 the hold stage was left open at tt, ss 0 C and ss 100 C and clocked at ff 0 C. No code was lost on either copy in the 24-step chain of the bench at tt, ss 0 C, ss 100 C, ff 0 C or the three other crossings: every step that ended held still lay within 1.3 ps of its code's held-still phase. Every condition held all 64 codes on both copies (see "Interpolator and clock buffers" in the crossed-corners document for the commands and figures). At ss 0 C that gave 5.7 degrees of INL and at ss 100 C 2.8 degrees, with no code failing to advance. The steps' settling is a separate case, kept in the note on steps across a quadrant boundary.
