"""The timing budget against the architecture's own table, and its refusals."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from budget.timing_budget import budget, figure, main

SCRIPT = Path(__file__).resolve().parents[1] / "budget" / "timing_budget.py"

# the architecture's table: 0.01 and 0.019 UI rms, 5 codes a word, 6 degrees, 1 ps and 0.010 UI
# the architecture's table has no step settling row, so the plan takes it as 0
PLAN = {"jitter": 0.01, "tracking": 0.019, "code_step": 5.0, "inl": 6.0, "spacing_error": 1.0, "step_settling": 0.0,
        "aperture": 0.625}
PLAN_ARGUMENTS = ["--jitter", "0.01ui", "--tracking", "0.019ui", "--code-step", "5codes", "--inl", "6deg",
                  "--spacing-error", "1ps", "--step-settling", "0ps", "--aperture", "0.625ps"]


def test_plan_table_comes_back():
    rows = budget(**PLAN)
    assert rows["random_ui"] == pytest.approx(0.106, abs=0.0015)
    assert rows["sawtooth_ui"] == pytest.approx(0.035, abs=0.0005)
    assert rows["inl_ui"] == pytest.approx(0.050, abs=0.0005)
    assert rows["spacing_ui"] == pytest.approx(0.016, abs=0.0005)
    assert rows["aperture_ui"] == pytest.approx(0.010, abs=0.0005)
    assert rows["side_ui"] == pytest.approx(0.217, abs=0.0015)
    assert rows["eye_width_needed_ui"] == pytest.approx(2 * rows["side_ui"])
    # the architecture rounds the needed width up to 0.44 UI
    assert math.ceil(rows["eye_width_needed_ui"] * 100) / 100 == pytest.approx(0.44)


@pytest.mark.parametrize("name, added_ui", [
    ("inl", 0.050),                  # 6 degrees more is 0.0333 UI, passed 1.5 times
    ("spacing_error", 0.016),        # 1 ps
    ("aperture", 0.010),             # 0.625 ps
    ("code_step", 5 / 8 / 32),       # an eighth of 5 codes, 32 codes a UI
])
def test_doubled_linear_figure_adds_its_own_row(name, added_ui):
    doubled = dict(PLAN, **{name: 2 * PLAN[name]})
    before, after = budget(**PLAN), budget(**doubled)
    assert after["side_ui"] - before["side_ui"] == pytest.approx(added_ui, rel=0.01)
    assert after["eye_width_needed_ui"] - before["eye_width_needed_ui"] == pytest.approx(2 * added_ui, rel=0.01)


@pytest.mark.parametrize("settling_ps", [1.25, 3.0])
def test_step_settling_adds_its_own_row(settling_ps):
    before, after = budget(**PLAN), budget(**dict(PLAN, step_settling=settling_ps))
    assert after["settling_ui"] == pytest.approx(settling_ps / 62.5)
    assert after["side_ui"] - before["side_ui"] == pytest.approx(settling_ps / 62.5)
    assert after["eye_width_needed_ui"] - before["eye_width_needed_ui"] == pytest.approx(2 * settling_ps / 62.5)


def test_doubled_random_terms_double_their_row():
    doubled = dict(PLAN, jitter=0.02, tracking=0.038)
    before, after = budget(**PLAN), budget(**doubled)
    assert after["random_ui"] == pytest.approx(2 * before["random_ui"])
    assert after["side_ui"] - before["side_ui"] == pytest.approx(before["random_ui"])


def test_random_terms_add_in_rms():
    # 0.03 and 0.04 UI rms make 0.05 UI rms, times 4.9
    rows = budget(**dict(PLAN, jitter=0.03, tracking=0.04))
    assert rows["random_ui"] == pytest.approx(0.245)
    swapped = budget(**dict(PLAN, jitter=0.04, tracking=0.03))
    assert swapped["random_ui"] == pytest.approx(0.245)


@pytest.mark.parametrize("name", list(PLAN))
def test_negative_figure_fails(name):
    with pytest.raises(ValueError):
        budget(**dict(PLAN, **{name: -PLAN[name] or -1.0}))


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "6", True])
def test_garbled_figure_fails(value):
    with pytest.raises(ValueError):
        budget(**dict(PLAN, inl=value))


def test_missing_figure_fails():
    figures = dict(PLAN)
    del figures["aperture"]
    with pytest.raises(TypeError):
        budget(**figures)


def test_units_convert_to_the_budget_units():
    assert figure("1.6codes", "tracking") == pytest.approx(0.05)
    assert figure("0.05UI", "tracking") == pytest.approx(0.05)
    assert figure("6deg", "inl") == pytest.approx(6.0)
    assert figure("2.5e-1ps", "aperture") == pytest.approx(0.25)


@pytest.mark.parametrize("text, name", [
    ("6ps", "inl"), ("1deg", "spacing_error"), ("0.019", "tracking"), ("5codes", "jitter"),
    ("six deg", "inl"), ("1.2.3ps", "aperture"), ("", "code_step"), ("nan ps", "aperture"),
])
def test_wrong_or_missing_unit_fails(text, name):
    with pytest.raises(ValueError):
        figure(text, name)


def test_command_line_prints_the_table_and_the_width(capsys):
    assert main(PLAN_ARGUMENTS) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-1] == "eye_width_needed_ui = 0.433"
    assert any(line.startswith("| Total a side |") and line.endswith("| 0.216 |") for line in printed)


@pytest.mark.parametrize("change", [
    {"--inl": "6ps"}, {"--aperture": "-0.625ps"}, {"--code-step": "five codes"}, {"--jitter": None},
    {"--step-settling": None}, {"--step-settling": "0.1ui"},
])
def test_command_line_refuses_bad_arguments(change):
    arguments = list(PLAN_ARGUMENTS)
    for option, value in change.items():
        index = arguments.index(option)
        if value is None:
            del arguments[index:index + 2]
        else:
            arguments[index + 1] = value
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)
    assert done.returncode != 0
    assert "eye_width_needed_ui" not in done.stdout
