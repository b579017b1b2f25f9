# ---------------------------------------------------------------------------
# tests/test_sndr.py: coherent SNDR of ideally quantised sines
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from gibfold.decode import decode
from gibfold.sndr import sndr_db
from gibfold.transitions import ideal_comparators


def quantised_sine(samples, cycles, amplitude_dbfs, phase=0.3):
    n = np.arange(samples)
    levels = 32 * 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * cycles * n / samples + phase)
    return decode(*ideal_comparators(levels))


def sine_fit_sndr(codes, cycles):
    """SNDR from a least-squares sine fit in the time domain."""
    n = np.arange(codes.size)
    basis = np.column_stack([np.sin(2 * np.pi * cycles * n / codes.size),
                             np.cos(2 * np.pi * cycles * n / codes.size),
                             np.ones(codes.size)])
    fit, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ fit
    return 10 * math.log10((fit[0] ** 2 + fit[1] ** 2) / 2 / np.mean(residual ** 2))


def test_long_record_gives_ideal_six_bit_sndr():
    codes = quantised_sine(4096, 1021, -1.0)
    assert sndr_db(codes, cycles=1021, samples=4096) == pytest.approx(6.02 * 6 + 1.76 - 1.0, abs=0.3)


def test_short_record_matches_a_sine_fit():
    for phase in (0.0, 0.3, 1.1):
        codes = quantised_sine(64, 7, -1.0, phase)
        assert sndr_db(codes) == pytest.approx(sine_fit_sndr(codes, 7), abs=1e-9)


def test_known_distortion():
    n = np.arange(64)
    tone = 20 * np.sin(2 * np.pi * 7 * n / 64)
    third = 0.2 * np.sin(2 * np.pi * 21 * n / 64)
    assert sndr_db(tone + third + 31) == pytest.approx(40.0, abs=1e-9)
    nyquist = 0.2 * np.cos(np.pi * n)
    assert sndr_db(tone + nyquist + 31) == pytest.approx(10 * math.log10(200 / 0.04), abs=1e-9)


def test_incoherent_or_wrong_input_raises():
    n = np.arange(64)
    with pytest.raises(ValueError, match="beside the tone"):
        sndr_db(20 * np.sin(2 * np.pi * 7.3 * n / 64))
    with pytest.raises(ValueError, match="bin 6, not in bin 7"):
        sndr_db(20 * np.sin(2 * np.pi * 6 * n / 64))
    with pytest.raises(ValueError, match="not a coherent record"):
        sndr_db(20 * np.sin(2 * np.pi * 8 * n / 64), cycles=8)
    with pytest.raises(ValueError, match="expected 64 codes"):
        sndr_db(quantised_sine(64, 7, -1.0)[:63])
    with pytest.raises(ValueError, match="NaN"):
        sndr_db(np.full(64, np.nan))
    with pytest.raises(ValueError, match="constant"):
        sndr_db(np.full(64, 31.0))
