# ---------------------------------------------------------------------------
# gibfold/crossings.py: zero-crossing errors from a DC sweep
# ---------------------------------------------------------------------------

import numpy as np

from gibfold.transitions import COMPARATORS, TRANSITIONS, comparator_of, ideal_level


def _sweep(levels, signals, columns):
    levels = np.asarray(levels, dtype=float)
    signals = np.asarray(signals, dtype=float)
    if levels.ndim != 1 or levels.size < 2:
        raise ValueError(f"sweep levels must be a 1-D array of two or more points, got shape {levels.shape}")
    if signals.ndim != 2 or signals.shape != (levels.size, columns):
        raise ValueError(f"expected signals of shape ({levels.size}, {columns}), got {signals.shape}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(signals))):
        raise ValueError("sweep holds NaN or infinite values")
    if not np.all(np.diff(levels) > 0):
        raise ValueError("sweep levels must rise strictly")
    return levels, signals


def zero_crossings(levels, signal):
    """Every level where a signal changes sign, by linear interpolation."""
    before, after = signal[:-1], signal[1:]
    exact = levels[:-1][before == 0]
    if signal[-1] == 0:
        exact = np.append(exact, levels[-1])

    change = np.nonzero(before * after < 0)[0]
    fraction = before[change] / (before[change] - after[change])
    between = levels[change] + fraction * (levels[change + 1] - levels[change])
    return np.sort(np.concatenate([exact, between]))


def crossing_errors(levels, currents, window=3.0):
    """Crossing error (measured - ideal, LSB) of transitions 1 to 63.

    levels is the swept input in LSB and currents[:, k] is folded signal k.
    Each transition takes the crossing of its own signal nearest its ideal
    level, within the window.
    """
    if not 0 < window < COMPARATORS / 2:
        raise ValueError(f"window must lie between 0 and {COMPARATORS // 2} LSB, got {window}")
    levels, currents = _sweep(levels, currents, COMPARATORS)

    crossings = [zero_crossings(levels, currents[:, k]) for k in range(COMPARATORS)]
    errors = np.empty(len(TRANSITIONS))
    missing = []
    for index, transition in enumerate(TRANSITIONS):
        offsets = crossings[comparator_of(transition)] - ideal_level(transition)
        offsets = offsets[np.abs(offsets) <= window]
        if offsets.size == 0:
            missing.append(transition)
            continue
        errors[index] = offsets[np.argmin(np.abs(offsets))]

    if missing:
        raise ValueError(f"no crossing within {window} LSB of transitions {missing}")
    return errors


def worst_crossing(errors):
    """Transition with the largest |error|, and that error with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (len(TRANSITIONS),):
        raise ValueError(f"expected {len(TRANSITIONS)} crossing errors, got shape {errors.shape}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("crossing errors hold NaN or infinite values")
    index = int(np.argmax(np.abs(errors)))
    return TRANSITIONS[index], float(errors[index])
