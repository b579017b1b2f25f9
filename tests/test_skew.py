# ---------------------------------------------------------------------------
# test_skew.py: path delays of made-up up-and-down passes
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from gibfold.skew import crossing_times, path_delay

RATE = 2e9


def passes(delay, offset):
    """Input through level 8 and back at 2 LSB/ns, and a node that follows with delay and offset."""
    time = np.linspace(0, 40e-9, 8001)
    level = np.where(time < 20e-9, 4 + RATE * np.clip(time - 5e-9, 0, 4e-9),
                     12 - RATE * np.clip(time - 25e-9, 0, 4e-9))
    late = np.interp(time - delay, time, level)
    return time, level, late - 8 - offset


def test_delay_of_one_path():
    time, level, node = passes(0.6e-9, 0.0)
    assert path_delay(time, level, 8, node, (0, 20e-9), (20e-9, 40e-9)) == pytest.approx(0.6e-9, abs=5e-12)


def test_offset_cancels_and_sign_is_kept():
    time, level, fine = passes(0.9e-9, 0.5)
    _, _, coarse = passes(0.3e-9, -0.4)
    skew = (path_delay(time, level, 8, fine, (0, 20e-9), (20e-9, 40e-9))
            - path_delay(time, level, 8, coarse, (0, 20e-9), (20e-9, 40e-9)))
    assert skew == pytest.approx(0.6e-9, abs=5e-12)
    skew = (path_delay(time, level, 8, coarse, (0, 20e-9), (20e-9, 40e-9))
            - path_delay(time, level, 8, fine, (0, 20e-9), (20e-9, 40e-9)))
    assert skew == pytest.approx(-0.6e-9, abs=5e-12)


def test_crossing_times_of_a_sine():
    time = np.linspace(0, 1, 10001)
    assert crossing_times(time, np.sin(2 * np.pi * 2 * time + 0.3)) == pytest.approx(
        (np.arange(4) + 1) / 4 - 0.3 / (4 * np.pi), abs=1e-6)


def test_a_cut_record_or_a_silent_node_fails():
    time, level, node = passes(0.6e-9, 0.0)
    with pytest.raises(ValueError, match="does not cover"):
        path_delay(time[:5000], level[:5000], 8, node[:5000], (0, 20e-9), (20e-9, 40e-9))
    with pytest.raises(ValueError, match="no zero crossing"):
        path_delay(time, level, 8, np.ones(time.size), (0, 20e-9), (20e-9, 40e-9))
    with pytest.raises(ValueError, match="not once"):
        path_delay(time, level, 8, node, (0, 40e-9), (20e-9, 40e-9))
