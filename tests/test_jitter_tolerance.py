"""Sinusoidal jitter tolerance: the amplitude search, the worst seed and the reading of one model run."""

import pytest

from lane.lane import largest_passing, sj_clean, worst_tolerance
from lane.ngspice import values

STEP = 0.025
STEPS = 5

CLEAN = """lock_words = 734
sj_uipp = 0.3250
sj_mhz = 40.000
sj_errors = 0
sj_slips = 0
sj_bits = 400000
"""


# amplitude search

@pytest.mark.parametrize("edge", [0, 1, 13, 16, 30, 31])
def test_search_finds_a_known_edge(edge):
    tried = []

    def passes(amplitude):
        tried.append(amplitude)
        return amplitude <= edge * STEP + 1e-9

    assert largest_passing(passes, STEP, STEPS) == edge * STEP
    assert len(tried) == STEPS
    assert all(0 < amplitude <= 31 * STEP + 1e-9 for amplitude in tried)


def test_search_starts_in_the_middle_of_the_grid():
    tried = []
    largest_passing(lambda amplitude: tried.append(amplitude) or False, 0.05, 4)
    assert tried == pytest.approx([0.4, 0.2, 0.1, 0.05])


@pytest.mark.parametrize("step, steps", [(0.0, 5), (-0.025, 5), (0.025, 0)])
def test_search_refuses_an_empty_grid(step, steps):
    with pytest.raises(ValueError):
        largest_passing(lambda amplitude: True, step, steps)


# worst seed

@pytest.mark.parametrize("order", [(4, 11), (11, 4)])
def test_worst_tolerance_in_either_order(order):
    tolerances = {4: 0.35, 11: 0.275}
    assert worst_tolerance({seed: tolerances[seed] for seed in order}) == (0.275, 11)


def test_worst_tolerance_ties_go_to_the_lower_seed():
    assert worst_tolerance({9: 0.3, 2: 0.3, 5: 0.325}) == (0.3, 2)


def test_worst_tolerance_refuses_no_seeds():
    with pytest.raises(ValueError):
        worst_tolerance({})


# one model run

def test_clean_run_passes():
    assert sj_clean(values(CLEAN), 0.325, 40.0, 400000)


@pytest.mark.parametrize("line", ["sj_errors = 3", "sj_slips = 1"])
def test_errors_or_a_slip_fail_the_amplitude(line):
    name = line.split()[0]
    text = "\n".join(line if row.startswith(name) else row for row in CLEAN.splitlines())
    assert not sj_clean(values(text), 0.325, 40.0, 400000)


@pytest.mark.parametrize("name", ["sj_errors", "sj_slips", "sj_bits", "sj_uipp"])
def test_missing_line_fails(name):
    text = "\n".join(row for row in CLEAN.splitlines() if not row.startswith(name))
    with pytest.raises(ValueError):
        sj_clean(values(text), 0.325, 40.0, 400000)


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        sj_clean(values(CLEAN.replace("sj_errors = 0", "sj_errors = none")), 0.325, 40.0, 400000)


@pytest.mark.parametrize("amplitude, mhz, bits", [(0.35, 40.0, 400000), (0.325, 20.0, 400000), (0.325, 40.0, 500000)])
def test_run_that_does_not_match_its_request_fails(amplitude, mhz, bits):
    with pytest.raises(ValueError):
        sj_clean(values(CLEAN), amplitude, mhz, bits)
