# flow: the router's first iteration takes most of the flow's CPU budget

With the one-clock rx_logic (56,744 cells after the clock tree and hold repair) at 30 % utilisation and a
placement density of 0.40, global routing used 15 % of the tracks (32.7 % on M2, 29.8 % on M3) with no
overflow, yet the detailed router's first iteration took 1,923 CPU s (11 min 11 s on 3 threads) and
grew to 15 GB, and ended with 10,237 violations, most of them end-of-line keep-outs on M2 (3,876) and
metal spacing on M1 (1,356). Its pin access took about 390 CPU s more, and global routing had run its
own pin access before that for about as much. Before the router the flow had spent about 2,350 CPU s,
of which about 600 went to 50 passes of setup repair after the clock tree and as many after global
routing, all on map_est's worst endpoint. The run was stopped in the router's second iteration.

That was `flow/run.sh` on the flow files of commit e5b40dd with the RTL of commit b44efa0 (settings of
the table in doc/flow.md but CORE_UTILIZATION 30, PLACE_DENSITY 0.40, 50 setup passes and
DETAILED_ROUTE_END_ITERATION 10), on the machine shared with two other workers.

A smaller core did not help. At 45 % and 0.55 (`signoff sim signoff/prakal.toml flow --corner tt` on
commit 033cd3e, with the stepper's RTL) the router's pin access took 716 CPU s and its first iteration
2,131 CPU s with 12,175 violations, and DETAILED_ROUTE_END_ITERATION = 1 then started a second
iteration, because the router counts from 0 and stops after the iteration numbered.

The flow now routes the 30 % core in iteration 0 alone (DETAILED_ROUTE_END_ITERATION = 0), with 5 setup
passes and no antenna repair after routing, so it ends with the first iteration's violations. On
commit 78b3ad1 that took 4,149 CPU s in all (router 2,612) and left 10,523 violations. The router's
later iterations, which bring the violations down to zero, do not fit in the 3,600 CPU s that CI gives
the flow at this cell count.
