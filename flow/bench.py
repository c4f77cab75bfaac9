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
DERATE_GROUPS = [("cell_delay", "net_delay"), ("early", "late"), ("data", "clock"), ("rise", "fall")]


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


def slacks(report):
    """Worst slacks in ns from the final timing report, keyed by (check, corner)."""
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
        if not words or not words[0].endswith("_slack"):
            continue
        if len(words) != 3:
            raise ReportError(f"unreadable slack line {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise ReportError(f"unreadable slack line {line!r}") from None
        # The timer reports a path-less check as about 1e30, which must not pass as slack.
        if abs(value) > 1e20 or value != value:
            raise ReportError(f"no constrained path behind {line!r}")
        found[(words[0].removesuffix("_slack"), words[1])] = value * scale
    return found


def worst_slack(report, check, corner):
    found = slacks(report)
    if (check, corner) not in found:
        raise ReportError(f"no {check} slack at the {corner} corner")
    return found[(check, corner)]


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


def figures(work):
    logs = Path(work, "logs", *RUN)
    reports = Path(work, "reports", *RUN)
    timing = read(reports / "6_prakal_timing.rpt")
    return {
        "route_violations": route_violations(read(logs / "5_2_route.log")),
        "setup_slack_ns": worst_slack(timing, "setup", "slow"),
        "hold_slack_ns": worst_slack(timing, "hold", "fast"),
        "derate_percent": derate_percent(read(reports / "6_prakal_applied.sdc")),
        "cells": cell_count(read(reports / "synth_stat.txt")),
    }


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    if work.exists():
        shutil.rmtree(work)
    start = time.monotonic()
    done = subprocess.run([str(ROOT / "flow" / "run.sh")], env={**os.environ, "PRAKAL_FLOW_WORK": str(work)})
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow_wall_seconds = {time.monotonic() - start:.0f}")
    print(f"flow_cpu_seconds = {usage.ru_utime + usage.ru_stime:.0f}")
    if done.returncode != 0:
        print(f"the flow stopped with exit code {done.returncode}", file=sys.stderr)
        return 1
    try:
        found = figures(work)
    except ReportError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"derate_percent = {found['derate_percent']:.2f}")
    print(f"cells = {found['cells']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
