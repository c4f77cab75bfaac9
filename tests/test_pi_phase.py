import math

import numpy as np
import pytest

from lane import pi_phase

PERIOD_PS = 125.0
CODE_PS = PERIOD_PS / 64


def ideal(offset_ps=3.0):
    return (offset_ps + CODE_PS * np.arange(64)) % PERIOD_PS


def square(edges_ps, high_first=False, step_ps=0.1, stop_ps=None):
    """A 0 to 1 V wave that toggles at each edge, sampled every step_ps."""
    stop_ps = stop_ps or edges_ps[-1] + 20
    time = np.arange(0, stop_ps, step_ps)
    level = np.full(time.shape, 1.0 if high_first else 0.0)
    for edge in edges_ps:
        level[time >= edge] = 1.0 - level[time >= edge]
    return time * 1e-12, level


# linearity

def test_ideal_phases_are_linear():
    result = pi_phase.linearity(ideal())
    assert result["inl_deg"] == pytest.approx(0, abs=1e-9)
    assert result["dnl_deg"] == pytest.approx(0, abs=1e-9)
    assert result["nonmonotonic_codes"] == 0


def test_wrap_from_63_to_0_is_not_counted():
    phases = ideal(offset_ps=100.0)
    assert phases.min() < 10 and phases.max() > 120
    assert pi_phase.linearity(phases)["nonmonotonic_codes"] == 0


def test_one_displaced_code():
    phases = ideal()
    phases[20] += 1.25
    result = pi_phase.linearity(phases)
    # 1.25 ps is 3.6 degrees, split evenly by the best offset
    assert result["inl_deg"] == pytest.approx(1.8, abs=1e-6)
    assert result["dnl_deg"] == pytest.approx(3.6, abs=1e-6)
    assert result["nonmonotonic_codes"] == 0


def test_displacement_sign_does_not_matter():
    early, late = ideal(), ideal()
    early[40] -= 0.5
    late[40] += 0.5
    assert pi_phase.linearity(early)["inl_deg"] == pytest.approx(pi_phase.linearity(late)["inl_deg"])


def test_swapped_pair_is_nonmonotonic():
    phases = ideal()
    phases[[10, 11]] = phases[[11, 10]]
    result = pi_phase.linearity(phases)
    assert result["nonmonotonic_codes"] == 1
    assert result["dnl_deg"] == pytest.approx(2 * 360 / 64, abs=1e-6)


def test_swapped_pair_across_the_wrap():
    phases = ideal()
    phases[[63, 0]] = phases[[0, 63]]
    assert pi_phase.linearity(phases)["nonmonotonic_codes"] == 1


def test_reversed_sweep_fails_every_step():
    assert pi_phase.linearity(ideal()[::-1])["nonmonotonic_codes"] == 64


def test_bow_gives_known_inl():
    codes = np.arange(64)
    bow_ps = 2.0 * np.sin(2 * math.pi * codes / 64)
    result = pi_phase.linearity(ideal() + bow_ps)
    assert result["inl_deg"] == pytest.approx(2.0 * 360 / PERIOD_PS, rel=1e-3)


@pytest.mark.parametrize("phases", [np.zeros(63), np.zeros(65), np.zeros((8, 8))])
def test_wrong_length_raises(phases):
    with pytest.raises(ValueError):
        pi_phase.linearity(phases)


def test_nan_raises():
    phases = ideal()
    phases[5] = np.nan
    with pytest.raises(ValueError):
        pi_phase.linearity(phases)


def test_bad_period_raises():
    with pytest.raises(ValueError):
        pi_phase.linearity(ideal(), period_ps=0)


# shortest pulse

def test_pulse_of_a_clean_clock():
    edges = np.arange(1, 20) * 62.5
    time, wave = square(edges)
    assert pi_phase.shortest_pulse(time, wave, 1.0) == pytest.approx(62.5, abs=0.05)


@pytest.mark.parametrize("high_first", [False, True])
def test_short_pulse_is_found_in_either_level(high_first):
    edges = [62.5, 125, 187.5, 230, 250, 312.5, 375]
    time, wave = square(edges, high_first=high_first)
    assert pi_phase.shortest_pulse(time, wave, 1.0) == pytest.approx(20, abs=0.05)


def test_worst_of_two_short_pulses_in_both_orders():
    first = [62.5, 110, 187.5, 240, 250, 312.5]
    second = [62.5, 72.5, 187.5, 210, 250, 312.5]
    for edges in (first, second):
        time, wave = square(edges)
        assert pi_phase.shortest_pulse(time, wave, 1.0) == pytest.approx(min(np.diff(edges)), abs=0.05)


def test_pulse_before_start_is_ignored():
    edges = [10, 15, 62.5, 125, 187.5, 250]
    time, wave = square(edges)
    assert pi_phase.shortest_pulse(time, wave, 1.0, start=20e-12) == pytest.approx(62.5, abs=0.05)


def test_pulse_garbled_input_raises():
    time, wave = square([62.5, 125, 187.5, 250])
    with pytest.raises(ValueError):
        pi_phase.shortest_pulse(time[:-1], wave, 1.0)
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        pi_phase.shortest_pulse(time, broken, 1.0)
    with pytest.raises(ValueError):
        pi_phase.shortest_pulse(time, np.zeros_like(wave), 1.0)


# duty and skew

def test_duty_and_skew_known_answer():
    clk_edges = np.arange(1, 12) * 62.5
    time, clk = square(clk_edges, stop_ps=800)
    shifted = clk_edges + 0.4
    _, clkb = square(shifted, high_first=True, stop_ps=800)
    duty, skew = pi_phase.duty_and_skew(time, clk, clkb, 1.0, [(0, 600e-12)])
    assert duty == pytest.approx(50, abs=0.1)
    assert skew == pytest.approx(0.4, abs=0.05)


@pytest.mark.parametrize("stretch", [+5.0, -5.0])
def test_duty_worst_period_in_both_directions(stretch):
    clk_edges = np.arange(1, 12) * 62.5
    clk_edges[5] += stretch
    time, clk = square(clk_edges, stop_ps=800)
    _, clkb = square(clk_edges, high_first=True, stop_ps=800)
    duty, _ = pi_phase.duty_and_skew(time, clk, clkb, 1.0, [(0, 600e-12)])
    assert duty == pytest.approx(50 + 100 * stretch / 125, abs=0.1)


def test_skew_worst_in_both_directions():
    clk_edges = np.arange(1, 12) * 62.5
    time, clk = square(clk_edges, stop_ps=800)
    for late, early in ((0.3, -0.9), (-0.9, 0.3)):
        shifted = clk_edges.copy()
        shifted[2] += late
        shifted[5] += early
        _, clkb = square(shifted, high_first=True, stop_ps=800)
        _, skew = pi_phase.duty_and_skew(time, clk, clkb, 1.0, [(0, 600e-12)])
        assert skew == pytest.approx(0.9, abs=0.05)


def test_duty_without_a_period_raises():
    time, clk = square([62.5, 125], stop_ps=150)
    with pytest.raises(ValueError):
        pi_phase.duty_and_skew(time, clk, 1 - clk, 1.0, [(0, 150e-12)])


# code lines

def test_code_levels():
    assert pi_phase.code_levels(0) == [0, 0] + [0] * 16
    assert pi_phase.code_levels(21) == [1, 0] + [1] * 5 + [0] * 11
    assert pi_phase.code_levels(63) == [1, 1] + [1] * 15 + [0]
    with pytest.raises(ValueError):
        pi_phase.code_levels(64)


def test_sweep_visits_every_code_in_steps_up_to_six():
    order = pi_phase.sweep_order()
    assert sorted(order) == list(range(64))
    steps = (np.diff(order) + 32) % 64 - 32
    assert np.max(np.abs(steps)) == 6
    assert np.any(steps == 6) and np.any(steps == -6)


# phases read from a sweep's waveforms

SECONDS = 125e-12



def clock_wave(time, rises, high_time):
    """A 0.7 V clock with 1 ps edges, high for high_time after each rise."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / 1e-12, 0, 1) - np.clip((time - rise - high_time) / 1e-12, 0, 1)
    return 0.7 * level


def sweep_waves(order, hold, start, duty):
    time = np.arange(0.0, start + len(order) * hold + 2 * SECONDS, 0.25e-12)
    ck0 = clock_wave(time, np.arange(0.0, time[-1], SECONDS), SECONDS / 2)
    rises, last = [], start
    for index, code in enumerate(order):
        # each code's edges fall where its phase lands, a period apart, as the interpolator's do
        phase = code * SECONDS / 64 + 3e-12
        edge = last + SECONDS / 2
        edge += (phase - edge) % SECONDS
        while edge < start + (index + 1) * hold + SECONDS / 2:
            rises.append(edge)
            last, edge = edge, edge + SECONDS
    clk = clock_wave(time, rises, duty * SECONDS)
    clkb = 0.7 - clk
    return time, np.full_like(time, 0.7), ck0, clk, clkb


def test_measure_reads_clk_and_clkb_phases():
    order = list(range(64))
    hold = 3 * SECONDS
    time, supply, ck0, clk, clkb = sweep_waves(order, hold, 0.5e-9, 0.55)
    sweep = pi_phase.measure(time, supply, ck0, clk, clkb, order, hold, 0.5e-9)
    expected = (np.arange(64) * SECONDS / 64 + 3e-12) * 1e12
    assert sweep.codes_measured == 64
    assert np.allclose(sweep.phases_ps, expected % 125, atol=0.05)
    assert np.allclose(sweep.phases_b_ps - sweep.phases_ps, 0.55 * 125, atol=0.05)


def test_measure_odd_offset_follows_duty_in_both_directions():
    order = list(range(64))
    hold = 3 * SECONDS
    for duty in (0.45, 0.55):
        time, supply, ck0, clk, clkb = sweep_waves(order, hold, 0.5e-9, duty)
        sweep = pi_phase.measure(time, supply, ck0, clk, clkb, order, hold, 0.5e-9)
        assert np.allclose(sweep.phases_b_ps - sweep.phases_ps, duty * 125, atol=0.05)
