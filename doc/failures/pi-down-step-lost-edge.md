# pi: a clock period lost on steps down from a quadrant boundary at ss

At ss both interpolator copies lose one clock period on the steps 48 to 42 and 16 to 10 of the pi bench's chained step run, at 0 C and at 100 C. Where the edge should be, clk rises only to 0.13 to 0.18 V, so two rising edges of clk lie 237 to 240 ps apart, and clkb stays high for about 174 ps. The phase after the step is the code's own, so the settling count sees nothing, and the shortest pulse (46.77 ps at ss 100 C) is not affected. With doubled wire loads the steps 0 to 58 and 32 to 26 lose a period as well. At tt and ff no period is lost. A step up by six codes stretches one period to about 141 ps, which is expected.

| Condition | Run | Longest period, clk and clkb (ps) | Steps that lose a period |
|---|---|---|---|
| tt | `signoff sim signoff/prakal.toml pi --corner tt --at temp=25 --at wscale=1`, commit 18f84dc | 140.9, 141.2 | none |
| ss 100 C | pi bench of the `.ci/run` on commit eacc22e | 237.2, 240.8 | 48 to 42, 16 to 10 |
| ss 0 C | the same | 239.9, 241.1 | 48 to 42, 16 to 10 |
| ss 100 C, doubled wires | the same | 240.2, 241.2 | 0 to 58, 48 to 42, 32 to 26, 16 to 10 |
| ff | `signoff sim signoff/prakal.toml pi --corner ff --at temp=0 --at wscale=1`, commit 18f84dc | 143.5, 143.9 | none |

The ss rows were read from the step runs that CI left behind, with `python3 benches/code_latency.py FOLDER` on commit 650a005. pi.sp and clkbuf.sp are the same on eacc22e and 18f84dc.

In the lane a lost clk edge costs the even and error slicers a sample and the divider a count, so the demultiplexed words slip by a bit. The lane bench holds one code for its whole run and the model has no such case, so neither can show it. At 0.4 % offset in the direction where the code falls, the code crosses a quadrant boundary about every two words.

The cause has not been found, and no fix has been tried. These are the steps whose free phase net must change before the units reach the mid net (see "pi: runt pulses and slow settling on steps across a quadrant boundary"), and that note found a memory of the step in the shared phase nets at ss. Probing pe, pm and po through 48 to 42 at ss is the next step. The bench's chain has only six-code steps down from a boundary, so smaller steps from code 16 were run by hand at ss, with the step deck of lane/pi_phase.py, the pi bench's loads and its bus timing, on the order 0, 6, 12, 16, 14, 16, 12, 16, 10 (commit bc13e47, the CI run's ss header and cells). Every step down from 16 lost a period on both copies, while the steps up to 16 and inside the quadrant did not.

| Step | Longest clk period at 0 C (ps) | Longest clk period at 100 C (ps) |
|---|---|---|
| 12 to 16 | 130.7 | 133.0 |
| 16 to 14 | 246.9 | 246.0 |
| 14 to 16 | 127.2 | 128.6 |
| 16 to 12 | 243.3 | 245.8 |
| 16 to 10 | 239.9 | 237.2 |

So at ss the lane loses a clock edge whenever its code walks down through 16, whatever the step, and most likely through 48, where only the six-code step was run. The pi bench now prints longest_period_ps, so every CI run shows this case.
