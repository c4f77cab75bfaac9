# pi: runt pulses and slow settling on steps across a quadrant boundary

On a step down from a boundary (0 to 58, 48 to 42, 32 to 26, 16 to 10) the phase net that was free at the boundary must change phase before the units come onto the mid net, which blends it. Its select latch opened only while the strobe was high, so the net changed about 45 ps before the units moved, while the change needs some 60 ps to pass the pre-interpolation stage. The chained step run at ss 100 C gave clk pulses of 33.9 to 39.2 ps after each of these steps (`signoff sim signoff/prakal.toml pi --corner ss`, first version of the bench, whose settling windows did not yet allow for the capture latency). With the windows moved on by the capture latency, the circuits of that time gave at ss 100 C a shortest pulse of 33.74 ps and a worst settling of 3 periods on clk and 5 on clkb over the 24 chained steps (`signoff sim signoff/prakal.toml pi --corner ss --at temp=0,100`).

| Attempt | Change | Result | Run |
|---|---|---|---|
| 1 | net select latch following the first stage whenever the net is free, together with attempt 2 of the note on the clkb copy's lost codes | taken back with that attempt, so not judged on its own | `signoff sim signoff/prakal.toml pi --corner ss --at temp=0,100` |
| 2 | both cores in one cell, each core's units changing in the quiet window furthest from its next rising edge, the clkb core's selects half a period after the clk core's | at ss 0 C the step 0 to 58 gave clkb edges of 93.38, 96.48, 85.27 and 84.59 ps after ck0 (code 0 sits at 93.17), and the clkb core's own output showed the same 3 ps late edge, so it comes from the cores and not from clkbuf. clk wandered by 0.5 ps for three periods after the same step | hand run of the pi bench's step deck at ss 0 C, steps four periods apart |
| 3 | as 2, with the net select latches open whenever the net is free instead of only while the strobe is low | the same edges within 0.02 ps (96.48, 85.27, 84.59 ps on clkb after 0 to 58), so the time at which the free net changes is not what limits these steps | hand run of the step deck at ss 0 C, steps six periods apart |

Attempt 3 was taken back. With the committed circuits (attempt 2) the bench's chained run settled every step within two periods on both copies at tt and with fast devices at 100 C and 0.665 V. At ss 0 C the steps 58 to 52, 42 to 36, 26 to 20 and 10 to 4 took three periods on clk, and on clkb the boundary steps down and the steps just below them were not held still by the end of their six-period hold. At ss 100 C 14 of the 48 step-copies were not held still, among them steps up such as 16 to 22 on clkb, whose first new edge came four periods after the bus change and 1.2 ps from its end phase (`signoff sim signoff/prakal.toml pi --corner ss --at temp=0 --at wscale=1`, and the same at 100 C). Most of the slow-corner count was the hold itself: at ss the clkb copy's latency reaches about four periods, so a six-period spacing left only two edges to judge. Hand runs of the same step deck with the steps eight periods apart held every step at ss 0 C and 100 C, and the worst settling was three periods, on the steps 0 to 58 and 32 to 26 down from a boundary and 58 to 52, 42 to 36, 26 to 20 and 10 to 4 just below one. Every step up and every other step settled within two periods on both copies. The bench now spaces its steps eight periods apart. The late edge appears on the core whose selects have not yet changed, and after both cores hold the new code their edges still drift by up to 1 ps over three or four periods, so something in the shared phase nets or pre-interpolation stages keeps a memory of the step. Finding it needs the nets pe, pm and po probed through one of these steps, which has not been done.

A second case showed up with fast devices. At ff 0 C the step 44 to 48 gave one clk edge 12 ps ahead of both codes and one clkb edge 29 ps away from both (hand runs of the step deck). The other quadrant crossings of the same run showed no such edge. That step's bus change arrives about 10 ps before the first stage's capture clock, so the first stage can take a torn code for one period. In the lane the bus follows the recovered clock, and the plan's pending item on capturing the bus on one ck4 edge mid-way through its valid window would keep it clear of that edge.
