# ---------------------------------------------------------------------------
# gibfold/agreement.py: model against transistor transition levels
# ---------------------------------------------------------------------------

import math

import numpy as np

from gibfold.crossings import zero_crossings
from gibfold.transitions import CODES, COMPARATORS, comparator_of, ideal_level

# Transition 0 at -32 LSB and transitions 1 to 63 inside full scale. The model
# also gives transition -1, one LSB below full scale, which is not compared.
COMPARED = tuple(range(0, CODES))

# The model looks this far from the ideal level for a trip point
WINDOW_LSB = 4.0


# ---------------------------------------------------------------------------
# Transistor levels from a DC sweep of the input
# ---------------------------------------------------------------------------

def _refine(levels, signal, index):
    """Root of a cubic through the four points around the sign change after index."""
    first = min(max(index - 1, 0), levels.size - 4)
    x, y = levels[first:first + 4], signal[first:first + 4]
    roots = np.roots(np.polyfit(x - levels[index], y, 3)) + levels[index]
    inside = [root.real for root in roots
              if abs(root.imag) < 1e-9 and levels[index] <= root.real <= levels[index + 1]]
    if not inside:
        return math.nan
    return min(inside, key=lambda root: abs(root - (levels[index] + levels[index + 1]) / 2))


def transistor_levels(levels, totals, trips, transitions=COMPARED, window=WINDOW_LSB):
    """Level (LSB) of each transition, where its comparator's input current crosses its trip current.

    levels is the swept input in LSB, totals[:, k] comparator k's differential
    input current (core plus trim DAC, A) and trips[k] its measured trip
    current (A). Each transition takes the crossing nearest its ideal level,
    by linear interpolation, within the window. Returns the levels and, per
    transition, the gap (LSB) between the linear root and a local cubic's.
    """
    levels = np.asarray(levels, dtype=float)
    totals = np.asarray(totals, dtype=float)
    trips = np.asarray(trips, dtype=float)
    if levels.ndim != 1 or levels.size < 4:
        raise ValueError(f"the sweep needs four or more levels, got shape {levels.shape}")
    if totals.shape != (levels.size, COMPARATORS) or trips.shape != (COMPARATORS,):
        raise ValueError(f"expected {levels.size} rows of {COMPARATORS} currents and {COMPARATORS} trips, "
                         f"got shapes {totals.shape} and {trips.shape}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(totals)) and np.all(np.isfinite(trips))):
        raise ValueError("the sweep or the trip currents hold NaN or infinite values")
    if not np.all(np.diff(levels) > 0):
        raise ValueError("sweep levels must rise strictly")
    low, high = min(map(ideal_level, transitions)) - 1, max(map(ideal_level, transitions)) + 1
    if levels[0] > low or levels[-1] < high:
        raise ValueError(f"the sweep spans {levels[0]:.2f} to {levels[-1]:.2f} LSB, short of {low} to {high} LSB")

    found, spread, missing = {}, {}, []
    for transition in transitions:
        signal = totals[:, comparator_of(transition)] - trips[comparator_of(transition)]
        crossings = zero_crossings(levels, signal)
        near = crossings[np.abs(crossings - ideal_level(transition)) <= window]
        if near.size == 0:
            missing.append(transition)
            continue
        level = float(near[np.argmin(np.abs(near - ideal_level(transition)))])
        index = min(int(np.searchsorted(levels, level, side="right")) - 1, levels.size - 2)
        found[transition] = level
        # A cubic without a root in the interval leaves the step as the bound
        cubic = _refine(levels, signal, index)
        spread[transition] = abs(cubic - level) if math.isfinite(cubic) else levels[index + 1] - levels[index]
    if missing:
        raise ValueError(f"no crossing of the trip current within {window} LSB of transitions {missing}")
    return found, spread


# ---------------------------------------------------------------------------
# Error figure
# ---------------------------------------------------------------------------

def level_errors(model, transistor, transitions=COMPARED):
    """Model less transistor level (LSB) of every compared transition."""
    missing = [j for j in transitions if j not in model or j not in transistor]
    if missing:
        raise ValueError(f"transitions {missing} lack a model or a transistor level")
    errors = {j: float(model[j]) - float(transistor[j]) for j in transitions}
    bad = [j for j, error in errors.items() if not math.isfinite(error)]
    if bad:
        raise ValueError(f"transitions {bad} have NaN or infinite levels")
    return errors


def worst_error(errors):
    """Transition with the largest |error| and that |error|."""
    if not errors:
        raise ValueError("no levels were compared")
    transition = max(errors, key=lambda j: (abs(errors[j]), -j))
    return transition, abs(errors[transition])
