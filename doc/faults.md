# Planted faults

Each fault is a slip that a designer could make in a circuit, the logic or the layout, kept as a patch under `tests/cases/faults/` and listed as a [[fault]] in `signoff/prakal.toml`. Sign-off applies each patch with `patch -p1` to a copy of the project, remakes what the entry's build names, and reruns the one row that the entry names at every corner of that row. The fault counts as caught when that row fails, and a bench that stops with an error doesn't count. The patches are never applied to the design.

| Fault | Patch | Slip | Row that catches it | Without the fault | With the fault |
|---|---|---|---|---|---|
| CTLE degeneration capacitor to ground | `ctle_degeneration_cap_to_ground.patch` | Cdegen returned to vss in place of src_n, so only the positive half of the pair is boosted | model_wake (at most 64 words) | 24, 29 and 9 words at tt, ss and ff | 256, 256 and 256 words |
| Four-fin slicer tail | `slicer_tail_four_fins.patch` | the data slicer's clocked tail drawn with the 4 fins of the precharge devices in place of 20 | slicer_resolve_slow (at most 50 ps) | 30.5 ps at 0 C, 33.2 ps at 100 C | 52.3 ps at 0 C, 55.8 ps at 100 C |
| Wake slope variance left out | `map_est_wake_slope_variance.patch` | on wake, map_est takes one word's random-walk variance into P22 in place of the sum over the idle | logic_failures (at most 0 checks) | 0 | 1 |
| Cell derate of 2 % in the flow | `flow_cell_derate_two_percent.patch` | the constraints derate cell delays by 0.98 and 1.02 in place of 0.95 and 1.05, so the flow repairs and reports its slack with too little margin | flow_derate (at least 5 %) | 5.00 % | 2 % |

## The circuit faults

The CTLE fault is aimed at the model. The model bench takes the pulse response at the slicer input from the transistor front end, so anything that changes the CTLE's response reaches the model through that pulse. With the capacitor on one side only, the pulse peak at tt falls from 91.5 to 67.9 mV and its shape changes enough that the slope factor goes from 0.37 to 1.26 and the main-cursor slope changes sign. rx_logic still finds a code and a threshold, so the bench runs to the end, but after 13, 4 and 14 of the 32 wakes at tt, ss and ff the errors go on for more than 64 words, and after the worst wake at each corner they last through all 256 words that the model watches. Without the fault no wake at tt goes past 64 words. We aim at model_wake because it is the cheapest model figure to compute (one run of 32 wakes, against 16 seeds of 10^6 bits for the PRBS31 errors), and it moves at every corner. The PRBS31 errors fail as well, with 576, 5,706 and 8,033 bits at tt, ss and ff on the worst seed against 0. Note that model_lock moves the other way, to 813, 966 and 6,096 words on the worst seed against 30,675, 2,182 and 20,397.

The slicer fault is aimed at one of the short benches, which runs in under a minute a corner. Four fins in the tail leave the latch too little current to regenerate, so the data slicer resolves 20 mV more slowly at both ends of the slicer row's temperature range. A 2-fin tail (the fin count that a dropped digit gives) is no use as a fault, because the data slicer then doesn't reach 90 % of the supply within the measure's window at ss and 100 C, and the failed measure stops the bench rather than failing the row. That was seen in ngspice on the slicer deck of the .ci/run on commit 023cd63, with the tail edited in its netlist.

## The logic fault

The logic fault is caught by the logic bench's long_idle case, whose check on the growth of P22 fails. Every other check of the bench still passes, so the catch relies on that check, which compares P22 before and after the idle with K_v over the idle's length and the slope's widening on wake. Since P22 is widened by 1 (code a word)² on every wake, the wake case's idle of 1,000 words (0.42 (code a word)² of walk) stays within its factor of 1.5 with the fault, and only the 10,000 words of long_idle show it. With the estimator of commit eae957c the logic bench gave 0 failures without the patch and 1 with it (`python3 benches/logic_bench.py` on a copy with the patch applied), besides the cursors case's listed miss.

## The layout fault

The layout fault is a slip in the flow's constraints: the cell delay derate typed as 2 % in place of 5 %, which lets the flow close setup and hold with less on-chip variation than the specification asks. The flow bench reads the derate back from the constraints that the timer writes at the end, so the flow_derate row falls to 2 % and fails. In the .ci/run on commit 21de188 the flow bench gave 5.00 % without the fault and 2 % with it, and the other three faults were caught again: the CTLE fault by model_wake with 256 words at tt, ss and ff, the slicer fault by slicer_resolve_slow (52.3 and 55.8 ps at 0 C and 100 C), and the logic fault by logic_failures (one failed check). The flow fault costs CI a second flow run, about 36 minutes and 5,000 CPU s. It takes the place of a first layout fault, hold repair switched off, which could not count as caught, because flow_hold_slack already fails without it (−0.0739 ns at the fast corner on five input paths, `doc/flow.md`), and sign-off takes a fault as caught only by a check that passes without it. That fault comes back once the hold row holds.

## Runs

Every figure with the fault comes from `PATH=build/venv/bin:$PATH TMPDIR=/tmp signoff sim signoff/prakal.toml BENCH --corner CORNER` on a copy of the project at commit e49de37 with the patch applied, one corner at a time for the model bench. The patches are those committed in e9189a8. The figures without the fault are from the .ci/run on commit 023cd63, whose circuits, logic and model equal those of e49de37. The logic bench was also rerun on e49de37 without a patch and gave 0 failures. In the .ci/run on commit bc6b47f, after the wake gear took the same slope step limit as the lock gear, all three were caught again: the CTLE fault by model_wake with 256 words at tt, ss and ff (25, 37 and 34 without it), the slicer fault by slicer_resolve_slow, and the logic fault by logic_failures (one failed check, the long_idle case's P22 growth).

The layout fault's figure without the patch comes from the flow bench, `signoff sim signoff/prakal.toml flow --corner tt` on commit 78b3ad1.
