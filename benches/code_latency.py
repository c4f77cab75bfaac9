"""Code latency of the transistor lane, by hand from the folders of a pi bench run and a lane bench run.

    python3 benches/code_latency.py build/signoff/prakal.sim.pi/spec/pi/tt_temp_25_wscale_1.0 \
        --lane build/signoff/prakal.sim.lane/spec/lane/tt_wscale_1.0
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lane import ngspice, pi_phase  # noqa: E402

# lane.dat holds the slicer input, clk, clkb, ck2, the supply current and ck0 ahead of the 12 outputs
LANE_COLUMNS = 18
LANE_CLK, LANE_CK2 = 1, 3


def step_table(folder):
    """One line a step of the pi bench's lane-rate step run, and each copy's latency and longest period."""
    time, waves = ngspice.read_wrdata(folder / "pi_held.txt", 4)
    ngspice.check_end(time, pi_phase.held_run()[3])
    sweep = pi_phase.held_figures(time, *waves)
    time, (supply, ck0, clk, clkb) = ngspice.read_wrdata(folder / "pi_steps.txt", 4)
    ngspice.check_end(time, pi_phase.lane_run()[2])
    figures = pi_phase.lane_figures(time, supply, ck0, clk, clkb, sweep)
    vdd = float(np.median(supply))
    clk_rises, _ = pi_phase.crossings(time, clk, vdd / 2)
    arrival = pi_phase.delays_after(clk_rises, figures["changes"])

    print("# step   bus change after clk   clk: delay, edge   clkb: delay, edge")
    states = figures["states"]
    for index, (old, new) in enumerate(zip(states[:-1], states[1:])):
        lines = [f"{figures[name]['latency'][index] * 1e12:6.1f} ps, {figures[name]['edges'][index]:2d}" for name in ("clk", "clkb")]
        print(f"# {old} to {new}   {arrival[index] * 1e12:6.1f} ps   {lines[0]}   {lines[1]}")
    for name in ("clk", "clkb"):
        copy = figures[name]
        print(f"latency_min_ps_{name} = {copy['latency'].min() * 1e12:.1f}")
        print(f"latency_max_ps_{name} = {copy['latency'].max() * 1e12:.1f}")
        print(f"moved_edge_min_{name} = {copy['edges'].min()}")
        print(f"moved_edge_max_{name} = {copy['edges'].max()}")
        print(f"arrivals_shown_{name} = {copy['shown']}")
        print(f"settling_error_ps_{name} = {copy['errors'].max():.3f}")
        print(f"longest_period_ps_{name} = {copy['period']:.1f}")


def ck2_delay(folder):
    """Delay of ck2's edges after the clk rising edge that toggles them, over the lane run."""
    time, waves = ngspice.read_wrdata(folder / "lane.dat", LANE_COLUMNS)
    clk, ck2 = waves[LANE_CLK], waves[LANE_CK2]
    vdd = float(np.max(clk))
    clk_rises, _ = pi_phase.crossings(time, clk, vdd / 2)
    rising, falling = pi_phase.crossings(time, ck2, vdd / 2)
    # skip the divider's start from reset
    edges = np.sort(np.concatenate([rising, falling]))
    edges = edges[edges > time[-1] / 4]
    if len(edges) < 4:
        raise ngspice.SimulationError(f"ck2 has only {len(edges)} edges in the last three quarters of the run")
    delays = pi_phase.delays_after(clk_rises, edges) * 1e12
    print(f"ck2_delay_min_ps = {delays.min():.1f}")
    print(f"ck2_delay_max_ps = {delays.max():.1f}")
    print(f"ck2_edges = {len(edges)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("pi", type=Path, help="folder of a pi bench run")
    parser.add_argument("--lane", type=Path, help="folder of a lane bench run at the same corner")
    arguments = parser.parse_args()
    step_table(arguments.pi)
    if arguments.lane:
        ck2_delay(arguments.lane)
    return 0


if __name__ == "__main__":
    sys.exit(main())
