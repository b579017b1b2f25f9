# ---------------------------------------------------------------------------
# tests/test_trip.py: trip points of a comparator model on a slow ramp
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from gibfold.transitions import fine_pattern
from gibfold.trip import trip_errors, trip_points

LEVELS = -32.55 + 0.1 * np.arange(651)


def comparator_bits(levels, errors):
    """Comparators that toggle at ideal + error, from the pattern of code 0."""
    bits = np.repeat(fine_pattern(0), levels.size, axis=0)
    for j in range(1, 64):
        bits[levels >= j - 32 + errors.get(j, 0.0), (j - 2) % 16] ^= 1
    return bits


def known_errors():
    return {j: 0.6 * np.cos(2.3 * j) for j in range(1, 64)}


def test_trip_points_of_a_rising_ramp():
    errors = known_errors()
    trips = trip_points(LEVELS, comparator_bits(LEVELS, errors))
    assert sorted(trips) == list(range(1, 64))
    for j, level in trips.items():
        assert abs(level - (j - 32 + errors[j])) <= 0.05 + 1e-9, j

    measured = trip_errors(trips)
    assert measured[5] == pytest.approx(trips[5] + 27)
    assert np.corrcoef([measured[j] for j in trips], [errors[j] for j in trips])[0, 1] > 0.99


def test_falling_ramp_gives_the_same_trips():
    errors = known_errors()
    bits = comparator_bits(LEVELS, errors)
    rising = trip_points(LEVELS, bits)
    falling = trip_points(LEVELS[::-1], bits[::-1])
    for j in rising:
        assert falling[j] == pytest.approx(rising[j])


def test_listed_transitions_only():
    trips = trip_points(LEVELS, comparator_bits(LEVELS, {}), transitions=(17, 33))
    assert trips == pytest.approx({17: -15.0, 33: 1.0})


def test_missing_toggle_raises():
    bits = comparator_bits(LEVELS, {})
    bits[:, 5] = 0
    with pytest.raises(ValueError, match=r"transitions \[7, 23, 39, 55\]"):
        trip_points(LEVELS, bits)

    # A transition beyond the ramp never toggles
    with pytest.raises(ValueError, match=r"transitions \[0\]"):
        trip_points(LEVELS, comparator_bits(LEVELS, {}), transitions=range(0, 64))


def test_garbled_ramp_raises():
    bits = comparator_bits(LEVELS, {})
    with pytest.raises(ValueError, match="rows of comparator bits"):
        trip_points(LEVELS[:-1], bits)
    with pytest.raises(ValueError, match="16 bits"):
        trip_points(LEVELS, bits[:, :12])
    with pytest.raises(ValueError, match="other than 0 and 1"):
        trip_points(LEVELS, bits * 3)
    with pytest.raises(ValueError, match="monotonic"):
        trip_points(np.concatenate([LEVELS[:300], LEVELS[300:][::-1]]), bits)
    levels = LEVELS.copy()
    levels[7] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        trip_points(levels, bits)
