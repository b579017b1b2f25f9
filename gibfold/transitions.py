# ---------------------------------------------------------------------------
# gibfold/transitions.py: ideal transitions and comparator patterns
# ---------------------------------------------------------------------------

import numpy as np

LSB_VOLTS         = 0.015625
CODES             = 64
COMPARATORS       = 16
FINE_STATES       = 32
TRANSITIONS       = tuple(range(1, CODES))
MSB_HI_TRANSITION = 40
MSB_LO_TRANSITION = 24
OVERRANGE_CODES   = 4


def ideal_level(transition):
    """Input level of a transition in LSB (vd = 0 at transition 32)."""
    return transition - CODES // 2


def comparator_of(transition):
    return (transition - 2) % COMPARATORS


def fold_index(transition):
    """Index p of the crossing 2 + k + 16 p of its comparator k."""
    return (transition - 2 - comparator_of(transition)) // COMPARATORS


def ideal_codes(levels):
    """Codes of an ideal quantiser, not clamped, for levels in LSB."""
    return np.floor(np.asarray(levels, dtype=float) + CODES // 2).astype(int)


def fine_pattern(codes):
    """Comparator bits (column k is C[k]) for codes, beyond full scale too."""
    codes = np.atleast_1d(np.asarray(codes, dtype=int))
    comparator = np.arange(COMPARATORS)
    phase = (codes[:, None] - 2 - comparator[None, :]) % FINE_STATES
    return (phase < COMPARATORS).astype(np.uint8)


def ideal_comparators(levels):
    """Ideal comparator bits and coarse bits for input levels in LSB."""
    codes = np.atleast_1d(ideal_codes(levels))
    msb_hi = (codes >= MSB_HI_TRANSITION).astype(np.uint8)
    msb_lo = (codes >= MSB_LO_TRANSITION).astype(np.uint8)

    # The fold stops 4 LSB beyond full scale, at fine state 3 or 28
    saturated = np.clip(codes, -OVERRANGE_CODES, CODES - 1 + OVERRANGE_CODES)
    return fine_pattern(saturated), msb_hi, msb_lo
