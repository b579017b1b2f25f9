# ---------------------------------------------------------------------------
# tests/test_crossings.py: zero-crossing errors of synthetic folded signals
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from gibfold.crossings import crossing_errors, worst_crossing, zero_crossings

LEVELS = np.arange(-36.0, 36.0 + 1e-9, 0.1)


def folded_signals(errors):
    """Piecewise-linear folded signals that cross at ideal + error, with
    alternating slopes, as {transition: error} for transitions -1 to 65."""
    currents = np.empty((LEVELS.size, 16))
    for k in range(16):
        ideal = np.arange(-2, 6) * 16 + 2 + k - 32.0
        crossings = ideal + np.array([errors.get(int(x) + 32, 0.0) for x in ideal])
        slopes = np.array([(-1) ** p * 1e-6 for p in range(crossings.size)])

        # Straight within 1 LSB of each crossing, folded halfway between
        x = np.concatenate([crossings - 1, crossings, crossings + 1])
        y = np.concatenate([-slopes, 0 * slopes, slopes])
        order = np.argsort(x)
        currents[:, k] = np.interp(LEVELS, x[order], y[order])
    return currents


def known_errors():
    return {j: 0.4 * np.sin(1.7 * j) for j in range(-1, 66)}


def test_errors_recovered_exactly():
    errors = known_errors()
    measured = crossing_errors(LEVELS, folded_signals(errors))
    np.testing.assert_allclose(measured, [errors[j] for j in range(1, 64)], atol=1e-9)


def test_falling_signal_and_exact_zero():
    levels = np.array([-1.0, 0.0, 1.0])
    assert list(zero_crossings(levels, np.array([1.0, 0.0, -1.0]))) == [0.0]
    assert zero_crossings(levels, np.array([3.0, 1.0, -1.0]))[0] == pytest.approx(0.5)
    assert zero_crossings(levels, np.array([-1.0, -3.0, 1.0]))[0] == pytest.approx(0.75)


def test_nearest_crossing_in_window():
    errors = {20: 2.5}
    measured = crossing_errors(LEVELS, folded_signals(errors), window=3.0)
    assert measured[19] == pytest.approx(2.5)
    with pytest.raises(ValueError, match=r"transitions \[20\]"):
        crossing_errors(LEVELS, folded_signals(errors), window=2.0)


def test_signal_without_crossing_raises():
    currents = folded_signals({})
    currents[:, 5] = 1e-6
    with pytest.raises(ValueError, match=r"transitions \[7, 23, 39, 55\]"):
        crossing_errors(LEVELS, currents)

    currents = folded_signals({})
    short = LEVELS < 20
    with pytest.raises(ValueError, match=r"transitions \[52, 53, 54, 55, 56, 57, 58, 59, 60, 61, 62, 63\]"):
        crossing_errors(LEVELS[short], currents[short])


def test_garbled_sweep_raises():
    currents = folded_signals({})
    with pytest.raises(ValueError, match="shape"):
        crossing_errors(LEVELS, currents[:, :15])
    with pytest.raises(ValueError, match="shape"):
        crossing_errors(LEVELS[:-1], currents)
    with pytest.raises(ValueError, match="rise strictly"):
        crossing_errors(LEVELS[::-1], currents)
    bad = currents.copy()
    bad[100, 3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        crossing_errors(LEVELS, bad)
    with pytest.raises(ValueError, match="window"):
        crossing_errors(LEVELS, currents, window=8)


def test_worst_crossing_in_both_orders():
    errors = np.zeros(63)
    errors[9], errors[49] = 0.5, -0.6
    assert worst_crossing(errors) == (50, -0.6)

    errors[9], errors[49] = -0.6, 0.5
    assert worst_crossing(errors) == (10, -0.6)

    errors[9], errors[49] = 0.3, 0.2
    assert worst_crossing(errors) == (10, 0.3)
    errors[9], errors[49] = 0.2, 0.3
    assert worst_crossing(errors) == (50, 0.3)


def test_worst_crossing_refuses_short_or_missing():
    with pytest.raises(ValueError, match="63"):
        worst_crossing(np.zeros(62))
    errors = np.zeros(63)
    errors[4] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        worst_crossing(errors)
