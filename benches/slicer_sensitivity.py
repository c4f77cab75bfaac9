"""Each device's share of a slicer's offset sigma, from a 10 mV shift on one device at a time.

Run by hand on the folder of a slicer_offset run, whose header and cells it reuses:
    python3 benches/slicer_sensitivity.py build/signoff/prakal.sim.slicer_offset/spec/slicer_offset/ss slicer_err --code 63
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import slicer_offset as bench  # noqa: E402

SHIFT_V = 10e-3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of a slicer_offset run")
    parser.add_argument("cell", choices=("slicer", "slicer_err"))
    parser.add_argument("--code", type=int, default=bench.ERROR_CODE, choices=range(64), metavar="0..63",
                        help="thr_dac code of the error slicer")
    arguments = parser.parse_args()
    bench.ERROR_CODE = arguments.code

    folder = arguments.run.resolve()
    vdd = bench.use_run(folder)
    work = folder / f"sensitivity_{arguments.cell}_{arguments.code}"
    work.mkdir(exist_ok=True)

    cell = bench.read_cell((folder / "cells.spice").read_text(), arguments.cell)
    cells, units = {}, bench.both_histories("nominal", cell.name, cell.name)
    for device in cell.devices:
        subckt = f"{cell.name}_{device.name.lower()}"
        cells[subckt] = bench.shifted_cell(cell, subckt, {device.name: SHIFT_V})
        units += bench.both_histories(f"shift_{device.name.lower()}", cell.name, subckt)

    # the nominal threshold first, then every shifted copy about it
    low, high = (-bench.SEARCH_SPAN_V, bench.SEARCH_SPAN_V) if cell.name == "slicer" else bench.ERROR_RANGE_V
    runs = []
    found = bench.search(units[:2], cells, [low] * 2, [high] * 2, work, vdd, runs)
    middles = np.array([found[0] if unit.after == "high" else found[1] for unit in units[2:]])
    shifted = bench.search(units[2:], cells, middles - bench.SEARCH_SPAN_V, middles + bench.SEARCH_SPAN_V, work, vdd, runs)
    thresholds = dict(zip((unit.label for unit in units), np.concatenate((found, shifted))))

    centre, memory = bench.centre_and_memory(thresholds, "nominal")
    print(f"error_code = {arguments.code}")
    print(f"nominal_mv = {centre * 1e3:.3f}")
    print(f"nominal_memory_mv = {abs(memory) * 1e3:.3f}")
    total = 0.0
    for device in cell.devices:
        gain = (bench.centre_and_memory(thresholds, f"shift_{device.name.lower()}")[0] - centre) / SHIFT_V
        share = gain * bench.SIGMA_ONE_FIN_V / np.sqrt(device.fins)
        total += share ** 2
        print(f"# {device.name:8s} {device.fins:3.0f} fins  gain {gain:+.3f}  share {share * 1e3:+.2f} mV")
    print(f"predicted_sigma_mv = {np.sqrt(total) * 1e3:.3f}")
    print(f"simulations = {len(runs)}")


if __name__ == "__main__":
    main()
