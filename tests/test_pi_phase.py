import math

import numpy as np
import pytest

from lane import pi_phase, stepper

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


# code lines and the stepper

def test_code_levels():
    assert pi_phase.code_levels(0) == [0, 0] + [0] * 16
    assert pi_phase.code_levels(21) == [1, 0] + [1] * 5 + [0] * 11
    assert pi_phase.code_levels(63) == [1, 1] + [1] * 15 + [0]
    with pytest.raises(ValueError):
        pi_phase.code_levels(64)


@pytest.mark.parametrize("old, new, allowed", [
    (10, 16, True), (16, 10, True), (16, 22, True), (22, 16, True), (60, 0, True), (0, 58, True),
    (13, 19, False), (19, 13, False), (62, 2, False), (10, 17, False), (5, 5, False), (4, 11, False),
])
def test_stepper_rules(old, new, allowed):
    assert pi_phase.step_allowed(old, new) is allowed


def test_bad_order_raises():
    with pytest.raises(ValueError):
        pi_phase.check_order([0, 6, 13])


def test_held_order_is_allowed():
    pi_phase.check_order(pi_phase.held_order())


# selects of the held-still run

def pairs(code):
    levels = pi_phase.select_levels(pi_phase.code_state(code))
    nets = levels[:4]
    units = [tuple(levels[4 + 6 * pair:10 + 6 * pair:2]) for pair in range(8)]
    return nets, units


def test_select_levels_known_answers():
    # code 0: even net on ck0, odd net on ck90, every unit on the start (even) net
    assert pairs(0) == ([0, 1, 0, 1], [(1, 0, 0)] * 8)
    # code 8: half a quadrant, every unit on the mid net
    assert pairs(8)[1] == [(0, 1, 0)] * 8
    # code 15: pairs 0 to 6 on the end (odd) net, pair 7 on the mid net
    assert pairs(15)[1] == [(0, 0, 1)] * 7 + [(0, 1, 0)]
    # code 19: quadrant 1 starts on the odd net, the even net carries ck180
    assert pairs(19) == ([1, 0, 0, 1], [(0, 1, 0)] * 3 + [(0, 0, 1)] * 5)
    # code 40: quadrant 2, even net on ck180, odd net on ck270
    assert pairs(40)[0] == [1, 0, 1, 0]
    # code 48: quadrant 3, even net back on ck0, odd net on ck270
    assert pairs(48)[0] == [0, 1, 1, 0]


def test_every_code_enables_one_net_a_unit_with_true_complements():
    for code in range(64):
        levels = pi_phase.select_levels(pi_phase.code_state(code))
        assert len(levels) == len(pi_phase.CORE_SELECTS)
        assert all(levels[index] + levels[index + 1] == 1 for index in range(0, len(levels), 2))
        assert all(sum(unit) == 1 for unit in pairs(code)[1])


def test_select_levels_reject_a_bad_state():
    for state in ((4, 0), (1, 17), (0, -1)):
        with pytest.raises(ValueError):
            pi_phase.select_levels(state)
    with pytest.raises(ValueError):
        pi_phase.code_state(64)


def test_select_changes_follow_the_strobe_quadrant():
    order = [14, 15, 16, 17, 18]
    changes = pi_phase.select_changes(order, HOLD, start=0.0)
    offsets = [(change % PERIOD) / PERIOD for change in changes]
    quiet = [(strobe + 1) / 4 + pi_phase.SELECT_DELAY / PERIOD for strobe in (0, 0, 1, 1)]
    assert np.allclose(offsets, np.mod(quiet, 1), atol=1e-9)
    assert all(later > earlier for earlier, later in zip(changes[:-1], changes[1:]))
    assert all(0 <= change - (index + 1) * HOLD < PERIOD for index, change in enumerate(changes))


# held-still phases read from a run's waveforms

PERIOD = 125e-12
HOLD = 3 * PERIOD
LATENCY = 2.3 * PERIOD


def clock_wave(time, rises, high_time):
    """A 0.7 V clock with 1 ps edges, high for high_time after each rise."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / 1e-12, 0, 1) - np.clip((time - rise - high_time) / 1e-12, 0, 1)
    return 0.7 * level


def held_run(phase_of, duty=0.5, spacing=62.5e-12, count=8, extra=None, latency=LATENCY, stop=None):
    """Waves of a held-still run: the edge of period k takes the phase of the code whose bus change came
    latency or more before it. extra maps an edge index to a time added to that edge only."""
    changes = [3 * PERIOD + index * HOLD + 80e-12 for index in range(1, count)]
    stop = changes[-1] + 2 * HOLD if stop is None else stop(changes)
    time = np.arange(0.0, stop, 0.25e-12)
    ck0 = clock_wave(time, np.arange(0.0, stop, PERIOD), PERIOD / 2)
    rises = []
    for period in range(1, int(stop / PERIOD) - 1):
        code = sum(1 for change in changes if period * PERIOD >= change + latency)
        rises.append(period * PERIOD + phase_of(code))
    rises = np.array(rises)
    for index, shift in (extra or {}).items():
        rises[index] += shift
    clk = clock_wave(time, rises, duty * PERIOD)
    clkb = clock_wave(time, rises + spacing, (1 - duty) * PERIOD)
    return time, np.full_like(time, 0.7), ck0, clk, clkb, list(range(count)), changes


def linear_phase(code):
    return 20e-12 + code * PERIOD / 64


def test_held_phases_known_answer():
    time, supply, ck0, clk, clkb, order, changes = held_run(linear_phase, duty=0.52, spacing=63.1e-12)
    sweep = pi_phase.held_phases(time, supply, ck0, clk, clkb, order, changes, HOLD)
    expected = np.array([linear_phase(code) for code in order]) * 1e12
    assert sweep.codes_measured == len(order) and sweep.codes_measured_b == len(order)
    assert np.allclose(sweep.phases_ps[:len(order)], expected, atol=0.05)
    assert np.allclose(sweep.phases_b_ps[:len(order)] - expected, 63.1, atol=0.05)
    assert sweep.spacing_error_ps == pytest.approx(0.6, abs=0.05)
    assert sweep.duty_pct == pytest.approx(52, abs=0.1)
    assert sweep.duty_b_pct == pytest.approx(48, abs=0.1)


@pytest.mark.parametrize("spacing, error", [(61.7e-12, 0.8), (63.3e-12, 0.8)])
def test_spacing_error_either_side(spacing, error):
    time, supply, ck0, clk, clkb, order, changes = held_run(linear_phase, spacing=spacing)
    sweep = pi_phase.held_phases(time, supply, ck0, clk, clkb, order, changes, HOLD)
    assert sweep.spacing_error_ps == pytest.approx(error, abs=0.05)


def test_code_still_moving_is_not_measured():
    time, supply, ck0, clk, clkb, order, changes = held_run(linear_phase)
    rises = pi_phase.crossings(time, clk, 0.35)[0]
    # move the last edge of code 4 by 1.5 ps, so its last two edges disagree
    last_of_four = np.nonzero(rises < changes[4] + LATENCY - PERIOD / 4)[0][-1]
    time, supply, ck0, clk, clkb, order, changes = held_run(linear_phase, extra={int(last_of_four): 1.5e-12})
    sweep = pi_phase.held_phases(time, supply, ck0, clk, clkb, order, changes, HOLD)
    assert np.isnan(sweep.phases_ps[4])
    assert sweep.codes_measured == len(order) - 1


def test_held_run_ends_after_the_last_code_is_read():
    # the select-driven run: edges follow a change within a fifth of a period, clkb half a period later
    def short(changes):
        return pi_phase.held_stop(changes, HOLD)

    time, supply, ck0, clk, clkb, order, changes = held_run(linear_phase, latency=0.2 * PERIOD, stop=short)
    sweep = pi_phase.held_phases(time, supply, ck0, clk, clkb, order, changes, HOLD,
                                 latency=0.0, latency_b=PERIOD / 2)
    assert sweep.codes_measured == len(order) and sweep.codes_measured_b == len(order)
    assert sweep.phases_ps[order[-1]] == pytest.approx(linear_phase(order[-1]) * 1e12, abs=0.05)

    def early(changes):
        return pi_phase.held_stop(changes, HOLD) - PERIOD

    time, supply, ck0, clk, clkb, order, changes = held_run(linear_phase, latency=0.2 * PERIOD, stop=early)
    sweep = pi_phase.held_phases(time, supply, ck0, clk, clkb, order, changes, HOLD,
                                 latency=0.0, latency_b=PERIOD / 2)
    assert sweep.codes_measured_b == len(order) - 1


def test_held_phases_garbled_input_raises():
    time, supply, ck0, clk, clkb, order, changes = held_run(linear_phase)
    with pytest.raises(ValueError):
        pi_phase.held_phases(time, supply, ck0, clk[:-1], clkb, order, changes, HOLD)
    with pytest.raises(ValueError):
        pi_phase.held_phases(time, supply, ck0, clk, clkb, order, changes[:-1], HOLD)
    with pytest.raises(ValueError):
        pi_phase.held_phases(time, supply, ck0, np.zeros_like(clk), clkb, order, changes, HOLD)
    with pytest.raises(ValueError):
        pi_phase.held_phases(time, supply, np.zeros_like(ck0), clk, clkb, order, changes, HOLD)


# settling after code steps

def stepped_clock(reference_ps, order, changes, paths, stop):
    """Rising edges that follow each step: paths maps a step index to the phases (ps) of the edges after
    its change, the last repeated until the next change."""
    time = np.arange(0.0, stop, 0.25e-12)
    ck0 = clock_wave(time, np.arange(0.0, stop, PERIOD), PERIOD / 2)
    rises = []
    # each step reaches the clock a period after its bus change, as through the capture stages
    arrivals = [change + PERIOD for change in changes]
    for period in range(1, int(stop / PERIOD) - 1):
        step = sum(1 for arrival in arrivals if period * PERIOD > arrival) - 1
        if step < 0:
            phase = reference_ps[order[0]]
        else:
            path = paths.get(step, [reference_ps[order[step + 1]]])
            since = sum(1 for earlier in range(1, period) if earlier * PERIOD > arrivals[step])
            phase = path[min(since, len(path) - 1)]
        rises.append(period * PERIOD + phase * 1e-12)
    return time, ck0, clock_wave(time, np.array(rises), PERIOD / 2)


def settling_case(paths):
    reference = 30.0 + np.arange(64) * 125 / 64
    order = [0, 6, 12, 16]
    changes = [0.5e-9 + index * 4 * PERIOD + 10e-12 for index in range(3)]
    stop = changes[-1] + 7 * PERIOD
    time, ck0, clk = stepped_clock(reference, order, changes, paths, stop)
    return pi_phase.settling(time, ck0, clk, 0.7, order, changes, reference)


def test_clean_steps_settle_in_one_period():
    assert settling_case({}) == 1


def test_slow_settling_step_counts_its_periods():
    reference = 30.0 + np.arange(64) * 125 / 64
    target = reference[12]
    # the step from 6 to 12 approaches its phase over three edges
    assert settling_case({1: [target - 3.0, target - 1.2, target - 0.3]}) == 3


def test_worst_step_in_either_order():
    reference = 30.0 + np.arange(64) * 125 / 64
    slow = {0: [reference[6] - 2.0, reference[6] - 0.2], 2: [reference[16] + 2.0, reference[16] + 1.0, reference[16]]}
    assert settling_case(slow) == 3
    slow = {0: [reference[6] - 2.0, reference[6] - 1.0, reference[6]], 2: [reference[16] + 2.0, reference[16] + 0.2]}
    assert settling_case(slow) == 3


def test_late_step_counts_from_its_first_moved_edge():
    reference = 30.0 + np.arange(64) * 125 / 64
    # two edges still at the old phase, then a clean arrival
    assert settling_case({1: [reference[6], reference[6], reference[12]]}) == 1


def test_step_that_never_settles():
    reference = 30.0 + np.arange(64) * 125 / 64
    assert settling_case({1: [reference[12] + 2.0]}) >= 4


def test_settling_garbled_input_raises():
    reference = 30.0 + np.arange(64) * 125 / 64
    order = [0, 6]
    changes = [0.5e-9]
    time, ck0, clk = stepped_clock(reference, order, changes, {}, 1.5e-9)
    with pytest.raises(ValueError):
        pi_phase.settling(time, ck0, clk, 0.7, order, [], reference)
    with pytest.raises(ValueError):
        pi_phase.settling(time, ck0, clk, 0.7, order, changes, reference[:10])
    broken = clk.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        pi_phase.settling(time, ck0, broken, 0.7, order, changes, reference)


def test_every_step_order_makes_each_allowed_step_once():
    order = pi_phase.every_step_order()
    pi_phase.check_order(order)
    steps = list(zip(order[:-1], order[1:]))
    assert len(steps) == 648 and len(set(steps)) == 648
    assert order[0] == order[-1]


def test_final_phases_known_answer_and_unsettled_step():
    reference = 30.0 + np.arange(64) * 125 / 64
    order = [0, 6, 12, 16]
    changes = [0.5e-9 + index * 4 * PERIOD + 10e-12 for index in range(3)]
    stop = changes[-1] + 7 * PERIOD
    time, ck0, clk = stepped_clock(reference, order, changes, {1: [reference[12] + 3.0, reference[12] + 1.5]}, stop)
    phases = pi_phase.final_phases(time, ck0, clk, 0.7, changes)
    assert phases[0] == pytest.approx(reference[0], abs=0.05)
    assert phases[1] == pytest.approx(reference[6], abs=0.05)
    # step 1 ends on two edges 1.5 ps off its phase but equal to each other, so it counts as held
    assert phases[2] == pytest.approx(reference[12] + 1.5, abs=0.05)
    assert phases[3] == pytest.approx(reference[16], abs=0.05)
    time, ck0, clk = stepped_clock(reference, order, changes, {1: [reference[12] + 3.0, reference[12] + 2.0, reference[12] + 1.0,
                                                                   reference[12]]}, stop)
    assert np.isnan(pi_phase.final_phases(time, ck0, clk, 0.7, changes)[2])
    with pytest.raises(ValueError):
        pi_phase.final_phases(time, ck0, clk[:-1], 0.7, changes)


# lost edges and latency after code steps

def test_longest_period_of_a_clean_clock():
    time, wave = square(np.arange(1, 20) * 62.5)
    assert pi_phase.longest_period(time, wave, 1.0) == pytest.approx(125, abs=0.05)


def test_lost_edge_reads_two_periods_in_either_place():
    clean = list(np.arange(1, 24) * 62.5)
    for lost in (4, 18):
        edges = clean[:lost - 1] + clean[lost + 1:]
        time, wave = square(edges)
        assert pi_phase.longest_period(time, wave, 1.0) == pytest.approx(250, abs=0.05)


def test_longest_period_before_start_is_ignored():
    edges = [62.5, 125, 375, 437.5, 500, 562.5, 625]
    time, wave = square(edges)
    assert pi_phase.longest_period(time, wave, 1.0) == pytest.approx(312.5, abs=0.05)
    assert pi_phase.longest_period(time, wave, 1.0, start=200e-12) == pytest.approx(125, abs=0.05)


def test_longest_period_garbled_input_raises():
    time, wave = square([62.5, 125, 187.5, 250])
    with pytest.raises(ValueError):
        pi_phase.longest_period(time[:-1], wave, 1.0)
    with pytest.raises(ValueError):
        pi_phase.longest_period(time, np.zeros_like(wave), 1.0)
    with pytest.raises(ValueError):
        pi_phase.longest_period(time, wave, 0.0)


def test_delays_after_the_latest_reference_edge():
    delays = pi_phase.delays_after([0.0, 125e-12, 250e-12], [30e-12, 125e-12, 290e-12])
    assert np.allclose(delays, [30e-12, 0.0, 40e-12])
    with pytest.raises(ValueError):
        pi_phase.delays_after([100e-12], [30e-12])


def test_latency_range_over_measured_steps():
    assert pi_phase.latency_range([400.0, float("nan"), 520.0], [4, -1, 5]) == (400.0, 520.0, 2)
    assert pi_phase.latency_range([520.0, 400.0], [5, 4]) == (400.0, 520.0, 2)
    assert pi_phase.latency_range([float("nan")], [-1]) is None


# lane-rate chain

def moves(states):
    return list(zip(states[:-1], states[1:]))


def test_lane_chain_is_made_of_stepper_moves():
    states = pi_phase.lane_chain()
    assert states[0] == (0, 0)
    for old, new in moves(states):
        assert any(stepper.move(old, target) == new for target in range(64))
        assert new != old


def test_lane_chain_runs_at_full_reach_across_every_boundary_both_ways():
    states = pi_phase.lane_chain()
    codes = [stepper.phase_code(state) for state in states]
    for boundary in (0, 16, 32, 48):
        for direction in (1, -1):
            # going down the boundary is left in two moves, a relabel and then a step
            leave = 1 if direction == 1 else 2
            assert any(codes[index] == boundary
                       and states[index] == stepper.move(states[index - 1], (codes[index - 1] + 20 * direction) % 64)
                       and all(states[index + k + 1] == stepper.move(states[index + k], (boundary + 20 * direction) % 64)
                               for k in range(leave))
                       and codes[index + leave - 1] == boundary and codes[index + leave] != boundary
                       for index in range(1, len(states) - 2)), (boundary, direction)


def test_lane_chain_reverses_and_steps_one_code_at_every_boundary():
    states = pi_phase.lane_chain()
    pairs = moves(states)
    for quadrant in range(4):
        above = ((quadrant + 1) % 4, 0)
        below = (quadrant, 16)
        # reversal down after arriving going up, then one code down
        assert any(states[index - 1][1] not in (0, 16) and states[index] == above and states[index + 1] == below
                   and states[index + 2] == (quadrant, 15) for index in range(1, len(states) - 2))
        # reversal up, then one code up
        assert any(states[index] == below and states[index + 1] == above and states[index + 2] == (above[0], 1)
                   for index in range(len(states) - 2))
        assert (below, above) in pairs and (above, below) in pairs


def test_lane_chain_never_swaps_a_net_and_moves_units_onto_it():
    for old, new in moves(pi_phase.lane_chain()):
        if old[0] != new[0]:
            assert new[1] in (0, 16)


def test_lane_changes_keep_the_lane_rate_and_sweep_one_period():
    states = pi_phase.lane_chain()
    changes = np.array(pi_phase.lane_changes(states))
    spacing = np.diff(changes) - 2 * PERIOD
    # six codes of phase at most, and an eighth of a period where the sweep moves on
    assert np.all(spacing > -6.01 * PERIOD / 64)
    assert np.all(spacing < 6.01 * PERIOD / 64 + PERIOD / 8)
    carried = []
    codes = [stepper.phase_code(state) for state in states]
    unwrapped = np.concatenate([[0], np.cumsum([(new - old + 32) % 64 - 32 for old, new in zip(codes[:-1], codes[1:])])])
    for index, change in enumerate(changes):
        carried.append(change - pi_phase.LANE_START - 2 * index * PERIOD
                       - unwrapped[max(index + 1 - pi_phase.CARRIED_BACK, 0)] * PERIOD / 64)
    assert sorted(set(np.round(np.array(carried) / (PERIOD / 8), 6))) == list(range(8))


def test_select_levels_of_full_weight_match_the_next_quadrant_start():
    for quadrant in range(4):
        full = pi_phase.select_levels((quadrant, 16))
        start = pi_phase.select_levels(((quadrant + 1) % 4, 0))
        assert full[4:] == start[4:]
    assert stepper.bus_levels((2, 16))[2:] == [1] * 16


# settling of the edge before the next step

LANE_REFERENCE = 30.0 + np.arange(64) * 125 / 64


def lane_clock(codes, changes, setup=20e-12, depth=3, offset_ps=0.0, errors=None, stop=None, late=None):
    """A clock that takes the code after change k on the first of its own edges at least setup after the
    change, and shows it depth edges later (late maps a step to more edges). errors maps (step, edge
    within the step) to ps added to that edge."""
    stop = stop or changes[-1] + 10 * PERIOD
    time = np.arange(0.0, stop, 0.25e-12)
    ck0 = clock_wave(time, np.arange(0.0, stop, PERIOD), PERIOD / 2)
    rises, first, step, since = [], [], 0, 0
    for index, period in enumerate(range(1, int(stop / PERIOD) - 1)):
        if step < len(first) and first[step] == index:
            step, since = step + 1, 0
        extra = (errors or {}).get((step, since), 0.0)
        rises.append(period * PERIOD + (LANE_REFERENCE[codes[step]] + offset_ps + extra) * 1e-12)
        since += 1
        while len(first) < len(changes) and rises[-1] >= changes[len(first)] + setup:
            first.append(index + depth + (late or {}).get(len(first), 0))
    return time, ck0, clock_wave(time, np.array(rises), PERIOD / 2), first


def lane_case(**options):
    codes = [0, 6, 12, 16, 16, 15, 16, 17, 23, 29]
    changes = [1e-9 + index * 2 * PERIOD + 7e-12 * index for index in range(len(codes) - 1)]
    time, ck0, clk, first = lane_clock(codes, changes, **options)
    return pi_phase.edge_settling(time, ck0, clk, 0.7, changes, LANE_REFERENCE[codes]), first


def test_clean_lane_steps_settle_on_their_held_phase():
    (errors, arrivals, shown), first = lane_case()
    assert np.all(errors < 0.05)
    # the label move (16 to 16) shows no arrival of its own
    assert list(arrivals) == first and shown == 8


def test_a_constant_offset_from_the_held_run_is_taken_out():
    (errors, _, _), _ = lane_case(offset_ps=0.7)
    assert np.all(errors < 0.05)


@pytest.mark.parametrize("setup, depth", [(5e-12, 2), (90e-12, 4)])
def test_arrivals_follow_the_capture_edge_and_depth(setup, depth):
    (errors, arrivals, _), first = lane_case(setup=setup, depth=depth)
    assert list(arrivals) == first and np.all(errors < 0.05)


def test_late_second_edge_is_measured_in_either_place():
    # step 2 (to 12) lands its second edge 1.3 ps late; step 7 (to 23) 0.6 ps early
    (errors, _, _), _ = lane_case(errors={(2, 1): 1.3, (8, 1): -0.6})
    assert errors.max() == pytest.approx(1.3, abs=0.05)
    assert errors[1] == pytest.approx(1.3, abs=0.05) and errors[7] == pytest.approx(0.6, abs=0.05)
    (errors, _, _), _ = lane_case(errors={(2, 1): 0.6, (8, 1): -1.3})
    assert errors.max() == pytest.approx(1.3, abs=0.05) and errors[7] == pytest.approx(1.3, abs=0.05)


def test_only_the_edge_before_the_next_step_counts():
    # a first edge 3 ps short of its phase, then a settled second edge
    (errors, _, _), _ = lane_case(errors={(2, 0): -3.0})
    assert errors.max() < 0.05


def test_lane_settling_garbled_or_missing_input_fails():
    codes = [0, 6, 12, 16]
    changes = [1e-9 + index * 2 * PERIOD for index in range(3)]
    time, ck0, clk, _ = lane_clock(codes, changes)
    with pytest.raises(ValueError):
        pi_phase.edge_settling(time, ck0, clk, 0.7, changes, LANE_REFERENCE[codes[:-1]])
    with pytest.raises(ValueError):
        pi_phase.edge_settling(time, ck0, clk[:-1], 0.7, changes, LANE_REFERENCE[codes])
    with pytest.raises(ValueError):
        pi_phase.edge_settling(time, ck0, np.zeros_like(clk), 0.7, changes, LANE_REFERENCE[codes])
    broken = LANE_REFERENCE[codes].copy()
    broken[2] = np.nan
    with pytest.raises(ValueError):
        pi_phase.edge_settling(time, ck0, clk, 0.7, changes, broken)
    # a clock that never takes the steps
    time, ck0, still, _ = lane_clock([0, 0, 0, 0], changes)
    with pytest.raises(ValueError):
        pi_phase.edge_settling(time, ck0, still, 0.7, changes, LANE_REFERENCE[codes])


def test_arrival_is_found_after_the_state_before_reaches_the_clock():
    # five edges deep, each step changes while the one before is still on its way to the clock
    codes = [0, 6, 0, 6, 0, 6, 12]
    changes = [1e-9 + index * 2 * PERIOD for index in range(len(codes) - 1)]
    time, ck0, clk, first = lane_clock(codes, changes, depth=5)
    errors, arrivals, shown = pi_phase.edge_settling(time, ck0, clk, 0.7, changes, LANE_REFERENCE[codes])
    assert list(arrivals) == first and shown == 6 and np.all(errors < 0.05)


def test_state_shown_on_one_edge_only():
    # state 2 reaches the clock an edge late, so state 1 shows three edges and state 2 one, 0.9 ps late
    codes = [0, 6, 12, 18, 24]
    changes = [1e-9 + index * 2 * PERIOD for index in range(len(codes) - 1)]
    time, ck0, clk, first = lane_clock(codes, changes, late={1: 1}, errors={(2, 0): 0.9})
    errors, arrivals, _ = pi_phase.edge_settling(time, ck0, clk, 0.7, changes, LANE_REFERENCE[codes])
    assert list(arrivals) == first and first[1] - first[0] == 3 and first[2] - first[1] == 1
    assert errors[0] < 0.05 and errors[1] == pytest.approx(0.9, abs=0.05) and errors[2] < 0.05
