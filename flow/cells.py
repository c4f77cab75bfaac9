"""Cells of rx_logic by module, from the flow's own synthesis with the hierarchy kept, and its flat total."""

import argparse
import importlib.util
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent


def _flow_bench():
    # under its own name, because the channel's tests import channel/bench.py as bench
    if "flow_bench" not in sys.modules:
        spec = importlib.util.spec_from_file_location("flow_bench", FLOW / "bench.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        sys.modules["flow_bench"] = module
    return sys.modules["flow_bench"]


bench = _flow_bench()
ReportError = bench.ReportError

TOP = "rx_logic"
# Every rtl module must be in the statistics, so that none is left folded into its parent.
# Others found there, a submodule of a rewritten map_est say, are reported as well.
MODULES = ("deser2", "adapt", "gamma_table", "map_est", "recip_table", "pi_decoder", "sequencer", "regs",
           "prbs_gen", "prbs_check", TOP)

# The stock synthesis script twice, on one core each: as make flow runs it, for the total, and with its
# hierarchical branch, which keeps whole every module estimated above SYNTH_MINIMUM_KEEP_SIZE NAND2 equivalents,
# so 0 keeps all that have a gate. The rest is flow/config.mk's. Nothing is then optimised across a kept
# module's ports: on rx_logic the kept hierarchy came to 1.9% more cells than the flat run, and to 18% more
# with a stub map_est that left most of its inputs unused.
# The target is the netlist rather than synth, because synth then reads the netlist into OpenROAD with
# flow/constraint.sdc, whose register patterns name the flat netlist and find nothing when the hierarchy is kept.
RUNS = {
    "flat": (),
    "hierarchical": ("SYNTH_HIERARCHICAL=1", "SYNTH_MINIMUM_KEEP_SIZE=0"),
}

SECTION = re.compile(r"^=== (.+) ===\s*$")
COUNT = re.compile(r"^\s*(\d+)\s+\S+\s+(cells|submodules)\s*$")
ENTRY = re.compile(r"^\s*(\d+)\s+-\s+(\S+)\s*$")


def sections(synth_stat):
    """Each module's own cells and the submodules it instantiates with their instance counts, as
    {module: (cells, {submodule: instances})}, from the per-module sections of Yosys's statistics."""
    found = {}
    name = None
    listing = None
    for line in synth_stat.splitlines():
        heading = SECTION.match(line)
        if heading:
            name = None if heading.group(1) == "design hierarchy" else heading.group(1)
            if name in found:
                raise ReportError(f"module {name} is in the synthesis statistics twice")
            if name is not None:
                found[name] = {"cells": None, "declared": 0, "submodules": {}}
            listing = None
            continue
        if name is None:
            continue
        module = found[name]
        if listing is not None:
            entry = ENTRY.match(line)
            if entry:
                listing[entry.group(2)] = listing.get(entry.group(2), 0) + int(entry.group(1))
                continue
            listing = None
        count = COUNT.match(line)
        if not count:
            continue
        if count.group(2) == "cells":
            if module["cells"] is not None:
                raise ReportError(f"two cell counts for module {name}")
            module["cells"] = int(count.group(1))
        else:
            module["declared"] = int(count.group(1))
            listing = module["submodules"]
    for name, module in found.items():
        if module["cells"] is None:
            raise ReportError(f"no cell count for module {name} in the synthesis statistics")
        if sum(module["submodules"].values()) != module["declared"]:
            raise ReportError(f"module {name} lists {sum(module['submodules'].values())} of its "
                              f"{module['declared']} submodules in the synthesis statistics")
    return {name: (module["cells"], module["submodules"]) for name, module in found.items()}


def rtl_name(module):
    """yosys-slang names a kept module by its rtl module and its instance path, as adapt$rx_logic.level."""
    name = module.split("$")[0]
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise ReportError(f"module {module!r} in the synthesis statistics has no rtl module name")
    return name


def by_module(synth_stat):
    """Cells of every rtl module over all its instances, {module: {"instances", "own", "cells", "within"}}:
    own are its own cells, cells include those of the submodules it instantiates, within names them."""
    found = sections(synth_stat)
    if TOP not in found:
        raise ReportError(f"no module {TOP} in the synthesis statistics")
    for name, (_, submodules) in found.items():
        for submodule in submodules:
            if submodule not in found:
                raise ReportError(f"module {name} instantiates {submodule}, which has no statistics")

    total = {}
    within = {}

    def walk(name, path):
        if name in path:
            raise ReportError(f"module {name} instantiates itself in the synthesis statistics")
        if name not in total:
            own, submodules = found[name]
            total[name] = own
            within[name] = set()
            for submodule, count in submodules.items():
                walk(submodule, path + (name,))
                total[name] += count * total[submodule]
                within[name] |= {rtl_name(submodule)} | within[submodule]
        return total[name]

    # instances of every kept module in the whole design
    instances = {}

    def place(name, count):
        instances[name] = instances.get(name, 0) + count
        for submodule, each in found[name][1].items():
            place(submodule, count * each)

    walk(TOP, ())
    place(TOP, 1)
    stray = sorted(set(found) - set(instances))
    if stray:
        raise ReportError(f"modules outside {TOP} in the synthesis statistics: {', '.join(stray)}")
    stated = bench.cell_count(synth_stat)
    if stated != total[TOP]:
        raise ReportError(f"the modules of {TOP} add up to {total[TOP]} cells, the statistics' total is {stated}")

    result = {}
    for name, count in instances.items():
        entry = result.setdefault(rtl_name(name), {"instances": 0, "own": 0, "cells": 0, "within": set()})
        entry["instances"] += count
        entry["own"] += count * found[name][0]
        entry["cells"] += count * total[name]
        entry["within"] |= within[name]
    missing = [name for name in MODULES if name not in result]
    if missing:
        raise ReportError(f"no {', '.join(missing)} in the synthesis statistics, so not kept as a module")
    return result


def table(result, flat):
    order = [name for name in MODULES if name != TOP] + sorted(set(result) - set(MODULES)) + [TOP]
    lines = [f"{'module':<14}{'instances':>10}{'own cells':>11}{'cells':>9}  including"]
    for name in order:
        entry = result[name]
        including = "all the others" if name == TOP else ", ".join(sorted(entry["within"])) or "-"
        lines.append(f"{name:<14}{entry['instances']:>10}{entry['own']:>11}{entry['cells']:>9}  {including}")
    kept = result[TOP]["cells"]
    lines.append(f"{TOP} in the flow's own flat synthesis: {flat} cells, and with the hierarchy kept "
                 f"{kept - flat:+d} ({100 * (kept - flat) / flat:+.1f}%)")
    lines.append("")
    lines += [f"cells_{name} = {result[name]['cells']}" for name in order]
    lines.append(f"cells_{TOP}_glue = {result[TOP]['own']}")
    lines.append(f"cells_flat = {flat}")
    return "\n".join(lines)


def synthesise(work):
    """The flow's synthesis alone, as it stands and with the hierarchy kept, side by side in work, with
    each run's output in its log there; False if either stopped."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    runs = {}
    for name, settings in RUNS.items():
        netlist = work.joinpath(name, "results", *bench.RUN, "1_2_yosys.v")
        with open(work / f"{name}.log", "w") as log:
            runs[name] = subprocess.Popen([str(FLOW / "run.sh"), *settings, str(netlist)], stdout=log,
                                          stderr=subprocess.STDOUT,
                                          env={**os.environ, "PRAKAL_FLOW_WORK": str(work / name),
                                               "PRAKAL_FLOW_CORES": "1"})
    codes = {name: run.wait() for name, run in runs.items()}
    for name, code in codes.items():
        if code != 0:
            tail = (work / f"{name}.log").read_text().splitlines()[-20:]
            print("\n".join(tail), file=sys.stderr)
            print(f"the {name} synthesis stopped with exit code {code}, its output is in {work / name}.log",
                  file=sys.stderr)
    return all(code == 0 for code in codes.values())


def figures(work):
    """Cells by module from the hierarchical run and the flat run's total."""
    result = by_module(bench.read(work.joinpath("hierarchical", "reports", *bench.RUN, "synth_stat.txt")))
    flat = bench.cell_count(bench.read(work.joinpath("flat", "reports", *bench.RUN, "synth_stat.txt")))
    if flat == 0:
        raise ReportError("no cells in the flat synthesis")
    return result, flat


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read", action="store_true", help="read the reports of the last run, without a run")
    args = parser.parse_args()
    work = (Path(os.environ.get("SIGNOFF_DIR", FLOW.parent / "build")) / "cells").absolute()
    if not args.read:
        start = time.monotonic()
        done = synthesise(work)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cells_wall_seconds = {time.monotonic() - start:.0f}")
        print(f"cells_cpu_seconds = {usage.ru_utime + usage.ru_stime:.0f}")
        if not done:
            return 1
    try:
        result, flat = figures(work)
    except ReportError as error:
        print(error, file=sys.stderr)
        return 1
    print(table(result, flat))
    return 0


if __name__ == "__main__":
    sys.exit(main())
