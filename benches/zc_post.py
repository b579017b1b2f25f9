#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# zc_post.py: crossing errors of the zc sweeps
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gibfold.crossings import crossing_errors  # noqa: E402
from gibfold.transitions import TRANSITIONS  # noqa: E402

LSB = 15.625e-3


def folded_currents(path):
    """Swept input in LSB and the sixteen differential core currents, k = 0..15."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 33:
        raise ValueError(f"{path}: expected the sweep and 32 ammeter columns, got {data.shape[1]} columns")
    return data[:, 0] / LSB, data[:, 1::2] - data[:, 2::2]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sample = crossing_errors(*folded_currents(folder / "zc_sample.txt"))
    nominal = crossing_errors(*folded_currents(folder / "zc_nominal.txt"))

    print(f"error_max_lsb = {np.max(np.abs(sample)):.4f}")
    print(f"error_1_lsb = {sample[TRANSITIONS.index(1)]:.4f}")
    print(f"error_63_lsb = {sample[TRANSITIONS.index(63)]:.4f}")
    print(f"error_nominal_max_lsb = {np.max(np.abs(nominal)):.4f}")


if __name__ == "__main__":
    main()
