# ---------------------------------------------------------------------------
# tests/test_modelparams.py: model parameters from made-up block runs
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from gibfold.modelparams import (amplitudes, crossing_table, fold_range, ideal_parameter_lines, parameter_lines,
                                 pole_ns, read_codes, read_columns, read_trips, signal_sign, trim_table)

AMPLITUDE = 30e-6
LEVELS = np.arange(-36, 36.001, 0.05)


def folded(shifts=None, sign=1):
    """Sinusoidal folds crossing at transitions 2 + k + 16 p, each comparator's
    crossings moved by shifts[k] LSB."""
    shifts = shifts or {}
    return np.stack([sign * AMPLITUDE * np.sin(np.pi * (LEVELS - shifts.get(k, 0.0) - (k - 30)) / 16)
                     for k in range(16)], axis=1)


def test_crossings_sign_swing_and_range():
    core = folded({3: 0.25, 13: -0.4})
    errors = crossing_table(LEVELS, core)
    assert sorted(errors) == list(range(-1, 64))
    for transition, error in errors.items():
        expected = {3: 0.25, 13: -0.4}.get((transition - 2) % 16, 0.0)
        assert error == pytest.approx(expected, abs=1e-3)
    assert signal_sign(LEVELS, core) == 1
    assert signal_sign(LEVELS, -core) == -1
    assert amplitudes(LEVELS, core) == pytest.approx([AMPLITUDE] * 4, rel=1e-4)
    # A sine's slope at its crossing gives sqrt(2) * 16 / pi
    assert fold_range(LEVELS, core) == pytest.approx(16 * math.sqrt(2) / math.pi, rel=1e-3)


def test_short_sweep_and_mixed_signs_fail():
    core = folded()
    with pytest.raises(ValueError, match="short of"):
        crossing_table(LEVELS[100:], core[100:])
    mixed = core.copy()
    mixed[:, 5] *= -1
    with pytest.raises(ValueError, match="no common sign"):
        signal_sign(LEVELS, mixed)


def test_single_pole_corner():
    frequency = np.logspace(6, 10, 81)
    corner = 200e6
    gain = 5e-4 / np.sqrt(1 + (frequency / corner) ** 2)
    assert pole_ns(frequency, gain) == pytest.approx(1e9 / (2 * math.pi * corner), rel=2e-3)
    with pytest.raises(ValueError, match="does not fall"):
        pole_ns(frequency[:20], gain[:20])


def test_trim_table_is_total_less_core():
    codes = np.arange(32.0)
    core = np.full((32, 16), 5e-6)
    total = core + np.outer(2 * codes - 31, np.full(16, 0.5e-6))
    table = trim_table(codes, total, core)
    assert table.shape == (16, 32)
    assert table[3, 16] == pytest.approx(0.5e-6)
    with pytest.raises(ValueError, match="codes 0 to 31"):
        trim_table(codes[::-1], total, core)


def test_wrdata_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  va0p#branch  va0n#branch\n-1 1e-6 2e-6\n0 3e-6 4e-6\n")
    scale, data = read_columns(path, ["va0n#branch", "VA0P#branch"], "v-sweep")
    assert scale.tolist() == [-1, 0]
    assert data[:, 0].tolist() == [2e-6, 4e-6]
    assert data[:, 1].tolist() == [1e-6, 3e-6]


@pytest.mark.parametrize("text, message", [
    (" v-sweep a b\n-1 1 2\n0 3\n", "do not fill"),
    (" v-sweep a b\n-1 1 2\n0 3 zz\n", "unreadable"),
    (" frequency a b\n-1 1 2\n0 3 4\n", "header"),
    (" v-sweep a b\n-1 1 2\n0 nan 4\n", "NaN"),
    (" v-sweep a a\n-1 1 2\n0 3 4\n", "appears 2 times"),
])
def test_cut_and_garbled_records_fail(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_columns(path, ["a", "b"], "v-sweep")


def test_parameter_lines():
    lines = ideal_parameter_lines(skew=0.5)
    assert lines[0] == "reference 1.565625 1.034375"
    assert "skew 0.5" in lines and "pole 0" in lines
    assert sum(line.startswith("crossing ") for line in lines) == 65
    assert sum(line.startswith("trim ") for line in lines) == 512
    assert lines[-1] == "end"
    errors = {j: 0.0 for j in range(-1, 64)}
    with pytest.raises(ValueError, match="NaN"):
        parameter_lines(1.5, 1.0, 5.5, math.nan, 0.0, [1.0] * 4, errors, np.zeros((16, 32)), [0.0] * 16)
    del errors[7]
    with pytest.raises(ValueError, match="crossing errors"):
        parameter_lines(1.5, 1.0, 5.5, 1.0, 0.0, [1.0] * 4, errors, np.zeros((16, 32)), [0.0] * 16)


def test_model_records(tmp_path):
    trips = tmp_path / "trips.txt"
    trips.write_text("".join(f"{j} {j - 32 + 0.01:.6f}\n" for j in range(-1, 64)))
    assert read_trips(trips)[40] == pytest.approx(8.01)

    trips.write_text("".join(f"{j} {j - 32:.6f}\n" for j in range(-1, 63)))
    with pytest.raises(ValueError, match=r"transitions \[63\] are missing"):
        read_trips(trips)
    trips.write_text("-1 -33.0\n0 1000000000.000000\n")
    with pytest.raises(ValueError, match="no trip point of transition 0"):
        read_trips(trips)
    trips.write_text("-1 -33.0\n0\n")
    with pytest.raises(ValueError, match="garbled"):
        read_trips(trips)

    codes = tmp_path / "codes.txt"
    codes.write_text("0\n63\n12\n")
    assert read_codes(codes, 3).tolist() == [0, 63, 12]
    with pytest.raises(ValueError, match="expected 4"):
        read_codes(codes, 4)
    codes.write_text("0\n6x\n")
    with pytest.raises(ValueError, match="not a code"):
        read_codes(codes, 2)
