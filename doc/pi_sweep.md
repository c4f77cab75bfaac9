# Interpolator step sweep

The code stepper can make 648 distinct steps: up to six codes either way, and across a quadrant boundary only to or from the boundary code. `make pi-sweep` (benches/pi_sweep.py) runs all of them on both interpolator copies with their clock buffers and the lane's clock loads. One closed chain of codes makes every allowed step exactly once, and the chain is split into parts that run side by side, each a chained transient with the bus arrival moved across the clk period from step to step. The logic steps the code at every ck2 edge (every two clk periods), but a step reaches the clock 2.1 to 5.4 periods after its bus change (see "Lane: the interpolator applies a code later than the model assumes" in the failure notes), so the runs space the steps eight periods apart to leave every step's settling inside its hold. Each step is judged against its own phase at the end of its hold, so the run can use a 3 ps largest time step, and the shortest high or low pulse of clk and clkb is reported. The full sweep costs about 2.5 CPU hours at tt and was not run here.

## Result at tt

Only part 0 of 12 was run (`python3 benches/pi_sweep.py --corner tt --parts 12 --only 0`, 54 of the 648 steps), on the two separate pi cells that came before the cell holding both copies. The sweep has not been rerun on the present cell.

| Figure | Value |
|---|---|
| steps | 54 |
| shortest_pulse_ps | 34.75 |
| settling_periods (worst) | 3 |
| steps over two periods, or not held still by the end of the hold | 13 |

The steps that miss are listed in build/pi_sweep/tt/steps.txt after a run. In this part they are steps down from a boundary (16 to 10, 20 to 16, 26 to 20) and some single-code steps, where one copy had not held its phase still within the hold. The failure notes on boundary steps and on the clkb copy's lost codes give the causes found so far. The other 594 steps have not been run.
