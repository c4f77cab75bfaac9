#!/usr/bin/env python3
"""Redraw the datasheet's margin scan and training trace from a sign-off run's folders."""

import argparse
import json
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lane import measure, ngspice  # noqa: E402

MODEL = ROOT / "model/obj_dir/Vlane_model"
EYE_LIMIT_MVPPD = 60


def margin_scan(time, volts, ui, first, last, offsets):
    """Vertical eye opening in volts at each sampling offset (s) from the eye centre, over the bits
    whose centres lie in [first, last). Each bit keeps the side of zero it has at the centre, so the
    opening goes negative once the worst bit of either side crosses zero."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size == 0 or np.any(np.abs(offsets) > ui / 2):
        raise ValueError("offsets must lie within half a UI of the centre")
    eye = measure.eye(time, volts, ui, first, last, 0.0)

    start = np.ceil((first + ui / 2 - eye.centre_s) / ui)
    centres = eye.centre_s + ui * np.arange(start, start + np.ceil((last - first) / ui) + 1)
    centres = centres[centres + ui / 2 <= last]
    if len(centres) < 8:
        raise ValueError(f"only {len(centres)} bits lie inside the window")
    high = np.interp(centres, time, volts) > 0
    if high.all() or not high.any():
        raise ValueError("every bit lies on one side of zero at the eye centre")

    openings = []
    for offset in offsets:
        levels = np.interp(centres + offset, time, volts)
        openings.append(levels[high].min() - levels[~high].max())
    return eye, np.array(openings)


def wrap_offset(instant, centre, ui):
    """Offset of a sampling instant from the eye centre, both modulo the UI, in [-ui/2, ui/2)."""
    return float(np.mod(instant - centre + ui / 2, ui) - ui / 2)


def draw_margin(folder, output, caption):
    folder = Path(folder)
    summary_path = folder / "eye.json"
    if not summary_path.is_file():
        raise ngspice.SimulationError(f"{summary_path} is missing")
    summary = json.loads(summary_path.read_text())
    time, waves = ngspice.read_wrdata(folder / "lane.dat", summary["columns"])
    ui = summary["ui"]
    offsets = np.linspace(-ui / 2, ui / 2, 251)
    eye, openings = margin_scan(time, waves[0], ui, summary["first"], summary["last"], offsets)

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(offsets / ui, openings * 1e3, color="tab:blue", linewidth=1.2, label="opening")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.axhline(EYE_LIMIT_MVPPD, color="grey", linestyle=":", linewidth=0.8, label=f"{EYE_LIMIT_MVPPD} mVppd")
    for sample, name, style in zip(summary["samples"], ("clk", "clkb"), ("-", "--")):
        where = wrap_offset(sample, eye.centre_s, ui) / ui
        axes.axvline(where, color="tab:red", linestyle=style, linewidth=0.8, label=f"{name} sample")
    axes.legend(fontsize=7, loc="lower center")
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("sampling instant from the eye centre (UI)")
    axes.set_ylabel("vertical opening (mVppd)")
    axes.set_title(caption, fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"eye_centre_ps = {eye.centre_s * 1e12:.3f}")
    print(f"centre_opening_mvppd = {openings[len(openings) // 2] * 1e3:.2f}")
    print(f"wrote {output}")


def draw_training(params, output, caption, seed):
    if not MODEL.is_file():
        raise ngspice.SimulationError(f"{MODEL} is missing; build it with make -C model")
    if not Path(params).is_file():
        raise ngspice.SimulationError(f"{params} is missing")
    with tempfile.TemporaryDirectory() as scratch:
        trace = Path(scratch) / "trace.txt"
        done = subprocess.run([str(MODEL), f"+params={params}", "+mode=track", f"+seed={seed}", f"+trace={trace}"],
                              capture_output=True, text=True)
        print(done.stdout, end="")
        if done.returncode != 0:
            raise ngspice.SimulationError(f"the model failed: {(done.stdout + done.stderr)[-300:]}")
        subprocess.run([sys.executable, str(ROOT / "model/plot_training.py"), str(trace), str(output),
                        "--title", caption], check=True)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    margin = commands.add_parser("margin", help="eye opening against sampling instant from a lane run folder")
    margin.add_argument("folder")
    margin.add_argument("output")
    margin.add_argument("--caption", required=True, help="the run that made the folder")
    training = commands.add_parser("training", help="training trace of the model through rx_logic")
    training.add_argument("params", help="model_params.txt written by the model or lane bench")
    training.add_argument("output")
    training.add_argument("--caption", required=True, help="the run that wrote the parameters")
    training.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    try:
        if args.plot == "margin":
            draw_margin(args.folder, args.output, args.caption)
        else:
            draw_training(args.params, args.output, args.caption, args.seed)
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        sys.exit(f"make_plots: {error}")


if __name__ == "__main__":
    main()
