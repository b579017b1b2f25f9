# ---------------------------------------------------------------------------
# tests/test_decode.py: reference decoder on known patterns
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from gibfold.decode import decode, fine_states
from gibfold.transitions import fine_pattern, ideal_comparators

CASES = Path(__file__).parent / "cases" / "encoder_cases.txt"


def read_cases(path=CASES):
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split("#")[0].split()
        if not fields:
            continue
        pattern, high, low, code = fields[:4]
        bits = [int(bit) for bit in reversed(pattern)]
        rows.append((bits, int(high), int(low), int(code)))
    return rows


def test_ramp_gives_every_code_in_order():
    levels = np.arange(-40.0, 40.0, 0.125)
    codes = decode(*ideal_comparators(levels))
    expected = np.clip(np.floor(levels + 32), 0, 63)
    np.testing.assert_array_equal(codes, expected)

    steps = np.nonzero(np.diff(codes))[0]
    assert list(codes[steps + 1]) == list(range(1, 64))
    np.testing.assert_allclose(levels[steps + 1], np.arange(1, 64) - 32)


def test_fine_state_patterns():
    assert list(fine_pattern(1)[0]) == [0] * 16
    assert list(fine_pattern(17)[0]) == [1] * 16
    assert list(fine_pattern(0)[0]) == [0] * 15 + [1]
    assert list(fine_pattern(2)[0]) == [1] + [0] * 15
    assert list(fine_pattern(18)[0]) == [0] + [1] * 15

    # Transition j toggles comparator (j - 2) mod 16 and no other
    patterns = fine_pattern(np.arange(-4, 68))
    changed = np.nonzero(np.diff(patterns, axis=0))
    np.testing.assert_array_equal(changed[0], np.arange(71))
    np.testing.assert_array_equal(changed[1], (np.arange(-3, 68) - 2) % 16)


def test_hand_worked_cases():
    rows = read_cases()
    assert len(rows) == 49
    bits = np.array([row[0] for row in rows])
    codes = decode(bits, [row[1] for row in rows], [row[2] for row in rows])
    assert list(codes) == [row[3] for row in rows]


def test_single_bubble_moves_code_by_one_at_most():
    for code in range(-3, 67):
        pattern, high, low = ideal_comparators([code - 31.5])
        bubbles = np.repeat(pattern, 16, axis=0) ^ np.eye(16, dtype=np.uint8)
        decoded = decode(bubbles, np.repeat(high, 16), np.repeat(low, 16))
        assert np.all(np.abs(decoded - np.clip(code, 0, 63)) <= 1), code


def test_clamp_only_beyond_full_scale():
    fine = np.arange(32)
    patterns = fine_pattern(fine)
    ones = np.ones(32, dtype=int)
    zeros = np.zeros(32, dtype=int)

    # MSB_HI set with MSB_LO set: clamps to 63 at fine 0 to 3 only
    codes = decode(patterns, ones, ones)
    np.testing.assert_array_equal(codes[:4], 63)
    np.testing.assert_array_equal(codes[4:16], 32 + fine[4:16])
    np.testing.assert_array_equal(codes[16:], 32 + fine[16:])

    # MSB_LO clear with MSB_HI clear: clamps to 0 at fine 28 to 31 only
    codes = decode(patterns, zeros, zeros)
    np.testing.assert_array_equal(codes[:28], fine[:28])
    np.testing.assert_array_equal(codes[28:], 0)


def test_fine_state_ignores_comparator_14_beyond_full_scale():
    for code in (-4, -3, -2, -1, 64, 65, 66, 67):
        pattern, high, low = ideal_comparators([code - 31.5])
        flipped = pattern.copy()
        flipped[0, 14] ^= 1
        expected = 0 if code < 0 else 63
        assert decode(pattern, high, low)[0] == expected
        assert decode(flipped, high, low)[0] == expected


def test_garbled_inputs_raise():
    pattern, high, low = ideal_comparators([0.5, 1.5])
    with pytest.raises(ValueError, match="16 bits"):
        decode(pattern[:, :15], high, low)
    with pytest.raises(ValueError, match="other than 0 and 1"):
        decode(pattern * 2, high, low)
    with pytest.raises(ValueError, match="sample counts differ"):
        decode(pattern, high[:1], low)
    with pytest.raises(ValueError, match="empty"):
        fine_states(np.zeros((0, 16)))
    with pytest.raises(ValueError, match="other than 0 and 1"):
        decode(pattern, [np.nan, 1], low)
