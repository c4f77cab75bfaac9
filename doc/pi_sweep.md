# Interpolator step runs

The logic steps the interpolator at every ck2 edge, two clk periods apart, with one stepper move (lane/stepper.py). A bus state is a quadrant label and a weight of 0 to 16, so a boundary code has two labels: 48 is (3, 0) and also (2, 16), which select the same units and differ only in the phase of the free net. A move either changes the label at a boundary or moves units. A boundary reached going up takes the label of the quadrant above in the move that reaches it, and one reached going down keeps its own label and is relabelled alone at the next edge.

## Lane-rate step run

After the held-still run, the pi bench runs both interpolator copies with their clock buffers and the lane's clock loads through one chain of 62 moves at the lane's rate (`lane_chain()` in lane/pi_phase.py). Every move is `stepper.move` toward a target, and the bus lines are `stepper.bus_levels` of the state. Starting at (0, 0), the chain makes a full-reach run up once round and on to 6, and a full-reach run down across every boundary. Then at 16, 32, 48 and 0 in turn the code arrives going up, reverses down (a label move), steps one code down, goes back up onto the boundary, reverses down and up again, and steps one code up. So every boundary is crossed both ways at full reach, reversed both ways, and left by a single code both ways (48 to 47 is (3, 0), (2, 16), (2, 15), and 48 to 49 is (2, 16), (3, 0), (3, 1)).

The bus changes are two clk periods apart, each moved by the phase that clk carries at its ck2 edge (the state launched three ck2 edges before), as ck2 itself is. Every eighth of the chain they move a further 15.6 ps later, so over the chain the bus arrives at eight points across one clk period. The plan lets the bus reach the interpolator anywhere from 160 to 330 ps after its ck2 edge, more than a period, so every point can occur.

| Figure | Meaning |
|---|---|
| longest_period_ps | longest time between rising edges of clk or clkb after the first bus change, so a lost edge reads about 250 ps |
| shortest_pulse_ps | shortest high or low time of clk or clkb after the first bus change |
| settling_error_ps | largest distance of a state's last edge before the next state reaches the clock from the state's held phase, over both copies |
| latency_min_ps, latency_max_ps, moved_edge_min, moved_edge_max | delay and count of edges from a bus change to the first edge of its state, for each copy |

The held phase is that of the held-still run, moved by the difference that code 0 shows on its last edge before the first change, because the held-still run drives the selects directly with a finer time step. A state's first edge is the first one nearer its held phase than the previous state's, looked for after the previous state's first edge. A label move changes no phase, so it takes the edge count of the nearest step that shows one. Note that at a strobe change a state can be shown on one edge only and the next on three, and the settling error then reads the one edge.

The rows pi_step_longest_period (at most 150 ps) and pi_step_shortest_pulse (at least 40 ps) judge the first two figures at every corner, with their _cold rows at ss 0 C and their _wire2x rows at ss with doubled wires. settling_error_ps enters the timing budget (doc/timing_budget.md).

## Result

| Condition | Run | longest_period_ps (clk, clkb) | shortest_pulse_ps (clk, clkb) | settling_error_ps (clk, clkb) | Step run CPU s |
|---|---|---|---|---|---|
| tt | `signoff sim signoff/prakal.toml pi --corner tt --at temp=25 --at wscale=1`, commit dd86739 | 250.12, 249.87 | 45.66, 46.57 | 3.174, 1.594 | 403.4 |
| ss 0 C | `signoff sim signoff/prakal.toml pi --corner ss --at temp=0,100 --at wscale=1`, a copy of commit 828dd40 with the stepper of commit 1de06c6 | 139.32, 139.29 | 48.83, 49.39 | 6.103, 2.972 | 374.3 |
| ss 100 C | the same | 138.67, 138.33 | 49.58, 50.42 | 4.119, 2.364 | 371.2 |
| ss 100 C, doubled wires | `signoff sim signoff/prakal.toml pi --corner ss --at temp=100 --at wscale=2`, the same tree | 284.36, 363.30 | 45.68, 41.17 | 16.998, 16.609 | not kept |
| ff | `signoff sim signoff/prakal.toml pi --corner ff --at temp=0 --at wscale=1`, commit dd86739 | 143.50, 143.85 | 42.93, 43.78 | 0.504, 0.873 | 435.4 |

The runs in the table used the chain as it was before the full-reach run down was made two moves longer, so that it ended on 16 and left 16 going down only in the boundary steps. The stepper keeps a boundary reached going down on its own label and relabels it alone at the next ck2 edge (commit 1de06c6). With that order the period row holds at ss at both temperatures and at ff, and the pulse row holds everywhere. It fails at tt, where both copies lose a period after the relabel of 48 to (2, 16) and of 16 to (0, 16) on the full-reach run down, and at ss with doubled wires, where the run up loses periods as well. The earlier order, which landed a boundary reached going down on the quadrant below in one move, lost periods at ss and held at tt (runs on commits 84e9b8b and 8011c23). So the same circuit loses a period on one order at one corner and on the other at another, depending on where in the strobe the bus change falls, and the note "pi: lost periods and short pulses in the lane-rate step run" gives the probes and the cause. The crossing with fast devices and R and C at 1.15 is in doc/crossed_corners.md.

The step run costs 371 to 435 CPU s at these conditions, against 574 to 803 for the earlier chain of 24 steps held eight periods each, and the held-still run 215 to 251 CPU s. Each run used one core, with up to two other runs of the bench beside it.

## Full step sweep

The earlier stepper made 648 distinct steps of a code number: up to six codes either way, and across a quadrant boundary only to or from the boundary code. `make pi-sweep` (benches/pi_sweep.py) runs all of them on both copies in one closed chain that makes every step once, split into parts that run side by side, with the steps eight periods apart. It takes codes, not bus states, and so does not follow the present stepper. The full sweep costs about 2.5 CPU hours at tt and was not run here.

Only part 0 of 12 was run (`python3 benches/pi_sweep.py --corner tt --parts 12 --only 0`, 54 of the 648 steps), on the two separate pi cells that came before the cell holding both copies.

| Figure | Value |
|---|---|
| steps | 54 |
| shortest_pulse_ps | 34.75 |
| settling_periods (worst) | 3 |
| steps over two periods, or not held still by the end of the hold | 13 |

The steps that missed were steps down from a boundary (16 to 10, 20 to 16, 26 to 20) and some single-code steps, where one copy had not held its phase still within the hold.
