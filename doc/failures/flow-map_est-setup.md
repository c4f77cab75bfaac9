# flow: map_est's update is about twenty word periods long

Timed at the kit's slow corner with the flow's constraints, the synthesised netlist (before placement, ideal clocks) misses setup by 19.18 ns against the 952 ps word clock. The worst path runs from map_est's idle word count to P12 through 511 cells: the covariance carried over an idle, propagated over the count and then updated with the word's samples, all in one word clock cycle. The next worst group is the stepper's targets, from the estimate's phase and slope to deser2's code registers in one ck2 period (−8.75 ns), because the target of each quarter word is a product of the slope.

| Path | Slack at the slow corner (ns) |
|---|---|
| estimator.idle_words to estimator.p12 | −19.18 |
| estimator.tau to serdes.rise_code | −8.75 |
| fall_code to pi_w, before any buffering | −0.26 |

These come from OpenSTA on `1_synth.odb` and `1_synth.sdc` of the flow's synthesis (settings of commit 71ecebb), with the kit's slow and fast RVT Liberty loaded as two corners.

repair_timing in the floorplan stage moved the worst slack by about 3 ps an iteration (−19,176.6 to −19,064.2 ps in 30 iterations, about two minutes), so it would not have ended. Setup repair was then held off with a setup margin of −1 µs. It now runs again with no margin override, on the worst endpoint for 5 passes at each repair step (flow/repair_limits.tcl), and the bench prints the slack as it comes out of the flow.

No sizing or buffering closes a path twenty times the period. The estimator needs its update split over several word clock cycles, with the idle propagation taken out of the per-word path, and the stepper's target products need a register stage. Both change the loop's latency, which the model and PREDICT_WORDS must then follow.

With rx_logic on one clock and two cycles (952 ps) for paths among the word-rate registers, the routed layout of the flow bench still missed setup by 20.91 ns at the slow corner and 9.18 ns at the fast corner, both on map_est's path to estimator.p12 (`signoff sim signoff/prakal.toml flow --corner tt` on commit 78b3ad1).
