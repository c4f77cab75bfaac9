"""Interpolator code stepper: one move a ck2 edge, as rx_logic makes it."""

CODES = 64
QUADRANT = 16
MAX_STEP = 6


def phase_code(state):
    """Phase code of a bus state (quadrant label, weight 0..16)."""
    quadrant, weight = state
    if not (0 <= quadrant < 4 and 0 <= weight <= QUADRANT):
        raise ValueError(f"bus state {state} is outside labels 0..3 and weights 0..16")
    return (QUADRANT * quadrant + weight) % CODES


def move(state, target):
    """The bus state after one ck2 edge stepping toward the target code.

    A move either relabels a boundary code or moves units, never both onto a net that changes phase.
    A boundary reached in the direction of travel takes the label that lets travel go on, so 48 reached
    going down is (2, 16), and a reversal at a boundary first changes the label alone.
    """
    if not 0 <= target < CODES:
        raise ValueError(f"target code {target} is outside 0..{CODES - 1}")
    quadrant, weight = state
    difference = (target - phase_code(state) + CODES // 2) % CODES - CODES // 2
    if difference > 0:
        if weight == QUADRANT:
            return ((quadrant + 1) % 4, 0)
        weight += min(difference, MAX_STEP, QUADRANT - weight)
        return ((quadrant + 1) % 4, 0) if weight == QUADRANT else (quadrant, weight)
    if difference < 0:
        if weight == 0:
            return ((quadrant - 1) % 4, QUADRANT)
        weight -= min(-difference, MAX_STEP, weight)
        return ((quadrant - 1) % 4, QUADRANT) if weight == 0 else (quadrant, weight)
    return state


def plan(state, targets):
    """The bus states of one word's ck2 edges, each a move from the one before."""
    states = []
    for target in targets:
        state = move(state, target)
        states.append(state)
    return states


def bus_levels(state):
    """Levels of q0, q1 and w0..w15 for one bus state."""
    quadrant, weight = state
    phase_code(state)
    return [quadrant & 1, quadrant >> 1] + [1 if index < weight else 0 for index in range(QUADRANT)]
