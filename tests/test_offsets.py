# ---------------------------------------------------------------------------
# tests/test_offsets.py: parallel bisection of comparator trip currents
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from gibfold import offsets


def run(trips, polarity, base, reach=10e-6):
    """Search comparators whose input current is base + 2 * injection, each
    deciding 1 on the side that its polarity gives."""
    trips, polarity, base = map(np.asarray, (trips, polarity, base))
    state = offsets.start((-base / 2).tolist(), reach, polarity)
    currents = []
    while (probe := offsets.next_probe(state)) is not None:
        current = base + 2 * np.array(probe)
        currents.append(current)
        offsets.record(state, ((current - trips) * polarity > 0).astype(int).tolist())
    return offsets.thresholds(state, currents)


def test_known_trip_currents_are_found():
    trips = [3e-6, -7e-6, 0.0, 12e-6]
    polarity = [1, 1, -1, -1]
    base = [40e-6, -25e-6, 1e-6, 0.0]
    found, signs = run(trips, polarity, base)
    resolution = 2 * 2 * 10e-6 / 2 ** offsets.BISECTIONS
    assert found == pytest.approx(trips, abs=resolution)
    assert signs == polarity


def test_trip_beyond_reach_fails():
    with pytest.raises(ValueError, match=r"comparators \[1\]"):
        run([0.0, 30e-6], [1, 1], [0.0, 0.0])
    with pytest.raises(ValueError, match=r"comparators \[0\]"):
        run([-30e-6, 0.0], [-1, 1], [0.0, 0.0])


def test_wrong_polarity_fails():
    trips, polarity, base = np.array([3e-6, -2e-6]), np.array([1, 1]), np.zeros(2)
    state = offsets.start((-base / 2).tolist(), 10e-6, [1, -1])
    currents = []
    while (probe := offsets.next_probe(state)) is not None:
        current = base + 2 * np.array(probe)
        currents.append(current)
        offsets.record(state, ((current - trips) * polarity > 0).astype(int).tolist())
    with pytest.raises(ValueError, match=r"comparators \[1\]"):
        offsets.thresholds(state, currents)


@pytest.mark.parametrize("polarity", [[1], [0, 1], [2, -1]])
def test_bad_polarity_fails(polarity):
    with pytest.raises(ValueError, match="polarity"):
        offsets.start([0.0, 0.0], 1e-6, polarity)


def test_short_search_fails():
    state = offsets.start([0.0], 1e-6, [1])
    offsets.next_probe(state)
    offsets.record(state, [0])
    with pytest.raises(ValueError, match="ran 1 of"):
        offsets.thresholds(state, [[0.0]])


@pytest.mark.parametrize("bits", [[0], [0, 2], ["x", 1]])
def test_bad_decisions_fail(bits):
    state = offsets.start([0.0, 0.0], 1e-6, [1, 1])
    offsets.next_probe(state)
    with pytest.raises(ValueError):
        offsets.record(state, bits)


def test_settling_error_in_the_last_bracket_is_tolerated():
    # Measured currents carry a 50 nA error of either sign, more than the
    # last bracket's width, so its two ends may read in the wrong order
    trips, polarity, base = np.array([3e-6, -7e-6]), np.array([1, -1]), np.array([40e-6, 0.0])
    state = offsets.start((-base / 2).tolist(), 10e-6, polarity.tolist())
    error = np.resize([50e-9, -50e-9], (offsets.cycles(), 2))
    currents = []
    while (probe := offsets.next_probe(state)) is not None:
        current = base + 2 * np.array(probe)
        currents.append(current + error[len(currents)])
        offsets.record(state, ((current - trips) * polarity > 0).astype(int).tolist())
    found, _ = offsets.thresholds(state, currents)
    assert found == pytest.approx(trips.tolist(), abs=0.1e-6)
