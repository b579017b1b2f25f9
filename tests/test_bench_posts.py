# ---------------------------------------------------------------------------
# test_bench_posts.py: zc and trim post-processing on made-up runs
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim_post  # noqa: E402
import zc_post  # noqa: E402

LSB = 15.625e-3


def folded(level, shift=0.0):
    """Sixteen signals crossing at 2 + k + 16p - 32 LSB, signal 5 moved by shift."""
    signals = []
    for k in range(16):
        offset = shift if k == 5 else 0.0
        signals.append(1e-5 * np.sin(np.pi * (level - (k - 30) - offset) / 16))
    return np.stack(signals, axis=1)


def write_zc(path, shift=0.0, delay_lsb=0.0):
    time = np.linspace(0, 2 * zc_post.SETTLE + 2 * zc_post.RAMP, 4001)[:-1] + 1e-12
    position = np.clip((time - zc_post.SETTLE) / zc_post.RAMP, 0, 2)
    level = np.where(position <= 1, -36 + 72 * position, 36 - 72 * (position - 1))
    lag = np.where(position <= 1, -delay_lsb, delay_lsb)
    signals = folded(level + lag, shift)
    columns = [time, level * LSB]
    for k in range(16):
        columns += [signals[:, k] / 2, -signals[:, k] / 2]
    np.savetxt(path, np.stack(columns, axis=1), header="time vd currents", comments="")


def test_zc_finds_a_moved_crossing_and_cancels_delay(tmp_path):
    write_zc(tmp_path / "run.txt", shift=0.3, delay_lsb=0.4)
    errors = zc_post.ramp_errors(tmp_path / "run.txt")
    assert errors[7 - 1] == pytest.approx(0.3, abs=0.01)
    assert errors[23 - 1] == pytest.approx(0.3, abs=0.01)
    assert np.max(np.abs(np.delete(errors, [6, 22, 38, 54]))) < 0.01


def test_zc_rejects_a_garbled_file(tmp_path):
    (tmp_path / "run.txt").write_text("time vd\n0 0\n1 1\n")
    with pytest.raises(ValueError):
        zc_post.ramp_errors(tmp_path / "run.txt")


def test_zc_fails_on_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        zc_post.ramp_errors(tmp_path / "absent.txt")


def write_trim(folder, unit):
    """A linear fold of 7 uA/LSB on each slice and a DAC of 2 * unit per code."""
    ramp_end = trim_post.SETTLE + 2 * trim_post.RAMP
    time = np.concatenate([np.linspace(0, ramp_end, 3001), trim_post.CODES_START + np.linspace(0, 32, 3201) * trim_post.HOLD])
    position = np.clip((time - trim_post.SETTLE) / trim_post.RAMP, 0, 2)
    level = np.where(position <= 1, -6 + 15 * position, 9 - 15 * (position - 1))
    level = np.where(time > ramp_end, -6.0, level)
    code = np.clip(np.floor((time - trim_post.CODES_START) / trim_post.HOLD), 0, 31)
    columns = [time, level * LSB]
    for k in trim_post.SLICES:
        core = 7e-6 * (level - trim_post.TARGETS[k])
        dac = (2 * code - 31) * unit
        core_p, core_n = -core / 2, core / 2
        columns += [core_p, core_n, core_p - dac / 2, core_n + dac / 2]
    for name in ("ramp.txt", "codes.txt"):
        np.savetxt(folder / name, np.stack(columns, axis=1), header="time vd currents", comments="")


def test_trim_span_and_step_of_a_linear_fold(tmp_path):
    write_trim(tmp_path, 0.7e-6)
    time, level, core, trim = trim_post.read(tmp_path)
    settled = trim_post.CODES_START + (np.arange(32) + 0.9) * trim_post.HOLD
    grid, current = trim_post.fold(time, level, core[0])
    offsets = np.interp(settled, time, trim[0])
    trips = [trim_post.trip(grid, current, offset, trim_post.TARGETS[0], "slice 0") for offset in offsets]
    assert np.diff(trips) == pytest.approx(np.full(31, -0.2), abs=1e-3)


def test_trim_reports_a_lost_crossing(tmp_path):
    write_trim(tmp_path, 3e-6)
    time, level, core, trim = trim_post.read(tmp_path)
    grid, current = trim_post.fold(time, level, core[0])
    with pytest.raises(ValueError):
        trim_post.trip(grid, current, 31 * 2 * 3e-6, trim_post.TARGETS[0], "slice 0")
