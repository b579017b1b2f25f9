# ---------------------------------------------------------------------------
# gibfold/records.py: ngspice wrdata tables with coverage checks
# ---------------------------------------------------------------------------

import numpy as np


def read_table(path, names, start=None, stop=None):
    """Time and the named columns of a wrdata file (wr_singlescale, wr_vecnames).

    Every name must head exactly one column. The record must cover start to
    stop, hold only finite numbers and rise strictly in time, so a cut or
    garbled file raises ValueError and a missing one OSError.
    """
    with open(path) as stream:
        header = stream.readline().split()
        rows = stream.read()
    if not header or header[0] != "time":
        raise ValueError(f"{path}: the first line is not a wrdata header starting with time")
    try:
        data = np.array(rows.split(), dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if data.size == 0 or data.size % len(header):
        raise ValueError(f"{path}: {data.size} numbers do not fill rows of {len(header)} columns")
    data = data.reshape(-1, len(header))

    time = data[:, 0]
    if time.size < 2:
        raise ValueError(f"{path}: fewer than two time points")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite values")
    if not np.all(np.diff(time) > 0):
        raise ValueError(f"{path}: time does not rise strictly")
    if start is not None and time[0] > start:
        raise ValueError(f"{path}: starts at {time[0]:.4g} s, after {start:.4g} s")
    if stop is not None and time[-1] < stop:
        raise ValueError(f"{path}: ends at {time[-1]:.4g} s, before {stop:.4g} s")

    lowered = [name.lower() for name in header]
    columns = []
    for name in names:
        found = [index for index, heading in enumerate(lowered) if heading == name.lower()]
        if len(found) != 1:
            raise ValueError(f"{path}: column {name} appears {len(found)} times")
        columns.append(data[:, found[0]])
    return time, np.stack(columns, axis=1)


def sample(time, values, when):
    """Values (points by columns) at the instants `when`, which must lie inside the record."""
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if when.size and (when.min() < time[0] or when.max() > time[-1]):
        raise ValueError(f"sampling instants {when.min():.4g} to {when.max():.4g} s lie outside "
                         f"the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.stack([np.interp(when, time, column) for column in values.T], axis=1)
