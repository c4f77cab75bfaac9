"""Where the interpolator's capture clock falls after each ck2 edge, for the code bus constraints.

Run by hand at one corner at a time: python3 flow/capture_edge.py --corner ss
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.pi_bench import LOADS  # noqa: E402
from benches.pi_sweep import CORNERS, corner_files  # noqa: E402
from lane import pi_phase  # noqa: E402

PERIODS = 40
SETTLED = 16


def next_edges(launches, captures):
    """Delay from each launch edge to the first capture edge after it; launches with none after them
    are left out, and a capture clock with no edge at all fails."""
    launches = np.asarray(launches, dtype=float)
    captures = np.sort(np.asarray(captures, dtype=float))
    if len(captures) == 0:
        raise ValueError("no capture clock edge")
    index = np.searchsorted(captures, launches, side="right")
    kept = index < len(captures)
    return captures[index[kept]] - launches[kept]


def measure(folder, code):
    period = pi_phase.PERIOD
    stop = PERIODS * period
    lines = pi_phase.deck([code, code], [SETTLED * period], stop, LOADS, "@DATA@")
    lines = [line.replace("v(vdd) v(ck0) v(clk) v(clkb)", "v(vdd) v(xpi.ack) v(clk) v(divider_ck2)") for line in lines]
    time, (supply, ack, _, ck2) = pi_phase._run(folder, f"capture_{code}", lines, stop, [])
    vdd = float(np.median(supply))
    captures, _ = pi_phase.crossings(time, ack, vdd / 2)
    rises, falls = pi_phase.crossings(time, ck2, vdd / 2)
    start = SETTLED * period
    return {edge: next_edges(launches[launches > start], captures) for edge, launches in (("rise", rises), ("fall", falls))}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--codes", type=int, nargs="+", default=[0, 24])
    args = parser.parse_args()
    folder = ROOT / "build" / "capture_edge" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    corner_files(folder, args.corner)
    for code in args.codes:
        for edge, delays in measure(folder, code).items():
            if len(delays) == 0:
                raise SystemExit(f"no capture edge after a ck2 {edge} edge at code {code}")
            print(f"code {code} ck2 {edge}: first capture edge after {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps")


if __name__ == "__main__":
    main()
