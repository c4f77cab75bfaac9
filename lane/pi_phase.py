"""Phase, duty, spacing, pulse and settling measurements of the two interpolator copies and their clock buffers."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lane import ngspice, stepper

PERIOD = 125e-12
CODES = 64
QUADRANT = 16
DEGREES_PER_CODE = 360.0 / CODES
SOURCE_EDGE = 15e-12
CLOCK_RESISTANCE = 100
CODE_RESISTANCE = 1000
SETTLE = 3 * PERIOD
# rstb rises once the strobe polarity has been chosen on the first code, before the first step.
RESET_RELEASE = 2.5 * PERIOD
# Steps are judged within their own run, so the step run takes a 3 ps largest time step. At 5 ps the edges
# of a held code scattered by 0.3 ps from period to period, too close to SETTLED_PS.
STEP_RUN_STEP = "3p"
HOLD_PERIODS = 3
# The held-still run drives each core's selects as the select latches would, about 30 ps after the end
# phase of the strobe quadrant rises, and half a period later for the clkb core.
SELECT_DELAY = 30e-12
SELECT_EDGE = 10e-12
SELECT_RESISTANCE = 1000
HELD_STEP = "2p"
# The logic steps the code at every ck2 edge, two clk periods apart. A step reaches the clock 2.1 to 5.4
# periods after its bus change (the longest on clkb at ss with doubled wires), so the step runs space their
# changes eight periods apart to show every step's settling after its latency, and each step's window opens
# 0.75 periods after its change.
STEP_PERIODS = 8
MAX_STEP = 6
SETTLED_PS = 0.5
SHORTEST_LATENCY = 0.75 * PERIOD
# The lane-rate chain makes one move a ck2 edge, two clk periods apart. A change follows the phase that
# clk carries at its ck2 edge, the code launched three ck2 edges before (a code reaches clk four to seven
# edges after its launch), and moves a further eighth of a period later after every eighth of the chain,
# so the bus arrival sweeps one period against the clock.
LANE_PERIODS = 2
CARRIED_BACK = 3
SWEEP_STEPS = 8
LANE_START = SETTLE + 4 * PERIOD
LANE_TAIL = 8 * PERIOD
REACH = 20
CODE_LINES = ["q0", "q1"] + [f"w{index}" for index in range(16)]
CORE_SELECTS = ["esel", "eselb", "osel", "oselb"] + [f"{net}{pair}{polarity}" for pair in range(8)
                                                     for net in ("se", "sm", "so") for polarity in ("", "b")]


@dataclass
class Sweep:
    """Held-still figures. phases_ps is clk's rising edge after ck0's, in [0, 125 ps). phases_b_ps is the
    clkb rising edge that follows it, as a phase after the same ck0 edge (so phases_b_ps - phases_ps is
    the clk-to-clkb spacing)."""
    phases_ps: np.ndarray
    phases_b_ps: np.ndarray
    duty_pct: float
    duty_b_pct: float
    spacing_error_ps: float
    codes_measured: int
    codes_measured_b: int


def code_levels(code):
    """Levels of q0, q1 and w0..w15 for one code."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0..{CODES - 1}")
    quadrant, weight = code >> 4, code & 15
    return [quadrant & 1, quadrant >> 1] + [1 if index < weight else 0 for index in range(16)]


def select_levels(state):
    """Levels of the core's net and unit selects for one bus state (quadrant label, weight 0..16), in
    CORE_SELECTS order.

    Pair i of units is on the quadrant's start net up to weight i, on the mid net up to weight i + 8 and
    on the end net above. The start net is the even net in quadrants 0 and 2. The even net carries ck180
    in quadrants 1 and 2, and the odd net ck270 in quadrants 2 and 3. At weight 16 every unit is on the end
    net, so (q, 16) selects the units of (q + 1, 0) and differs from it only in the free net's phase.
    """
    stepper.phase_code(state)
    quadrant, weight = state
    q0, q1 = quadrant & 1, quadrant >> 1
    levels = [q0 ^ q1, 1 - (q0 ^ q1), q1, 1 - q1]
    for pair in range(8):
        start, mid, end = weight <= pair, pair < weight <= pair + 8, weight > pair + 8
        even, odd = (end, start) if q0 else (start, end)
        levels += [int(even), int(not even), int(mid), int(not mid), int(odd), int(not odd)]
    return levels


def code_state(code):
    """The bus state that the held-still run gives a code: its own quadrant at weight 0 to 15."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0..{CODES - 1}")
    return code // QUADRANT, code % QUADRANT


def step_allowed(old, new):
    """A step the logic's stepper can make: up to six codes, and across a quadrant boundary only from or to it."""
    move = (new - old + CODES // 2) % CODES - CODES // 2
    if move == 0 or abs(move) > MAX_STEP:
        return False
    if old % QUADRANT == 0 or new % QUADRANT == 0:
        return True
    return old // QUADRANT == (old + move) // QUADRANT


def held_order():
    """Every code once, upward in single steps, so each code is reached by an allowed step."""
    return list(range(CODES))


def every_step_order(start=0):
    """A closed chain of codes that makes every step the stepper allows exactly once (648 of them).

    Every code has as many allowed steps in as out, so such a chain exists. It is built by Hierholzer's
    method, taking the smallest unused step first so the chain is the same on every run.
    """
    remaining = {code: sorted((new for new in range(CODES) if step_allowed(code, new)), reverse=True)
                 for code in range(CODES)}
    stack, chain = [start], []
    while stack:
        code = stack[-1]
        if remaining[code]:
            stack.append(remaining[code].pop())
        else:
            chain.append(stack.pop())
    return chain[::-1]


def check_order(order):
    for old, new in zip(order[:-1], order[1:]):
        if not step_allowed(old, new):
            raise ValueError(f"the stepper cannot step from code {old} to {new}")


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


def _supply(supply):
    vdd = float(np.median(supply))
    if not vdd > 0:
        raise ValueError(f"bad supply level {vdd}")
    return vdd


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
    if not vdd > 0:
        raise ValueError(f"bad vdd {vdd}")
    rising, falling = crossings(time, wave, vdd / 2)
    edges = np.sort(np.concatenate([rising, falling]))
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise ValueError("fewer than three clock edges after the start time")
    return float(np.min(np.diff(edges)) * 1e12)


def longest_period(time, wave, vdd, start=0.0):
    """Longest time in ps between rising 50 % crossings after start. A lost edge reads as about two periods."""
    time = _check_wave(time, [wave])
    if not vdd > 0:
        raise ValueError(f"bad vdd {vdd}")
    rising, _ = crossings(time, wave, vdd / 2)
    rising = rising[rising >= start]
    if len(rising) < 2:
        raise ValueError("fewer than two rising edges after the start time")
    return float(np.max(np.diff(rising)) * 1e12)


def delays_after(reference, edges):
    """Delay of each edge after the latest reference edge at or before it."""
    reference = np.sort(np.asarray(reference, dtype=float))
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(reference, edges, side="right") - 1
    if len(edges) == 0 or np.any(index < 0):
        raise ValueError("an edge comes before the first reference edge")
    return edges - reference[index]


def _phase(edge, reference):
    before = reference[reference <= edge]
    if len(before) == 0:
        raise ValueError("a clock edge comes before the first ck0 edge")
    return ((edge - before[-1]) % PERIOD) * 1e12


def _circular_ps(a, b):
    return abs((a - b + PERIOD * 5e11) % (PERIOD * 1e12) - PERIOD * 5e11)


def _held_reads(rises, falls, ck0_rise, changes, hold, latency=None):
    """Phase, duty and time of the last edge of each code, or None where the code was not held still.

    Without a given latency, the latency from a bus change to the clock is found from the first change:
    the first edge after it that leaves code 0's phase, less a quarter period. Each code is then read on
    the edges from its own change plus the latency to the next. The last two edges there must agree
    within SETTLED_PS.
    """
    before = rises[rises < changes[0]]
    if len(before) == 0:
        raise ValueError("no clock edge before the first code change")
    first = _phase(before[-1], ck0_rise)
    after = rises[rises > changes[0]]
    moved = [edge for edge in after if _circular_ps(_phase(edge, ck0_rise), first) > SETTLED_PS]
    if not moved or moved[0] - changes[0] > 2 * hold:
        raise ValueError("the clock did not follow the first code change within two holds")
    if latency is None:
        latency = moved[0] - changes[0] - PERIOD / 4
    starts = [changes[0] - hold] + list(changes)
    ends = list(changes) + [changes[-1] + hold]
    reads = []
    for begin, finish in zip(starts, ends):
        edges = rises[(rises >= begin + latency) & (rises < finish + latency)]
        if len(edges) < 2:
            reads.append(None)
            continue
        phase, previous = _phase(edges[-1], ck0_rise), _phase(edges[-2], ck0_rise)
        fall = falls[(falls > edges[-2]) & (falls < edges[-1])]
        if _circular_ps(phase, previous) > SETTLED_PS or len(fall) != 1:
            reads.append(None)
            continue
        reads.append((edges[-1], phase, 100.0 * (fall[0] - edges[-2]) / (edges[-1] - edges[-2])))
    return reads


def held_phases(time, supply, ck0, clk, clkb, order, changes, hold, latency=None, latency_b=None):
    """Held-still figures of a held-still run. latency and latency_b, where given, are the delays from a
    change to the first edge of each clock that can follow it.

    A code counts as measured when its last two edges agree within SETTLED_PS on that clock. Duty is the
    high time over the last period, the one furthest from 50 %. The clkb phase is taken only where both
    clocks were held still.
    """
    time = _check_wave(time, [supply, ck0, clk, clkb])
    if len(order) < 2 or len(changes) != len(order) - 1 or not hold > 0:
        raise ValueError("a held-still run needs at least two codes and a change between each")
    vdd = _supply(supply)
    ck0_rise, _ = crossings(time, ck0, vdd / 2)
    if len(ck0_rise) == 0:
        raise ValueError("ck0 never rises")
    reads = _held_reads(*crossings(time, clk, vdd / 2), ck0_rise, changes, hold, latency)
    reads_b = _held_reads(*crossings(time, clkb, vdd / 2), ck0_rise, changes, hold, latency_b)

    phases = np.full(CODES, np.nan)
    phases_b = np.full(CODES, np.nan)
    duties, duties_b, spacings = [], [], []
    for code, read, read_b in zip(order, reads, reads_b):
        if read is not None:
            phases[code] = read[1]
            duties.append(read[2])
        if read is not None and read_b is not None:
            spacing = ((read_b[0] - read[0]) % PERIOD) * 1e12
            phases_b[code] = read[1] + spacing
            spacings.append(spacing)
            duties_b.append(read_b[2])
    if not duties or not duties_b:
        raise ValueError("no code was held still on both clocks")
    duties, duties_b = np.array(duties), np.array(duties_b)
    return Sweep(
        phases_ps=phases,
        phases_b_ps=phases_b,
        duty_pct=float(duties[np.argmax(np.abs(duties - 50))]),
        duty_b_pct=float(duties_b[np.argmax(np.abs(duties_b - 50))]),
        spacing_error_ps=float(np.max(np.abs(np.array(spacings) - PERIOD * 5e11))),
        codes_measured=int(np.sum(np.isfinite(phases))),
        codes_measured_b=int(np.sum(np.isfinite(phases_b))),
    )


def settling(time, ck0, clk, vdd, order, changes, reference_ps):
    """Worst count of clk periods a step takes to reach its held-still phase.

    After the bus changes, the edges stay at the old code's phase until the step arrives. The count runs
    from the last edge at the old phase to the first edge from which every later edge before the next
    change lies within SETTLED_PS of the new code's held-still phase, so a clean step counts 1. A step
    that never settles counts one more than the edges it had.
    """
    reference = np.asarray(reference_ps, dtype=float)
    if reference.shape != (CODES,) or not np.all(np.isfinite(reference)):
        raise ValueError("settling needs a held-still phase for every code")
    counts = step_settling(time, ck0, clk, vdd, changes, reference[list(order)])
    return max(counts)


def step_settling(time, ck0, clk, vdd, changes, targets_ps):
    """Settling count of each step against targets_ps, the phase before the first change and then the
    phase each step should reach."""
    time = _check_wave(time, [ck0, clk])
    targets = np.asarray(targets_ps, dtype=float)
    if len(changes) == 0 or targets.shape != (len(changes) + 1,) or not np.all(np.isfinite(targets)):
        raise ValueError("one target phase is needed before the first change and after every change")
    ck0_rise, _ = crossings(time, ck0, vdd / 2)
    rises, _ = crossings(time, clk, vdd / 2)
    # A step reaches the clock no sooner than 2.1 periods after its bus change, so each window is its own
    # change to the next, both moved on by SHORTEST_LATENCY, well inside that.
    starts = [change + SHORTEST_LATENCY for change in changes]
    ends = starts[1:] + [time[-1]]
    counts = []
    for old, new, change, end in zip(targets[:-1], targets[1:], starts, ends):
        edges = rises[(rises > change) & (rises <= end)]
        if len(edges) == 0:
            raise ValueError(f"no clock edge after the change at {change:.4e} s")
        phases = np.array([_phase(edge, ck0_rise) for edge in edges])
        at_old = np.array([_circular_ps(phase, old) <= SETTLED_PS for phase in phases])
        at_new = np.array([_circular_ps(phase, new) <= SETTLED_PS for phase in phases])
        moved = np.nonzero(~at_old)[0]
        first_moved = moved[0] if len(moved) else len(phases)
        settled = len(phases)
        while settled > 0 and at_new[settled - 1]:
            settled -= 1
        if settled == len(phases):
            counts.append(len(phases) - first_moved + 1)
        else:
            counts.append(settled - first_moved + 1)
    return counts


def settling_to_final(time, ck0, clk, vdd, changes):
    """Settling count of every step against its own final phase, and those final phases (NaN where a step
    ended still moving, which counts -1)."""
    time = _check_wave(time, [ck0, clk])
    targets = final_phases(time, ck0, clk, vdd, changes)
    counts = []
    for step in range(len(changes)):
        if not (np.isfinite(targets[step]) and np.isfinite(targets[step + 1])):
            counts.append(-1)
            continue
        end = changes[step + 1] + SHORTEST_LATENCY if step + 1 < len(changes) else time[-1]
        window = time <= end
        counts.append(step_settling(time[window], ck0[window], clk[window], vdd, [changes[step]],
                                    [targets[step], targets[step + 1]])[0])
    return np.array(counts), targets


def final_phases(time, ck0, clk, vdd, changes):
    """Phase of the last edge before each change (moved on by SHORTEST_LATENCY) and at the end, or NaN
    where the last two edges there disagree by more than SETTLED_PS."""
    time = _check_wave(time, [ck0, clk])
    ck0_rise, _ = crossings(time, ck0, vdd / 2)
    rises, _ = crossings(time, clk, vdd / 2)
    phases = []
    for end in [change + SHORTEST_LATENCY for change in changes] + [time[-1]]:
        edges = rises[rises <= end]
        if len(edges) < 2:
            raise ValueError(f"fewer than two clock edges before {end:.4e} s")
        last, previous = _phase(edges[-1], ck0_rise), _phase(edges[-2], ck0_rise)
        phases.append(last if _circular_ps(last, previous) <= SETTLED_PS else np.nan)
    return np.array(phases)


# Decks

def _stepped_sources(order, changes, levels_of, names, edge, resistance, suffix=""):
    """PWL sources for a group of lines stepped through order, each through its driver's output resistance."""
    times, levels = [0.0], [levels_of(order[0])]
    for change, code in zip(changes, order[1:]):
        times += [change, change + edge]
        levels += [levels[-1], levels_of(code)]
    lines = []
    for bit, name in enumerate(names):
        points = " ".join(f"{at:.6e} {{{level[bit]}*vdd}}" for at, level in zip(times, levels))
        lines.append(f"V{name}{suffix} {name}{suffix}_src 0 pwl({points})")
        lines.append(f"R{name}{suffix} {name}{suffix}_src {name}{suffix} {resistance}")
    return lines


def deck(order, changes, stop, loads, data, levels_of=code_levels):
    """The interpolator with both cores and their buffers, stepped through order (codes, or bus states
    with levels_of=stepper.bus_levels). rstb is released at RESET_RELEASE, with the first entry on the bus."""
    half = PERIOD / 2 - SOURCE_EDGE
    return [
        "Vsupply vdd 0 {vdd}",
        f"Vck0 ck0_src 0 pulse(0 {{vdd}} 0 {SOURCE_EDGE} {SOURCE_EDGE} {half} {PERIOD})",
        f"Vck90 ck90_src 0 pulse(0 {{vdd}} {PERIOD / 4} {SOURCE_EDGE} {SOURCE_EDGE} {half} {PERIOD})",
        f"Vck180 ck180_src 0 pulse({{vdd}} 0 0 {SOURCE_EDGE} {SOURCE_EDGE} {half} {PERIOD})",
        f"Vck270 ck270_src 0 pulse({{vdd}} 0 {PERIOD / 4} {SOURCE_EDGE} {SOURCE_EDGE} {half} {PERIOD})",
        *(f"Rck{phase} ck{phase}_src ck{phase} {CLOCK_RESISTANCE}" for phase in (0, 90, 180, 270)),
        *_stepped_sources(order, changes, levels_of, CODE_LINES, SOURCE_EDGE, CODE_RESISTANCE),
        f"Vreset rstb_src 0 pwl(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + SOURCE_EDGE:.6e} {{vdd}})",
        f"Rreset rstb_src rstb {CODE_RESISTANCE}",
        "Xpi ck0 ck90 ck180 ck270 " + " ".join(CODE_LINES) + " rstb piout pioutb vdd 0 pi",
        "Xclkbuf piout pioutb clk vdd 0 clkbuf",
        "Xclkbufb pioutb piout clkb vdd 0 clkbuf",
        *(f"Cw_{net} {net} 0 {{0.15f*cscale*wscale}}" for net in ["piout", "pioutb", "clk", "clkb", "rstb"]),
        loads,
        ".control",
        # The run starts from rest (uic): the operating point of the registers fails at ss even with source
        # stepping, and the first SETTLE lets every register take the first code.
        f"tran 0.5p {stop:.6e} 0 {STEP_RUN_STEP} uic",
        f"wrdata {data} v(vdd) v(ck0) v(clk) v(clkb)",
        ".endc",
    ]


def core_deck(order, changes, stop, loads, data):
    """Both interpolator cores and their buffers, with the selects driven from sources. The clkb core
    takes the phases half a period round and its selects half a period after the clk core's."""
    half = PERIOD / 2 - SOURCE_EDGE
    lines = [
        "Vsupply vdd 0 {vdd}",
        f"Vck0 ck0_src 0 pulse(0 {{vdd}} 0 {SOURCE_EDGE} {SOURCE_EDGE} {half} {PERIOD})",
        f"Vck90 ck90_src 0 pulse(0 {{vdd}} {PERIOD / 4} {SOURCE_EDGE} {SOURCE_EDGE} {half} {PERIOD})",
        f"Vck180 ck180_src 0 pulse({{vdd}} 0 0 {SOURCE_EDGE} {SOURCE_EDGE} {half} {PERIOD})",
        f"Vck270 ck270_src 0 pulse({{vdd}} 0 {PERIOD / 4} {SOURCE_EDGE} {SOURCE_EDGE} {half} {PERIOD})",
        *(f"Rck{phase} ck{phase}_src ck{phase} {CLOCK_RESISTANCE}" for phase in (0, 90, 180, 270)),
    ]
    for suffix, phases, delay in (("", "ck0 ck90 ck180 ck270", 0.0), ("_b", "ck180 ck270 ck0 ck90", PERIOD / 2)):
        selects = " ".join(f"{name}{suffix}" for name in CORE_SELECTS)
        taps = " ".join(f"{name}{suffix}" for name in ("cks0", "cks90", "cks180", "cks270", "r2"))
        out = "piout" + ("b" if suffix else "")
        lines += _stepped_sources(order, [change + delay for change in changes],
                                  lambda code: select_levels(code_state(code)), CORE_SELECTS, SELECT_EDGE,
                                  SELECT_RESISTANCE, suffix)
        lines += [f"Xcore{suffix} {phases} {selects} {taps} {out} vdd 0 pi_core",
                  # the capture clock's first inverter, the only other load on r2
                  f"Nkdp{suffix} kd{suffix} r2{suffix} vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7",
                  f"Nkdn{suffix} kd{suffix} r2{suffix} 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7"]
        lines += [f"Cw_{name}{suffix} {name}{suffix} 0 {{0.15f*cscale*wscale}}" for name in ("cks0", "cks90", "cks180", "cks270", "kd")]
    return lines + [
        "Xclkbuf piout pioutb clk vdd 0 clkbuf",
        "Xclkbufb pioutb piout clkb vdd 0 clkbuf",
        *(f"Cw_{net} {net} 0 {{0.15f*cscale*wscale}}" for net in ["piout", "pioutb", "clk", "clkb"]),
        loads,
        ".control",
        f"tran 0.5p {stop:.6e} 0 {HELD_STEP} uic",
        f"wrdata {data} v(vdd) v(ck0) v(clk) v(clkb)",
        ".endc",
    ]


def _run(folder, name, lines, stop, includes):
    folder = Path(folder)
    data = folder / f"{name}.txt"
    ngspice.run("\n".join(lines).replace("@DATA@", data.name), folder, name, includes=includes)
    time, waves = ngspice.read_wrdata(data, 4)
    ngspice.check_end(time, stop)
    return time, waves


def select_changes(order, hold, start=SETTLE):
    """Select change times for the held-still run, one hold apart and moved on to the clk core's quiet
    window: just after the rising edge of the strobe quadrant's end phase. A quadrant's first code keeps
    the quadrant below as its strobe quadrant."""
    changes = []
    for index, code in enumerate(order[1:], start=1):
        strobe = (code // QUADRANT - (code % QUADRANT == 0)) % 4
        window = (strobe + 1) * PERIOD / 4 + SELECT_DELAY
        nominal = start + index * hold
        changes.append(nominal + (window - nominal) % PERIOD)
    return changes


def held_stop(changes, hold):
    """End of a held-still run: the last code's clkb window closes half a period after its hold, and one
    more edge pair follows it."""
    return changes[-1] + hold + PERIOD


def held_run():
    """Order, select change times, hold and end of the held-still run."""
    order = held_order()
    check_order(order)
    hold = HOLD_PERIODS * PERIOD
    changes = select_changes(order, hold)
    return order, changes, hold, held_stop(changes, hold)


def held_figures(time, supply, ck0, clk, clkb):
    """Held-still figures of the held-still run's waveforms."""
    order, changes, hold, _ = held_run()
    # No edge before a select change can follow it, so each code is read up to the next change (the clkb
    # core's selects change half a period after the clk core's).
    return held_phases(time, supply, ck0, clk, clkb, order, changes, hold, latency=0.0, latency_b=PERIOD / 2)


def simulate_held(folder, loads="", includes=(), name="pi_held"):
    """Every code held still for HOLD_PERIODS on both cores, in one transient. loads holds the netlist
    lines on clk and clkb."""
    # The capture stages are static while a code is held, so this run drives the cores' selects directly.
    order, changes, _, stop = held_run()
    time, (supply, ck0, clk, clkb) = _run(folder, name, core_deck(order, changes, stop, loads, "@DATA@"), stop, includes)
    return held_figures(time, supply, ck0, clk, clkb)


def step_changes(count, start=SETTLE + STEP_PERIODS * PERIOD):
    """Bus change times STEP_PERIODS clk periods apart, each arriving at a different point of the clk period."""
    return [start + index * STEP_PERIODS * PERIOD + ((index * 7) % count) / count * PERIOD for index in range(count)]


def lane_chain():
    """Bus states of the lane-rate chain from (0, 0), each one stepper move from the one before.

    A full-reach run goes up once round and on to 6, and another down across every boundary. Then at each
    boundary the code arrives going up, reverses down (a label move) and steps to the code below, goes back
    up onto the boundary, reverses down and up again and steps to the code above.
    """
    state, states = (0, 0), [(0, 0)]

    def go(target):
        nonlocal state
        state = stepper.move(state, target % CODES)
        states.append(state)

    for direction, edges in ((1, 13), (-1, 15)):
        for _ in range(edges):
            go(stepper.phase_code(state) + direction * REACH)
    for boundary in (16, 32, 48, 0):
        while stepper.phase_code(state) != boundary:
            go(boundary)
        for target in (boundary - 1, boundary - 1, boundary + 1, boundary - 1, boundary + 1, boundary + 1):
            go(target)
    return states


def lane_changes(states, start=LANE_START):
    """Bus change times of a chain of states, the first state held from reset until the first change."""
    codes = [stepper.phase_code(state) for state in states]
    moves = [(new - old + CODES // 2) % CODES - CODES // 2 for old, new in zip(codes[:-1], codes[1:])]
    carried = np.concatenate([[0], np.cumsum(moves)]) * PERIOD / CODES
    count = len(states) - 1
    changes = []
    for index in range(count):
        sweep = (index * SWEEP_STEPS // count) * PERIOD / SWEEP_STEPS
        changes.append(start + index * LANE_PERIODS * PERIOD + carried[max(index + 1 - CARRIED_BACK, 0)] + sweep)
    return changes


def _circular_signed_ps(a, b):
    half = PERIOD * 5e11
    return (a - b + half) % (PERIOD * 1e12) - half


def seen_arrivals(rises, phases, changes, references):
    """Index of the first rising edge after each change that is nearer the new state's phase than the old
    one's, once the arrival seen before and an edge of the old one have passed. A step whose held phases
    differ by under SETTLED_PS (a label move) or that shows no such edge within eight periods gets -1.
    references holds a phase for the first state and for every state after a change."""
    seen, latest = [], -1
    for index, change in enumerate(changes):
        old, new = references[index], references[index + 1]
        candidates = np.nonzero((rises > change) & (rises < change + 8 * PERIOD))[0]
        candidates = candidates[candidates >= latest]
        nearer = [_circular_ps(phases[edge], new) < _circular_ps(phases[edge], old) for edge in candidates]
        # the states before may still be on their way to the clock, so the new one is looked for from the
        # last arrival seen on, after an edge of the old one (which may be that arrival itself)
        shown = nearer.index(False) if False in nearer else len(nearer)
        moved = [edge for edge, near in zip(candidates[shown:], nearer[shown:]) if near]
        seen.append(moved[0] if _circular_ps(old, new) >= SETTLED_PS and moved else -1)
        latest = max(latest, seen[-1])
    return np.array(seen, dtype=int)


def arrivals(rises, changes, seen):
    """First edge of each step's state on the clock: the seen arrival, or for a step that shows none, as
    many edges after its change as for the nearest step that does (the earlier one on a tie)."""
    rises, changes, seen = np.asarray(rises), np.asarray(changes), np.asarray(seen)
    shown = np.nonzero(seen >= 0)[0]
    if len(shown) < 2:
        raise ValueError("fewer than two steps show their arrival on the clock")
    after = np.searchsorted(rises, changes, side="right")
    found = seen.copy()
    for index in np.nonzero(seen < 0)[0]:
        nearest = shown[np.argmin(np.abs(shown - index) + 0.5 * (shown > index))]
        found[index] = after[index] + seen[nearest] - after[nearest]
    if found.max() >= len(rises):
        raise ValueError("a state reaches the clock after the end of the run")
    return found


def edge_settling(time, ck0, clock, vdd, changes, references_ps):
    """Distance (ps) of the last edge of each state before the next state reaches the clock from the
    state's held phase, for every state between the first change and the last, with the first edge of each
    state and the count of steps whose arrival shows.

    references_ps holds the held phase of the first state and of the state after every change. They come
    from the held-still run, whose selects are driven directly and whose time step is finer, so they are
    moved by the difference that the first state shows on its last edge before the first change.
    """
    time = _check_wave(time, [ck0, clock])
    references = np.asarray(references_ps, dtype=float)
    if len(changes) < 2 or references.shape != (len(changes) + 1,) or not np.all(np.isfinite(references)):
        raise ValueError("a held phase is needed for the first state and after every change")
    ck0_rise, _ = crossings(time, ck0, vdd / 2)
    rises, _ = crossings(time, clock, vdd / 2)
    before = rises[rises < changes[0]]
    if len(before) == 0 or not np.any(rises > changes[-1]):
        raise ValueError("the clock has no edge before the first change or after the last")
    phases = np.array([_phase(edge, ck0_rise) for edge in rises])
    offset = _circular_signed_ps(phases[len(before) - 1], references[0])
    references = references + offset

    seen = seen_arrivals(rises, phases, changes, references)
    first = arrivals(rises, changes, seen)
    errors = np.array([_circular_ps(phases[first[index + 1] - 1], references[index + 1])
                       for index in range(len(changes) - 1)])
    return errors, first, int(np.sum(seen >= 0))


def lane_run():
    """States, bus change times and end of the lane-rate step run."""
    states = lane_chain()
    changes = lane_changes(states)
    return states, changes, changes[-1] + LANE_TAIL


def lane_figures(time, supply, ck0, clk, clkb, sweep):
    """Pulse, period, settling and arrival figures of each copy in the lane-rate step run, judged against
    the held-still phases of sweep."""
    states, changes, _ = lane_run()
    vdd = _supply(supply)
    codes = [stepper.phase_code(state) for state in states]
    figures = {"states": states, "changes": changes}
    for copy, wave, held in (("clk", clk, sweep.phases_ps), ("clkb", clkb, sweep.phases_b_ps % (PERIOD * 1e12))):
        rises, _ = crossings(time, wave, vdd / 2)
        errors, first, shown = edge_settling(time, ck0, wave, vdd, changes, np.asarray(held)[codes])
        figures[copy] = {
            "pulse": shortest_pulse(time, wave, vdd, start=changes[0]),
            "period": longest_period(time, wave, vdd, start=changes[0]),
            "errors": errors,
            "shown": shown,
            "latency": rises[first] - np.array(changes),
            "edges": first - np.searchsorted(rises, changes) + 1,
        }
    return figures


def simulate_lane_steps(folder, sweep, loads="", includes=(), name="pi_steps"):
    """One transient of both copies through lane_chain() at the lane's rate."""
    states, changes, stop = lane_run()
    lines = deck(states, changes, stop, loads, "@DATA@", levels_of=stepper.bus_levels)
    time, (supply, ck0, clk, clkb) = _run(folder, name, lines, stop, includes)
    return lane_figures(time, supply, ck0, clk, clkb, sweep)


def latency_range(values, counts):
    """Least and greatest value over the steps with a positive count, and how many those are, or None
    where there is none."""
    measured = np.asarray(counts) > 0
    if not np.any(measured):
        return None
    values = np.asarray(values, dtype=float)[measured]
    return float(values.min()), float(values.max()), int(measured.sum())
