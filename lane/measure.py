"""Measurements on the lane's bits and waveforms."""

from dataclasses import dataclass

import numpy as np

PRBS7_PERIOD = 127


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as 0/1. The state holds the last seven bits with the newest in bit 0,
    and each new bit is bit 6 XOR bit 5, so the output continues the sequence that the state ends."""
    if int(state) != state or not 0 < state < 128:
        raise ValueError(f"PRBS7 state {state!r} must be a nonzero 7-bit value")
    if int(count) != count or count < 0:
        raise ValueError(f"bit count {count!r} must be a whole number")

    register = int(state)
    period = np.empty(PRBS7_PERIOD, dtype=np.int8)
    for index in range(PRBS7_PERIOD):
        bit = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | bit) & 0x7F
        period[index] = bit

    return np.resize(period, int(count))


def _bits(values, name):
    values = np.asarray(values)
    if values.ndim != 1:
        raise ValueError(f"{name} must be a 1-D sequence of bits")
    if values.dtype.kind not in "biuf":
        raise ValueError(f"{name} must be numeric 0/1, not {values.dtype}")
    if not np.all((values == 0) | (values == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return values.astype(np.int8)


def compare_bits(sent, received, least=PRBS7_PERIOD, offsets=PRBS7_PERIOD):
    """Align received within sent at the offset (0 to offsets - 1) with the fewest errors.
    Returns (errors, compared, offset). Ties go to the smallest offset, which for PRBS7 with
    the default offsets is the latency modulo the period."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if len(received) < least:
        raise ValueError(f"only {len(received)} bits received, at least {least} are needed")
    if offsets < 1:
        raise ValueError("at least one offset must be tried")
    if len(sent) < len(received) + offsets - 1:
        raise ValueError(f"{len(sent)} bits sent cannot cover {len(received)} received bits "
                         f"at {offsets} offsets (need {len(received) + offsets - 1})")

    windows = np.lib.stride_tricks.sliding_window_view(sent[: len(received) + offsets - 1], len(received))
    errors = np.count_nonzero(windows != received, axis=1)
    best = int(np.argmin(errors))
    return int(errors[best]), len(received), best


def interleave(even, odd):
    """Half-rate streams back to one: even bit k, then odd bit k."""
    even = np.asarray(even)
    odd = np.asarray(odd)
    if even.ndim != 1 or odd.ndim != 1:
        raise ValueError("even and odd must be 1-D")
    if len(even) != len(odd):
        raise ValueError(f"even has {len(even)} bits and odd {len(odd)}")

    merged = np.empty(2 * len(even), dtype=np.result_type(even, odd))
    merged[0::2] = even
    merged[1::2] = odd
    return merged


def _waveform(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1 or len(time) != len(values):
        raise ValueError(f"time and {name} must be 1-D and of equal length")
    if len(time) < 2:
        raise ValueError(f"{name} needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError(f"time or {name} holds NaN or infinity")

    # ngspice can repeat a time point at a breakpoint, so only a step back in time is refused
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not sorted")
    return time, values


def _window(time, values, start, stop):
    """The samples over [start, stop] with the ends interpolated."""
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise ValueError(f"window [{start}, {stop}) is empty or not finite")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}) lies outside the data "
                         f"[{time[0]:.6g}, {time[-1]:.6g}]")

    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


@dataclass(frozen=True)
class Eye:
    width_ui: float
    height_v: float
    left_s: float
    right_s: float
    centre_s: float
    crossings: int


def eye(time, volts, ui, start, stop, phase):
    """Eye of a differential waveform over [start, stop), folded on the UI from phase.
    Edges and centre are in seconds within the UI, measured from phase. The right edge is
    below the left one when the opening wraps around the UI boundary."""
    time, volts = _waveform(time, volts, "volts")
    if not (np.isfinite(ui) and ui > 0 and np.isfinite(phase)):
        raise ValueError("ui must be positive and phase finite")
    if stop - start < 8 * ui:
        raise ValueError(f"window of {(stop - start) / ui:.3g} UI is shorter than 8 UI")
    time, volts = _window(time, volts, start, stop)

    # zero crossings
    change = volts[:-1] * volts[1:] < 0
    before, after = volts[:-1][change], volts[1:][change]
    moments = time[:-1][change] - before * (time[1:][change] - time[:-1][change]) / (after - before)
    touches = time[volts == 0]
    moments = np.concatenate((moments, touches))
    moments = moments[moments < stop]
    if len(moments) == 0:
        raise ValueError("the waveform never crosses zero in the window")

    # widest gap on the circle
    folded = np.sort(np.mod(moments - phase, ui))
    gaps = np.diff(np.concatenate((folded, [folded[0] + ui])))
    widest = int(np.argmax(gaps))
    left = folded[widest]
    right = folded[(widest + 1) % len(folded)]
    centre = np.mod(left + gaps[widest] / 2, ui)

    # vertical opening at the centre
    first = np.ceil((start - phase - centre) / ui)
    instants = phase + centre + ui * np.arange(first, first + np.ceil((stop - start) / ui) + 1)
    instants = instants[(instants >= start) & (instants < stop)]
    levels = np.interp(instants, time, volts)
    upper, lower = levels[levels > 0], levels[levels < 0]
    if len(upper) == 0 or len(lower) == 0:
        raise ValueError("the traces at the eye centre lie on one side of zero")

    return Eye(width_ui=float(gaps[widest] / ui), height_v=float(upper.min() - lower.max()),
               left_s=float(left), right_s=float(right), centre_s=float(centre), crossings=len(moments))


def timing_margin(sample, left, right, ui):
    """Smaller distance in UI from the sampling instant to the eye edges, all taken modulo the UI.
    Negative when the instant lies outside the opening. Equal edges mean an opening of one whole UI."""
    if not all(np.isfinite(value) for value in (sample, left, right, ui)) or ui <= 0:
        raise ValueError("sample, left, right and ui must be finite and ui positive")

    # edges that differ only by rounding are one point on the circle
    width = np.mod(right - left, ui)
    if width < 1e-9 * ui:
        width = ui
    into = np.mod(sample - left, ui)
    if into <= width:
        return float(min(into, width - into) / ui)
    return float(-min(np.mod(left - sample, ui), np.mod(sample - right, ui)) / ui)


def energy_pj_per_bit(time, current, vdd, start, stop, bits):
    """Supply charge over [start, stop) times vdd, per bit, in pJ. The current is positive when
    drawn from the supply, which is the negative of an ngspice source current."""
    time, current = _waveform(time, current, "current")
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd!r} must be positive")
    if not (np.isfinite(bits) and bits > 0):
        raise ValueError(f"bits {bits!r} must be positive")
    time, current = _window(time, current, start, stop)

    charge = np.sum((current[1:] + current[:-1]) * np.diff(time)) / 2
    return float(charge * vdd / bits * 1e12)


def bisect(decides, low, high, resolution):
    """The point where decides() turns from False at low to True at high, to within resolution.
    Raises when the ends do not bracket the change, since a search outside its range has no answer."""
    if not (np.isfinite(low) and np.isfinite(high) and resolution > 0 and low < high):
        raise ValueError("bisect needs finite low < high and a positive resolution")
    if decides(low) or not decides(high):
        raise ValueError(f"the decision does not change between {low:g} and {high:g}")
    while high - low > resolution:
        middle = (low + high) / 2
        if decides(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def single_bit_pulse(time, volts, launch, ui, length, step=1e-12):
    """Pulse response from a run with one +1 bit launched at `launch` in a -1 background: the waveform
    from the launch on, less the background two UI before it, halved. Returns (grid, pulse)."""
    time, volts = _waveform(time, volts, "waveform")
    if launch - 2 * ui < time[0] or launch + length > time[-1]:
        raise ValueError("the run does not cover the background and the pulse")
    background = np.interp(launch - 2 * ui, time, volts)
    grid = np.arange(0.0, length, step)
    return grid, (np.interp(launch + grid, time, volts) - background) / 2


def sampling_instants(phases, clock_start, delay, period, phases_b):
    """Even and odd slicers' sampling instants for every code, in seconds after the launch of an even
    bit, folded into one clock period. phases and phases_b hold each code's clk and clkb rising edges
    after the ck0 edge at clock_start, and delay is the slicer's aperture after its clock edge. The odd
    instant follows phases_b alone, so a duty-cycle error in clkb moves it."""
    phases = np.asarray(phases, dtype=float)
    phases_b = np.asarray(phases_b, dtype=float)
    if phases.ndim != 1 or len(phases) == 0 or phases.shape != phases_b.shape \
            or not (np.all(np.isfinite(phases)) and np.all(np.isfinite(phases_b))):
        raise ValueError("phases and phases_b must be finite 1-D arrays of one length")
    return np.mod(clock_start + delay + phases, period), np.mod(clock_start + delay + phases_b, period)


def _pulse(grid, pulse):
    grid = np.asarray(grid, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if grid.ndim != 1 or pulse.shape != grid.shape or len(grid) < 3:
        raise ValueError("grid and pulse must be 1-D, of one length and at least three points")
    if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(pulse))) or np.any(np.diff(grid) <= 0):
        raise ValueError("grid must rise and both must be finite")
    if pulse.max() <= 0:
        raise ValueError("the pulse has no positive peak")
    return grid, pulse


def lock_point(grid, pulse, ui):
    """Instant within half a UI of the pulse's peak where the first post- and pre-cursor are equal,
    p(t + ui) = p(t - ui), which is where the estimator settles."""
    grid, pulse = _pulse(grid, pulse)
    peak = grid[int(np.argmax(pulse))]
    instants = np.linspace(peak - ui / 2, peak + ui / 2, 2001)
    if instants[0] - ui < grid[0] or instants[-1] + ui > grid[-1]:
        raise ValueError("the pulse does not cover a UI beyond half a UI each side of its peak")
    difference = np.interp(instants + ui, grid, pulse) - np.interp(instants - ui, grid, pulse)
    change = np.nonzero(np.signbit(difference[1:]) != np.signbit(difference[:-1]))[0]
    if len(change) == 0:
        raise ValueError("the first pre- and post-cursor are never equal within half a UI of the peak")
    index = change[np.argmin(np.abs(instants[change] - peak))]
    left, right = difference[index], difference[index + 1]
    return float(instants[index] + (instants[index + 1] - instants[index]) * left / (left - right))


def timing_gains(grid, pulse, ui, instant, code, lsb):
    """Timing gain, minus the mean slope of the slicer input, for the two informative patterns
    (d[n-1], d[n], d[n+1]) = (-1, +1, +1) and (+1, +1, -1) sampled at instant, in DAC steps a code.
    The other bits average out, so only the three cursors' slopes enter."""
    grid, pulse = _pulse(grid, pulse)
    if not (ui > 0 and code > 0 and lsb > 0):
        raise ValueError("ui, code and lsb must be positive")
    if instant - ui < grid[0] or instant + ui > grid[-1]:
        raise ValueError("the instant and its neighbours lie outside the pulse")
    slope = np.gradient(pulse, grid)
    post, main, pre = (float(np.interp(instant + shift, grid, slope)) for shift in (ui, 0.0, -ui))
    scale = -code / lsb
    return {"rise": scale * (-post + main + pre), "fall": scale * (post + main - pre)}


def slope_factor(gains, h0_code):
    """Factor onto the central-difference gains, +-h0_code/32 DAC steps a code at the lock point, that
    gives the part of the two informative patterns' gains that is equal and opposite."""
    rise, fall = gains["rise"], gains["fall"]
    if not (h0_code > 0 and fall - rise > 0):
        raise ValueError(f"expected the falling gain above the rising one and h0 above zero, "
                         f"got {rise:g}, {fall:g} and {h0_code:g}")
    return (fall - rise) / 2 / (h0_code / 32)


def main_slope(gains):
    """The part of the two informative patterns' gains that they share, which is the main cursor's own
    slope at the lock point (with the gain's sign), in DAC steps a code."""
    return -(gains["rise"] + gains["fall"]) / 2


def gamma_error_pct(table, measured):
    """Worst error in % of the table's gains against the measured ones, over the patterns they share."""
    if not table or set(table) != set(measured):
        raise ValueError("the table and the measurement must name the same patterns")
    errors = []
    for pattern, value in measured.items():
        if value == 0 or not np.isfinite(value) or not np.isfinite(table[pattern]):
            raise ValueError(f"no usable gain for pattern {pattern}")
        errors.append(abs(table[pattern] - value) / abs(value) * 100)
    return max(errors)


def code_phase_table(phases, period):
    """Each code's phase in codes (period / 64) after code 0's, unwrapped over the codes and folded
    into one period, as the estimator's code_phase registers hold it. A step that goes back is kept as
    measured, since the estimator must see the interpolator as it is."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or len(phases) != 64 or not np.all(np.isfinite(phases)):
        raise ValueError("expected 64 finite phases")
    steps = np.mod(np.diff(phases) + period / 2, period) - period / 2
    relative = np.concatenate([[0.0], np.cumsum(steps)])
    if relative.min() < 0 or relative[-1] >= period or relative[-1] < period / 2:
        raise ValueError("the phases do not run once round the period over the codes")
    return relative * 64 / period
