"""Slicer input offset over 40 fixed seeds of delvtrand, 10 mV over the root of the fins on every device."""

import argparse
import os
import re
import resource
import sys
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lane import ngspice  # noqa: E402

SIGMA_ONE_FIN_V = 10e-3
SEEDS = tuple(range(1, 41))

# error slicer threshold code, mid-scale near the adapted target level
# The row is judged here. Other codes are run by hand with --code on the folder of a run (make slicer-offset-codes).
ERROR_CODE = 32

# The error slicer's seed-free threshold is found over the DAC's range, then every seed about its cell's own.
ERROR_RANGE_V = (-0.05, 0.25)
SEARCH_SPAN_V = 0.025
RESOLUTION_V = 0.4e-3

# The check instance shifts only the data slicer's inp device by this much. A stronger inp device
# moves the threshold down by the same amount, so its offset must read close to -10 mV.
CHECK_SHIFT_V = 10e-3
CHECK_TOLERANCE_V = 1.5e-3

PERIOD = 125e-12
EDGE = 15e-12
FIRST_EDGE = 100e-12
READ_AFTER_EDGE = 95e-12

# The slicers remember their last decision, so every search is run twice, after high and after low decisions.
# Two edges at an end of the range set the history and the third decides. The input steps to the probe
# after the second edge's precharge has begun.
FORCED_EDGES = 2
STEP_AFTER_EDGE = 65e-12

# CTLE load resistor per leg
SOURCE_OHMS = 670
UNITS_PER_DECK = 10


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    gate: str
    fins: float


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    lines: tuple
    devices: tuple


PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


def joined_lines(text):
    """Netlist lines with '+' continuations folded into the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_device(line):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"device line has too few fields: {line!r}")
    name, _, gate, _, _, model = fields[:6]
    rest = line.split(None, 6)[6] if len(fields) > 6 else ""
    parameters = {key.lower(): value for key, value in PARAMETER.findall(rest)}
    if PARAMETER.sub("", rest).strip():
        raise NetlistError(f"device line has text that is not a parameter: {line!r}")
    if not re.fullmatch(r"[np]mos_\w+", model.lower()):
        raise NetlistError(f"device {name} has no FinFET model: {line!r}")
    if "delvtrand" in parameters:
        raise NetlistError(f"device {name} already carries delvtrand")
    if "nfin" not in parameters:
        raise NetlistError(f"device {name} has no nfin")
    try:
        fins = float(parameters["nfin"].strip("{}'"))
    except ValueError:
        raise NetlistError(f"device {name} has nfin {parameters['nfin']!r}, not a number") from None
    if not fins >= 1:
        raise NetlistError(f"device {name} has {fins:g} fins")
    return Device(name, gate.lower(), fins)


def read_cell(text, name):
    """One subcircuit of a netlist, with its devices. Refuses anything it cannot place a mismatch on."""
    lines = joined_lines(text)
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(name)}\s", line + " ", re.I)]
    if len(starts) != 1:
        raise NetlistError(f"the netlist holds {len(starts)} definitions of {name}")
    start = starts[0]
    ports = tuple(port.lower() for port in lines[start].split()[2:])

    body, devices = [], []
    for line in lines[start + 1:]:
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".ends"):
            break
        if not stripped or stripped.startswith("*"):
            body.append(line)
        elif lowered.startswith(".param"):
            body.append(line)
        elif lowered[0] == "n":
            devices.append(parse_device(stripped))
            body.append(line)
        elif lowered[0] in "rc" and len(stripped.split()) == 4:
            body.append(line)
        else:
            raise NetlistError(f"{name} holds a line the bench cannot read: {line!r}")
    else:
        raise NetlistError(f"{name} has no .ends")

    if not devices:
        raise NetlistError(f"{name} holds no device")
    return Cell(name, ports, tuple(body), tuple(devices))


def draw(seed, cell, device, fins):
    """Threshold shift of one device. Each device draws from its own stream, so resizing one leaves the others."""
    stream = np.random.default_rng([seed, zlib.crc32(f"{cell}.{device}".lower().encode())])
    return SIGMA_ONE_FIN_V / np.sqrt(fins) * stream.standard_normal()


def seed_shifts(cell, seed):
    return {device.name: draw(seed, cell.name, device.name, device.fins) for device in cell.devices}


def shifted_cell(cell, new_name, shifts):
    """The cell under a new name with delvtrand on the devices named in shifts."""
    lines = [f".subckt {new_name} {' '.join(cell.ports)}"]
    for line in cell.lines:
        fields = line.split()
        if fields and fields[0] in shifts:
            line = f"{line.rstrip()} delvtrand={shifts[fields[0]]:.6e}"
        lines.append(line)
    lines.append(f".ends {new_name}")
    return "\n".join(lines)


def bisect_all(decides, low, high, resolution, ends=None):
    """Each instance's point where decides() turns from False at low to True at high, to within resolution.
    decides takes one input for every instance and returns one decision for every instance. ends, if given,
    decides the two ends of the range in its place."""
    low = np.array(low, dtype=float)
    high = np.array(high, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or len(low) == 0:
        raise ValueError("low and high must be 1-D and of equal, nonzero length")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high)) and np.all(low < high) and resolution > 0):
        raise ValueError("bisection needs finite low < high and a positive resolution")

    def decisions(function, points):
        found = np.asarray(function(points))
        if found.shape != points.shape or found.dtype != bool:
            raise ValueError(f"the decision function returned {found.shape} {found.dtype} for {points.shape} inputs")
        return found

    outside = np.flatnonzero(decisions(ends or decides, low) | ~decisions(ends or decides, high))
    if len(outside):
        raise ValueError(f"the decision does not change within the range for instances {outside.tolist()}")

    while np.max(high - low) > resolution:
        middle = (low + high) / 2
        above = decisions(decides, middle)
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


def sigma(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("sigma needs two or more finite values")
    return float(np.std(values, ddof=1))


def worst(offsets):
    """(seed, offset) of the largest offset in magnitude, from a mapping of seed to offset. Ties go to the first."""
    if not offsets:
        raise ValueError("no offsets to pick from")
    seed = max(offsets, key=lambda key: abs(offsets[key]))
    return seed, offsets[seed]


# Deck

@dataclass(frozen=True)
class Unit:
    """One slicer instance in one search, after a run of high or of low decisions."""
    label: str
    cell: str
    subckt: str
    after: str


def both_histories(label, cell, subckt):
    return [Unit(f"{label}_after_{after}", cell, subckt, after) for after in ("high", "low")]


def seeded_units(data, error):
    """The check instance and every seed's data and error slicer, with the shifted cell copies they use."""
    inputs = [device.name for device in data.devices if device.gate == "inp"]
    if not inputs:
        raise NetlistError(f"{data.name} has no device with its gate on inp")
    cells = {"slicer_check": shifted_cell(data, "slicer_check", {name: CHECK_SHIFT_V for name in inputs})}
    units = both_histories("data_check", "slicer", "slicer_check")

    for label, cell in (("data", data), ("error", error)):
        for seed in SEEDS:
            subckt = f"{cell.name}_seed{seed:02d}"
            cells[subckt] = shifted_cell(cell, subckt, seed_shifts(cell, seed))
            units += both_histories(f"{label}_seed{seed:02d}", cell.name, subckt)
    return units, cells


def code_lines(code):
    lines = []
    for bit in range(6):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines += [f"Vcode{bit} code{bit}_source 0 {level}", f"Rcode{bit} code{bit}_source c{bit} 1k"]
    return lines


def history_read_time():
    return FIRST_EDGE + FORCED_EDGES * PERIOD - 5e-12


def decision_read_time():
    return FIRST_EDGE + FORCED_EDGES * PERIOD + READ_AFTER_EDGE


def differential_pwl(volts, forced):
    """Input level for the forced edges, then the probe."""
    step = FIRST_EDGE + (FORCED_EDGES - 1) * PERIOD + STEP_AFTER_EDGE
    return [(0.0, forced), (step, forced), (step + EDGE, volts)]


def deck(units, cells, inputs, forced):
    used = dict.fromkeys(unit.subckt for unit in units if unit.subckt in cells)
    lines = [*(cells[name] for name in used), "", "Vdd vdd 0 {vdd}", ".param vcm={0.67*vdd}"]

    # clock, one 100 ohm source resistance per slicer
    lines.append(f"Vclock clock_source 0 pulse(0 {{vdd}} {FIRST_EDGE:.5e} {EDGE:.5e} {EDGE:.5e} "
                 f"{PERIOD / 2 - EDGE:.5e} {PERIOD:.5e})")
    lines += code_lines(ERROR_CODE)

    for unit, volts, level in zip(units, inputs, forced):
        name = unit.label
        points = differential_pwl(volts, level)
        positive = " ".join(f"{time:.5e} {{vcm{value / 2:+.7e}}}" for time, value in points)
        negative = " ".join(f"{time:.5e} {{vcm{-value / 2:+.7e}}}" for time, value in points)
        lines += [
            "",
            f"Rclock_{name} clock_source clk_{name} 100",
            f"Cw_clk_{name} clk_{name} 0 {{0.15f*cscale*wscale}}",
            f"Vinp_{name} inp_source_{name} 0 pwl({positive})",
            f"Vinn_{name} inn_source_{name} 0 pwl({negative})",
            f"Rinp_{name} inp_source_{name} inp_{name} {{{SOURCE_OHMS}*rscale}}",
            f"Rinn_{name} inn_source_{name} inn_{name} {{{SOURCE_OHMS}*rscale}}",
            f"Cinp_{name} inp_{name} 0 {{4f*cscale}}",
            f"Cinn_{name} inn_{name} 0 {{4f*cscale}}",
        ]
        if unit.cell == "slicer":
            lines.append(f"X{name} inp_{name} inn_{name} clk_{name} q_{name} qb_{name} vdd 0 {unit.subckt}")
        else:
            lines += [
                f"Xdac_{name} c0 c1 c2 c3 c4 c5 thp_{name} thn_{name} vdd 0 thr_dac",
                f"Cw_thp_{name} thp_{name} 0 {{0.15f*cscale*wscale}}",
                f"Cw_thn_{name} thn_{name} 0 {{0.15f*cscale*wscale}}",
                f"X{name} inp_{name} inn_{name} thp_{name} thn_{name} clk_{name} q_{name} qb_{name} vdd 0 {unit.subckt}",
            ]

        # demux latch input as load
        lines += [f"Cq_{name} q_{name} 0 1f", f"Cqb_{name} qb_{name} 0 1f"]

    # A 2 ps step limit gave the thresholds of seeds 1 to 6 within the resolution of those at 1 ps, for 40 % less CPU.
    lines += ["", f".tran 0.5p {decision_read_time() + 5e-12:.5e} 0 2p"]
    for unit in units:
        for prefix, moment in (("history", history_read_time()), ("decision", decision_read_time())):
            for node in ("q", "qb"):
                lines.append(f".meas tran {prefix}_{node}_{unit.label} find v({node}_{unit.label}) at={moment:.5e}")
    return "\n".join(lines)


def read_decisions(found, units, vdd, clear):
    """True where q ends above qb. The forced history must be a clear decision of its own polarity, and with
    clear set, so must the decision.

    Inside the range the sign alone decides. Within about 50 uV of its threshold the slicer has not
    finished by the time it is read, and its sign there errs by far less than the resolution.
    """
    decisions = []
    for unit in units:
        levels = {}
        for key in (f"{prefix}_{node}_{unit.label}" for prefix in ("history", "decision") for node in ("q", "qb")):
            if key.lower() not in found:
                raise ngspice.SimulationError(f"the run printed no {key}")
            levels[key] = found[key.lower()]
        history = levels[f"history_q_{unit.label}"] - levels[f"history_qb_{unit.label}"]
        decision = levels[f"decision_q_{unit.label}"] - levels[f"decision_qb_{unit.label}"]

        if abs(history) < 0.8 * vdd or (history > 0) != (unit.after == "high"):
            raise ngspice.SimulationError(f"{unit.label} did not decide {unit.after} on the forced edges: q - qb = {history:.4f} V")
        if clear and abs(decision) < 0.8 * vdd:
            raise ngspice.SimulationError(f"{unit.label} is undecided at an end of its range: q - qb = {decision:.4f} V")
        decisions.append(decision > 0)
    return np.array(decisions)


def groups(units):
    """Runs of one cell, at most UNITS_PER_DECK long. A large deck costs more per slicer, because every
    time step waits for the slowest slicer to converge."""
    start = 0
    for index in range(1, len(units) + 1):
        if index == len(units) or units[index].cell != units[start].cell or index - start == UNITS_PER_DECK:
            yield start, index
            start = index


def decider(units, cells, forced, folder, vdd, runs, clear=False):
    """Decisions of every unit at one input each."""

    def decides(inputs):
        decisions = []
        for start, stop in groups(units):
            name = f"offset_{len(runs):03d}"
            body = deck(units[start:stop], cells, inputs[start:stop], forced[start:stop])
            log = ngspice.run(body, folder, name)
            runs.append(name)
            decisions.append(read_decisions(ngspice.values(log), units[start:stop], vdd, clear))
        return np.concatenate(decisions)

    return decides


def search(units, cells, low, high, folder, vdd, runs):
    """Every unit's threshold, each forced from its own range's end on the side of its history."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    forced = np.where([unit.after == "high" for unit in units], high, low)
    return bisect_all(decider(units, cells, forced, folder, vdd, runs), low, high, RESOLUTION_V,
                      ends=decider(units, cells, forced, folder, vdd, runs, clear=True))


def centre_and_memory(thresholds, label):
    """Mean of the thresholds after high and after low decisions, and half their difference."""
    high, low = thresholds[f"{label}_after_high"], thresholds[f"{label}_after_low"]
    return (high + low) / 2, (high - low) / 2


def summary(thresholds, seeds):
    """Figures in mV from every unit's threshold, and a comment line for each seed. Offsets are taken
    against the seed-free cell, the data slicer's as well as the error slicer's."""
    figures, lines = {"error_code": ERROR_CODE}, []
    centres, offsets, memories, sigmas, worsts = {}, {}, {}, {}, {}
    for label in ("data", "error"):
        centre, memory = centre_and_memory(thresholds, f"{label}_nominal")
        centres[label] = centre
        offsets[label], memories[label] = {}, {}
        for seed in seeds:
            middle, memories[label][seed] = centre_and_memory(thresholds, f"{label}_seed{seed:02d}")
            offsets[label][seed] = middle - centre
        sigmas[label] = sigma(list(offsets[label].values()))
        worsts[label] = worst(offsets[label])
        memory_seed, worst_memory = worst(memories[label])
        figures.update({
            f"{label}_nominal_mv": centre * 1e3,
            f"{label}_nominal_memory_mv": abs(memory) * 1e3,
            f"{label}_sigma_mv": sigmas[label] * 1e3,
            f"{label}_mean_mv": float(np.mean(list(offsets[label].values()))) * 1e3,
            f"{label}_worst_offset_mv": abs(worsts[label][1]) * 1e3,
            f"{label}_worst_seed": worsts[label][0],
            f"{label}_worst_memory_mv": abs(worst_memory) * 1e3,
            f"{label}_worst_memory_seed": memory_seed,
        })

    for seed in seeds:
        lines.append(f"# seed {seed:2d}: slicer {offsets['data'][seed] * 1e3:+7.2f} mV, memory {memories['data'][seed] * 1e3:+5.2f} mV; "
                     f"slicer_err {offsets['error'][seed] * 1e3:+7.2f} mV, memory {memories['error'][seed] * 1e3:+5.2f} mV")
    (cell, seed), offset = worst({("slicer", worsts["data"][0]): worsts["data"][1],
                                  ("slicer_err", worsts["error"][0]): worsts["error"][1]})
    lines.append(f"# worst offset: {cell} seed {seed}, {offset * 1e3:+.2f} mV")

    figures.update({
        "check_offset_mv": (centre_and_memory(thresholds, "data_check")[0] - centres["data"]) * 1e3,
        "worst_offset_mv": abs(offset) * 1e3,
        "worst_seed": seed,
        "offset_sigma_mv": max(sigmas.values()) * 1e3,
        "seeds": len(seeds),
    })
    return figures, lines


def use_run(folder):
    """Point the bench at the header, cells and ngspice start-up file of an earlier run, and return its vdd."""
    folder = Path(folder).resolve()
    header = folder / "header.spice"
    if not header.is_file() or not (folder / "cells.spice").is_file():
        raise ngspice.SimulationError(f"{folder} holds no header.spice and cells.spice of a slicer_offset run")
    os.environ["SIGNOFF_HEADER"] = str(header)
    os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
    os.environ["SPICE_USERINIT_DIR"] = str(folder.parents[2] / "spice")
    supplies = [line.split("=")[1] for line in header.read_text().splitlines() if line.startswith(".param vdd=")]
    if len(supplies) != 1:
        raise ngspice.SimulationError(f"{header} sets vdd {len(supplies)} times")
    return float(supplies[0])


def arguments(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, default=ERROR_CODE, choices=range(64), metavar="0..63",
                        help="thr_dac code of the error slicer")
    parser.add_argument("--run", type=Path, help="folder of a slicer_offset run whose header and cells are reused")
    return parser.parse_args(argv)


def main(argv=None):
    global ERROR_CODE
    options = arguments(argv)
    ERROR_CODE = options.code
    if options.run:
        vdd = use_run(options.run)
        folder = options.run.resolve() / f"code_{ERROR_CODE}"
        folder.mkdir(exist_ok=True)
    else:
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = ngspice.workdir()
    _, netlist = ngspice.corner_files()
    runs = []

    text = netlist.read_text()
    data = read_cell(text, "slicer")
    error = read_cell(text, "slicer_err")
    if not re.search(r"(?im)^\s*\.subckt\s+thr_dac\s", text):
        raise NetlistError("the netlist holds no thr_dac for the error slicer's threshold")
    units, cells = seeded_units(data, error)

    # seed-free thresholds, the error slicer's over the DAC's whole range
    nominal = both_histories("data_nominal", "slicer", data.name) + both_histories("error_nominal", "slicer_err", error.name)
    ranges = [(-SEARCH_SPAN_V, SEARCH_SPAN_V)] * 2 + [ERROR_RANGE_V] * 2
    found = search(nominal, cells, *zip(*ranges), folder, vdd, runs)
    thresholds = dict(zip((unit.label for unit in nominal), found))

    # every seed about the seed-free threshold of its cell after the same history
    middles = np.array([thresholds[f"{'data' if unit.cell == 'slicer' else 'error'}_nominal_after_{unit.after}"] for unit in units])
    found = search(units, cells, middles - SEARCH_SPAN_V, middles + SEARCH_SPAN_V, folder, vdd, runs)
    thresholds.update(zip((unit.label for unit in units), found))

    figures, lines = summary(thresholds, SEEDS)
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulations = {len(runs)}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")

    check = figures["check_offset_mv"] * 1e-3
    if abs(check + CHECK_SHIFT_V) > CHECK_TOLERANCE_V:
        print(f"the check instance reads {check * 1e3:.2f} mV against {-CHECK_SHIFT_V * 1e3:.1f} mV, "
              "so the threshold shifts do not reach the devices as drawn", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
