"""Running ngspice decks from the benches' scripts."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|no such vector", re.M)


# each deck's CPU seconds, summed over repeated runs of one name
COSTS = {}
CPU_LINE = "* ngspice cpu seconds:"


class SimulationError(RuntimeError):
    pass


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def corner_files():
    """The header and netlist that signoff wrote for this corner."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run the bench through signoff") from None


def workdir():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/hand"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(body, folder, name, includes=()):
    """Run one deck in its own folder and return its log. Any error, a crash or a run cut short raises.

    There is no time-out here: work is bounded by the deck itself, and signoff holds the bench's minutes.
    """
    header, netlist = corner_files()
    lines = [f"* {name}", f".include {header}", f".include {netlist}", *(f".include {Path(path).resolve()}" for path in includes), body, ".end", ""]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines))
    print(f"{Path(folder).name}: {name} started", file=sys.stderr, flush=True)
    before = child_cpu_seconds()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    spent = child_cpu_seconds() - before
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log + f"\n{CPU_LINE} {spent:.2f}\n")
    COSTS[name] = COSTS.get(name, 0.0) + spent
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise SimulationError(f"ngspice failed on {deck} (exit {done.returncode}): {found[0] if found else log[-300:]}")
    return log


def values(log):
    """name = number lines that meas and print write."""
    found = {}
    for name, number in re.findall(r"(?m)^(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)", log):
        found[name.lower()] = float(number)
    return found


def read_wrdata(path, columns):
    """Columns of a wrdata file, which holds a time column before every vector. Returns (time, [vectors])."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"{path} is missing or empty")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path} has {data.shape[1]} columns, not {2 * columns}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def check_end(time, stop):
    """ngspice can stop early and still exit 0 on ASAP7, so a run must reach its stop time."""
    if len(time) == 0 or time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"the transient stopped at {time[-1] if len(time) else 0:.4g} s, before {stop:.4g} s")
