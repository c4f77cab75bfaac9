"""Lane and model benches: block runs at this corner, the model with the logic, then the transistor lane."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lane import measure, ngspice, pi_phase, timing_inputs  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 15e-12
LEG_SWING = 0.225  # open-circuit amplitude a leg, so 0.45 Vppd into a matched load
SOURCE_OHMS = 50
CLOCK_OHMS = 100
CODE_OHMS = 1000
IREF = 20e-6
# At tt, eyes over 128 bits that start anywhere from bit 8 to bit 44 are the same, so 16 settling bits do.
SETTLE_BITS = 16
COMPARED_WORDS = 16  # 2 GHz windows, 8 data bits each, so 128 bits cover the PRBS7 period
LANE_STEP = 1.5e-12
MODEL = ROOT / "model/obj_dir/Vlane_model"
CHANNEL = ROOT / "channel/channel.sp"
TOP = ROOT / "circuits/rx_lane.sp"
OUTPUTS = [f"{stream}{bit}" for stream in ("ev", "od", "er") for bit in range(4)]


def corner():
    return {"name": os.environ.get("SIGNOFF_CORNER", "hand"), "vdd": float(os.environ["SIGNOFF_VDD"]),
            "wscale": float(os.environ.get("SIGNOFF_WSCALE", 1.0))}


# Bench sources

def pwl(times, levels):
    # Times need seven digits: with five, an edge after 10 ns lands on a 1 ps grid and moves by 0.5 ps.
    return " ".join(f"{t:.6e} {v:.5g}" for t, v in zip(times, levels))


def bit_source(bits, start, high, low, rest=None):
    """PWL points of an NRZ pattern with linear edges of EDGE, each bit launched at start + k UI. With a
    rest level the source sits there until start and the first bit has an edge too."""
    times, levels = [0.0], [high if bits[0] else low]
    if rest is not None:
        times, levels = [0.0, start, start + EDGE], [rest, rest, levels[0]]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = start + index * UI
            times += [edge, edge + EDGE]
            levels += [levels[-1], high if bits[index] else low]
    return pwl(times, levels)


def data_source(bits, start, cm, rest=False):
    """Differential bench source, 50 ohm a leg, resting at cm before the first bit where rest is set."""
    positive = bit_source(bits, start, cm + LEG_SWING, cm - LEG_SWING, cm if rest else None)
    negative = bit_source(bits, start, cm - LEG_SWING, cm + LEG_SWING, cm if rest else None)
    return "\n".join([
        f"vsrcp srcp 0 pwl({positive})", f"rsrcp srcp txp {SOURCE_OHMS}",
        f"vsrcn srcn 0 pwl({negative})", f"rsrcn srcn txn {SOURCE_OHMS}",
        "xchannel txp txn padp padn channel", "xpad padp padn pad_esd",
    ])


def clock_sources(start):
    """The four 8 GHz phases, rail to rail through 100 ohm, ck0 rising first at start."""
    lines = []
    for index, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        delay = start + index * PERIOD / 4
        lines += [f"v{name} {name}s 0 pulse(0 {{vdd}} {delay:.5e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.5e} {PERIOD:.5e})",
                  f"r{name} {name}s {name} {CLOCK_OHMS}"]
    return "\n".join(lines)


def level_sources(names, levels):
    """Static logic levels through a driver resistance."""
    lines = []
    for name, level in zip(names, levels):
        lines += [f"v{name} {name}s 0 {{{'vdd' if level else 0}}}", f"r{name} {name}s {name} {CODE_OHMS}"]
    return "\n".join(lines)


def code_lines(code):
    return level_sources(["pq0", "pq1"] + [f"pw{index}" for index in range(16)], pi_phase.code_levels(code))


def threshold_lines(code):
    return level_sources([f"tc{index}" for index in range(6)], [(code >> index) & 1 for index in range(6)])


LOGIC_LOAD = """.subckt logic_input a vdd vss
* a flop's data input: one small inverter
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
Cy y vss 0.3f
.ends logic_input"""


# Block runs at this corner

def common_mode(folder):
    """The termination's own common mode, which the bench source matches."""
    body = "\n".join(["vdd vdd 0 {vdd}", "xterm padp padn vcm vdd 0 rx_term", "rp padp 0 1e12", "rn padn 0 1e12",
                      ".op", ".print op v(vcm)"])
    log = ngspice.run(body, folder, "common_mode")
    found = [float(line.split()[-1]) for line in log.splitlines() if line.startswith("0\t")]
    values = ngspice.values(log)
    if "v(vcm)" in values:
        return values["v(vcm)"]
    if found:
        return found[-1]
    raise ngspice.SimulationError("the operating point printed no v(vcm)")


def pulse_response(folder, cm):
    """Response at the slicer input to one +1 bit in a -1 background, less the background, halved."""
    before, after = 40, 48
    bits = [0] * before + [1] + [0] * after
    stop = (before + 1 + after) * UI
    body = "\n".join([
        "vdd vdd 0 {vdd}", f"iref vdd iref {IREF}", data_source(bits, 0.0, cm),
        "xterm padp padn vcm vdd 0 rx_term", "xbias iref nbias vdd 0 bias", "xctle padp padn slp sln nbias vdd 0 ctle",
        "* the three slicers as load, clock held low",
        "rclk clk 0 100", "xeven slp sln clk qe qeb vdd 0 slicer", "xodd slp sln clk qo qob vdd 0 slicer",
        "xerr slp sln thp thn clk qr qrb vdd 0 slicer_err", "xdac 0 0 0 0 0 0 thp thn vdd 0 thr_dac",
        f".tran 0.25p {stop:.5e} 0 0.5p",
        ".control", "save slp sln", "run", "wrdata pulse.dat v(slp)-v(sln) (v(slp)+v(sln))/2", ".endc",
    ])
    ngspice.run(body, folder, "pulse", includes=[CHANNEL])
    time, (volts, common) = ngspice.read_wrdata(folder / "pulse.dat", 2)
    ngspice.check_end(time, stop)
    grid, pulse = measure.single_bit_pulse(time, volts, before * UI, UI, (after - 2) * UI)
    return grid, pulse, float(np.interp((before - 2) * UI, time, common))


def aperture(folder, cm_in, vdd):
    """Sampling instant of the slicer after its clock's 50 % crossing, by sliding a 20 mV step against the clock."""
    return timing_inputs.sampling_instant(folder, cm_in, vdd, 0.02, resolution=0.25e-12, name="aperture")


def clock_phases(folder):
    """Held-still phase of every code on both interpolator copies, loaded as in the lane.

    clk carries the even slicer, the error slicer and the divider, clkb the odd slicer and the dummy
    error slicer. The returned sweep holds phases_ps (clk's rising edge after ck0's) and phases_b_ps
    (the clkb rising edge that follows it, as a phase after the same ck0 edge).
    """
    loads = "\n".join([
        "vcm_s cms 0 {0.62*vdd}", "xle cms cms clk le leb vdd 0 slicer", "xlr cms cms cms cms clk lr lrb vdd 0 slicer_err",
        "xlo cms cms clkb lo lob vdd 0 slicer", "xld cms cms cms cms clkb ld ldb vdd 0 slicer_err",
        "xldiv clk lrstb lck4 lck4b lck2 vdd 0 divider", "vlrst lrstb 0 {vdd}",
    ])
    sweep = pi_phase.simulate_held(folder, loads=loads)
    if sweep.codes_measured != pi_phase.CODES or sweep.codes_measured_b != pi_phase.CODES:
        raise ngspice.SimulationError(f"the interpolator held {sweep.codes_measured} codes on clk and "
                                      f"{sweep.codes_measured_b} on clkb of {pi_phase.CODES}")
    return sweep


# Model

MODEL_SEEDS = range(1, 17)
WAKE_SEEDS = range(1, 5)
WAKES = 32  # a seed
CURSORS = range(2, 8)
FILTER_DEPTH = 0  # reset value of the logic's filter_depth register
SJ_MHZ = 40.0
SJ_STEP_UIPP = 0.025
SJ_STEPS = 5  # bisection over 0.025 to 0.775 UIpp
SJ_BITS = 400000


def timing_gains(grid, pulse, scale, depth=FILTER_DEPTH):
    """The two informative patterns' timing gains at the lock point, in DAC steps a code, and the slope
    factor and main-cursor slope that bring the gamma table onto them. The estimator folds in only
    samples with the first depth cursors beyond h1 decided +1, so their levels and slopes are added."""
    lock = measure.lock_point(grid, pulse, UI)
    code, lsb = PERIOD / 64, scale["thr_lsb_v"]
    gains = measure.timing_gains(grid, pulse, UI, lock, code, lsb)
    held = [lock + m * UI for m in range(2, 2 + depth)]
    slope = np.gradient(pulse, grid)
    shared = -code / lsb * sum(float(np.interp(instant, grid, slope)) for instant in held)
    gains = {name: value + shared for name, value in gains.items()}
    level = sum(float(np.interp(instant, grid, pulse)) for instant in [lock] + held)
    h0_code = (level - scale["thr_zero_v"]) / lsb
    return gains, measure.slope_factor(gains, h0_code), measure.main_slope(gains)


def write_params(path, grid, pulse, even, odd, code_phase, factor, main, fields):
    lines = [f"# written by lane/lane.py at corner {corner()['name']}", f"ui_ps {UI * 1e12:g}", "pulse_step_ps 1.0",
             "pulse " + " ".join(f"{value:.6e}" for value in pulse),
             "even_sample_ps " + " ".join(f"{value:.4f}" for value in even),
             "odd_sample_ps " + " ".join(f"{value:.4f}" for value in odd),
             "code_phase " + " ".join(f"{value:.4f}" for value in code_phase),
             f"slope_factor {factor:.4f}", f"main_slope {main:.4f}"]
    lines += [f"{name} {value:.6g}" for name, value in fields.items()]
    path.write_text("\n".join(lines) + "\n")


def run_model(params, mode, extra=(), log_name=None):
    if not MODEL.is_file():
        raise ngspice.SimulationError(f"{MODEL} is missing; build it with make model")
    done = subprocess.run([str(MODEL), f"+params={params}", f"+mode={mode}", *extra], capture_output=True, text=True)
    (params.parent / f"model_{log_name or mode}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ngspice.SimulationError(f"the model failed in mode {mode}: {(done.stdout + done.stderr)[-300:]}")
    return ngspice.values(done.stdout)


def worst_over_seeds(runs):
    """Each row's worst over the seeds, with the seed that gave it; runs maps seed to figures."""
    if not runs:
        raise ValueError("no seeds were run")
    for seed, figures in runs.items():
        missing = {"lock_words", "prbs31_errors", "prbs31_bits"} - set(figures)
        if missing:
            raise ValueError(f"seed {seed} printed no {', '.join(sorted(missing))}")
    lock_seed = max(runs, key=lambda seed: (runs[seed]["lock_words"], -seed))
    error_seed = max(runs, key=lambda seed: (runs[seed]["prbs31_errors"], -seed))
    bits_seed = min(runs, key=lambda seed: (runs[seed]["prbs31_bits"], seed))
    return {"lock_words": runs[lock_seed]["lock_words"], "worst_lock_seed": lock_seed,
            "prbs31_errors": runs[error_seed]["prbs31_errors"], "worst_error_seed": error_seed,
            "prbs31_bits": runs[bits_seed]["prbs31_bits"], "seeds": len(runs)}


def cursor_error_pct(figures):
    """The largest error of the adapted cursors h2 to h7 against the pulse, as a share of the largest of
    those cursors, with the cursor that gave it."""
    adapted, measured = {}, {}
    for k in CURSORS:
        for table, name in ((adapted, f"cursor_h{k}_mv"), (measured, f"pulse_h{k}_mv")):
            if name not in figures:
                raise ValueError(f"the model printed no {name}")
            table[k] = figures[name]
    largest = max(abs(value) for value in measured.values())
    if not largest > 0:
        raise ValueError("the pulse has no cursor beyond h1")
    worst = max(CURSORS, key=lambda k: (abs(adapted[k] - measured[k]), -k))
    return abs(adapted[worst] - measured[worst]) / largest * 100, worst


def worst_cursor_error(runs):
    """cursor_error_pct's worst over the seeds, with its seed and cursor."""
    if not runs:
        raise ValueError("no seeds were run")
    errors = {seed: cursor_error_pct(figures) for seed, figures in runs.items()}
    seed = max(errors, key=lambda seed: (errors[seed][0], -seed))
    return errors[seed][0], seed, errors[seed][1]


def worst_wake(runs):
    """The longest run of errors after a wake over the seeds, with its seed and the wakes counted."""
    if not runs:
        raise ValueError("no seeds were run")
    for seed, figures in runs.items():
        missing = {"wake_error_words", "wakes", "worst_wake_phase_ui"} - set(figures)
        if missing:
            raise ValueError(f"wake seed {seed} printed no {', '.join(sorted(missing))}")
    seed = max(runs, key=lambda seed: (runs[seed]["wake_error_words"], -seed))
    return (runs[seed]["wake_error_words"], seed, runs[seed]["worst_wake_phase_ui"],
            sum(int(figures["wakes"]) for figures in runs.values()))


def worst_tracking(runs):
    """The largest rms phase error over the checked words of any seed, in codes, with its seed."""
    if not runs:
        raise ValueError("no seeds were run")
    for seed, figures in runs.items():
        if "tracking_rms_codes" not in figures:
            raise ValueError(f"seed {seed} printed no tracking_rms_codes")
    seed = max(runs, key=lambda seed: (runs[seed]["tracking_rms_codes"], -seed))
    return runs[seed]["tracking_rms_codes"], seed


def largest_passing(passes, step, steps):
    """Largest amplitude k * step, k from 1 to 2**steps - 1, for which passes(amplitude) holds, found in
    exactly steps calls. It returns 0 when the first step already fails, and takes every amplitude above
    a failing one to fail as well."""
    if steps < 1 or not step > 0:
        raise ValueError(f"a search needs a positive step and at least one call, not {step!r} and {steps!r}")
    low, high = 0, 2 ** steps
    for _ in range(steps):
        middle = (low + high) // 2
        if passes(middle * step):
            low = middle
        else:
            high = middle
    return low * step


def sj_clean(figures, amplitude, mhz, bits):
    """Whether one sj run kept every bit and never slipped; a run that printed too little raises."""
    missing = {"sj_uipp", "sj_mhz", "sj_errors", "sj_slips", "sj_bits", "lock_words"} - set(figures)
    if missing:
        raise ValueError(f"the sj run printed no {', '.join(sorted(missing))}")
    if abs(figures["sj_uipp"] - amplitude) > 1e-4 or abs(figures["sj_mhz"] - mhz) > 1e-3:
        raise ValueError(f"the sj run applied {figures['sj_uipp']} UIpp at {figures['sj_mhz']} MHz, "
                         f"not {amplitude} at {mhz}")
    if figures["sj_bits"] < bits:
        raise ValueError(f"the sj run checked {figures['sj_bits']:.0f} bits of {bits}")
    if min(figures["sj_errors"], figures["sj_slips"]) < 0:
        raise ValueError("the sj run printed a negative count")
    return figures["sj_errors"] == 0 and figures["sj_slips"] == 0


def worst_tolerance(tolerances):
    """The smallest tolerated amplitude over the seeds, with its seed."""
    if not tolerances:
        raise ValueError("no seeds were run")
    seed = min(tolerances, key=lambda seed: (tolerances[seed], seed))
    return tolerances[seed], seed


def sj_tolerances(params, mhz=SJ_MHZ, step=SJ_STEP_UIPP, steps=SJ_STEPS, bits=SJ_BITS, seeds=MODEL_SEEDS):
    """Each seed's largest sinusoidal jitter amplitude at mhz with no error and no slip in its bits."""
    tolerances = {}
    for seed in seeds:
        def passes(amplitude):
            options = [f"+seed={seed}", f"+sj_uipp={amplitude:.4f}", f"+sj_mhz={mhz:g}", f"+bits={bits}"]
            figures = run_model(params, "sj", options, f"sj_{mhz:g}mhz_seed{seed}_{amplitude:.4f}")
            return sj_clean(figures, amplitude, mhz, bits)
        tolerances[seed] = largest_passing(passes, step, steps)
    return tolerances


def model_rows(params):
    """Lock and PRBS31 over the fixed seeds, then the wakes."""
    started = clock.time()
    runs = {seed: run_model(params, "track", [f"+seed={seed}"], f"track_seed{seed}") for seed in MODEL_SEEDS}
    bits = sum(figures.get("prbs31_bits", 0) for figures in runs.values())
    for name, value in worst_over_seeds(runs).items():
        print(f"{name} = {value:.0f}")
    tracking, tracking_seed = worst_tracking(runs)
    print(f"tracking_rms_codes = {tracking:.3f}")
    print(f"worst_tracking_seed = {tracking_seed}")
    # the rows are estimates with the slicer noise and clock jitter that the model applies
    print(f"model_noise_mv = {runs[MODEL_SEEDS[0]]['noise_mv']:.3f}")
    print(f"model_jitter_ui_rms = {runs[MODEL_SEEDS[0]]['jitter_ui_rms']:.4f}")
    print(f"model_bits_per_second = {bits / (clock.time() - started):.3g}")
    error, seed, cursor = worst_cursor_error(runs)
    for k in CURSORS:
        print(f"cursor_h{k}_mv = {runs[seed][f'cursor_h{k}_mv']:.3f}")
        print(f"pulse_h{k}_mv = {runs[seed][f'pulse_h{k}_mv']:.3f}")
    print(f"cursor_error_pct = {error:.1f}")
    print(f"cursor_error_seed = {seed}")
    print(f"cursor_error_tap = {cursor}")

    wakes = {seed: run_model(params, "wake", [f"+seed={seed}", f"+wakes={WAKES}", "+verbose"], f"wake_seed{seed}")
             for seed in WAKE_SEEDS}
    words, seed, phase, count = worst_wake(wakes)
    print(f"wake_error_words = {words:.0f}")
    print(f"worst_wake_seed = {seed}")
    print(f"worst_wake_phase_ui = {phase:.4f}")
    print(f"wakes = {count}")

    tolerances = sj_tolerances(params)
    for seed, amplitude in tolerances.items():
        print(f"sj_seed{seed}_uipp = {amplitude:.4f}")
    tolerance, seed = worst_tolerance(tolerances)
    print(f"sj_tolerance_uipp = {tolerance:.4f}")
    print(f"sj_worst_seed = {seed}")
    print(f"sj_seeds = {len(tolerances)}")
    print(f"sj_bits_per_amplitude = {SJ_BITS}")
    print(f"sj_mhz = {SJ_MHZ:g}")
    print(f"sj_grid_top_uipp = {(2 ** SJ_STEPS - 1) * SJ_STEP_UIPP:.4f}")


# Transistor lane

def lane_stop(peak):
    """End of the lane run: the last compared ck2 window, which lies at most COMPARED_WORDS ck2 periods
    after the point where analyse() starts to take windows, and one clk period to spare."""
    if not (np.isfinite(peak) and peak > 0):
        raise ValueError(f"pulse peak delay {peak!r} must be positive")
    return SETTLE_BITS * UI + peak + 8 * PERIOD + COMPARED_WORDS * 4 * PERIOD + PERIOD


def lane_sources(bits, cm, code, threshold, reset_release):
    """Bench sources of the lane, the data source resting at cm until the first bit."""
    return [
        "vdd vdd 0 {vdd}", f"iref vdd iref {IREF}", data_source(bits, 0.0, cm, rest=True), clock_sources(UI),
        code_lines(code), threshold_lines(threshold),
        f"vrst rsts 0 pwl(0 0 {reset_release:.5e} 0 {reset_release + EDGE:.5e} {{vdd}})", f"rrst rsts rstb {CODE_OHMS}",
    ]


FRONT_CELLS = ("rx_term", "bias", "ctle", "slicer", "slicer_err", "thr_dac")
FRONT_PORTS = ["padp", "padn", "iref", "tc0", "tc1", "tc2", "tc3", "tc4", "tc5", "vdd", "vss"]


def front_end(top):
    """rx_lane's analog blocks as subcircuit rx_front, with rx_lane's instance and node names and both
    clocks held low through 100 ohm."""
    lines = []
    for line in top.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    kept, nodes = [], set()
    for line in lines:
        fields = line.split()
        if fields[0].lower().startswith("x") and fields[-1] in FRONT_CELLS:
            kept.append(line)
            nodes.update(fields[1:-1])
    if {"clk", "clkb", "slp", "sln"} - nodes:
        raise ValueError("rx_lane holds no slicers on clk and clkb")
    kept += [line for line in lines if line.lower().startswith("cw_") and line.split()[1] in nodes]
    return "\n".join([f".subckt rx_front {' '.join(FRONT_PORTS)}", *kept,
                      "rholdclk clk vss 100", "rholdclkb clkb vss 100", ".ends rx_front"])


def start_state(log):
    """Node voltages that print all wrote after an operating point, with the devices' internal nodes left
    out. The lane's slicer inputs, bias and common mode must be among them."""
    state = {}
    for name, volts in re.findall(r"(?m)^([a-z_][\w.]*) = ([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$", log.lower()):
        state[name] = float(volts)
    missing = {"xlane.slp", "xlane.sln", "xlane.nbias", "xlane.vcm", "vdd"} - set(state)
    if missing:
        raise ngspice.SimulationError(f"the start state holds no {', '.join(sorted(missing))}")
    return state


def lane_start(folder, bits, cm, code, threshold, reset_release):
    """The lane's analog nodes at rest, from an operating point of its analog blocks alone."""
    body = "\n".join([
        *lane_sources(bits, cm, code, threshold, reset_release), front_end(TOP.read_text()),
        "xlane " + " ".join(FRONT_PORTS[:-1]) + " 0 rx_front",
        ".control", "op", "print all", ".endc",
    ])
    return start_state(ngspice.run(body, folder, "lane_start", includes=[CHANNEL]))


def lane_deck(bits, cm, code, threshold, stop, reset_release, start):
    loads = "\n".join(f"xload_{name} {name} vdd 0 logic_input" for name in OUTPUTS + ["ck2"])
    probes = ["v(xlane.slp)-v(xlane.sln)", "v(xlane.clk)", "v(xlane.clkb)", "v(ck2)", "i(vdd)", "v(ck0)"] + [f"v({name})" for name in OUTPUTS]
    saved = ["xlane.slp", "xlane.sln", "xlane.clk", "xlane.clkb", "ck2", "vdd#branch", "ck0"] + OUTPUTS
    return "\n".join([
        LOGIC_LOAD, *lane_sources(bits, cm, code, threshold, reset_release),
        "xlane padp padn iref ck0 ck90 ck180 ck270 pq0 pq1 " + " ".join(f"pw{index}" for index in range(16)) + " "
        + " ".join(f"tc{index}" for index in range(6)) + " rstb " + " ".join(OUTPUTS) + " ck2 vdd 0 rx_lane",
        loads,
        # ngspice finds no operating point for the whole lane at ff, so the run starts from rest with the analog
        # nodes at their own operating point. The interpolator, clock buffers and logic start from 0 V and come
        # up within the first nanosecond, well inside the settling bits.
        *(f".ic v({name})={volts:.10g}" for name, volts in start.items()),
        # A 1.5 ps step keeps clk's edges within 0.2 ps of a 0.5 ps run.
        f".tran {LANE_STEP:.3g} {stop:.5e} 0 {LANE_STEP:.3g} uic",
        ".control", "save " + " ".join(saved), "run", "rusage all", "wrdata lane.dat " + " ".join(probes), ".endc",
    ]), len(probes)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("model", "lane"))
    bench = parser.parse_args().bench
    started = clock.time()
    conditions = corner()
    vdd = conditions["vdd"]
    folder = ngspice.workdir()

    # block runs
    cm = common_mode(folder)
    grid, pulse, slicer_cm = pulse_response(folder, cm)
    delay = aperture(folder, slicer_cm, vdd)
    sweep = clock_phases(folder)
    scale = threshold_scale(folder, slicer_cm, vdd)
    print(f"vcm_v = {cm:.4f}")
    print(f"slicer_cm_v = {slicer_cm:.4f}")
    print(f"thr_lsb_mv = {scale['thr_lsb_v'] * 1e3:.3f}")
    print(f"pulse_peak_mv = {pulse.max() * 1e3:.3f}")
    print(f"aperture_ps = {delay * 1e12:.3f}")
    print(f"ck0_to_sample_ps = {(sweep.phases_ps[0] + delay * 1e12):.3f}")
    print(f"ck0_to_odd_sample_ps = {(sweep.phases_b_ps[0] + delay * 1e12):.3f}")

    # sampling instants in the pulse's frame: bit 2k is launched at 2k UI, ck0 first rises at UI
    phases = sweep.phases_ps * 1e-12
    even, odd = measure.sampling_instants(phases, UI + EDGE / 2, delay, PERIOD, sweep.phases_b_ps * 1e-12)
    offsets = sweep.phases_b_ps - sweep.phases_ps
    print(f"clkb_after_clk_min_ps = {offsets.min():.3f}")
    print(f"clkb_after_clk_max_ps = {offsets.max():.3f}")
    code_phase = measure.code_phase_table(phases, PERIOD)
    gains, factor, main = timing_gains(grid, pulse, scale)
    print(f"slope_factor = {factor:.4f}")
    print(f"main_slope_steps = {main:.4f}")
    params = folder / "model_params.txt"
    write_params(params, grid, pulse, even * 1e12, odd * 1e12, code_phase, factor, main,
                 {"offset_even_v": 0.0, "offset_odd_v": 0.0, "offset_err_v": 0.0, "noise_v": 1.5e-3,
                  "jitter_ui_rms": 0.01, **scale})
    found = run_model(params, "code")
    code, threshold = int(found["code"]), int(found["thr_code"])
    print(f"model_code = {code}")
    print(f"model_thr_code = {threshold}")
    table = {"rise": found["gamma_rise_steps"], "fall": found["gamma_fall_steps"]}
    print(f"gamma_error_pct = {measure.gamma_error_pct(table, gains):.2f}")

    if bench == "model":
        model_rows(params)
        return

    model_eye = run_model(params, "eye")["eye_width_ui"]
    print(f"model_eye_width_ui = {model_eye:.4f}")

    # timing budget at this corner
    tracks = {seed: run_model(params, "track", [f"+seed={seed}"], f"budget_track_seed{seed}") for seed in MODEL_SEEDS}
    instants = [timing_inputs.sampling_instant(folder, slicer_cm, vdd, swing)
                for swing in (timing_inputs.SMALL_SWING, 2 * pulse.max())]
    settling = timing_inputs.step_settling(conditions["name"], conditions["wscale"])
    for name, value in timing_inputs.budget_lines(tracks, sweep, instants, settling):
        print(f"{name} = {value:.4g}")

    peak = grid[int(np.argmax(pulse))]
    lane(folder, cm, code, threshold, delay, peak, model_eye, vdd, started)


def error_threshold(folder, cm_in, code, vdd):
    """The error slicer's threshold at one thr_dac code, by bisection of a DC differential input.

    The input comes through a resistance like the CTLE's output and the fourth clock edge decides, because
    kickback from the earlier edges raises the threshold by 10 to 25 %.
    """
    first_edge, edges = 100e-12, 4
    decision = first_edge + (edges - 1) * PERIOD

    def decides_high(volts):
        body = "\n".join([
            "vdd vdd 0 {vdd}", threshold_lines(code),
            f"vclk clks 0 pulse(0 {{vdd}} {first_edge:.5e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.5e} {PERIOD:.5e})",
            "rclk clks clk 100",
            f"vinp inps 0 {cm_in + volts / 2:.6f}", f"vinn inns 0 {cm_in - volts / 2:.6f}",
            "rinp inps inp 600", "rinn inns inn 600",
            "xdac tc0 tc1 tc2 tc3 tc4 tc5 thp thn vdd 0 thr_dac",
            "xs inp inn thp thn clk q qb vdd 0 slicer_err", "cq q 0 1f", "cqb qb 0 1f",
            ".ic v(q)=0 v(qb)={vdd}",
            f".tran 0.5p {decision + 100e-12:.5e} 0 1p",
            f".meas tran vq find v(q) at={decision + 90e-12:.5e}",
        ])
        return ngspice.values(ngspice.run(body, folder, "threshold"))["vq"] > vdd / 2

    return measure.bisect(decides_high, -0.05, 0.25, 0.2e-3)


def threshold_scale(folder, cm_in, vdd):
    """thr_dac's step and zero at the slicer input, from the error slicer's threshold at codes 0 and 48."""
    zero = error_threshold(folder, cm_in, 0, vdd)
    top = error_threshold(folder, cm_in, 48, vdd)
    if top <= zero:
        raise ngspice.SimulationError("the error slicer's threshold does not rise with the code")
    return {"thr_lsb_v": (top - zero) / 48, "thr_zero_v": zero}


def lane(folder, cm, code, threshold, delay, peak, model_eye, vdd, started):
    reset_release = 4 * PERIOD + PERIOD / 4
    total_bits = int(np.ceil(lane_stop(peak) / UI))
    stop = total_bits * UI
    bits = measure.prbs7(total_bits + 2 * 127)
    start = lane_start(folder, bits[:total_bits + 8], cm, code, threshold, reset_release)
    body, columns = lane_deck(bits[:total_bits + 8], cm, code, threshold, stop, reset_release, start)
    ngspice.run(body, folder, "lane", includes=[CHANNEL, TOP])
    figures, summary = analyse(folder, columns, bits, stop, delay, peak, vdd)
    figures["eye_width_error_pct"] = abs(model_eye - figures["eye_width_ui"]) / figures["eye_width_ui"] * 100
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"bits_simulated = {total_bits}")
    for name, spent in ngspice.COSTS.items():
        print(f"cpu_seconds_{name} = {spent:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_seconds = {clock.time() - started:.1f}")
    (folder / "eye.json").write_text(json.dumps(summary))


def analyse(folder, columns, bits, stop, delay, peak, vdd):
    """Bits, eye, timing margin and energy from the lane run's waveforms."""
    time, waves = ngspice.read_wrdata(folder / "lane.dat", columns)
    ngspice.check_end(time, stop)
    slicer_in, clk, clkb, ck2, supply, ck0 = waves[:6]
    outputs = dict(zip(OUTPUTS, waves[6:]))

    # q0..q3 launch on ck2 rising and are read on ck2 falling; the 16 Gb/s order is od0 ev0 od1 ev1 ...
    instants = pi_phase.crossings(time, ck2, vdd / 2)[1]
    # a word read at a ck2 fall holds bits that reached the slicer up to eight clk periods before
    instants = instants[instants > SETTLE_BITS * UI + peak + 8 * PERIOD]
    if len(instants) < COMPARED_WORDS:
        raise ngspice.SimulationError(f"only {len(instants)} ck2 windows after settling")
    instants = instants[:COMPARED_WORDS]
    words = {stream: np.array([[np.interp(at, time, outputs[f"{stream}{bit}"]) > vdd / 2 for bit in range(4)]
                               for at in instants]).astype(int).ravel() for stream in ("ev", "od")}
    received = measure.interleave(words["od"], words["ev"])
    errors, compared, offset = measure.compare_bits(bits, received)

    # the compared bits at the slicer input: received[0] was decided about six clk periods before its ck2 rise
    decided = instants[0] - PERIOD * 2 - 6 * PERIOD + UI
    candidates = [offset + 127 * turn for turn in range(3)]
    first_bit = min(candidates, key=lambda index: abs(index * UI + peak - decided))
    first = first_bit * UI + peak - UI / 2
    last = first + compared * UI
    if first_bit < SETTLE_BITS or last > stop:
        raise ngspice.SimulationError(f"the compared bits lie outside the run ({first:.3e} to {last:.3e} s)")

    eye = measure.eye(time, slicer_in, UI, first, last, 0.0)
    margins, phases = [], []
    for wave in (clk, clkb):
        samples = pi_phase.crossings(time, wave, vdd / 2)[0] + delay
        samples = samples[(samples > first) & (samples < last)]
        phases.append(float(np.median(samples % UI)))
        margins.append(measure.timing_margin(phases[-1], eye.left_s, eye.right_s, UI))
    energy = measure.energy_pj_per_bit(time, -supply, vdd, first, last, compared)

    figures = {"prbs7_errors": errors, "bits_compared": compared, "eye_height_mvppd": eye.height_v * 1e3,
               "eye_width_ui": eye.width_ui, "timing_margin_ui": min(margins), "timing_margin_clk_ui": margins[0],
               "timing_margin_clkb_ui": margins[1], "energy_pj_per_bit": energy}
    summary = {"corner": corner()["name"], "columns": columns, "ui": UI, "first": first, "last": last, "phase": 0.0,
               "samples": phases, "height_mvppd": eye.height_v * 1e3, "width_ui": eye.width_ui, "bits": compared}
    return figures, summary


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
