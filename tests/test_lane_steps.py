"""Searches and extractions that the lane bench makes from its block runs."""

import numpy as np
import pytest

from lane.measure import bisect, sampling_instants, single_bit_pulse

UI = 62.5e-12
PERIOD = 2 * UI


# bisection

def test_bisect_finds_a_known_threshold():
    assert bisect(lambda volts: volts > 0.0371, -0.05, 0.25, 1e-5) == pytest.approx(0.0371, abs=1e-5)


def test_bisect_finds_a_negative_threshold():
    assert bisect(lambda volts: volts > -0.012, -0.05, 0.25, 1e-5) == pytest.approx(-0.012, abs=1e-5)


def test_bisect_refuses_a_decision_that_never_changes():
    with pytest.raises(ValueError):
        bisect(lambda volts: True, -0.05, 0.25, 1e-5)
    with pytest.raises(ValueError):
        bisect(lambda volts: False, -0.05, 0.25, 1e-5)


def test_bisect_refuses_a_reversed_decision():
    with pytest.raises(ValueError):
        bisect(lambda volts: volts < 0.1, -0.05, 0.25, 1e-5)


def test_bisect_refuses_a_garbled_range():
    with pytest.raises(ValueError):
        bisect(lambda volts: volts > 0, 0.25, -0.05, 1e-5)
    with pytest.raises(ValueError):
        bisect(lambda volts: volts > 0, float("nan"), 0.25, 1e-5)


# single-bit pulse

def pulse_run(height, background, launch, peak_delay):
    time = np.arange(0.0, 6e-9, 0.5e-12)
    shape = height * np.exp(-(((time - launch - peak_delay) / 20e-12) ** 2))
    return time, background + 2 * shape


def test_pulse_height_and_delay_are_recovered():
    time, volts = pulse_run(0.09, -0.08, 2.5e-9, 380e-12)
    grid, pulse = single_bit_pulse(time, volts, 2.5e-9, UI, 2e-9)
    assert pulse.max() == pytest.approx(0.09, rel=1e-3)
    assert grid[np.argmax(pulse)] == pytest.approx(380e-12, abs=1e-12)
    assert abs(pulse[-1]) < 1e-6


def test_pulse_is_halved_and_keeps_its_sign():
    time, volts = pulse_run(-0.05, 0.02, 2.5e-9, 300e-12)
    _, pulse = single_bit_pulse(time, volts, 2.5e-9, UI, 2e-9)
    assert pulse.min() == pytest.approx(-0.05, rel=1e-3)


def test_pulse_refuses_a_run_too_short():
    time, volts = pulse_run(0.09, -0.08, 2.5e-9, 380e-12)
    with pytest.raises(ValueError):
        single_bit_pulse(time, volts, 2.5e-9, UI, 4e-9)
    with pytest.raises(ValueError):
        single_bit_pulse(time, volts, 0.1e-9, UI, 1e-9)


def test_pulse_refuses_nan():
    time, volts = pulse_run(0.09, -0.08, 2.5e-9, 380e-12)
    volts[100] = np.nan
    with pytest.raises(ValueError):
        single_bit_pulse(time, volts, 2.5e-9, UI, 2e-9)


# sampling instants

def test_sampling_instants_add_start_delay_and_phase():
    phases = np.arange(64) * PERIOD / 64
    even, odd = sampling_instants(phases, 70e-12, 6e-12, PERIOD, phases + UI)
    assert even[0] == pytest.approx(76e-12)
    assert even[10] == pytest.approx(76e-12 + 10 * PERIOD / 64)
    assert odd[0] == pytest.approx(76e-12 + UI - PERIOD)


def test_sampling_instants_follow_clkb_not_half_a_period():
    # a 60 % duty clock puts clkb's rising edge 75 ps after clk's
    phases = np.arange(64) * PERIOD / 64
    even, odd = sampling_instants(phases, 0.0, 0.0, PERIOD, phases + 75e-12)
    assert np.allclose(np.mod(odd - even, PERIOD), 75e-12)


def test_sampling_instants_wrap_into_one_period():
    phases = np.arange(64) * PERIOD / 64
    even, odd = sampling_instants(phases, 70e-12, 6e-12, PERIOD, phases + UI)
    assert np.all((even >= 0) & (even < PERIOD))
    assert np.all((odd >= 0) & (odd < PERIOD))
    assert np.allclose(np.mod(odd - even, PERIOD), UI)


def test_sampling_instants_refuse_garbled_phases():
    with pytest.raises(ValueError):
        sampling_instants([1e-12, np.nan], 70e-12, 6e-12, PERIOD, [1e-12, 2e-12])
    with pytest.raises(ValueError):
        sampling_instants([], 70e-12, 6e-12, PERIOD, [])
    with pytest.raises(ValueError):
        sampling_instants([1e-12, 2e-12], 70e-12, 6e-12, PERIOD, [1e-12])
