# ---------------------------------------------------------------------------
# gibfold/trim.py: trim code fit from trip-point errors
# ---------------------------------------------------------------------------

import math

import numpy as np

from gibfold.transitions import CODES, COMPARATORS, comparator_of, fold_index

TRIM_CODES = 32

# Crossings at -1, 0 and 1 come from the ladder's end pair and a ramp over
# full scale may see them only in part, so they are optional.
END_CROSSINGS = (-1, 0, 1)


def crossings_of(comparator):
    """Transitions whose trip point comparator k sets, from -1 to 63."""
    return tuple(j for j in range(-1, CODES) if comparator_of(j) == comparator)


def slope_signs(transitions, polarity):
    """Direction (+1 or -1) in which a trim code step moves each trip point."""
    return np.array([polarity * (-1) ** (fold_index(j) % 2) for j in transitions])


def fit_trim(errors, comparator, code, step, polarity=1):
    """Trim code that best nulls one comparator's trip errors.

    errors maps transition j to its trip error in LSB, measured at trim code
    `code`. A code n moves the trip point of j by s_j * step * (n - code),
    where s_j alternates with the fold and polarity sets the sign of the
    first crossing. Returns the code (0 to 31) with the least sum of squared
    errors and the errors that it leaves, as {transition: error}.
    """
    if comparator not in range(COMPARATORS):
        raise ValueError(f"comparator must be 0 to {COMPARATORS - 1}, got {comparator}")
    if code not in range(TRIM_CODES):
        raise ValueError(f"trim code must be 0 to {TRIM_CODES - 1}, got {code}")
    if polarity not in (1, -1):
        raise ValueError(f"polarity must be +1 or -1, got {polarity}")
    if not (math.isfinite(step) and step > 0):
        raise ValueError(f"trim step must be a positive number of LSB, got {step}")

    allowed = crossings_of(comparator)
    stray = sorted(j for j in errors if j not in allowed)
    if stray:
        raise ValueError(f"transitions {stray} do not belong to comparator {comparator}")
    missing = [j for j in allowed if j not in errors and j not in END_CROSSINGS]
    if missing:
        raise ValueError(f"comparator {comparator} lacks the errors of transitions {missing}")

    transitions = sorted(errors)
    measured = np.array([errors[j] for j in transitions], dtype=float)
    if not np.all(np.isfinite(measured)):
        raise ValueError(f"errors of comparator {comparator} hold NaN or infinite values")

    # Every code is tried, so the lower one wins a tie
    gain = step * slope_signs(transitions, polarity)
    candidates = np.arange(TRIM_CODES)
    predicted = measured[None, :] + gain[None, :] * (candidates[:, None] - code)
    best = int(np.argmin(np.sum(predicted ** 2, axis=1)))
    return best, dict(zip(transitions, predicted[best].tolist()))
