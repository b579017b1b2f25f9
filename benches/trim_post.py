#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_post.py: trim span, step and fold range from the trim run
# ---------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gibfold.crossings import zero_crossings  # noqa: E402
from gibfold.headroom import core_names, evaluation_margins, margins, read_columns, read_margins, rename_core, worst  # noqa: E402

LSB = 15.625e-3
CODES = 32
SLICES = (0, 2, 13)
TARGETS = {0: 2.0, 2: 4.0, 13: -1.0}
SETTLE, RAMP, HOLD = 50e-9, 150e-9, 100e-9
RAMP_LEVELS = (-6.0, 9.0)
CODES_START = SETTLE + 2 * RAMP + HOLD
WINDOW = 5.0
SPAN_CODES = (0, 15, 16, 31)
SPAN_RAMP, SPAN_LEVELS = 90e-9, (-3.0, 6.0)
SPAN_STARTS = {15: 50e-9, 16: 330e-9, 31: 610e-9}

# Evaluation run: input levels in LSB, and every comparator of the deck
LEVELS = (-6.5, 9.5)
MEASURED = tuple(f"xcomp{k}" for k in SLICES)
COMPARATORS = MEASURED + tuple(f"xslice{k}.xcomp" for k in range(16) if k not in SLICES) + ("xmsbhi", "xmsblo")


def load(path, extra=0):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 2 + 4 * len(SLICES) + extra or data.shape[0] < 100:
        raise ValueError(f"{path}: expected time, vd, {4 * len(SLICES)} ammeter and {extra} more columns, "
                         f"got shape {data.shape}")
    return data


def check_span_run(time, level, bits):
    """Fail unless each span ramp runs at its code between its two levels."""
    low, high = SPAN_LEVELS
    code = (bits > bits.max() / 2).astype(int) @ (1 << np.arange(bits.shape[1]))
    for number, start in SPAN_STARTS.items():
        inside = (time >= start) & (time <= start + 2 * SPAN_RAMP)
        if np.any(code[inside] != number):
            raise ValueError(f"the span ramp at {start * 1e9:g} ns runs at codes {sorted(set(code[inside]))}, not {number}")
        knots = np.interp([start, start + SPAN_RAMP, start + 2 * SPAN_RAMP], time, level)
        if np.max(np.abs(knots - [low, high, low])) > 0.01:
            raise ValueError(f"the span ramp at {start * 1e9:g} ns passes {knots} LSB, not {low}, {high}, {low}")


def read(folder):
    """Time, input in LSB, and per slice the core's and the trim DAC's differential sink currents.

    The ramp and the codes come from two runs on one time axis, the ramp's
    up to its end and the codes' after it.
    """
    ramp_end = SETTLE + 2 * RAMP
    ramp, codes = load(folder / "ramp.txt"), load(folder / "codes.txt")
    if ramp[-1, 0] < ramp_end * (1 - 1e-9):
        raise ValueError(f"the ramp run ended at {ramp[-1, 0] * 1e9:.1f} ns, before the ramp")
    data = np.concatenate([ramp[ramp[:, 0] <= ramp_end], codes[codes[:, 0] > ramp_end]])
    time, level = data[:, 0], data[:, 1] / LSB
    core, trim = {}, {}
    for n, k in enumerate(SLICES):
        core_p, core_n, slice_p, slice_n = data[:, 2 + 4 * n:6 + 4 * n].T
        core[k] = -(core_p - core_n)
        trim[k] = (core_p - slice_p) - (core_n - slice_n)
    return time, level, core, trim


def direct_trips(folder, time, level, core, trim):
    """Per slice, the trip in LSB at each of SPAN_CODES, each read on its own ramp.

    The ramp at code 0 is the first part of read()'s record, and the ramps
    at codes 15, 16 and 31 follow each other in spans.txt.
    """
    spans = load(folder / "spans.txt", extra=5)
    last = max(SPAN_STARTS.values()) + 2 * SPAN_RAMP
    if spans[-1, 0] < last * (1 - 1e-9):
        raise ValueError(f"the span run ended at {spans[-1, 0] * 1e9:.1f} ns, before its last ramp")
    check_span_run(spans[:, 0], spans[:, 1] / LSB, spans[:, -5:])
    ramps = {0: (time, level, {k: core[k] + trim[k] for k in SLICES}, SETTLE, RAMP, RAMP_LEVELS)}
    into = {k: -(spans[:, 4 + 4 * n] - spans[:, 5 + 4 * n]) for n, k in enumerate(SLICES)}
    for code, start in SPAN_STARTS.items():
        ramps[code] = (spans[:, 0], spans[:, 1] / LSB, into, start, SPAN_RAMP, SPAN_LEVELS)
    trips = {k: {} for k in SLICES}
    for code, (ramp_time, ramp_level, total, start, ramp, levels) in ramps.items():
        for k in SLICES:
            grid, current = fold(ramp_time, ramp_level, total[k], start, ramp, levels)
            trips[k][code] = trip(grid, current, 0.0, TARGETS[k], f"slice {k}, ramp at code {code}")
    return trips


def span(trips):
    """Smaller distance from the untrimmed trip, the mean of codes 15 and 16, to an end code's trip."""
    centre = (trips[15] + trips[16]) / 2
    return min(abs(trips[0] - centre), abs(trips[31] - centre))


def fold(time, level, current, start=SETTLE, ramp=RAMP, levels=RAMP_LEVELS):
    """A differential current against the input, the mean of the rising and falling ramps."""
    grid = np.linspace(levels[0] + 0.5, levels[1] - 0.5, round((levels[1] - levels[0] - 1) / 0.025) + 1)
    rising = (time > start) & (time < start + ramp)
    falling = (time > start + ramp) & (time < start + 2 * ramp)
    up = np.interp(grid, level[rising], current[rising])
    down = np.interp(grid, level[falling][::-1], current[falling][::-1])
    return grid, (up + down) / 2


def trip(grid, core, offset, target, where):
    found = zero_crossings(grid, core + offset)
    found = found[np.abs(found - target) <= WINDOW]
    if found.size == 0:
        raise ValueError(f"{where}: no crossing within {WINDOW} LSB of {target} LSB")
    return float(found[np.argmin(np.abs(found - target))])


CLASSES = (
    ("pair", r"core\.xm[ab]|path\w+\.xm[ab]$"),
    ("division", r"\.xmd[pn]|core\.xmd"),
    ("tail", r"core\.xmt|path\w+\.xm[ts]|\.xm[56]$"),
    ("preamp", r"\.xm[1-4]$"),
    ("comparator", r"^comparator\."),
)


def headroom(folder):
    """Least saturation margin in mV, overall and by device class, with the worst device."""
    points = read_margins((folder / "margins.txt").read_text())
    points = rename_core(points, core_names((folder / "cells.spice").read_text()))
    judged = margins(points)
    figures = {}
    for name, pattern in CLASSES:
        picked = {key: value for key, value in judged.items() if re.search(pattern, key[1])}
        if not picked:
            raise ValueError(f"margins.txt holds no {name} device")
        figures[name] = worst(picked)
    return worst(judged), figures


def evaluation(folder):
    """Least margin in mV of the losers' copy devices and cascodes, with its level and device."""
    columns = read_columns((folder / "evaluation.txt").read_text())
    return worst(evaluation_margins(columns, COMPARATORS, LEVELS, MEASURED))


def tail_current(folder):
    text = (folder / "headroom.txt").read_text()
    match = re.search(r"^tail_current\s*=\s*(\S+)", text, re.M)
    if not match:
        raise ValueError("headroom.txt holds no tail_current")
    return float(match[1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, level, core, trim = read(folder)
    settled = CODES_START + (np.arange(CODES) + 0.9) * HOLD

    # The span comes from trips read directly on the ramps at codes 0, 15,
    # 16 and 31, the step from the code-0 fold with each code's DAC current
    # added.
    direct = direct_trips(folder, time, level, core, trim)
    spans, steps = {}, {}
    for k in SLICES:
        spans[k] = span(direct[k])
        for code in SPAN_CODES:
            print(f"trip_slice{k}_code{code}_lsb = {direct[k][code]:.4f}")
        grid, current = fold(time, level, core[k])
        offsets = np.interp(settled, time, trim[k])
        trips = np.array([trip(grid, current, offset, TARGETS[k], f"slice {k} at code {n}") for n, offset in enumerate(offsets)])
        steps[k] = float(np.max(np.abs(np.diff(trips))))
        print(f"span_slice{k}_lsb = {spans[k]:.4f}")
        print(f"step_max_slice{k}_lsb = {steps[k]:.4f}")
        print(f"step_mean_slice{k}_lsb = {abs(direct[k][31] - direct[k][0]) / (CODES - 1):.4f}")
        if k == 0:
            slope = np.gradient(current, grid)[np.argmin(np.abs(grid - TARGETS[k]))]
            swing = (current.max() - current.min()) / 2
            fold_range = float(np.sqrt(2) * swing / abs(slope))

    print(f"span_lsb = {min(spans.values()):.4f}")
    print(f"step_max_lsb = {max(steps.values()):.4f}")
    print(f"fold_range_lsb = {fold_range:.4f}")
    (least, point, device), classes = headroom(folder)
    clocked, level, loser = evaluation(folder)
    for name, (margin, at, where) in classes.items():
        print(f"margin_{name}_mv = {margin * 1e3:.1f}")
    print(f"margin_evaluation_mv = {clocked * 1e3:.1f}")
    print(f"worst saturation margin, clock low: {device} at {point:+g} LSB")
    print(f"worst saturation margin, evaluation: {loser} at {level:+g} LSB")
    print(f"headroom_margin_mv = {min(least, clocked) * 1e3:.1f}")
    print(f"folder_tail_ua = {tail_current(folder) * 1e6:.3f}")


if __name__ == "__main__":
    main()
