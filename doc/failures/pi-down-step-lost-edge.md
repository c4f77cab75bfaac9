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

The bench's chain has only six-code steps down from a boundary, so smaller steps from code 16 were run by hand at ss, with the step deck of lane/pi_phase.py, the pi bench's loads and its bus timing, on the order 0, 6, 12, 16, 14, 16, 12, 16, 10 (commit bc13e47, the CI run's ss header and cells). Every step down from 16 lost a period on both copies, while the steps up to 16 and inside the quadrant did not.

| Step | Longest clk period at 0 C (ps) | Longest clk period at 100 C (ps) |
|---|---|---|
| 12 to 16 | 130.7 | 133.0 |
| 16 to 14 | 246.9 | 246.0 |
| 14 to 16 | 127.2 | 128.6 |
| 16 to 12 | 243.3 | 245.8 |
| 16 to 10 | 239.9 | 237.2 |

So at ss the lane loses a clock edge whenever its code walks down through 16, whatever the step, and most likely through 48, where only the six-code step was run.

## Cause

The even net is free at code 16, and so is the mid net that blends it. On a step down to 14 the even net must change from ck180 to ck0, and the mid net must show the new phase before pairs 6 and 7 move onto it from the end net. The net's select latch is open only while the strobe is low (and the net is free), so the net changes in the same strobe period as the units, about 35 ps ahead of them. At ss that is not enough.

We probed the clk core through 16 to 14 with the same step deck on the order 0, 6, 12, 16, 14 (cells of commit aee2272, which are those of the CI run, with the CI run's ss header, and at tt with 0.70 V, 25 C and nominal R and C). Times are from the start of the run.

| Event (ps) | ss 100 C | ss 0 C | tt |
|---|---|---|---|
| first stage takes code 14 (xq falls) | 4507.7 | 4497.6 | 4571.9 |
| net select latch opens (eopen rises) | 4587.6 | 4581.9 | 4566.9 |
| esel falls | 4629.4 | 4620.8 | 4604.1 |
| ck0 rises at the source | 4632.6 | 4632.6 | 4632.6 |
| even net falls | 4727.1 | 4725.2 | 4618.7 |
| mid net (pm) falls | 4777.5 | 4773.7 | 4641.6 |
| pairs 6 and 7 come onto pm (sm7 rises) | 4665.3 | 4659.8 | 4642.3 |
| longest clk period (ps) | 246.0 | 246.9 | 151.2 |

At ss the first stage changed 10 ps before the previous open window closed, too late for the latch, and in the next window the latch and its load (the net muxes of both cores) took about 40 ps. esel therefore fell 3 to 12 ps before ck0 rose, while ckb0 was already falling, so the even net got no edge of the new phase and stayed high for 130 ps (4597.3 to 4727.1 at 100 C). pm should have fallen at about 4652 for code 14 and stayed high until 4777.5. When the units came onto it, the end net po fell (4663.6), and the twelve units on po pulled blend up while the four on pm held it down. Blend rose 15.5 ps late (4709.6) and fell again at 4731.5 when po rose. Its 22 ps high pulse (32 ps at 0 C) did not pass the restore chain, so piout stayed high from 4653.3 to 4849.7 and clk had no rising edge between 4700.5 and 4946.5. At tt esel fell 28 ps before ck0 rose, so the even net fell at once and pm fell 0.7 ps before the units arrived. tt has almost no margin either, which shows as its 151 ps period.

The clkb core shares esel and osel and loses its period too. 48 to 42 is the same case half a period round, and 0 to 58 and 32 to 26 switch the odd net.

## Attempt 1: net select latches open whenever their net is free

In commit f29a18f the strobe term was taken out of eopen and oopen, so each net's select latch follows the first stage for as long as the unit selects leave its net unused. The net then changes as soon as the first stage has the code, one strobe period or more ahead of the units. (The note "pi: runt pulses and slow settling on steps across a quadrant boundary" tried the same change, its attempt 3, against a 3 ps late edge and saw no effect there.)

Hand runs of the order 0, 6, 12, 16, 14, 16, 12, 16, 10 with the step deck as above, on the cell of commit f29a18f, gave these longest periods (clk, clkb):

| Step | ss 0 C (ps) | ss 100 C (ps) | tt (ps) |
|---|---|---|---|
| 16 to 14 | 125.0, 125.8 | 125.0, 125.6 | 149.9, 149.3 |
| 16 to 12 | 125.1, 126.8 | 246.2, 242.9 | 140.1, 140.3 |
| 16 to 10 | 125.3, 127.9 | 125.3, 127.4 | 131.5, 132.1 |

The same order on the unchanged cell at ss 100 C gave 246.0, 245.8 and 237.2 ps on clk. At 16 to 14 at 100 C, where this run's bus change came at another point of the period and the first stage took the code at 4633.3, esel fell at 4668.2, the even net at 4726.6 and pm at 4777.5, 12.6 ps before the units (4790.1). The period still lost at 16 to 12 at 100 C has another cause. Its bus change reached the first stage 18 ps before the capture edge (ack rises at 6448.1), which took q0 on that edge and the weight bits one period later (qr0 falls at 6514.7, wr0 rises at 6603.1). The torn code 0 reached the unit selects for one strobe period (se0 high from 6672.3 to 6781.4) and put every unit on the start net. The pending item pi_code_capture is meant to keep the bus clear of that edge. With every bus change of the same run moved 60 ps later, the three steps at ss 100 C gave 125.1, 125.1 and 125.3 ps on clk and 125.6, 126.4 and 127.4 ps on clkb.

The pi bench on commit f29a18f held every row at ss 0 C, ss 100 C and ss with doubled wires, and ran at tt and ff as well. The held-still figures are unchanged, because the held-still run drives the selects directly. The figures before the change are those of the first table, from the CI run at ss and from commit 18f84dc at tt and ff, with the tt and ff pulse and settling figures of commit 36c53ee (see "Interpolator and clock buffers" in Crossed corners). The devices of all three cells are those from before the attempt.

| Condition | Command | longest_period_ps, before and after | Steps that lose a period | shortest_pulse_ps, before and after | settling_periods, before and after |
|---|---|---|---|---|---|
| ss 100 C | `signoff sim signoff/prakal.toml pi --corner ss --at temp=100 --at wscale=1` | 240.8, 138.59 | none | 46.77, 46.63 | 3, 3 |
| ss 0 C | `signoff sim signoff/prakal.toml pi --corner ss --at temp=0 --at wscale=1` | 241.1, 139.23 | none | 48.57, 48.45 | 3, 3 |
| ss 100 C, doubled wires | `signoff sim signoff/prakal.toml pi --corner ss --at temp=100 --at wscale=2` | 241.2, 237.85 | 32 to 26 on clkb | 50.35, 46.85 | 2, 3 |
| tt | `signoff sim signoff/prakal.toml pi --corner tt --at temp=25 --at wscale=1` | 141.2, 141.22 | none | 46.52, 46.86 | 2, 2 |
| ff | `signoff sim signoff/prakal.toml pi --corner ff --at temp=0 --at wscale=1` | 143.9, 143.85 | none | 47.50, 47.49 | 2, 2 |

codes_measured, inl_deg, nonmonotonic_codes, duty and spacing_error_ps were the same as before at every condition (64, 0.520, 0, 50.426 and 50.391 %, 0.285 ps at ss 100 C, for example).

With doubled wires the steps 0 to 58, 48 to 42 and 16 to 10 no longer lose a period, but 32 to 26 still does on clkb. The shortest pulse there fell by 3.5 ps and the settling grew to three periods, and at ss 0 C, ss 100 C and ff the shortest pulse is 0.12, 0.14 and 0.01 ps shorter than before. So the attempt was taken back in commit e5fc209 and the cell is as it was.

A hand run of the order 0, 6, 12, 16, 22, 28, 32, 26 at ss 100 C with doubled wires on the attempt's cell, with each bus change 31.25 ps into the clk period as for 32 to 26 in the bench, lost the same clkb period (237.8 ps). The clkb core shares osel with the clk core, and osel fell at 7595.9 ps, 5 ps before that core's new phase (ck270) rose, so its odd net again kept its level for 130 ps (7568.8 to 7699.4). Its mid net still fell 20 ps before the units moved (7751.0 against 7771.6), but the step left a 27.8 ps low pulse on pioutb (7834.8 to 7862.6), against 47.5 ps a period earlier, and clkbuf gave no clkb edge for it. During the same step the strobe sy moved 31 ps earlier, and on the way it was low for 43.1 ps and high for 41.6 ps (7733.4 to 7818.1), where it is otherwise low for about 54 ps and high for about 71 ps. A fix must therefore give both cores their new net phase a full period before their own units move, and keep the step's short pulse within what clkbuf takes with doubled wires.
