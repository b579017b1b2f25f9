# ---------------------------------------------------------------------------
# tests/test_trim.py: trim code fit on known comparator offsets
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from gibfold.trim import crossings_of, fit_trim, slope_signs

STEP = 0.2
CENTRE = 16


def offset_errors(comparator, code, polarity, residual=None):
    """Errors at the centre code of a comparator that code nulls."""
    transitions = [j for j in crossings_of(comparator) if j >= 1]
    signs = slope_signs(transitions, polarity)
    residual = np.zeros(len(transitions)) if residual is None else np.asarray(residual)
    return {j: -s * STEP * (code - CENTRE) + r for j, s, r in zip(transitions, signs, residual)}


def test_crossings_of_each_comparator():
    assert crossings_of(0) == (2, 18, 34, 50)
    assert crossings_of(12) == (14, 30, 46, 62)
    assert crossings_of(13) == (-1, 15, 31, 47, 63)
    assert crossings_of(14) == (0, 16, 32, 48)
    assert crossings_of(15) == (1, 17, 33, 49)
    assert list(slope_signs((2, 18, 34, 50), 1)) == [1, -1, 1, -1]
    assert list(slope_signs((-1, 15, 31), -1)) == [1, -1, 1]


def test_known_offset_recovers_its_code():
    residual = [0.05, 0.05, -0.05, -0.05]
    errors = offset_errors(5, 21, polarity=1, residual=residual)
    code, left = fit_trim(errors, 5, CENTRE, STEP, polarity=1)
    assert code == 21
    assert [left[j] for j in sorted(left)] == pytest.approx(residual)


def test_swapped_sign_convention_misses():
    errors = offset_errors(5, 21, polarity=1)
    assert fit_trim(errors, 5, CENTRE, STEP, polarity=-1)[0] == 11

    errors = offset_errors(5, 9, polarity=-1)
    assert fit_trim(errors, 5, CENTRE, STEP, polarity=-1)[0] == 9
    assert fit_trim(errors, 5, CENTRE, STEP, polarity=1)[0] == 23


def test_offset_beyond_the_range_clamps():
    errors = offset_errors(2, 40, polarity=1)
    code, left = fit_trim(errors, 2, CENTRE, STEP, polarity=1)
    assert code == 31
    assert [abs(e) for e in left.values()] == pytest.approx([STEP * 9] * 4)

    errors = offset_errors(2, -5, polarity=1)
    assert fit_trim(errors, 2, CENTRE, STEP, polarity=1)[0] == 0


def test_end_crossings_are_optional():
    errors = offset_errors(14, 12, polarity=1)
    assert sorted(errors) == [16, 32, 48]
    assert fit_trim(errors, 14, CENTRE, STEP)[0] == 12

    errors[0] = -STEP * (12 - CENTRE) * slope_signs([0], 1)[0]
    code, left = fit_trim(errors, 14, CENTRE, STEP)
    assert code == 12 and sorted(left) == [0, 16, 32, 48]

    errors = offset_errors(13, 25, polarity=1)
    assert sorted(errors) == [15, 31, 47, 63]
    assert fit_trim(errors, 13, CENTRE, STEP)[0] == 25


def test_measured_at_another_code():
    errors = offset_errors(7, 21, polarity=1)
    shifted = {j: e + s * STEP * (3 - CENTRE)
               for (j, e), s in zip(errors.items(), slope_signs(list(errors), 1))}
    assert fit_trim(shifted, 7, 3, STEP)[0] == 21


def test_missing_or_garbled_errors_raise():
    errors = offset_errors(5, 21, polarity=1)
    with pytest.raises(ValueError, match=r"lacks the errors of transitions \[39\]"):
        fit_trim({j: e for j, e in errors.items() if j != 39}, 5, CENTRE, STEP)
    with pytest.raises(ValueError, match=r"transitions \[8\] do not belong"):
        fit_trim({**errors, 8: 0.1}, 5, CENTRE, STEP)
    with pytest.raises(ValueError, match="NaN"):
        fit_trim({**errors, 23: float("nan")}, 5, CENTRE, STEP)
    with pytest.raises(ValueError, match="trim step"):
        fit_trim(errors, 5, CENTRE, -STEP)
    with pytest.raises(ValueError, match="trim code"):
        fit_trim(errors, 5, 32, STEP)
    with pytest.raises(ValueError, match="polarity"):
        fit_trim(errors, 5, CENTRE, STEP, polarity=0)
    with pytest.raises(ValueError, match="comparator"):
        fit_trim(errors, 16, CENTRE, STEP)
