#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_post.py: trim span, step and fold range from the trim sweeps
# ---------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gibfold.crossings import zero_crossings  # noqa: E402

LSB = 15.625e-3
CODES = 32
SLICES = (0, 2, 13)
TARGETS = {0: 2.0, 2: 4.0, 13: -1.0}
WINDOW = 5.0


def read_code(folder, code):
    path = folder / f"trim_code{code}.txt"
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 1 + 4 * len(SLICES):
        raise ValueError(f"{path}: expected {1 + 4 * len(SLICES)} columns, got {data.shape[1]}")
    levels = data[:, 0] / LSB
    trimmed = {k: data[:, 1 + 2 * n] - data[:, 2 + 2 * n] for n, k in enumerate(SLICES)}
    core = {k: data[:, 1 + 2 * len(SLICES) + 2 * n] - data[:, 2 + 2 * len(SLICES) + 2 * n] for n, k in enumerate(SLICES)}
    return levels, trimmed, core


def crossing(levels, signal, target, where):
    found = zero_crossings(levels, signal)
    found = found[np.abs(found - target) <= WINDOW]
    if found.size == 0:
        raise ValueError(f"{where}: no crossing within {WINDOW} LSB of {target} LSB")
    return float(found[np.argmin(np.abs(found - target))])


def fold_range(levels, core, target):
    """Square-law full-switching range sqrt(2) I / slope of the fold at its crossing, in LSB."""
    slope = np.gradient(core, levels)[np.argmin(np.abs(levels - target))]
    swing = (core.max() - core.min()) / 2
    return float(np.sqrt(2) * swing / abs(slope))


def headroom(folder):
    text = (folder / "headroom.txt").read_text()
    values = {}
    for name in ("pair_margin", "tail_margin", "preamp_margin", "division_vds", "tail_current"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise ValueError(f"headroom.txt holds no {name}")
        values[name] = float(match[1])
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    trips = {k: [] for k in SLICES}
    for code in range(CODES):
        levels, trimmed, core = read_code(folder, code)
        for k in SLICES:
            trips[k].append(crossing(levels, trimmed[k], TARGETS[k], f"slice {k} at code {code}"))
        if code == 0:
            ranges = [fold_range(levels, core[k], TARGETS[k]) for k in (0,)]

    spans, steps = {}, {}
    for k in SLICES:
        trip = np.array(trips[k])
        centre = (trip[15] + trip[16]) / 2
        spans[k] = min(abs(trip[0] - centre), abs(trip[-1] - centre))
        steps[k] = float(np.max(np.abs(np.diff(trip))))
        print(f"span_slice{k}_lsb = {spans[k]:.4f}")
        print(f"step_max_slice{k}_lsb = {steps[k]:.4f}")

    print(f"span_lsb = {min(spans.values()):.4f}")
    print(f"step_max_lsb = {max(steps.values()):.4f}")
    print(f"fold_range_lsb = {ranges[0]:.4f}")
    margins = headroom(folder)
    print(f"saturation_margin_min_v = {min(margins['pair_margin'], margins['tail_margin'], margins['preamp_margin']):.4f}")
    print(f"division_vds_v = {margins['division_vds']:.4f}")
    print(f"folder_tail_ua = {margins['tail_current'] * 1e6:.3f}")


if __name__ == "__main__":
    main()
