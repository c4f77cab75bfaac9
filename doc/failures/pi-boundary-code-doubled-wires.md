# pi: code 48 not held still at ss with doubled wire loads

At ss 100 C with every wire load doubled, the held-still run held 63 of 64 codes on both copies. Code 48 was missing, and the worst duty read 53.8 % (`signoff sim signoff/prakal.toml pi --corner ss --at temp=100 --at wscale=2` on commit 6a59675). A code counts as held when the last two edges of its window agree within 0.5 ps. At code 48 the window held one edge of code 47 and two of code 48, and the first edge of code 48 came 0.53 ps after the second.

Up to the results, the figures come from hand runs at ss 100 C with doubled wires, on commit 6a59675 with the changes named. Most are from the held-still deck of lane/pi_phase.py over a few codes, and the others from its step deck or the scratch deck described below.

## Cause

The step from 47 to 48 switches the even net from ck180 to ck0, while the units sit on the odd net, the start net of quadrant 3. The odd net does not change phase, yet its rising edge moved from 122.88 ps after ck0 at code 47 to 122.69 ps at code 48. The mid stage (Xmidm) takes both nets, and its slow node loads the odd net differently with even high or low as odd rises. On the first odd edge after the switch even was still high, as in quadrant 2, so that edge kept the old timing. It was 0.19 ps late on the odd net, 0.27 ps on po, 0.44 ps on piout and 0.53 ps on clk. With single wire loads the same edge was 0.42 ps late, just inside the limit.

Setting the wire loads of one group back to single scale, with the rest doubled, showed which loads added to it:

| Wire loads at single scale | Code 48, first edge against the second (ps) |
|---|---|
| none | 0.53 |
| even, odd, evenb and oddb | 0.40 |
| every net of pi_core and pi_mid | 0.32 |
| pi_unit | 0.64 |
| clkbuf | 0.58 |

The 53.8 % duty has a separate cause. clk falls on the reset pulse, which has one inverter more than the set pulse, and the reset pulse's 2-fin NAND stack was slowed further by the doubled wires.

## Fix

The mid stage now has its own drivers (even_mid and odd_mid), so the even and odd nets drive only their own pre-interpolation stage and no longer see the other net. With 2-fin drivers the odd net's edge stayed within 0.02 ps across the step and the first two edges of code 48 agreed within 0.02 ps, but the mid net came 2 ps later than before and the steps in the upper half of quadrant 2 shrank to 1.5 ps. With 4 fins the mid net lies 16.7 ps after the start net and 14.3 ps before the end net. The strobe mux carries a matching 4-fin inverter, so it keeps the same load as the net muxes.

The new drivers moved the interpolator's timing by about a picosecond, and that exposed a memory in clkbuf. At ss with doubled wires the interpolator output stays low for only about 40 ps, so the three-inverter chain of the set pulse has not recovered when the next rising edge arrives, and the set delay follows the previous low time. After a step up the first low time is about 3 ps longer. With the new drivers and the 3-fin reset stack below, the full bench held 48 codes on each copy, with codes 4 to 7 of every quadrant missing. We measured the effect in a scratch deck of both clock buffers and the lane's clock loads, driven through two inverters from PWL sources, by moving one falling edge of the input 3 ps earlier:

| clkbuf | Set delay (ps) | Change on the next edge (ps) |
|---|---|---|
| before the fix | 49.61 | -1.21 |
| reset NAND stack at 3 fins | 49.77 | -1.20 |
| as above, slvt pull-up on the last inverter of each chain | 48.34 | -0.47 |
| as above, slvt also on the middle inverter's pull-down | 47.90 | +0.02 |
| as above, slvt also on the first inverter's pull-up | 47.88 | +0.25 |

The blend node also keeps part of the previous code, because it rises only to about 0.54 V at ss. With the chain fully recovered (the fourth row) the first clk edge after a step came about 0.5 ps late, and a hand run over codes 2 to 9 lost codes 4, 5 and 8 on clk. With only the last pull-up on slvt (the third row) the slightly shorter set delay after a longer low time offsets most of the blend's memory, and the same run held every code on both copies with the first and second edges within 0.40 ps. The committed clkbuf uses the third row.

The reset pulse's NAND stack is now 3 fins, which brings the duty to about 51 %. Making the inverter after it 3 or 4 fins gave only 52.7 to 52.8 %, and 4 fins there with the set pull-up at 7 fins gave 51.9 %.

The new timing also left the capture clock short. Over codes 2 to 10 the interpolator output is high for 81 to 84 ps of the period at ss with doubled wires (77.6 to 80.3 ps before the change), so r2 is high for about 44 ps, and the chain of four 1-fin inverters cut the capture clock's low phase to 27.5 ps. It then fell only to 0.14 V, and the clock stayed at the first step's code. The bench's chained step run at ss 100 C with doubled wires on commit 440771c held every edge at code 6's phase from the first step on, so it reported 46 of 48 step-copies not held still (9 periods of settling, the count for a step still moving at the end of its hold). Before the change the capture clock was low for 35.3 ps. The last three inverters of the chain now have 2 fins. The first keeps 1 fin so that r2 and r2b stay equally loaded. A hand run of the step deck over codes 0, 6 and 12 then gave a low phase of 38.8 ps with a full swing, and both steps were taken.

## Results

Commit 36c53ee, whose held-still deck is the same as that of commit 440771c. inl_deg and nonmonotonic_codes are the worse of the two copies, and the duty is the code furthest from 50 %. The worst difference between the last two edges of a held code is given as the margin against the 0.5 ps rule.

| Condition | Command | Codes held (clk, clkb) | inl_deg | nonmonotonic_codes | duty_clk_pct, duty_clkb_pct | spacing_error_ps | Margin, worst last-two-edge difference (ps) | shortest_pulse_ps | settling_periods (clk, clkb) |
|---|---|---|---|---|---|---|---|---|---|
| ss 100 C, doubled wires | `signoff sim signoff/prakal.toml pi --corner ss --at temp=100 --at wscale=2` | 64, 64 | 1.03 | 0 | 51.07, 51.09 | 0.28 | 0.29 | 50.35 | 2, 2 |
| ss 100 C | `signoff sim signoff/prakal.toml pi --corner ss --at temp=100 --at wscale=1` | 64, 64 | 0.52 | 0 | 50.43, 50.39 | 0.29 | 0.19 | 46.77 | 2, 3 |
| ss 0 C | `signoff sim signoff/prakal.toml pi --corner ss --at temp=0 --at wscale=1` | 64, 64 | 3.74 | 0 | 50.22, 50.28 | 0.27 | 0.12 | 48.57 | 3, 3 |
| tt | `signoff sim signoff/prakal.toml pi --corner tt --at temp=25 --at wscale=1` | 64, 64 | 6.87 | 0 | 50.37, 50.43 | 0.24 | 0.28 | 46.52 | 2, 2 |
| ff | `signoff sim signoff/prakal.toml pi --corner ff --at temp=0 --at wscale=1` | 64, 64 | 10.11 | 0 | 50.42, 50.53 | 0.19 | 0.41 | not run to the end | not run to the end |

Every step of the chained run was held still at each condition that finished it. The ff run was stopped during its step run. Its margin at code 48 (0.41 ps on clk, 0.40 ps on clkb) is the thinnest of these runs. Before these changes the same commands gave 8.42, 2.78, 5.70 and 11.23 degrees of INL at tt, ss 100 C, ss 0 C and ff, with duties up to 52.8 % (see "Interpolator and clock buffers" in Crossed corners).

With every code held, the lane at ss no longer stops at its phase table. Both runs below are from commit 36c53ee and compared 136 bits.

| Figure | ss, doubled wires | ss, single wires |
|---|---|---|
| Command | `signoff sim signoff/prakal.toml lane --corner ss --at wscale=2` | `signoff sim signoff/prakal.toml lane --corner ss --at wscale=1` |
| prbs7_errors | 0 | 0 |
| eye_height_mvppd | 128.3 | 126.8 |
| eye_width_ui | 0.900 | 0.899 |
| timing_margin_clk_ui, timing_margin_clkb_ui | 0.405, 0.381 | 0.405, 0.393 |
| energy_pj_per_bit | 0.096 | 0.089 |
| model_code | 39 | 44 |
