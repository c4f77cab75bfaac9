"""The lane's timing budget figures, on inputs with known answers."""

import re

import numpy as np
import pytest

from lane import timing_inputs
from lane.pi_phase import Sweep

CODE_PS = 125 / 64
TRACK = {"jitter_ui_rms": 0.01, "tracking_rms_codes": 1.6, "slope_peak_codes": 2.4}


def sweep(bump_clk=0.0, bump_clkb=0.0, spacing_error=0.3, measured=64):
    # straight phase lines, one code moved by bump ps on each copy
    phases = 10.0 + CODE_PS * np.arange(64)
    phases_b = phases + 62.5 - spacing_error
    phases[20] += bump_clk
    phases_b[40] += bump_clkb
    return Sweep(phases_ps=phases, phases_b_ps=phases_b, duty_pct=50.0, duty_b_pct=50.0,
                 spacing_error_ps=spacing_error, codes_measured=measured, codes_measured_b=64)


# sampling instant deck

def pwl_levels(body, source):
    line = next(line for line in body.splitlines() if line.startswith(source))
    numbers = [float(value) for value in re.search(r"pwl\(([^)]*)\)", line)[1].split()]
    return numbers[0::2], numbers[1::2]


def test_deck_steps_the_input_by_the_swing_at_the_offset():
    body = timing_inputs.instant_deck(0.43, 0.16, 3e-12)
    times, positive = pwl_levels(body, "vinp")
    _, negative = pwl_levels(body, "vinn")
    assert positive[0] == pytest.approx(0.35) and positive[-1] == pytest.approx(0.51)
    assert negative[0] == pytest.approx(0.51) and negative[-1] == pytest.approx(0.35)
    # the step is centred 3 ps after the clock source's edge
    assert (times[1] + times[2]) / 2 == pytest.approx(timing_inputs.CLOCK_EDGE + 3e-12)


@pytest.mark.parametrize("swing", [0.0, -0.005, float("nan")])
def test_deck_refuses_a_garbled_swing(swing):
    with pytest.raises(ValueError):
        timing_inputs.instant_deck(0.43, swing, 0.0)


# aperture spread

def test_spread_of_known_instants_in_both_orders():
    assert timing_inputs.spread([6.26e-12, 6.91e-12]) == pytest.approx(0.65e-12)
    assert timing_inputs.spread([6.91e-12, 6.26e-12]) == pytest.approx(0.65e-12)
    assert timing_inputs.spread([6.5e-12, 7.3e-12, 6.1e-12]) == pytest.approx(1.2e-12)


@pytest.mark.parametrize("instants", [[], [6e-12], [6e-12, float("nan")], [[6e-12, 7e-12]]])
def test_spread_refuses_missing_or_garbled_instants(instants):
    with pytest.raises(ValueError):
        timing_inputs.spread(instants)


# interpolator

def test_straight_lines_have_no_inl():
    figures = timing_inputs.interpolator_figures(sweep())
    assert figures["inl"] == pytest.approx(0.0, abs=1e-9)
    assert figures["spacing_error"] == pytest.approx(0.3)


@pytest.mark.parametrize("clk, clkb", [(2.5, 1.25), (1.25, 2.5)])
def test_inl_is_the_worse_copy_in_both_orders(clk, clkb):
    # one code 2.5 ps off a straight line is 7.2 degrees of error, so 3.6 degrees about the best line
    figures = timing_inputs.interpolator_figures(sweep(clk, clkb))
    assert figures["inl"] == pytest.approx(3.6)


def test_interpolator_with_a_missing_code_fails():
    with pytest.raises(ValueError):
        timing_inputs.interpolator_figures(sweep(measured=63))


# model

def test_tracking_is_converted_at_32_codes_a_ui():
    figures = timing_inputs.model_figures(TRACK)
    assert figures == pytest.approx({"jitter": 0.01, "tracking": 0.05, "code_step": 2.4})


@pytest.mark.parametrize("name", list(TRACK))
def test_model_run_without_a_figure_fails(name):
    track = {key: value for key, value in TRACK.items() if key != name}
    with pytest.raises(ValueError):
        timing_inputs.model_figures(track)


# worst seed and printed lines

def test_lines_end_with_the_width_needed():
    lines = dict(timing_inputs.budget_lines({3: TRACK}, sweep(2.5), [6.26e-12, 6.91e-12], 1.25))
    assert list(lines)[0] == "budget_seed" and lines["budget_seed"] == 3
    assert list(lines)[-1] == "eye_width_needed_ui"
    assert lines["budget_aperture_ps"] == pytest.approx(0.65)
    assert lines["budget_inl_deg"] == pytest.approx(3.6)
    assert lines["budget_tracking_ui_rms"] == pytest.approx(0.05)
    assert lines["budget_step_settling_ps"] == pytest.approx(1.25)
    # 4.9 times the rms of 0.01 and 0.05 UI, 2.4 / 8 + 0.5 codes, 1.5 times 3.6 degrees (180 a UI), 0.3, 1.25
    # and 0.65 ps
    side = 4.9 * np.hypot(0.01, 0.05) + 0.8 / 32 + 1.5 * 3.6 / 180 + (0.3 + 1.25 + 0.65) / 62.5
    assert lines["budget_side_ui"] == pytest.approx(side)
    assert lines["eye_width_needed_ui"] == pytest.approx(2 * side)


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1), (2, 3, 1)])
def test_worst_seed_in_any_order(order):
    # seed 2 adds 0.030 UI a side through tracking and seed 3 adds 0.0375 through its code step
    runs = {1: TRACK, 2: dict(TRACK, tracking_rms_codes=1.8), 3: dict(TRACK, slope_peak_codes=12.0)}
    tracks = {seed: runs[seed] for seed in order}
    seed, figures, rows = timing_inputs.worst_seed(tracks, sweep(), [6e-12, 7e-12], 0.4)
    assert seed == 3 and figures["code_step"] == 12.0
    widths = {seed: timing_inputs.worst_seed({seed: runs[seed]}, sweep(), [6e-12, 7e-12], 0.4)[2]["eye_width_needed_ui"]
              for seed in runs}
    assert rows["eye_width_needed_ui"] == max(widths.values())


def test_equal_seeds_give_the_first():
    seed, _, _ = timing_inputs.worst_seed({5: TRACK, 2: TRACK, 9: TRACK}, sweep(), [6e-12, 7e-12], 0.4)
    assert seed == 2


def test_no_seed_fails():
    with pytest.raises(ValueError):
        timing_inputs.worst_seed({}, sweep(), [6e-12, 7e-12], 0.4)


def test_one_bad_seed_fails():
    tracks = {1: TRACK, 2: dict(TRACK, slope_peak_codes=-2.4), 3: TRACK}
    with pytest.raises(ValueError):
        timing_inputs.budget_lines(tracks, sweep(), [6e-12, 7e-12], 0.4)


# step settling from the pi bench

def test_step_settling_of_each_lane_condition(monkeypatch):
    monkeypatch.setattr(timing_inputs, "STEP_SETTLING_PS", {("tt", 1.0): 0.2, ("ss", 1.0): 0.9, ("ss", 2.0): 1.4})
    assert timing_inputs.step_settling("ss", 1) == 0.9
    assert timing_inputs.step_settling("ss", "2.0") == 1.4
    assert timing_inputs.step_settling("tt", 1.0) == 0.2


def test_step_settling_of_an_unrun_condition_takes_the_largest(monkeypatch, capsys):
    monkeypatch.setattr(timing_inputs, "STEP_SETTLING_PS", {("tt", 1.0): 1.4, ("ss", 1.0): 0.9})
    assert timing_inputs.step_settling("hand", 1.0) == 1.4
    assert "largest" in capsys.readouterr().err


def test_committed_step_settling_covers_the_lane_rows():
    for condition in (("tt", 1.0), ("ss", 1.0), ("ss", 2.0), ("ff", 1.0)):
        value = timing_inputs.STEP_SETTLING_PS[condition]
        assert isinstance(value, float) and 0 <= value < 62.5


def test_garbled_step_settling_fails():
    for bad in (float("nan"), -0.5, None):
        with pytest.raises(ValueError):
            timing_inputs.budget_lines({3: TRACK}, sweep(), [6e-12, 7e-12], bad)
