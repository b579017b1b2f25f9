# ---------------------------------------------------------------------------
# test_ramp.py: trip levels from made-up clock-low ramps
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from gibfold.ramp import crossing_level, curve_value, mean_curves, pass_curve, trip_levels, whole_ns
from gibfold.transitions import ideal_level

GRID = np.arange(-34.5, 34.5 + 1e-9, 0.01)


def folded(level, shift=0.0):
    """Sixteen input-node voltages in mV crossing zero at 2 + k + 16p - 32 LSB."""
    k = np.arange(16)
    return 3.0 * np.sin(np.pi * (np.asarray(level)[:, None] - (k[None, :] - 30) - shift) / 16)


def ramp(delay_lsb=0.0, shift=0.0):
    time = np.linspace(0, 2.0, 40001)
    level = np.where(time <= 1, -35 + 70 * time, 35 - 70 * (time - 1))
    lag = np.where(time <= 1, -delay_lsb, delay_lsb)
    return time, level, folded(level + lag, shift)


def test_mean_cancels_delay():
    time, level, signals = ramp(delay_lsb=0.7)
    curves = mean_curves(time, level, signals, (0, 1), (1, 2), GRID)
    assert crossing_level(GRID, curves[:, 6], 0.0, ideal_level(40)) == pytest.approx(8.0, abs=0.005)
    assert crossing_level(GRID, curves[:, 6], 0.0, ideal_level(24)) == pytest.approx(-8.0, abs=0.005)


def test_one_pass_alone_keeps_the_delay():
    time, level, signals = ramp(delay_lsb=0.7)
    up = time <= 1
    rising = pass_curve(level[up], signals[up], GRID, True)
    assert crossing_level(GRID, rising[:, 6], 0.0, 8.0) == pytest.approx(8.7, abs=0.005)


def test_threshold_moves_crossings_with_alternating_sign():
    time, level, signals = ramp()
    curves = mean_curves(time, level, signals, (0, 1), (1, 2), GRID)
    threshold = curve_value(GRID, curves[:, 6], 8.2)
    thresholds = np.zeros(16)
    thresholds[6] = threshold
    trips, missing = trip_levels(GRID, curves, thresholds)
    assert missing == []
    assert trips[40] == pytest.approx(8.2, abs=0.005)
    assert trips[24] == pytest.approx(-8.2, abs=0.005)
    assert trips[56] == pytest.approx(23.8, abs=0.005)
    assert trips[8] == pytest.approx(-23.8, abs=0.005)
    assert trips[39] == pytest.approx(7.0, abs=0.005)
    assert len(trips) == 65
    assert trips[-1] == pytest.approx(-33.0, abs=0.005)


def test_a_cut_or_reversed_record_fails():
    time, level, signals = ramp()
    with pytest.raises(ValueError, match="does not cover"):
        mean_curves(time[:30000], level[:30000], signals[:30000], (0, 1), (1, 2), GRID)
    with pytest.raises(ValueError, match="not monotonic"):
        mean_curves(time, level, signals, (1, 2), (0, 1), GRID)
    with pytest.raises(ValueError, match="short of"):
        mean_curves(time, level * 0.9, signals, (0, 1), (1, 2), GRID)


def test_no_crossing_in_window_fails():
    with pytest.raises(ValueError, match="no crossing"):
        crossing_level(GRID, np.ones(GRID.size), 0.0, 3.0)
    with pytest.raises(ValueError, match="outside"):
        curve_value(GRID, np.ones(GRID.size), 40.0)


def test_whole_ns_equals_the_printed_stop_time():
    # 852.5 ns rounded up, plus 1 ns, as the deck prints it with %.6g
    stop = whole_ns(8.525048662749567e-07, later_ns=1)
    assert stop == float(f"{stop:.6g}") == 8.54e-07
    assert whole_ns(1.554e-06) == 1.554e-06
