"""Tests of lane/measure.py on signals with known answers."""

import numpy as np
import pytest

from lane.measure import compare_bits, energy_pj_per_bit, eye, interleave, prbs7, timing_margin

UI = 62.5e-12


# prbs7

def test_prbs7_first_bits_from_all_ones():
    # worked by hand from 1111111: six zeros shift in, then 1, then five zeros and two ones
    assert prbs7(14).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs7_recurrence_continues_the_state():
    for state in (0x7F, 0x01, 0x5A):
        history = [(state >> shift) & 1 for shift in range(6, -1, -1)]
        bits = np.concatenate((history, prbs7(300, state)))
        assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_prbs7_is_maximal_length():
    bits = prbs7(127 + 6)
    words = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(words) == 127
    assert prbs7(127).sum() == 64
    assert np.array_equal(prbs7(254)[127:], prbs7(127))


@pytest.mark.parametrize("state", [0, 128, -1, 1.5])
def test_prbs7_refuses_bad_state(state):
    with pytest.raises(ValueError):
        prbs7(10, state)


# compare_bits

def test_compare_finds_offset_and_two_planted_errors():
    sent = prbs7(127 * 5)
    received = sent[37:37 + 400].copy()
    received[[10, 211]] ^= 1
    assert compare_bits(sent, received) == (2, 400, 37)


def test_compare_reports_offset_modulo_the_period():
    sent = prbs7(127 * 5)
    assert compare_bits(sent, sent[164:164 + 300]) == (0, 300, 37)
    assert compare_bits(sent, sent[:300]) == (0, 300, 0)


def test_compare_inverted_bits_fail():
    # the best alignment of an inverted PRBS7 still misses 63 bits in each period
    sent = prbs7(127 * 4)
    errors, compared, _ = compare_bits(sent, 1 - sent[5:305])
    assert compared == 300
    assert 130 < errors < 160


@pytest.mark.parametrize("flips, expected", [((1, 2), 5), ((2, 1), 250)])
def test_compare_picks_fewer_errors_in_either_order(flips, expected):
    rng = np.random.default_rng(7)
    pattern = rng.integers(0, 2, 150)
    sent = rng.integers(0, 2, 500)
    for place, count in zip((5, 250), flips):
        sent[place:place + 150] = pattern
        sent[place + 20:place + 20 + 30 * count:30] ^= 1
    assert compare_bits(sent, pattern, offsets=300) == (1, 150, expected)


def test_compare_tie_goes_to_smaller_offset():
    rng = np.random.default_rng(3)
    pattern = rng.integers(0, 2, 150)
    sent = rng.integers(0, 2, 500)
    sent[40:190] = pattern
    sent[300:450] = pattern
    assert compare_bits(sent, pattern, offsets=320) == (0, 150, 40)


def test_compare_refuses_bad_input():
    sent = prbs7(127 * 4)
    with pytest.raises(ValueError, match="at least"):
        compare_bits(sent, sent[:126])
    with pytest.raises(ValueError, match="cannot cover"):
        compare_bits(sent[:400], sent[:300])
    garbled = sent[:300].copy()
    garbled[17] = 2
    with pytest.raises(ValueError):
        compare_bits(sent, garbled)
    with pytest.raises(ValueError):
        compare_bits(sent, np.where(np.arange(300) == 9, np.nan, sent[:300].astype(float)))
    with pytest.raises(ValueError):
        compare_bits(np.where(np.arange(508) == 400, np.nan, sent.astype(float)), sent[:300])
    with pytest.raises(ValueError):
        compare_bits(sent, [])


# interleave

def test_interleave_puts_even_first():
    assert interleave([1, 1, 0], [0, 1, 1]).tolist() == [1, 0, 1, 1, 0, 1]
    assert interleave([0, 1, 1], [1, 1, 0]).tolist() == [0, 1, 1, 1, 1, 0]
    bits = prbs7(254)
    assert np.array_equal(interleave(bits[0::2], bits[1::2]), bits)


def test_interleave_refuses_unequal_lengths():
    with pytest.raises(ValueError):
        interleave([1, 0, 1], [0, 1])
    with pytest.raises(ValueError):
        interleave([1, 0], [0, 1, 1])


# eye

def ramp(x):
    return (1 - np.cos(np.pi * np.clip(x, 0, 1))) / 2


def synthetic_eye(shifts, sag_high=0.0, sag_low=0.0, bits=200, start=13e-12, seed=5):
    """Raised-cosine bits of +-0.1 V. Transition k crosses zero at start + (k + shifts[k]) UI.
    Every third high bit sags by sag_high and every fourth low bit by sag_low, on a flat top
    from 0.4 to 0.6 UI, so the inner levels are known exactly."""
    rng = np.random.default_rng(seed)
    steps = np.arange(0, bits * UI, UI / 48)
    time = np.sort(steps + rng.uniform(-0.3, 0.3, len(steps)) * UI / 48)
    symbols = 2.0 * prbs7(bits) - 1
    position = (time - start) / UI

    levels = np.full_like(time, symbols[0])
    for index in range(1, bits):
        crossing = index + shifts[index % len(shifts)]
        levels += (symbols[index] - symbols[index - 1]) * ramp((position - crossing + 0.075) / 0.15)
    volts = 0.1 * levels

    for index in range(bits):
        if symbols[index] > 0 and index % 3 == 0:
            sag = -sag_high
        elif symbols[index] < 0 and index % 4 == 0:
            sag = sag_low
        else:
            continue
        local = position - index
        volts += sag * (ramp((local - 0.25) / 0.15) - ramp((local - 0.6) / 0.15))
    return time, volts


SHIFTS = [0.0, -0.04, 0.03, 0.08, -0.01, 0.05, -0.04, 0.08]
WINDOW = (2 * UI + 13e-12, 190 * UI + 13e-12)


def test_eye_width_and_edges():
    time, volts = synthetic_eye(SHIFTS)
    result = eye(time, volts, UI, *WINDOW, phase=13e-12)
    assert result.width_ui == pytest.approx(0.88, abs=1e-3)
    assert result.left_s / UI == pytest.approx(0.08, abs=1e-3)
    assert result.right_s / UI == pytest.approx(0.96, abs=1e-3)
    assert result.centre_s / UI == pytest.approx(0.52, abs=1e-3)
    assert result.height_v == pytest.approx(0.2, abs=1e-6)


def test_eye_opening_across_the_ui_boundary():
    time, volts = synthetic_eye(SHIFTS)
    result = eye(time, volts, UI, *WINDOW, phase=13e-12 + UI / 2)
    assert result.width_ui == pytest.approx(0.88, abs=1e-3)
    assert result.left_s / UI == pytest.approx(0.58, abs=1e-3)
    assert result.right_s / UI == pytest.approx(0.46, abs=1e-3)
    assert result.centre_s / UI == pytest.approx(0.02, abs=1e-3)


@pytest.mark.parametrize("sign, inner_high, inner_low", [(1, 0.07, -0.08), (-1, 0.08, -0.07)])
def test_eye_height_takes_inner_levels_in_either_order(sign, inner_high, inner_low):
    time, volts = synthetic_eye(SHIFTS, sag_high=0.03, sag_low=0.02)
    result = eye(time, sign * volts, UI, *WINDOW, phase=13e-12)
    assert result.width_ui == pytest.approx(0.88, abs=1e-3)
    assert result.height_v == pytest.approx(inner_high - inner_low, abs=1e-6)


@pytest.mark.parametrize("late, left, right", [(0.3, 0.35, 0.05), (0.7, 0.05, 0.75)])
def test_eye_picks_the_widest_of_two_openings(late, left, right):
    time, volts = synthetic_eye([0.05, 0.05 + late])
    result = eye(time, volts, UI, *WINDOW, phase=13e-12)
    assert result.width_ui == pytest.approx(0.7, abs=1e-3)
    assert result.left_s / UI == pytest.approx(left, abs=1e-3)
    assert result.right_s / UI == pytest.approx(right, abs=1e-3)


def test_eye_refuses_bad_input():
    time, volts = synthetic_eye(SHIFTS)
    phase = 13e-12
    with pytest.raises(ValueError, match="never crosses"):
        eye(time, np.full_like(volts, 0.1), UI, *WINDOW, phase)
    with pytest.raises(ValueError, match="8 UI"):
        eye(time, volts, UI, WINDOW[0], WINDOW[0] + 7.9 * UI, phase)
    with pytest.raises(ValueError, match="outside"):
        eye(time, volts, UI, WINDOW[0], time[-1] + UI, phase)
    broken = volts.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        eye(time, broken, UI, *WINDOW, phase)
    shuffled = time.copy()
    shuffled[[300, 301]] = shuffled[[301, 300]]
    with pytest.raises(ValueError, match="sorted"):
        eye(shuffled, volts, UI, *WINDOW, phase)
    with pytest.raises(ValueError):
        eye(time, volts[:-1], UI, *WINDOW, phase)
    with pytest.raises(ValueError):
        eye([], [], UI, *WINDOW, phase)


def test_eye_refuses_a_centre_on_one_side():
    time = np.linspace(0, 40 * UI, 4001)
    volts = 0.05 + 0.1 * np.cos(2 * np.pi * time / UI)
    with pytest.raises(ValueError, match="one side"):
        eye(time, volts, UI, 2 * UI, 38 * UI, 0.0)


# timing_margin

@pytest.mark.parametrize("sample, expected", [
    (0.3, 0.2),     # nearer the left edge
    (0.7, 0.1),     # nearer the right edge
    (0.85, -0.05),  # late, outside
    (0.02, -0.08),  # early, outside
])
def test_margin_plain_opening(sample, expected):
    assert timing_margin(sample * UI, 0.1 * UI, 0.8 * UI, UI) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("sample, expected", [(0.9, 0.3), (0.1, 0.2), (0.5, -0.1), (0.35, -0.05)])
def test_margin_opening_across_the_boundary(sample, expected):
    assert timing_margin(sample * UI, 0.6 * UI, 0.3 * UI, UI) == pytest.approx(expected, abs=1e-9)


def test_margin_equal_edges_mean_a_whole_ui():
    assert timing_margin(0.3 * UI, 0.1 * UI, 0.1 * UI, UI) == pytest.approx(0.2, abs=1e-9)
    assert timing_margin(0.9 * UI, 0.1 * UI, 1.1 * UI, UI) == pytest.approx(0.2, abs=1e-9)


def test_margin_refuses_bad_input():
    with pytest.raises(ValueError):
        timing_margin(np.nan, 0.1 * UI, 0.8 * UI, UI)
    with pytest.raises(ValueError):
        timing_margin(0.3 * UI, 0.1 * UI, 0.8 * UI, 0.0)


# energy_pj_per_bit

def square_current():
    """0.5 mA with a 1.5 mA pulse, flat for 2 ns from 1 ns, with 10 ps linear edges."""
    rng = np.random.default_rng(11)
    corners = [0.99e-9, 1e-9, 3e-9, 3.01e-9]
    time = np.unique(np.concatenate((rng.uniform(0, 5e-9, 40), corners, [0, 5e-9])))
    current = 0.5e-3 + 1.5e-3 * np.interp(time, corners, [0, 1, 1, 0])
    return time, current


def test_energy_of_a_known_charge():
    time, current = square_current()
    charge = 0.5e-3 * (4.1e-9 - 0.25e-9) + 1.5e-3 * 2.01e-9
    expected = charge * 0.7 / 64 * 1e12
    assert energy_pj_per_bit(time, current, 0.7, 0.25e-9, 4.1e-9, 64) == pytest.approx(expected, rel=1e-9)


def test_energy_window_ends_inside_the_pulse_edges():
    time, current = square_current()
    charge = 0.5e-3 * (3.005e-9 - 0.995e-9) + 1.5e-3 * (2e-9 + 2 * 0.75 * 0.005e-9)
    expected = charge * 0.735 / 10 * 1e12
    assert energy_pj_per_bit(time, current, 0.735, 0.995e-9, 3.005e-9, 10) == pytest.approx(expected, rel=1e-9)


def test_energy_refuses_bad_input():
    time, current = square_current()
    with pytest.raises(ValueError, match="outside"):
        energy_pj_per_bit(time, current, 0.7, -1e-12, 4e-9, 64)
    with pytest.raises(ValueError, match="outside"):
        energy_pj_per_bit(time, current, 0.7, 1e-9, 6e-9, 64)
    for bits in (0, -64):
        with pytest.raises(ValueError, match="bits"):
            energy_pj_per_bit(time, current, 0.7, 1e-9, 4e-9, bits)
    broken = current.copy()
    broken[7] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        energy_pj_per_bit(time, broken, 0.7, 1e-9, 4e-9, 64)
    with pytest.raises(ValueError):
        energy_pj_per_bit(time, current, 0.7, 4e-9, 1e-9, 64)
    with pytest.raises(ValueError):
        energy_pj_per_bit(time[::-1], current, 0.7, 1e-9, 4e-9, 64)
