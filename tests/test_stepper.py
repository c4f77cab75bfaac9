import pytest

from lane import stepper


def test_boundary_reached_going_down_keeps_its_label():
    assert stepper.move((3, 6), 40) == (3, 0)
    assert stepper.move((3, 2), 47) == (3, 0)
    assert stepper.move((3, 0), 40) == (2, 16)


def test_boundary_reached_going_up_takes_the_quadrant_above():
    assert stepper.move((2, 10), 52) == (3, 0)
    assert stepper.move((3, 14), 2) == (0, 0)


def test_reversal_at_a_boundary_relabels_alone():
    assert stepper.move((2, 16), 49) == (3, 0)
    assert stepper.move((3, 0), 47) == (2, 16)
    assert stepper.move((0, 0), 63) == (3, 16)


def test_steps_are_at_most_six_codes_and_held_at_the_target():
    assert stepper.move((1, 3), 30) == (1, 9)
    assert stepper.move((1, 9), 20) == (1, 4)
    assert stepper.move((1, 9), 25) == (1, 9)
    assert stepper.move((2, 16), 48) == (2, 16)


def test_no_move_swaps_a_net_and_puts_units_on_it():
    for quadrant in range(4):
        for weight in range(17):
            for target in range(64):
                old = (quadrant, weight)
                new = stepper.move(old, target)
                if new[0] != old[0]:
                    # the new label's start net is the one swapped, so its weight must be 0 or 16 as before
                    assert stepper.phase_code(new) == stepper.phase_code(old) or new[1] in (0, 16)
                    assert (new[1] == 0 and new[0] == (old[0] + 1) % 4) or (new[1] == 16 and new[0] == (old[0] - 1) % 4)
                    # going down a label changes alone
                    if new[0] == (old[0] - 1) % 4:
                        assert old[1] == 0


def test_sustained_reach_is_sixteen_codes_in_three_steps():
    state, codes = (0, 0), [0]
    for _ in range(12):
        state = stepper.move(state, (stepper.phase_code(state) + 20) % 64)
        codes.append(stepper.phase_code(state))
    assert codes[:7] == [0, 6, 12, 16, 22, 28, 32]


def test_sustained_reach_going_down_is_sixteen_codes_in_four_steps():
    state, codes = (1, 0), [16]
    for _ in range(8):
        state = stepper.move(state, (stepper.phase_code(state) - 20) % 64)
        codes.append(stepper.phase_code(state))
    assert codes == [16, 16, 10, 4, 0, 0, 58, 52, 48]


def test_plan_chains_the_moves():
    assert stepper.plan((3, 0), [47, 40, 48, 49]) == [(2, 16), (2, 10), (3, 0), (3, 1)]


def test_bad_states_and_targets_fail():
    with pytest.raises(ValueError):
        stepper.move((4, 0), 3)
    with pytest.raises(ValueError):
        stepper.move((1, 17), 3)
    with pytest.raises(ValueError):
        stepper.move((1, 3), 64)
    assert stepper.bus_levels((2, 16)) == [0, 1] + [1] * 16
