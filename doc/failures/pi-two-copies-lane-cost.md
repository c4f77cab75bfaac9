# Interpolator: devices and CPU time of the two-copy clock path

The two-copy interpolator (commit a3faf39 in the history) took clkb from a second copy at the same code with its phases rotated half a period, captured the code in two stages, and set each clock buffer's duty from both copies' rising edges. Its pi bench at ss gave 64 codes, 2.9 degrees of INL and 0 non-monotonic codes at 100 C, and 64 codes and 5.9 degrees on the clk copy at 0 C, with the clk-to-clkb spacing within 0.3 ps of 62.5 ps. In the lane script's held-still characterisation of the merged tree, clkb sat 62.2 to 62.5 ps after clk at tt, ss and ff, against 57.0 to 74.8 ps for the first interpolator in make check on commit 8fcedb9.

It was first kept out of the lane for three reasons. The clkb copy lost codes 32 and 48 at ss 0 C (see "pi: clkb copy loses codes at quadrant boundaries at ss 0 C"). Steps down from a quadrant boundary left 33.7 ps runt pulses and settled in up to five periods. And two copies carried 2,232 devices, so the held-still run took about 25 CPU minutes a corner and the lane bench at tt, ss and ff did not finish within its 45 minutes (`signoff sim signoff/prakal.toml lane --corner tt,ss,ff -j 3 --at wscale=1` on the merged tree, with other runs on the machine).

## Devices

Both copies now sit in one pi cell. The clkb core takes its unit selects from the clk core's select latches half a period later, so the first stage, the second stage, the decode and the strobe and net-select logic exist once. The hold stage and its choice at reset were added for the race.

| Part | Before (two pi cells) | Now (one pi cell) |
|---|---|---|
| clk copy | 1,116 | 1,296 |
| clkb copy | 1,116 | 438 (core, its select latches and one dummy inverter) |
| both copies | 2,232 | 1,734 |

Each copy also drives its own clkbuf of 32 devices, as before.

## Held-still characterisation

The held-still run now simulates the two cores alone (pi_core), with their selects driven from sources through 1 kohm with 10 ps edges, each core's selects changing in its own quiet window, plus both clock buffers and the lane's clock loads. The capture path stays in the pi bench's step run and in the lane. Every code is held three periods and read on its last two rising edges. All figures are at tt, from hand runs of `pi_phase.simulate_held` with the bench's loads on a machine loaded with 8 to 10 other runs, except the first row, which is from the bench.

| Largest time step | Held periods | CPU s | Codes held (clk, clkb) | Largest phase difference to the 0.5 ps run |
|---|---|---|---|---|
| 2 ps (committed) | 3 | 340 (`signoff sim signoff/prakal.toml pi --corner tt --at temp=25 --at wscale=1`) | 64, 64 | 0.34 ps, of which 0.29 ps is a shift shared by every code |
| 3 ps | 3 | 305 | 64, 64 | 0.69 ps |
| 5 ps | 3 | 238 | 64, 64 | 1.65 ps |
| 5 ps | 2 | 177 | 11, 11 | not read |
| 2 ps | 2 | 245 | 27, 27 | not read |
| 0.5 ps (reference) | 4 | 1,345 | 64, 64 | 0 |

The largest step sets the accuracy here: `.option trtol=1` at 5 ps gave the same phases as the default to within 0.01 ps. Two held periods are not enough, because the first edge after a change is still 0.1 to 0.2 ps from its final place.

The held run now costs about 5.7 CPU minutes a corner at tt, against about 25 before and a target of 5. The target is still missed: the step that holds every code within 0.2 ps of the fine-step run is under 2 ps, while a 3 ps step is needed to reach 5 minutes. The 2 ps step was kept, with its 0.34 ps difference, most of it a shift common to all codes that leaves INL, DNL and the clk-to-clkb spacing unchanged.

## Step run

The step run keeps the whole cell and takes a 3 ps largest step, because each step is judged against its own end phase in the same run. At 5 ps the edges of a held code scattered by 0.3 ps from one period to the next, too close to the 0.5 ps settling criterion, and at 2 ps the run cost 1,004 CPU s. At tt the whole bench now costs 914 CPU s (340 for the held run and 574 for the step run, `signoff sim signoff/prakal.toml pi --corner tt --at temp=25 --at wscale=1`), within the 20 minutes set for it. The held run at tt, ss and ff cost 329 to 454 CPU s and the step run 574 to 803 CPU s over the seven conditions in the crossed-corners document, on a machine loaded with 8 to 10 other runs.
