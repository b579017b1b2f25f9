# ---------------------------------------------------------------------------
# tests/test_agreement.py: level matching and the agreement figure
# ---------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest

from gibfold.agreement import COMPARED, level_errors, transistor_levels, worst_error
from gibfold.transitions import COMPARATORS, comparator_of, ideal_level

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import agreement  # noqa: E402
import model  # noqa: E402

STEP = 0.05


def folded(levels, shifts):
    """Triangle folds of 10 uA a LSB whose crossing j lies shifts[j] LSB above ideal."""
    currents = np.empty((levels.size, COMPARATORS))
    for k in range(COMPARATORS):
        phase = (levels + 30 - k) % 32
        currents[:, k] = 10e-6 * np.where(phase < 8, phase, np.where(phase < 24, 16 - phase, phase - 32))
    # Shift each crossing by moving the fold near it
    for j, shift in shifts.items():
        k = comparator_of(j)
        near = np.abs(levels - ideal_level(j)) < 4
        slope = 10e-6 if (j - 2 - k) // 16 % 2 == 0 else -10e-6
        currents[near, k] -= slope * shift
    return currents


def test_levels_follow_known_shifts_and_trips():
    levels = np.arange(-34.5, 33.5 + STEP / 2, STEP)
    shifts = {j: 0.013 * ((j * 7) % 11 - 5) for j in range(-1, 64)}
    trips = np.linspace(-3e-6, 3e-6, COMPARATORS)
    found, spread = transistor_levels(levels, folded(levels, shifts), trips)
    assert sorted(found) == list(COMPARED)
    for j in COMPARED:
        slope = 10e-6 if (j - 2 - comparator_of(j)) // 16 % 2 == 0 else -10e-6
        expected = ideal_level(j) + shifts[j] + trips[comparator_of(j)] / slope
        assert found[j] == pytest.approx(expected, abs=1e-9)
        assert spread[j] < 1e-6


def test_error_figure_on_synthetic_levels():
    transistor = {j: float(ideal_level(j)) for j in COMPARED}
    model_levels = {j: level + 0.01 for j, level in transistor.items()}
    model_levels[-1] = 99.0
    model_levels[37] = transistor[37] - 0.21
    model_levels[12] = transistor[12] + 0.2
    errors = level_errors(model_levels, transistor)
    assert len(errors) == 64 and -1 not in errors
    assert worst_error(errors) == (37, pytest.approx(0.21))


def test_missing_level_is_never_zero():
    transistor = {j: float(ideal_level(j)) for j in COMPARED}
    model_levels = dict(transistor)
    del model_levels[63]
    with pytest.raises(ValueError, match=r"transitions \[63\]"):
        level_errors(model_levels, transistor)
    with pytest.raises(ValueError, match="no levels"):
        worst_error({})


def test_short_sweep_and_lost_crossing_fail():
    levels = np.arange(-30.0, 33.5, STEP)
    with pytest.raises(ValueError, match="short of"):
        transistor_levels(levels, folded(levels, {}), np.zeros(COMPARATORS))
    levels = np.arange(-34.5, 33.5 + STEP / 2, STEP)
    trips = np.zeros(COMPARATORS)
    trips[5] = 200e-6
    with pytest.raises(ValueError, match=r"transitions \[7, 23, 39, 55\]"):
        transistor_levels(levels, folded(levels, {}), trips)


def write_run(folder, rows=None, garble=False):
    """A trimmed sweep record and model result as the bench leaves them."""
    levels = np.arange(agreement.SWEEP_FROM, agreement.SWEEP_TO + STEP / 2, STEP)
    differential = folded(levels, {})
    table = np.zeros((levels.size, 2 * COMPARATORS))
    table[:, 0::2] = differential
    lines = [" v-sweep " + " ".join(model.TOTAL)]
    lines += [" ".join(f"{value:.9e}" for value in [level * model.LSB, *row]) for level, row in zip(levels, table)]
    if rows is not None:
        lines = lines[:rows]
    if garble:
        lines[40] = lines[40].replace("e", "x", 3)
    (folder / agreement.RECORD).write_text("\n".join(lines) + "\n")
    result = {"codes": [16] * COMPARATORS, "trips": [0.0] * COMPARATORS,
              "levels": {str(j): float(ideal_level(j)) + 0.02 for j in range(-1, 64)}}
    (folder / agreement.RESULT).write_text(json.dumps(result))


def test_bench_compares_a_whole_record(tmp_path):
    write_run(tmp_path)
    errors, spread, codes = agreement.compare(tmp_path)
    assert len(errors) == 64 and codes == [16] * COMPARATORS
    assert max(abs(error - 0.02) for error in errors.values()) < 1e-9


def test_cut_record_fails(tmp_path):
    write_run(tmp_path, rows=800)
    with pytest.raises(ValueError, match="sweep points"):
        agreement.compare(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_run(tmp_path, garble=True)
    with pytest.raises(ValueError, match="unreadable number"):
        agreement.compare(tmp_path)


def test_garbled_model_result_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / agreement.RESULT).write_text(json.dumps({"codes": [16] * COMPARATORS, "trips": [0.0] * 15,
                                                         "levels": {}}))
    with pytest.raises(ValueError, match="expected 16 codes and trips"):
        agreement.compare(tmp_path)
    (tmp_path / agreement.RESULT).write_text('{"codes": [16, 16')
    with pytest.raises(ValueError):
        agreement.compare(tmp_path)


def test_deck_trims_each_slice_and_sweeps_after_the_search(tmp_path):
    deck = model.block_deck(tmp_path, Path("header.spice"), Path("cells.spice"), 1.8,
                            own_codes=True, after=agreement.finish_lines(tmp_path))
    for k in range(COMPARATORS):
        assert f"vcode{k} code{k} 0 dc 0" in deck
        assert f"bit0_{k} bit1_{k} bit2_{k} bit3_{k} bit4_{k} n{k}p n{k}n" in deck
    control = deck.splitlines()
    assert control.index("wrdata search.txt " + " ".join(model.TOTAL + model.BITS)) < control.index("delete all")
    assert f"wrdata {agreement.RECORD} " + " ".join(model.TOTAL) in control
