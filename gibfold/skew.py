# ---------------------------------------------------------------------------
# gibfold/skew.py: path delays from up-and-down passes through a level
# ---------------------------------------------------------------------------

import numpy as np

NEAR_SECONDS = 10e-9


def crossing_times(time, signal):
    """Times at which a signal changes sign, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before, after = signal[:-1], signal[1:]
    exact = time[:-1][before == 0]
    change = np.nonzero(before * after < 0)[0]
    fraction = before[change] / (before[change] - after[change])
    return np.sort(np.concatenate([exact, time[change] + fraction * (time[change + 1] - time[change])]))


def pass_delay(time, level, threshold, node, window):
    """Time from the input passing threshold to the node signal's zero crossing, in one window."""
    start, stop = window
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"the record ({time[0]:.4g} to {time[-1]:.4g} s) "
                         f"does not cover the pass from {start:.4g} to {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    passes = crossing_times(time[inside], level[inside] - threshold)
    if passes.size != 1:
        raise ValueError(f"the input passes level {threshold} {passes.size} times "
                         f"between {start:.4g} and {stop:.4g} s, not once")
    replies = crossing_times(time[inside], node[inside])
    replies = replies[np.abs(replies - passes[0]) <= NEAR_SECONDS]
    if replies.size == 0:
        raise ValueError(f"no zero crossing within {NEAR_SECONDS * 1e9:.0f} ns of the input's pass "
                         f"at {passes[0]:.4g} s")
    return float(replies[np.argmin(np.abs(replies - passes[0]))] - passes[0])


def path_delay(time, level, threshold, node, up, down):
    """Mean delay over a rising and a falling pass, which cancels the path's offset."""
    return (pass_delay(time, level, threshold, node, up) + pass_delay(time, level, threshold, node, down)) / 2
