# ---------------------------------------------------------------------------
# gibfold/sndr.py: SNDR of a coherently sampled sine
# ---------------------------------------------------------------------------

import math

import numpy as np

LEAKAGE_DBC = -15.0


def sndr_db(codes, cycles=7, samples=64):
    """SNDR in dB of `samples` codes holding exactly `cycles` sine periods.

    The signal is its own bin alone. Every other bin but DC counts as noise
    and distortion, so no window is applied and the record must be coherent.
    """
    if not 0 < cycles < samples / 2 or math.gcd(cycles, samples) != 1:
        raise ValueError(f"{cycles} cycles in {samples} samples is not a coherent record")
    codes = np.asarray(codes, dtype=float)
    if codes.shape != (samples,):
        raise ValueError(f"expected {samples} codes, got shape {codes.shape}")
    if not np.all(np.isfinite(codes)):
        raise ValueError("codes hold NaN or infinite values")

    # One-sided power, without DC
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:] *= 2
    if samples % 2 == 0:
        power[-1] /= 2
    power[0] = 0

    peak = int(np.argmax(power))
    if power[peak] == 0:
        raise ValueError("codes are constant")
    if peak != cycles:
        raise ValueError(f"largest tone is in bin {peak}, not in bin {cycles}: not a coherent record of {cycles} cycles")

    # Leakage check. A tone 0.2 bin off puts -12 dBc into a neighbouring bin,
    # while even a 15 dB converter leaves about -30 dBc in any one bin.
    for neighbour in (cycles - 1, cycles + 1):
        if neighbour >= 1 and power[neighbour] > power[cycles] * 10 ** (LEAKAGE_DBC / 10):
            level = 10 * math.log10(power[neighbour] / power[cycles])
            raise ValueError(
                f"bin {neighbour} holds {level:.1f} dBc beside the tone: "
                f"not a coherent record of {cycles} cycles")

    noise = power.sum() - power[cycles]
    if noise == 0:
        return math.inf
    return 10 * math.log10(power[cycles] / noise)
