# ---------------------------------------------------------------------------
# gibfold/ramp.py: trip levels from an up-and-down clock-low ramp
# ---------------------------------------------------------------------------

import numpy as np

from gibfold.transitions import COMPARATORS, ideal_level
from gibfold.trim import crossings_of

WINDOW_LSB = 4.0
# A deck prints its knot times rounded, so a pass's last point may fall a
# fraction of a picosecond past the window that the bench computed.
EDGE_TOLERANCE = 1e-12


def whole_ns(seconds, later_ns=0):
    """The first whole nanosecond at or after `seconds`, plus later_ns.

    Whole nanoseconds are divided, not multiplied by 1e-9, so that the value
    equals the one that a deck prints and ngspice stops at.
    """
    return (np.ceil(seconds * 1e9) + later_ns) / 1e9


def pass_curve(level, signals, grid, rising):
    """Signals of one ramp pass resampled onto a grid of input levels."""
    level = np.asarray(level, dtype=float)
    signals = np.asarray(signals, dtype=float)
    if signals.ndim != 2 or signals.shape[0] != level.size:
        raise ValueError(f"{level.size} levels but signals of shape {signals.shape}")
    if level.size < 2:
        raise ValueError("a ramp pass needs two or more points")
    if not rising:
        level, signals = level[::-1], signals[::-1]
    if not np.all(np.diff(level) > 0):
        raise ValueError(f"the {'rising' if rising else 'falling'} pass is not monotonic in level")
    if grid[0] < level[0] or grid[-1] > level[-1]:
        raise ValueError(f"the pass spans {level[0]:.3f} to {level[-1]:.3f} LSB, "
                         f"short of {grid[0]:.3f} to {grid[-1]:.3f} LSB")
    return np.stack([np.interp(grid, level, column) for column in signals.T], axis=1)


def mean_curves(time, level, signals, up, down, grid):
    """Mean of the rising pass (time window up) and the falling pass (down).

    At every level the mean cancels the front end's delay to first order,
    because the two passes run at the same rate in opposite directions.
    """
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    signals = np.asarray(signals, dtype=float)
    curves = []
    for (start, stop), rising in ((up, True), (down, False)):
        if time[0] > start or time[-1] < stop:
            raise ValueError(f"the ramp record ({time[0]:.4g} to {time[-1]:.4g} s) "
                             f"does not cover the pass from {start:.4g} to {stop:.4g} s")
        inside = (time >= start - EDGE_TOLERANCE) & (time <= stop + EDGE_TOLERANCE)
        curves.append(pass_curve(level[inside], signals[inside], grid, rising))
    return (curves[0] + curves[1]) / 2


def crossing_level(grid, curve, target, near, window=WINDOW_LSB):
    """Level nearest `near` (within window) at which a curve passes target."""
    difference = np.asarray(curve, dtype=float) - target
    before, after = difference[:-1], difference[1:]
    exact = grid[:-1][before == 0]
    change = np.nonzero(before * after < 0)[0]
    fraction = before[change] / (before[change] - after[change])
    levels = np.concatenate([exact, grid[change] + fraction * (grid[change + 1] - grid[change])])
    levels = levels[np.abs(levels - near) <= window]
    if levels.size == 0:
        raise ValueError(f"no crossing of {target:.4g} within {window} LSB of {near} LSB")
    return float(levels[np.argmin(np.abs(levels - near))])


def curve_value(grid, curve, level):
    """A curve's value at one level inside the grid."""
    if not grid[0] <= level <= grid[-1]:
        raise ValueError(f"level {level:.3f} LSB lies outside the ramp ({grid[0]:.3f} to {grid[-1]:.3f} LSB)")
    return float(np.interp(level, grid, curve))


def trip_levels(grid, curves, thresholds):
    """Trip level of every crossing -1 to 63 that the ramp reaches.

    curves[:, k] is comparator k's differential input-node voltage against
    the input level, and thresholds[k] the voltage at which that comparator
    trips. Returns {transition: level} and the transitions not found.
    """
    curves = np.asarray(curves, dtype=float)
    if curves.shape != (len(grid), COMPARATORS):
        raise ValueError(f"expected curves of shape ({len(grid)}, {COMPARATORS}), got {curves.shape}")
    if len(thresholds) != COMPARATORS:
        raise ValueError(f"expected {COMPARATORS} thresholds, got {len(thresholds)}")
    trips, missing = {}, []
    for comparator in range(COMPARATORS):
        for transition in crossings_of(comparator):
            try:
                trips[transition] = crossing_level(grid, curves[:, comparator], thresholds[comparator],
                                                   ideal_level(transition))
            except ValueError:
                missing.append(transition)
    return trips, sorted(missing)
