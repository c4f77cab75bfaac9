"""Plot the eye at the slicer input from a lane run folder."""

import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lane import ngspice  # noqa: E402


def main(folder, output):
    folder = Path(folder)
    summary = json.loads((folder / "eye.json").read_text())
    time, waves = ngspice.read_wrdata(folder / "lane.dat", summary["columns"])
    ui, first, last = summary["ui"], summary["first"], summary["last"]
    inside = (time >= first) & (time < last)
    phase = ((time[inside] - summary["phase"]) % (2 * ui)) / ui
    volts = waves[0][inside] * 1e3

    # one trace per two UI, broken where the fold wraps
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    figure, axes = plt.subplots(figsize=(7, 4), dpi=100)
    for piece_time, piece_volts in zip(np.split(phase, breaks), np.split(volts, breaks)):
        axes.plot(piece_time, piece_volts, color="tab:blue", linewidth=0.5, alpha=0.5)
    for sample in summary["samples"]:
        for turn in (0, 1):
            axes.axvline(sample / ui + turn, color="tab:red", linewidth=1)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("slicer input (mV differential)")
    axes.set_title(f"Slicer input, lane bench at {summary['corner']} (ngspice, schematic): "
                   f"{summary['height_mvppd']:.0f} mVppd, {summary['width_ui']:.2f} UI, {summary['bits']} bits", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: show.py RUN_FOLDER [PNG]")
    corner = json.loads((Path(sys.argv[1]) / "eye.json").read_text())["corner"]
    output = Path(sys.argv[2]) if len(sys.argv) == 3 else ROOT / f"build/plots/eye_{corner}.png"
    output.parent.mkdir(parents=True, exist_ok=True)
    main(sys.argv[1], output)
