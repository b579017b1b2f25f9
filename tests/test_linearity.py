# ---------------------------------------------------------------------------
# tests/test_linearity.py: DNL, missing codes and falling steps of records
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from gibfold.linearity import dnl, falling_steps, missing_codes, ramp_histogram


def ramp_codes(widths):
    """A rising ramp's codes with the given number of hits of each code 0 to 63."""
    return np.repeat(np.arange(64), widths)


def test_even_ramp_has_no_dnl():
    codes = ramp_codes([100] * 64)
    assert np.max(np.abs(dnl(codes))) == pytest.approx(0.0)
    assert missing_codes(codes) == []
    assert falling_steps(codes) == 0


def test_wide_and_narrow_codes():
    widths = [100] * 64
    widths[10], widths[11] = 150, 50
    # The end codes take the overrange and stay out of the mean
    widths[0], widths[63] = 900, 700
    result = dnl(ramp_codes(widths))
    assert result.shape == (62,)
    assert result[9] == pytest.approx(0.5)
    assert result[10] == pytest.approx(-0.5)
    assert np.max(np.abs(np.delete(result, [9, 10]))) == pytest.approx(0.0)


def test_missing_codes_are_listed():
    widths = [100] * 64
    widths[5], widths[40] = 0, 0
    widths[6], widths[41] = 200, 200
    codes = ramp_codes(widths)
    assert missing_codes(codes) == [5, 40]
    assert dnl(codes)[4] == pytest.approx(-1.0)
    assert ramp_histogram(codes)[5] == 0


def test_falling_steps_are_counted():
    codes = np.array([0, 1, 2, 1, 2, 3, 3, 2, 4, 5])
    assert falling_steps(codes) == 2


@pytest.mark.parametrize("codes", [[], [3], [0, 64], [-1, 2], [1.5, 2.0], [[1, 2], [3, 4]]])
def test_bad_records_fail(codes):
    with pytest.raises(ValueError):
        dnl(codes)
