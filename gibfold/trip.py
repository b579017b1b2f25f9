# ---------------------------------------------------------------------------
# gibfold/trip.py: comparator trip points from a slow ramp
# ---------------------------------------------------------------------------

import numpy as np

from gibfold.decode import as_bits
from gibfold.transitions import COMPARATORS, TRANSITIONS, comparator_of, ideal_level


def trip_points(levels, comparators, transitions=TRANSITIONS):
    """Trip level (LSB) of each listed transition, as {transition: level}.

    levels holds the input of each clock cycle in LSB and comparators[:, k]
    the bit C[k] of that cycle. A toggle is placed midway between its two
    cycles and belongs to the transition of its comparator with the nearest
    ideal level. Every listed transition must toggle.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2:
        raise ValueError(f"ramp levels must be a 1-D array of two or more cycles, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("ramp levels hold NaN or infinite values")
    step = np.diff(levels)
    if not (np.all(step >= 0) or np.all(step <= 0)):
        raise ValueError("ramp levels must be monotonic")
    bits = as_bits(comparators, "comparators", COMPARATORS)
    if bits.shape[0] != levels.size:
        raise ValueError(f"{levels.size} ramp levels but {bits.shape[0]} rows of comparator bits")

    toggles = []
    for k in range(COMPARATORS):
        cycle = np.nonzero(np.diff(bits[:, k]))[0]
        toggles.append((levels[cycle] + levels[cycle + 1]) / 2)

    trips = {}
    missing = []
    for transition in transitions:
        offsets = toggles[comparator_of(transition)] - ideal_level(transition)
        offsets = offsets[np.abs(offsets) < COMPARATORS / 2]
        if offsets.size == 0:
            missing.append(transition)
            continue
        trips[transition] = ideal_level(transition) + offsets[np.argmin(np.abs(offsets))]

    if missing:
        raise ValueError(f"no comparator toggle for transitions {missing}")
    return trips


def trip_errors(trips):
    """Trip error (measured - ideal, LSB) for each transition."""
    return {transition: level - ideal_level(transition) for transition, level in trips.items()}
