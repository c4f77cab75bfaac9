# pi: lost periods and short pulses in the lane-rate step run

The pi bench's step run makes one stepper move every ck2 edge (see doc/pi_sweep.md). At ss both copies lose a clock period on every full-reach step down that lands on a boundary, with doubled wires they also lose periods in the run up, and with fast devices and R and C at 1.15 a reversal at a boundary leaves a 31 ps pulse. tt and ff hold both rows.

| Condition | Run | longest_period_ps (clk, clkb) | shortest_pulse_ps (clk, clkb) | Steps that miss |
|---|---|---|---|---|
| ss 0 C | `signoff sim signoff/prakal.toml pi --corner ss --at temp=0,100 --at wscale=1`, commit 84e9b8b | 243.88, 229.79 | 48.86, 49.42 | 6 to 0 as (3, 16), 52 to 48 as (2, 16), 36 to 32 as (1, 16), 20 to 16 as (0, 16) |
| ss 100 C | the same | 246.13, 230.53 | 51.54, 52.52 | the first three of those |
| ss 100 C, doubled wires | `signoff sim signoff/prakal.toml pi --corner ss --at temp=100 --at wscale=2`, commit 8011c23 | 284.36, 363.30 | 45.03, 41.17 | up steps from 16 and from 32, down steps onto 32 and 16, the reversals at 16 and at 48 |
| ff 0 C, R and C at 1.15 | `signoff sim signoff/prakal.toml pi --corner ff --at rscale=1.15 --at cscale=1.15 --at temp=0 --at wscale=1`, commit 8011c23 | 155.66, 158.45 | 30.78, 32.09 | 52 to 48 as (2, 16), 20 to 16 as (0, 16), the arrival at 48 going up, the reversals at 16 and at 48 |

The rows allow 150 ps and 40 ps. A step is named here by the move whose bus change came three to six periods before the bad edge. Every bus change is also printed by benches/code_latency.py with its distance after the clk edge before it.

## Full-reach steps down onto a boundary at ss

The stepper lands a boundary reached going down with the label of the quadrant below at full weight (52 = (3, 4) to 48 = (2, 16)). That one move changes the label, takes the units off the mid net onto the end net, swaps the free net (the even net from ck0 to ck180 here), and moves the strobe from the end phase of quadrant 3 to that of quadrant 2. The old stepper landed the same step as (3, 0) and kept every period. The bench lost the period at every bus arrival that it tried, so the capture edge is not the cause.

We probed the clk core with a hand run of the step deck (the pi bench's loads, ss 0 C header and cells of the run above) on the down run (0, 0), (3, 16), (3, 10), (3, 4), (2, 16), (2, 10), (2, 4), (1, 16), (1, 10), (1, 4), one move every 250 ps. It lost the clk period after (2, 4) to (1, 16) (243.5 ps, clk rises at 2852.5 and next at about 3096 ps), which swaps the odd net from ck270 to ck90.

| Event (ps) | Time |
|---|---|
| pair 0 leaves the mid net (sm0 falls) | 2687.4 |
| strobe sy high (about 68 ps otherwise) | 2655.7 to 2817.4 |
| odd net select osel falls | 2867.1 |
| strobe rises, the units of (1, 10) come onto the mid net | 2874.5 |
| odd net, no edge | 2818.8 to 2941.1 |
| clk core blend, 21 ps low pulse | 2900.7 to 2921.9 |
| piout, no rising edge after | 2872.6 |

The strobe quadrant changed in the move, and the strobe stayed high for 162 ps, so the strobe-low window in which the net select latch opens came a period late. The free net then swapped 7 ps before the next move's units came onto the mid net that blends it, which is the mechanism of the note "pi: a clock period lost on steps down from a quadrant boundary at ss".

The same deck with the boundary kept as (3, 0) on arrival, and relabelled alone at the next ck2 edge before going on down ((3, 4), (3, 0), (2, 16), (2, 10), and likewise at 32), kept every period: 130.9 and 128.0 ps at ss 0 C, and 125.9 and 126.9 ps at ss 100 C with doubled wires. That order costs the down direction a ck2 edge in each quadrant, so its reach falls from 21.3 to 16 codes a word. lane/stepper.py is shared with the logic and was not changed, so this is not in the bench. A hand run of the bench's whole chain built with that order (62 moves, the same targets and bus timing, the cells of the runs above) gave these figures.

| Condition | longest period, clk and clkb (ps) | shortest pulse, clk and clkb (ps) |
|---|---|---|
| ss 0 C | 139.3, 139.3 | 48.83, 49.39 |
| ss 100 C, doubled wires | 284.4, 363.3 | 45.68, 41.17 |
| ff 0 C, R and C at 1.15 | 155.7, 158.5 | 30.78, 32.09 |

So it holds both rows at ss 0 C. With doubled wires the run up still loses the same periods, and at the R and C crossing the reversal at 16 still leaves the 30.78 ps pulse, because neither part of the chain changes.

## Doubled wires and the R and C crossing

At ss 100 C with doubled wires the run up lost periods after 16 and after 32 as well. A probe of the first ten moves with the bench's own bus timing showed the first stage's capture clock low for only 41 to 53 ps, and its q0 output toggling three times around the capture edge at 2366.9 ps (2324.8, 2351.0 and 2399.0 ps), after bus changes that came 53 to 56 ps after a clk rising edge. The strobe was low for 117 ps (2452.1 to 2569.6 ps) while the label of (2, 0) passed the second stage (q0s fell at 2506.6 ps).

With fast devices and R and C at 1.15 the 30.78 ps clk pulse (8203.5 to 8234.2 ps) follows the reversals (1, 0), (0, 16), (1, 0) at 16. While (1, 0) is held, the strobe select takes the quadrant of the unit selects, which by then is 1, so the relabel to (0, 16) moves the strobe to quadrant 0 in the same strobe as it swaps the net. sy was high for 31 ps (8232.3 to 8263.6 ps), and the clk core's blend gave pulses of 3 and 13 ps.

## Cause

The strobe select keeps the quadrant of the unit selects' latched label at a quadrant's first code, and that label follows the bus one strobe after it. So a move that changes the label at a boundary, and every down arrival under the present stepper, changes the strobe quadrant in the strobe in which the free net swaps. A strobe that changes quadrant loses or shortens one of its windows, and the net swap then meets the next move's units. The old stepper changed the label at a boundary only on arrival going up and on steps down from a boundary, held eight periods apart in the old bench, which is why these cases did not show before.

The stepper can keep the label on a down arrival and relabel alone on the next edge, as the probe above, at the cost of reach going down. That is not built, because lane/stepper.py is shared with the logic. The circuit fix that was tried is below. The doubled-wire first-stage capture was not followed further.

## Attempt: hold the strobe quadrant at boundary codes

The strobe select was given its own hold loop, enabled only while the second stage holds a weight of 1 to 15 (or while rstb is low), so that a boundary code keeps the strobe quadrant it was reached with under either label. A first version passed the second stage's label when enabled, and the label slipped through before the enable fell on entering a boundary (the clk period after 6 to 0 as (3, 16) was still lost at ss 0 C, 243.6 ps). The second version (commit 72efbe4) passed the unit selects' label, half a strobe behind the enable. The probes ran the first 25 or 31 moves of the bench's chain with its own bus timing, on the header and cells of the runs in the first table with the attempt's pi cell.

| Condition | Moves | longest period, clk and clkb (ps) | shortest pulse, clk and clkb (ps) |
|---|---|---|---|
| ss 0 C | 25 | 136.5, 136.0 | 48.26, 48.70 |
| ss 100 C, doubled wires | 31 | 262.9, 258.9 | 31.1, 22.9 |
| ff 0 C, R and C at 1.15 | 31 | 156.9, 158.3 | 27.7, 28.6 |

So it kept every period through both full-reach runs at ss 0 C, but shortened the pulses with doubled wires and at the R and C crossing (against 41.17 and 30.78 ps in the bench without it), and it was taken back in commit ed31545.

## The down arrival kept on its label, in the bench

The stepper now keeps a boundary reached going down on its own label and relabels it alone at the next ck2 edge (commit 1de06c6), so lane/stepper.py, the RTL and the bench's chain all follow that order. The pi bench then held both rows at ss 0 C and 100 C (139.32 and 138.67 ps, shortest pulse 48.83 ps) and at ff (143.85 ps, 42.93 ps), but lost a period at tt (250.12 ps on clk and 249.87 ps on clkb, `signoff sim signoff/prakal.toml pi --corner tt --at temp=25 --at wscale=1` on commit dd86739). The missing edges fall about 2.5 periods (315 to 330 ps) after the relabel of 48 to (2, 16) on the full-reach run down, and of 16 to (0, 16) at the start of the boundary steps, reached the interpolator, and 76 to 93 ps after the bus change of the next move, to (2, 10) and (0, 15). Those two relabels swap the even net, and their bus changes fell 31 and 47 ps into the arrival sweep. The earlier order held at tt with the same sweep. So each order loses a period on an even-net relabel at some corner, and the strobe select is the common part, because it changes quadrant with the label in both. Holding the strobe quadrant by weight, tried above, was not tried with this order, and the first-stage capture with doubled wires was not followed further.

## The held strobe quadrant with the present order

The held strobe quadrant of commit 72efbe4 was tried once more on the stepper that keeps a down arrival on its label (copies of commit 1be6414 with that pi cell, `signoff sim signoff/prakal.toml pi` at the conditions of doc/pi_sweep.md). It made tt and ff worse and was not kept.

| Condition | longest period, clk and clkb (ps) | shortest pulse, clk and clkb (ps) |
|---|---|---|
| tt | 288.38, 250.86 | 25.94, 27.10 |
| ss 0 C | 139.02, 138.97 | 48.26, 48.70 |
| ss 100 C | 138.48, 138.16 | 46.27, 47.41 |
| ff 0 C | 150.98, 157.52 | 29.64, 30.76 |
| ss 100 C, doubled wires | 250.51, 252.87 | 43.95, 38.60 |

The two lost periods at tt stayed, and the reversals at 16 added two more and runt pulses of 26 to 31 ps. At ff short pulses came about 200 ps after leaving 16 and 48 upward. Every bad edge lies at a boundary whose relabel swaps the even net. Holding the strobe quadrant at a boundary only moves its change to the first move off the boundary or to the reversal, which at tt and ff still lands in the strobe in which the even net swaps. The held-still figures did not move, because the held-still run drives the cores' selects directly and leaves the strobe select out. So three changes have now been tried on the even-net relabel (two stepper orders and the held strobe), and the next is in the circuit: the free net's select must settle before the strobe that first puts units on it, whatever the strobe quadrant does.
