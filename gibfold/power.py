# ---------------------------------------------------------------------------
# gibfold/power.py: average supply power over whole clock periods
# ---------------------------------------------------------------------------

import numpy as np


def average_power(time, voltage, current, period, periods=None):
    """Average power in W of a supply over the last whole periods of a run.

    current is the current that the supply delivers (the negative of
    ngspice's branch current of a voltage source). With periods unset, as
    many whole periods as the run holds are taken.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError(f"time must be a 1-D array of two or more points, got shape {time.shape}")
    if voltage.shape != time.shape or current.shape != time.shape:
        raise ValueError(f"time, voltage and current differ in shape: {time.shape}, {voltage.shape}, {current.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("waveforms hold NaN or infinite values")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time must rise strictly")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")

    # Whole periods ending at the last point, with a little slack for rounding
    whole = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if periods is None:
        periods = whole
    if periods < 1 or periods > whole:
        raise ValueError(f"the run holds {whole} whole periods, {periods} asked for")
    start = max(time[-1] - periods * period, time[0])

    # Trapezoidal integral from the window's start, interpolated
    inside = time > start
    t = np.concatenate([[start], time[inside]])
    p = voltage * current
    p = np.concatenate([[np.interp(start, time, p)], p[inside]])
    return float(np.sum((p[1:] + p[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def window_power(time, voltage, current, start, stop):
    """Average power in W over start to stop, which the record must cover."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.size < 2 or voltage.shape != time.shape or current.shape != time.shape:
        raise ValueError(f"time, voltage and current differ in shape: {time.shape}, {voltage.shape}, {current.shape}")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("waveforms hold NaN or infinite values")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time must rise strictly")
    if not stop > start:
        raise ValueError(f"the window must end after it starts, got {start} to {stop}")
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"the record ({time[0]:.4g} to {time[-1]:.4g} s) does not cover "
                         f"the window from {start:.4g} to {stop:.4g} s")

    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    p = voltage * current
    p = np.concatenate([[np.interp(start, time, p)], p[inside], [np.interp(stop, time, p)]])
    return float(np.sum((p[1:] + p[:-1]) * np.diff(t)) / 2 / (stop - start))
