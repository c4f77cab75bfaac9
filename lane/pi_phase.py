"""Phase, duty and pulse measurements of the interpolator and clock buffer."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lane import ngspice

PERIOD = 125e-12
CODES = 64
DEGREES_PER_CODE = 360.0 / CODES
SOURCE_EDGE = 15e-12
CLOCK_RESISTANCE = 100
CODE_RESISTANCE = 1000
HOLD_PERIODS = 3
LATENCY = PERIOD / 2
SETTLE = 0.5e-9
CODE_LINES = ["q0", "q1"] + [f"w{index}" for index in range(16)]


@dataclass
class Sweep:
    phases_ps: np.ndarray
    duty_pct: float
    skew_ps: float
    shortest_pulse_ps: float
    codes_measured: int
    phases_b_ps: np.ndarray


def code_levels(code):
    """Levels of q0, q1 and w0..w15 for one code."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0..{CODES - 1}")
    quadrant, weight = code >> 4, code & 15
    return [quadrant & 1, quadrant >> 1] + [1 if index < weight else 0 for index in range(16)]


def sweep_order():
    """Every code once, in steps of 6 codes up through the even codes and 6 down through the odd ones."""
    evens = [(6 * step) % CODES for step in range(32)]
    odds = [(63 - 6 * step) % CODES for step in range(32)]
    return evens + odds


def crossings(time, wave, level):
    """Rising and falling crossing times of level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    above = wave >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - wave[change]) / (wave[change + 1] - wave[change])
    at = time[change] + fraction * (time[change + 1] - time[change])
    rising = above[change + 1]
    return at[rising], at[~rising]


def _check_wave(time, waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise ValueError("a waveform needs at least two time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise ValueError("time must be finite and increasing")
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise ValueError("a waveform and its time axis differ in length")
        if not np.all(np.isfinite(wave)):
            raise ValueError("a waveform holds NaN or infinite values")
    return time


def linearity(phases_ps, period_ps=PERIOD * 1e12):
    """INL and DNL in degrees and the count of code steps that fail to advance, 63 to 0 included.

    The phases are unwrapped from code to code, and INL is taken against a line of 360/64 degrees a code
    whose offset minimises the largest deviation.
    """
    phases = np.asarray(phases_ps, dtype=float)
    if phases.shape != (CODES,):
        raise ValueError(f"expected {CODES} phases, got shape {phases.shape}")
    if not np.all(np.isfinite(phases)):
        raise ValueError("a phase is NaN or infinite")
    if not (math.isfinite(period_ps) and period_ps > 0):
        raise ValueError(f"bad period {period_ps}")

    degrees = (phases % period_ps) * 360.0 / period_ps
    steps = np.diff(np.append(degrees, degrees[0]))
    steps = (steps + 180.0) % 360.0 - 180.0
    unwrapped = degrees[0] + np.concatenate([[0.0], np.cumsum(steps[:-1])])

    error = unwrapped - DEGREES_PER_CODE * np.arange(CODES)
    return {
        "inl_deg": float((error.max() - error.min()) / 2),
        "dnl_deg": float(np.max(np.abs(steps - DEGREES_PER_CODE))),
        "nonmonotonic_codes": int(np.sum(steps <= 0)),
    }


def shortest_pulse(time, wave, vdd, start=0.0):
    """Shortest high or low pulse in ps between 50 % crossings after start."""
    time = _check_wave(time, [wave])
    wave = np.asarray(wave, dtype=float)
    if not vdd > 0:
        raise ValueError(f"bad vdd {vdd}")
    rising, falling = crossings(time, wave, vdd / 2)
    edges = np.sort(np.concatenate([rising, falling]))
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise ValueError("fewer than three clock edges after the start time")
    return float(np.min(np.diff(edges)) * 1e12)


def duty_and_skew(time, clk, clkb, vdd, windows):
    """Worst duty cycle of clk (furthest from 50 %) and worst clk/clkb skew in ps over the windows.

    Each window is (start, stop) in seconds. Skew is the time from each clk crossing to the nearest
    opposite crossing of clkb.
    """
    time = _check_wave(time, [clk, clkb])
    clk_rise, clk_fall = crossings(time, clk, vdd / 2)
    clkb_rise, clkb_fall = crossings(time, clkb, vdd / 2)
    duties, skews = [], []
    for start, stop in windows:
        for rise in clk_rise[(clk_rise >= start) & (clk_rise < stop)]:
            after = clk_fall[clk_fall > rise]
            again = clk_rise[clk_rise > rise]
            if len(after) and len(again) and after[0] < again[0]:
                duties.append(100.0 * (after[0] - rise) / (again[0] - rise))
        for edges, opposite in ((clk_rise, clkb_fall), (clk_fall, clkb_rise)):
            for edge in edges[(edges >= start) & (edges < stop)]:
                if len(opposite):
                    skews.append(opposite[np.argmin(np.abs(opposite - edge))] - edge)
    if not duties or not skews:
        raise ValueError("no complete clock period in the windows")
    duties = np.array(duties)
    return float(duties[np.argmax(np.abs(duties - 50.0))]), float(np.max(np.abs(skews)) * 1e12)


def _code_sources(order, hold, start):
    """PWL sources for the code lines.

    Each code lands at a different point in the first half of its hold. The output phase itself spans
    the whole period over the codes, so the arrival covers every phase of the retiming clock.
    """
    times, levels = [0.0], [code_levels(order[0])]
    for index, code in enumerate(order[1:], start=1):
        offset = ((index * 23) % 32) / 64 * PERIOD
        change = start + index * hold + offset
        times += [change, change + SOURCE_EDGE]
        levels += [levels[-1], code_levels(code)]
    lines = []
    for bit, name in enumerate(CODE_LINES):
        points = " ".join(f"{at:.6e} {{{level[bit]}*vdd}}" for at, level in zip(times, levels))
        lines.append(f"V{name} {name}_src 0 pwl({points})")
        lines.append(f"R{name} {name}_src {name} {CODE_RESISTANCE}")
    return lines


def simulate(folder, loads="", name="pi_sweep", includes=(), order=None):
    """One transient of pi and clkbuf that steps through every code.

    loads holds extra netlist lines on clk and clkb. Returns a Sweep with the phase of clk's rising
    50 % crossing after ck0's at the bench for each code, folded into [0, 125 ps).
    """
    folder = Path(folder)
    order = sweep_order() if order is None else list(order)
    if sorted(order) != list(range(CODES)):
        raise ValueError("the sweep must visit every code once")
    hold = HOLD_PERIODS * PERIOD
    stop = SETTLE + len(order) * hold + PERIOD
    data = folder / f"{name}.txt"
    half = PERIOD / 2 - SOURCE_EDGE
    deck = [
        "Vsupply vdd 0 {vdd}",
        f"Vck0 ck0_src 0 pulse(0 {{vdd}} 0 {SOURCE_EDGE} {SOURCE_EDGE} {half} {PERIOD})",
        f"Vck90 ck90_src 0 pulse(0 {{vdd}} {PERIOD / 4} {SOURCE_EDGE} {SOURCE_EDGE} {half} {PERIOD})",
        f"Vck180 ck180_src 0 pulse({{vdd}} 0 0 {SOURCE_EDGE} {SOURCE_EDGE} {half} {PERIOD})",
        f"Vck270 ck270_src 0 pulse({{vdd}} 0 {PERIOD / 4} {SOURCE_EDGE} {SOURCE_EDGE} {half} {PERIOD})",
        *(f"Rck{phase} ck{phase}_src ck{phase} {CLOCK_RESISTANCE}" for phase in (0, 90, 180, 270)),
        *_code_sources(order, hold, SETTLE),
        "Xpi ck0 ck90 ck180 ck270 " + " ".join(CODE_LINES) + " piout vdd 0 pi",
        "Xclkbuf piout clk clkb vdd 0 clkbuf",
        "Cw_piout piout 0 {0.15f*cscale*wscale}",
        "Cw_clk clk 0 {0.15f*cscale*wscale}",
        "Cw_clkb clkb 0 {0.15f*cscale*wscale}",
        loads,
        ".control",
        f"tran 0.5p {stop:.6e} 0 2p",
        f"wrdata {data.name} v(vdd) v(ck0) v(clk) v(clkb)",
        ".endc",
    ]
    ngspice.run("\n".join(deck), folder, name, includes=includes)
    time, (supply, ck0, clk, clkb) = ngspice.read_wrdata(data, 4)
    ngspice.check_end(time, stop)
    return measure(time, supply, ck0, clk, clkb, order, hold, SETTLE)


def measure(time, supply, ck0, clk, clkb, order, hold, start):
    """Sweep figures from the waveforms of a run made by simulate()."""
    time = _check_wave(time, [supply, ck0, clk, clkb])
    vdd = float(np.median(supply))
    ck0_rise, _ = crossings(time, ck0, vdd / 2)
    clk_rise, _ = crossings(time, clk, vdd / 2)
    clkb_rise, _ = crossings(time, clkb, vdd / 2)
    if len(ck0_rise) == 0:
        raise ValueError("ck0 never rises")

    phases = np.full(CODES, np.nan)
    phases_b = np.full(CODES, np.nan)
    windows = []
    # The window trails the hold by LATENCY because a clk edge leaves the blend about 60 ps before it
    # reaches clk, so an edge early in a hold can still belong to the previous code.
    for index, code in enumerate(order):
        end = start + (index + 1) * hold + LATENCY
        window = (end - PERIOD, end)
        edges = clk_rise[(clk_rise >= window[0]) & (clk_rise < window[1])]
        if len(edges) != 1:
            continue
        reference = ck0_rise[ck0_rise <= edges[0]]
        if len(reference) == 0:
            continue
        phases[code] = ((edges[0] - reference[-1]) % PERIOD) * 1e12
        # clkb's rising edge after it, which the odd slicer samples on
        following = clkb_rise[(clkb_rise > edges[0]) & (clkb_rise < edges[0] + PERIOD)]
        if len(following) == 1:
            phases_b[code] = phases[code] + (following[0] - edges[0]) * 1e12
        windows.append(window)

    duty, skew = duty_and_skew(time, clk, clkb, vdd, windows)
    pulse = shortest_pulse(time, clk, vdd, start=start)
    measured = int(np.sum(np.isfinite(phases) & np.isfinite(phases_b)))
    return Sweep(phases, duty, skew, pulse, measured, phases_b)
