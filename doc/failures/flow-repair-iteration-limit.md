# flow: repair_timing aborts when its iteration limit is reached

To bound setup repair by a count, flow/repair_limits.tcl first passed `-max_iterations 200` to every
repair_timing call. In the floorplan stage the resizer reached iteration 200 on map_est's worst endpoint
(estimator.p12[11], −17.41 ns at the slow corner) and then stopped on an assertion in the journal
(`std::stack::top()` on an empty stack, from `Resizer::journalEnd` in `repairSetup_Legacy`), so the
floorplan step failed with signal 6 after 3 min 3 s and 457 CPU s. That was `flow/run.sh place` on the
flow files of commit e5b40dd with TNS_END_PERCENT at 5 and `-max_passes 5`.

The limit is now a pass count alone (`-max_passes`), with setup repair on the worst endpoint only
(TNS_END_PERCENT = 0). The iterations of the floorplan run were spent on map_est, whose paths no sizing
can close, at about a second each.
