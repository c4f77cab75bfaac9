"""Flow bench: rx_logic through ORFS, then the figures from the flow's own reports."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ("asap7", "rx_logic", "base")
CORNERS = ("slow", "fast")
DERATE_GROUPS = [("cell_delay", "net_delay"), ("early", "late"), ("data", "clock"), ("rise", "fall")]
ELAPSED = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec\. "
                     r"CPU time: user ([\d.]+) sys ([\d.]+)")


class ReportError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ReportError(f"{path} is missing or empty")
    return path.read_text()


def route_violations(log):
    """The count of the router's last iteration in the detailed route log."""
    counts = re.findall(r"Number of violations = (\S+)", log)
    if not counts:
        raise ReportError("no violation count in the detailed route log")
    last = counts[-1].rstrip(".")
    if not last.isdigit():
        raise ReportError(f"violation count {counts[-1]!r} is not a number")
    return int(last)


def report_values(report):
    """Every figure of the final timing report in ns, keyed by (name, corner)."""
    unit = re.search(r"^time_unit_s (\S+)\s*$", report, re.M)
    if not unit:
        raise ReportError("no time unit in the timing report")
    try:
        scale = float(unit.group(1)) / 1e-9
    except ValueError:
        raise ReportError(f"time unit {unit.group(1)!r} is not a number") from None
    found = {}
    for line in report.splitlines():
        words = line.split()
        if not words or words[0] == "time_unit_s":
            continue
        if len(words) != 3 or words[1] not in CORNERS:
            raise ReportError(f"unreadable timing line {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise ReportError(f"unreadable timing line {line!r}") from None
        # The timer reports a path-less check as about 1e30, which must not pass as a figure.
        if abs(value) > 1e20 or value != value:
            raise ReportError(f"no constrained path behind {line!r}")
        if (words[0], words[1]) in found:
            raise ReportError(f"{words[0]} at the {words[1]} corner is in the timing report twice")
        found[(words[0], words[1])] = value * scale
    return found


def slacks(report):
    """Worst slacks in ns from the final timing report, keyed by (check, corner)."""
    return {(name.removesuffix("_slack"), corner): value
            for (name, corner), value in report_values(report).items() if name.endswith("_slack")}


def worst_slack(report, check, corner):
    found = slacks(report)
    if (check, corner) not in found:
        raise ReportError(f"no {check} slack at the {corner} corner")
    return found[(check, corner)]


def bus_window(report, corner):
    """Earliest and latest change of the interpolator bus after the launching ck2 edge at the port, in ns."""
    found = report_values(report)
    try:
        earliest = found[("bus_arrival_earliest", corner)]
        latest = found[("bus_arrival_latest", corner)]
    except KeyError:
        raise ReportError(f"no bus arrival window at the {corner} corner") from None
    if earliest > latest:
        raise ReportError(f"bus arrival at the {corner} corner ends before it starts")
    return earliest, latest


def derate_percent(sdc):
    """The smallest derate, in percent, over cell and net delays, early and late, data and clock, rising
    and falling, from the SDC that the timer writes back. An early factor above 1 or a late one below 1
    comes out negative. A flag left out covers both of its kinds, as in set_timing_derate."""
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate" or "-cell_check" in words:
            continue
        try:
            factor = float(words[-1])
        except ValueError:
            raise ReportError(f"unreadable derate {line!r}") from None
        known = {"-cell_delay", "-net_delay", "-early", "-late", "-data", "-clock", "-rise", "-fall"}
        if any(word.startswith("-") and word not in known for word in words[1:-1]):
            raise ReportError(f"unreadable derate {line!r}")
        choices = [[value for value in group if f"-{value}" in words] or list(group) for group in DERATE_GROUPS]
        for key in product(*choices):
            factors[key] = factor
    keys = list(product(*DERATE_GROUPS))
    missing = [" ".join(key) for key in keys if key not in factors]
    if missing:
        raise ReportError(f"no derate on {', '.join(missing)}")
    return 100 * min((1 - factors[key]) if key[1] == "early" else (factors[key] - 1) for key in keys)


def cell_count(synth_stat):
    """Cells of the synthesised netlist, from Yosys's statistics."""
    counts = re.findall(r"^\s*(\d+)\s+[\d.Ee+-]+\s+cells\s*$", synth_stat, re.M)
    if not counts:
        raise ReportError("no cell count in the synthesis statistics")
    return int(counts[-1])


def step_times(log):
    """Wall and CPU seconds of one flow step from the line that ORFS ends its log with."""
    match = ELAPSED.search(log)
    if not match:
        raise ReportError("no elapsed time in the step's log")
    hours, minutes, seconds, user, system = match.groups()
    wall = 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
    return wall, float(user) + float(system)


def stage_times(logs):
    """Wall and CPU seconds of every step whose log the flow left, in the flow's order."""
    paths = sorted(Path(logs).glob("[0-9]_*.log"))
    if not paths:
        raise ReportError(f"no step logs in {logs}")
    return {path.stem: step_times(read(path)) for path in paths}


def figures(work):
    logs = Path(work, "logs", *RUN)
    reports = Path(work, "reports", *RUN)
    timing = read(reports / "6_prakal_timing.rpt")
    found = {
        "route_violations": route_violations(read(logs / "5_2_route.log")),
        "setup_slack_ns": worst_slack(timing, "setup", "slow"),
        "hold_slack_ns": worst_slack(timing, "hold", "fast"),
        "derate_percent": derate_percent(read(reports / "6_prakal_applied.sdc")),
        "cells": cell_count(read(reports / "synth_stat.txt")),
    }
    for corner in CORNERS:
        for check in ("setup", "hold", "map_est_setup", "bus_setup", "bus_hold"):
            found[f"{check}_slack_{corner}_ns"] = worst_slack(timing, check, corner)
        found[f"bus_earliest_{corner}_ns"], found[f"bus_latest_{corner}_ns"] = bus_window(timing, corner)
    return found


def main():
    build = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build"))
    work = build / "flow"
    hierarchy = build / "flow_cells"
    for folder in (work, hierarchy):
        if folder.exists():
            shutil.rmtree(folder)
    hierarchy.mkdir(parents=True)

    # The hierarchical synthesis gives the cells by module, as make cells does. Both syntheses are
    # single-threaded, so it runs beside the flow's own.
    sys.path.insert(0, str(ROOT / "flow"))
    import cells

    start = time.monotonic()
    netlist = hierarchy.joinpath("results", *RUN, "1_2_yosys.v")
    with open(hierarchy / "synth.log", "w") as log:
        cells_run = subprocess.Popen([str(ROOT / "flow" / "run.sh"), *cells.RUNS["hierarchical"], str(netlist)], stdout=log,
                                     stderr=subprocess.STDOUT,
                                     env={**os.environ, "PRAKAL_FLOW_WORK": str(hierarchy),
                                          "PRAKAL_FLOW_CORES": "1"})
        done = subprocess.run([str(ROOT / "flow" / "run.sh")], env={**os.environ, "PRAKAL_FLOW_WORK": str(work)})
        cells_code = cells_run.wait()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_seconds = {time.monotonic() - start:.0f}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.0f}")
    if done.returncode != 0:
        print(f"the flow stopped with exit code {done.returncode}", file=sys.stderr)
        return 1
    if cells_code != 0:
        print(f"the hierarchical synthesis stopped with exit code {cells_code}, its output is in "
              f"{hierarchy / 'synth.log'}", file=sys.stderr)
        return 1

    # cells loads this file again under its own name, with its own ReportError
    try:
        steps = stage_times(Path(work, "logs", *RUN))
        found = figures(work)
        modules = cells.by_module(read(hierarchy.joinpath("reports", *RUN, "synth_stat.txt")))
        hierarchy_steps = stage_times(hierarchy.joinpath("logs", *RUN))
    except (ReportError, cells.ReportError) as error:
        print(error, file=sys.stderr)
        return 1

    print(f"cells_hierarchy_cpu_seconds = {sum(cpu for _, cpu in hierarchy_steps.values()):.0f}")
    print(f"flow_cpu_seconds = {sum(cpu for _, cpu in steps.values()):.0f}")
    for step, (wall, cpu) in steps.items():
        print(f"step_{step}_wall_seconds = {wall:.0f}")
        print(f"step_{step}_cpu_seconds = {cpu:.0f}")

    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"derate_percent = {found['derate_percent']:.2f}")
    for name, value in found.items():
        if name.endswith(("_slow_ns", "_fast_ns")):
            print(f"{name} = {value:.4f}")
    print(f"cells = {found['cells']}")
    for name in [*cells.MODULES, *sorted(set(modules) - set(cells.MODULES))]:
        print(f"cells_{name} = {modules[name]['cells']}")
    print(f"cells_{cells.TOP}_glue = {modules[cells.TOP]['own']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
