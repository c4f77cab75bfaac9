"""Every step the stepper can make (648), on both interpolator copies: shortest pulse and settling.

Run by `make pi-sweep` outside sign-off. The chain of steps is split into parts that run side by side,
each a chained transient with steps eight periods apart and the bus arrival swept over the clk period.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.pi_bench import LOADS  # noqa: E402
from lane import ngspice, pi_phase  # noqa: E402

CORNERS = {
    "tt": ("TT", 0.70, 25, 1.00),
    "ss": ("SS", 0.665, 100, 1.15),
    "ff": ("FF", 0.735, 0, 0.85),
}
CELLS = ["pi", "clkbuf", "slicer", "slicer_err", "divider"]


def corner_files(folder, corner):
    model, vdd, temp, scale = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {corner}", f".include {kit / 'ngspice' / f'7nm_{model}.pm'}", f".temp {temp}",
                                 f".param vdd={vdd}", f".param rscale={scale}", f".param cscale={scale}",
                                 ".param wscale=1.0", ""]))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
    userinit = folder / "userinit"
    userinit.mkdir(exist_ok=True)
    (userinit / ".spiceinit").write_text(f"osdi {kit / 'osdi' / 'bsimcmg.osdi'}\nset num_threads=1\n")
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SPICE_USERINIT_DIR=str(userinit))


def run_part(folder, index, order):
    part = folder / f"part{index}"
    part.mkdir(exist_ok=True)
    changes = pi_phase.step_changes(len(order) - 1)
    stop = changes[-1] + (pi_phase.STEP_PERIODS + 1) * pi_phase.PERIOD
    lines = pi_phase.deck(order, changes, stop, LOADS, "steps.txt")
    ngspice.run("\n".join(lines), part, "steps")
    time, (supply, ck0, clk, clkb) = ngspice.read_wrdata(part / "steps.txt", 4)
    ngspice.check_end(time, stop)
    vdd = float(np.median(supply))
    result = {"order": order, "pulse": min(pi_phase.shortest_pulse(time, clk, vdd, start=pi_phase.SETTLE),
                                           pi_phase.shortest_pulse(time, clkb, vdd, start=pi_phase.SETTLE))}
    for name, wave in (("clk", clk), ("clkb", clkb)):
        result[name] = pi_phase.settling_to_final(time, ck0, wave, vdd, changes)[0]
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--parts", type=int, default=3)
    parser.add_argument("--only", type=int, action="append", help="run only these parts (from 0)")
    args = parser.parse_args()
    folder = ROOT / "build" / "pi_sweep" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    corner_files(folder, args.corner)

    chain = pi_phase.every_step_order()
    pi_phase.check_order(chain)
    size = -(-(len(chain) - 1) // args.parts)
    orders = list(enumerate(chain[start:start + size + 1] for start in range(0, len(chain) - 1, size)))
    if args.only:
        orders = [item for item in orders if item[0] in args.only]
    with ThreadPoolExecutor(len(orders)) as pool:
        results = list(pool.map(lambda item: run_part(folder, *item), orders))

    report = [f"# written by benches/pi_sweep.py at {args.corner}, parts {[index for index, _ in orders]} of {args.parts}",
              "# old new settling_clk settling_clkb (periods, -1 where the step's final phase was not held still)"]
    worst, unsettled, steps = 0, 0, 0
    for result in results:
        for step, (old, new) in enumerate(zip(result["order"][:-1], result["order"][1:])):
            counts = (int(result["clk"][step]), int(result["clkb"][step]))
            report.append(f"{old:2d} {new:2d} {counts[0]} {counts[1]}")
            steps += 1
            worst = max(worst, *counts)
            unsettled += any(count < 0 or count > 2 for count in counts)
    (folder / "steps.txt").write_text("\n".join(report) + "\n")
    print(f"steps = {steps}")
    print(f"shortest_pulse_ps = {min(result['pulse'] for result in results):.2f}")
    print(f"settling_periods = {worst}")
    print(f"steps_over_two_periods = {unsettled}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
