# ---------------------------------------------------------------------------
# gibfold/linearity.py: DNL, missing codes and monotonicity of code records
# ---------------------------------------------------------------------------

import numpy as np

from gibfold.transitions import CODES


def as_codes(codes, least=2):
    """Codes as integers 0 to 63, at least `least` of them."""
    array = np.asarray(codes)
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"expected a record of {least} or more codes, got shape {array.shape}")
    if not np.all(np.isfinite(array.astype(float))) or np.any(array != np.round(array)):
        raise ValueError("codes must be whole numbers")
    array = array.astype(int)
    if array.min() < 0 or array.max() >= CODES:
        raise ValueError(f"codes must lie in 0 to {CODES - 1}, got {array.min()} to {array.max()}")
    return array


def ramp_histogram(codes):
    """Hits of every code in a record."""
    return np.bincount(as_codes(codes), minlength=CODES)


def dnl(codes):
    """DNL in LSB of codes 1 to 62 from a linear ramp's histogram.

    The end codes also collect the input beyond full scale, so they are left
    out and the mean is taken over the inner codes.
    """
    hits = ramp_histogram(codes)[1:-1].astype(float)
    if hits.sum() == 0:
        raise ValueError("no code of 1 to 62 was hit")
    return hits / hits.mean() - 1


def missing_codes(codes):
    """Codes of 0 to 63 with no hit."""
    return [int(code) for code in np.nonzero(ramp_histogram(codes) == 0)[0]]


def falling_steps(codes):
    """Steps of a rising ramp's record where the code falls."""
    array = as_codes(codes)
    return int(np.count_nonzero(np.diff(array) < 0))
