# ---------------------------------------------------------------------------
# gibfold/decode.py: reference decoder, bit-exact with the encoder RTL
# ---------------------------------------------------------------------------

import numpy as np

from gibfold.transitions import COMPARATORS, FINE_STATES


def as_bits(values, name, columns=None):
    array = np.asarray(values)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if columns is None:
        array = np.atleast_1d(array)
        if array.ndim != 1:
            raise ValueError(f"{name} must be one bit per sample, got shape {array.shape}")
    else:
        array = np.atleast_2d(array)
        if array.ndim != 2 or array.shape[1] != columns:
            raise ValueError(f"{name} must have {columns} bits per sample, got shape {array.shape}")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int64)


def fine_states(comparators):
    """Fine state (0 to 31) of each sample after bubble suppression."""
    bits = as_bits(comparators, "comparators", COMPARATORS)

    # Majority of three around the ring {~C, C}
    ring = np.concatenate([1 - bits[:, -1:], bits, 1 - bits[:, :1]], axis=1)
    smooth = (ring[:, :-2] + ring[:, 1:-1] + ring[:, 2:]) >= 2

    ones = smooth.sum(axis=1)
    return np.where(smooth[:, 0], 1 + ones, 1 - ones) % FINE_STATES


def decode(comparators, msb_hi, msb_lo):
    """Output codes for comparator bits (column k is C[k]) and coarse bits."""
    fine = fine_states(comparators)
    high = as_bits(msb_hi, "msb_hi")
    low = as_bits(msb_lo, "msb_lo")
    if not len(fine) == len(high) == len(low):
        raise ValueError(
            f"sample counts differ: {len(fine)} comparator rows, "
            f"{len(high)} msb_hi, {len(low)} msb_lo")

    # Coarse bit and overrange
    msb = np.where(fine >= 16, high, low)
    code = 32 * msb + fine
    code = np.where((fine < 4) & (high == 1), 63, code)
    code = np.where((fine >= 28) & (low == 0), 0, code)
    return code
