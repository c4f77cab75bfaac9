#!/usr/bin/env python3
"""Sinusoidal jitter tolerance of the model against frequency, from a model bench's parameter file."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lane import lane, ngspice  # noqa: E402

FREQUENCIES_MHZ = (2, 5, 10, 20, 40, 80, 160)
SEEDS = range(1, 5)
STEPS = 6
GAIN_UIPP = 0.2


def grid_step(mhz):
    """Bisection step in UIpp: the bench's 0.025 at 40 MHz and above, scaled up below, where the loop
    follows most of the jitter and the tolerance grows about as 1/f."""
    return lane.SJ_STEP_UIPP * max(1.0, lane.SJ_MHZ / mhz)


def error_gain(params, mhz):
    """The phase error's component at mhz over the jitter's amplitude, on the first seed."""
    options = [f"+seed={SEEDS[0]}", f"+sj_uipp={GAIN_UIPP}", f"+sj_mhz={mhz:g}", f"+bits={lane.SJ_BITS}"]
    figures = lane.run_model(params, "sj", options, f"sj_gain_{mhz:g}mhz")
    if "sj_error_gain" not in figures:
        raise ValueError(f"the sj run at {mhz} MHz printed no sj_error_gain")
    return figures["sj_error_gain"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", type=Path, help="model_params.txt written by the model bench")
    parser.add_argument("plot", type=Path)
    parser.add_argument("--title", required=True, help="the run that wrote the parameters")
    args = parser.parse_args()
    if not args.params.is_file():
        sys.exit(f"{args.params} is missing")

    worst, gains = [], []
    print(f"| Frequency (MHz) | Step (UIpp) | Tolerance (UIpp) | Worst seed | Each seed (UIpp) | Error gain at {GAIN_UIPP} UIpp |")
    print("|---|---|---|---|---|---|")
    for mhz in FREQUENCIES_MHZ:
        step = grid_step(mhz)
        try:
            tolerances = lane.sj_tolerances(args.params, mhz, step, STEPS, lane.SJ_BITS, SEEDS)
            gains.append(error_gain(args.params, mhz))
        except (ngspice.SimulationError, ValueError) as error:
            sys.exit(f"sj_sweep: {mhz} MHz: {error}")
        amplitude, seed = lane.worst_tolerance(tolerances)
        worst.append(amplitude)
        top = " (grid top)" if amplitude >= (2 ** STEPS - 1) * step - 1e-9 else ""
        print(f"| {mhz} | {step:.4g} | {amplitude:.4g}{top} | {seed} | "
              + ", ".join(f"{tolerances[key]:.4g}" for key in SEEDS) + f" | {gains[-1]:.3f} |", flush=True)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5, 5), dpi=100)
    upper.loglog(FREQUENCIES_MHZ, worst, "o-", label=f"worst of seeds {SEEDS[0]} to {SEEDS[-1]}")
    upper.plot([lane.SJ_MHZ], [0.1], "kx", label="0.1 UIpp at 40 MHz")
    upper.set_ylabel("tolerated jitter (UIpp)")
    upper.legend(fontsize=8)
    lower.semilogx(FREQUENCIES_MHZ, gains, "o-")
    lower.set_ylabel(f"error gain, seed {SEEDS[0]}")
    lower.set_xlabel("jitter frequency (MHz)")
    for axis in (upper, lower):
        axis.grid(True, which="both", lw=0.3)
    upper.set_title(args.title, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.plot)


if __name__ == "__main__":
    main()
