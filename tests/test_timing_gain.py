"""Timing gains, slope factor, code phase table and the model's worst seed, on cases with known answers."""

import numpy as np
import pytest

from lane.lane import worst_over_seeds
from lane.measure import code_phase_table, gamma_error_pct, lock_point, main_slope, slope_factor, timing_gains

UI = 62.5e-12
PERIOD = 2 * UI
CODE = PERIOD / 64
LSB = 2e-3
GRID = np.arange(0.0, 600e-12, 0.05e-12)
PEAK = 200e-12


def gaussian(height, left, right=None):
    right = left if right is None else right
    width = np.where(GRID < PEAK, left, right)
    return height * np.exp(-((GRID - PEAK) ** 2) / (2 * width ** 2))


# lock point

def test_lock_point_of_a_symmetric_pulse_is_its_peak():
    assert lock_point(GRID, gaussian(0.1, UI), UI) == pytest.approx(PEAK, abs=0.05e-12)


@pytest.mark.parametrize("left, right", [(20e-12, 30e-12), (30e-12, 20e-12)])
def test_lock_point_of_a_lopsided_pulse(left, right):
    # equal cursors where (x + T) / right = (T - x) / left, x from the peak
    expected = PEAK + UI * (right - left) / (right + left)
    assert lock_point(GRID, gaussian(0.1, left, right), UI) == pytest.approx(expected, abs=0.05e-12)


def test_lock_point_refuses_a_pulse_without_equal_cursors():
    ramp = np.clip(GRID / 400e-12, 0, 1) * 0.1
    with pytest.raises(ValueError):
        lock_point(GRID, ramp, UI)


# gains and slope factor

@pytest.mark.parametrize("width, factor", [(UI, 2 * np.exp(-0.5)), (2 * UI, 0.5 * np.exp(-0.125))])
def test_gaussian_gains_and_factor(width, factor):
    # slope at +-T is -+A T / s^2 exp(-T^2 / 2 s^2), and the main cursor's slope is zero at the peak
    height = 0.1
    gains = timing_gains(GRID, gaussian(height, width), UI, PEAK, CODE, LSB)
    expected = 2 * height * UI / width ** 2 * np.exp(-UI ** 2 / (2 * width ** 2)) * CODE / LSB
    assert gains["fall"] == pytest.approx(expected, rel=1e-3)
    assert gains["rise"] == pytest.approx(-expected, rel=1e-3)
    assert slope_factor(gains, height / LSB) == pytest.approx(factor, rel=1e-3)


def test_gains_follow_the_step_size():
    pulse = gaussian(0.1, UI)
    fine = timing_gains(GRID, pulse, UI, PEAK, CODE, LSB)
    coarse = timing_gains(GRID, pulse, UI, PEAK, CODE, 2 * LSB)
    assert coarse["fall"] == pytest.approx(fine["fall"] / 2, rel=1e-6)


def test_main_cursor_slope_splits_the_patterns():
    # sampled late on a symmetric pulse, the main cursor falls, which adds to the falling pattern's gain
    pulse = gaussian(0.1, UI)
    gains = timing_gains(GRID, pulse, UI, PEAK + 5e-12, CODE, LSB)
    assert gains["fall"] > -gains["rise"] > 0


@pytest.mark.parametrize("rise, fall, factor, shared", [(-0.8, 1.25, 1.025, -0.225), (-1.25, 0.8, 1.025, 0.225)])
def test_factor_and_main_slope_rebuild_both_gains(rise, fall, factor, shared):
    # the table's entries for the two patterns are -+factor * h0 / 32 - main slope
    gains = {"rise": rise, "fall": fall}
    assert slope_factor(gains, 32.0) == pytest.approx(factor)
    assert main_slope(gains) == pytest.approx(shared)
    table = {"rise": -factor - shared, "fall": factor - shared}
    assert gamma_error_pct(table, gains) == pytest.approx(0.0, abs=1e-9)


def test_lopsided_pulse_gains_come_back_from_the_table():
    pulse = gaussian(0.1, 20e-12, 30e-12)
    instant = lock_point(GRID, pulse, UI)
    gains = timing_gains(GRID, pulse, UI, instant, CODE, LSB)
    h0_code = float(np.interp(instant, GRID, pulse)) / LSB
    factor, shared = slope_factor(gains, h0_code), main_slope(gains)
    assert shared != pytest.approx(0.0, abs=0.05)
    assert -factor * h0_code / 32 - shared == pytest.approx(gains["rise"], rel=1e-9)
    assert factor * h0_code / 32 - shared == pytest.approx(gains["fall"], rel=1e-9)


def test_factor_refuses_swapped_signs():
    with pytest.raises(ValueError):
        slope_factor({"rise": 1.0, "fall": -1.0}, 32.0)
    with pytest.raises(ValueError):
        slope_factor({"rise": -1.0, "fall": 1.0}, 0.0)


@pytest.mark.parametrize("table, expected", [({"rise": -1.0, "fall": 1.0}, 25.0), ({"rise": -0.8, "fall": 1.5}, 20.0)])
def test_gamma_error_takes_the_worst_pattern(table, expected):
    assert gamma_error_pct(table, {"rise": -0.8, "fall": 1.25}) == pytest.approx(expected)


def test_gamma_error_of_a_doubled_table():
    assert gamma_error_pct({"rise": -2.0, "fall": 2.0}, {"rise": -1.0, "fall": 1.0}) == pytest.approx(100.0)


@pytest.mark.parametrize("table, measured", [({}, {}), ({"rise": -1.0}, {"rise": -1.0, "fall": 1.0}),
                                             ({"rise": -1.0, "fall": 1.0}, {"rise": 0.0, "fall": 1.0}),
                                             ({"rise": float("nan"), "fall": 1.0}, {"rise": -1.0, "fall": 1.0})])
def test_gamma_error_refuses_bad_input(table, measured):
    with pytest.raises(ValueError):
        gamma_error_pct(table, measured)


def test_gains_refuse_bad_input():
    pulse = gaussian(0.1, UI)
    broken = pulse.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        timing_gains(GRID, broken, UI, PEAK, CODE, LSB)
    with pytest.raises(ValueError):
        timing_gains(GRID, pulse, UI, 20e-12, CODE, LSB)
    with pytest.raises(ValueError):
        timing_gains(GRID[:-1], pulse, UI, PEAK, CODE, LSB)


# code phase table

def test_code_phase_of_an_even_interpolator():
    phases = 100e-12 + np.arange(64) * CODE
    assert code_phase_table(phases, PERIOD) == pytest.approx(np.arange(64), abs=1e-9)


def test_code_phase_keeps_uneven_steps_across_the_wrap():
    steps = np.where(np.arange(63) % 2 == 0, 0.5 * CODE, 1.4 * CODE)
    phases = np.mod(110e-12 + np.concatenate([[0.0], np.cumsum(steps)]), PERIOD)
    table = code_phase_table(phases, PERIOD)
    assert table[1] == pytest.approx(0.5)
    assert table[2] == pytest.approx(1.9)
    assert table[63] == pytest.approx(np.sum(steps) / CODE)


def test_code_phase_keeps_a_step_back():
    phases = np.concatenate([np.arange(32), [30.5], np.arange(33, 64)]) * CODE
    table = code_phase_table(phases, PERIOD)
    assert table[32] == pytest.approx(30.5)
    assert table[33] == pytest.approx(33.0)


@pytest.mark.parametrize("phases", [np.arange(64) * 2 * CODE, np.arange(64) * 0.3 * CODE, np.arange(63) * CODE,
                                    np.concatenate([[0.0], 5 * CODE - np.arange(1, 64) * 0.05 * CODE]),
                                    np.where(np.arange(64) == 5, np.nan, np.arange(64) * CODE)])
def test_code_phase_refuses_bad_tables(phases):
    with pytest.raises(ValueError):
        code_phase_table(phases, PERIOD)


# worst seed

@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_over_seeds_in_either_order(order):
    figures = {1: {"lock_words": 900, "prbs31_errors": 0, "prbs31_bits": 1000016},
               2: {"lock_words": 2100, "prbs31_errors": 3, "prbs31_bits": 1000000}}
    worst = worst_over_seeds({seed: figures[seed] for seed in order})
    assert worst == {"lock_words": 2100, "worst_lock_seed": 2, "prbs31_errors": 3, "worst_error_seed": 2,
                     "prbs31_bits": 1000000, "seeds": 2}


def test_worst_over_seeds_refuses_a_missing_figure():
    with pytest.raises(ValueError):
        worst_over_seeds({1: {"lock_words": 900, "prbs31_bits": 1000000}})
    with pytest.raises(ValueError):
        worst_over_seeds({})
