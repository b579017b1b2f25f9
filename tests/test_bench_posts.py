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


def write_span_ramps(folder, unit, droop, flip=0):
    """Ramps at codes 15, 16 and 31 on a linear fold of 7 uA/LSB, falling at
    slice 13 as on the chip, where the DAC current falls by droop per LSB of
    input, so that adding the current read at -6 LSB to the code-0 fold
    misplaces each trip. Flip inverts code bits in the record."""
    low, high = trim_post.SPAN_LEVELS
    starts = sorted(trim_post.SPAN_STARTS.items(), key=lambda item: item[1])
    time = np.linspace(0, starts[-1][1] + 2 * trim_post.SPAN_RAMP, 8001)
    level = np.full(time.shape, low)
    code = np.full(time.shape, starts[0][0])
    for number, start in starts:
        position = (time - start) / trim_post.SPAN_RAMP
        inside = (position > 0) & (position <= 2)
        level = np.where(inside, np.where(position <= 1, low + (high - low) * position, high - (high - low) * (position - 1)), level)
        code = np.where(time > start - 100e-9, number, code)
    columns = [time, level * LSB]
    for k in trim_post.SLICES:
        core = 7e-6 * (level - trim_post.TARGETS[k]) * (-1 if k == 13 else 1)
        dac = (2 * code - 31) * unit * (1 - droop * (level + 6))
        core_p, core_n = -core / 2, core / 2
        columns += [core_p, core_n, core_p - dac / 2, core_n + dac / 2]
    columns += [((code ^ flip) >> bit & 1) * 1.8 for bit in range(5)]
    np.savetxt(folder / "spans.txt", np.stack(columns, axis=1), header="time vd currents codes", comments="")


def test_trim_span_is_read_from_the_ramps_at_each_code(tmp_path):
    unit, droop = 0.7e-6, 0.02
    write_trim(tmp_path, unit)
    write_span_ramps(tmp_path, unit, droop)
    time, level, core, trim = trim_post.read(tmp_path)
    trips = trim_post.direct_trips(tmp_path, time, level, core, trim)

    # 7e-6 * (x - target) + (2 * code - 31) * unit * (1 - droop * (x + 6)) = 0
    def expected(code):
        a = (2 * code - 31) * unit
        return (7e-6 * trim_post.TARGETS[0] - a * (1 - 6 * droop)) / (7e-6 - a * droop)

    for code in (15, 16, 31):
        assert trips[0][code] == pytest.approx(expected(code), abs=2e-3)
    assert trips[0][0] == pytest.approx(trim_post.TARGETS[0] + 31 * unit / 7e-6, abs=2e-3)
    centre = (expected(15) + expected(16)) / 2
    assert trim_post.span(trips[0]) == pytest.approx(min(abs(trips[0][0] - centre), abs(expected(31) - centre)), abs=2e-3)
    assert trim_post.span(trips[0]) < 31 * unit / 7e-6 - 0.1


def test_trim_fails_on_a_short_span_run(tmp_path):
    write_trim(tmp_path, 0.7e-6)
    write_span_ramps(tmp_path, 0.7e-6, 0.0)
    data = np.loadtxt(tmp_path / "spans.txt", skiprows=1)
    np.savetxt(tmp_path / "spans.txt", data[: len(data) * 3 // 4], header="time vd currents", comments="")
    time, level, core, trim = trim_post.read(tmp_path)
    with pytest.raises(ValueError):
        trim_post.direct_trips(tmp_path, time, level, core, trim)


def test_trim_fails_on_a_span_ramp_at_the_wrong_code(tmp_path):
    write_trim(tmp_path, 0.7e-6)
    write_span_ramps(tmp_path, 0.7e-6, 0.0, flip=16)
    time, level, core, trim = trim_post.read(tmp_path)
    with pytest.raises(ValueError, match="codes"):
        trim_post.direct_trips(tmp_path, time, level, core, trim)
