#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# zc_post.py: crossing errors of the zc ramps
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gibfold.crossings import crossing_errors  # noqa: E402
from gibfold.transitions import TRANSITIONS  # noqa: E402

LSB = 15.625e-3
SETTLE, RAMP = 50e-9, 720e-9


def ramp_errors(path):
    """Crossing errors of the rising and the falling ramp, averaged to cancel the front end's delay."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 34 or data.shape[0] < 100:
        raise ValueError(f"{path}: expected time, vd and 32 ammeter columns, got shape {data.shape}")
    time, level = data[:, 0], data[:, 1] / LSB
    signals = data[:, 2::2] - data[:, 3::2]

    rising = (time > SETTLE) & (time < SETTLE + RAMP)
    falling = (time > SETTLE + RAMP) & (time < SETTLE + 2 * RAMP)
    up = crossing_errors(level[rising], signals[rising])
    down = crossing_errors(level[falling][::-1], signals[falling][::-1])
    return (up + down) / 2


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sample = ramp_errors(folder / "zc_sample.txt")
    nominal = ramp_errors(folder / "zc_nominal.txt")

    print(f"error_max_lsb = {np.max(np.abs(sample)):.4f}")
    print(f"error_1_lsb = {sample[TRANSITIONS.index(1)]:.4f}")
    print(f"error_63_lsb = {sample[TRANSITIONS.index(63)]:.4f}")
    print(f"error_nominal_max_lsb = {np.max(np.abs(nominal)):.4f}")


if __name__ == "__main__":
    main()
