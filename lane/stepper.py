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

    A move either relabels a boundary code or moves units, never both. A boundary reached going up takes
    the label of the quadrant above, so travel goes on, but one reached going down keeps its own label
    (48 reached from 52 is (3, 0)) and is relabelled alone at the next edge, because at ss a move that
    relabels and moves units while going down changes the strobe quadrant as the free net swaps and
    loses a clock period. Going down therefore takes four moves a quadrant, 16 codes a word at most.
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
        return (quadrant, weight - min(-difference, MAX_STEP, weight))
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
