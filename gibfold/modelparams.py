# ---------------------------------------------------------------------------
# gibfold/modelparams.py: model parameters from block runs, model records
# ---------------------------------------------------------------------------

import math

import numpy as np

from gibfold.crossings import crossing_errors, zero_crossings
from gibfold.transitions import COMPARATORS, comparator_of, fine_pattern, ideal_codes, ideal_level

FIRST_TRANSITION = -1
LAST_TRANSITION  = 63
TRIM_CODES       = 32
FOLDERS          = 4
CROSSING_WINDOW  = 3.0
PLATEAU_LSB      = 2.5


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def read_columns(path, names, scale):
    """Scale and named columns of a wrdata file (wr_singlescale, wr_vecnames).

    A cut or garbled file raises ValueError naming the file, a missing one
    OSError.
    """
    with open(path) as stream:
        header = stream.readline().split()
        rows = stream.read()
    if not header or header[0].lower() != scale:
        raise ValueError(f"{path}: the first line is not a wrdata header starting with {scale}")
    try:
        data = np.array(rows.split(), dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if data.size == 0 or data.size % len(header):
        raise ValueError(f"{path}: {data.size} numbers do not fill rows of {len(header)} columns")
    data = data.reshape(-1, len(header))
    if data.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite values")

    lowered = [name.lower() for name in header]
    columns = []
    for name in names:
        found = [index for index, heading in enumerate(lowered) if heading == name.lower()]
        if len(found) != 1:
            raise ValueError(f"{path}: column {name} appears {len(found)} times")
        columns.append(data[:, found[0]])
    return data[:, 0], np.stack(columns, axis=1)


def differential(data):
    """P less N of paired columns (P, N, P, N, ...)."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] % 2:
        raise ValueError(f"expected paired columns, got shape {data.shape}")
    return data[:, 0::2] - data[:, 1::2]


# ---------------------------------------------------------------------------
# Front end from a DC sweep of the input
# ---------------------------------------------------------------------------

def _check_sweep(levels, core):
    levels = np.asarray(levels, dtype=float)
    core = np.asarray(core, dtype=float)
    if core.shape != (levels.size, COMPARATORS):
        raise ValueError(f"expected {levels.size} rows of {COMPARATORS} currents, got shape {core.shape}")
    if not np.all(np.diff(levels) > 0):
        raise ValueError("sweep levels must rise strictly")
    if levels[0] > ideal_level(FIRST_TRANSITION) - 1 or levels[-1] < ideal_level(LAST_TRANSITION) + 1:
        raise ValueError(f"the sweep spans {levels[0]:.2f} to {levels[-1]:.2f} LSB, short of "
                         f"transitions {FIRST_TRANSITION} to {LAST_TRANSITION}")
    return levels, core


def signal_sign(levels, core):
    """+1 when the folded currents are positive where the ideal bit is 1, else -1."""
    levels, core = _check_sweep(levels, core)
    inside = np.abs(levels) < 32
    offset = levels[inside] + 32
    # Points half an LSB or more from every transition
    clear = np.abs(offset - np.round(offset)) > 0.3
    bits = fine_pattern(ideal_codes(levels[inside][clear]))
    signs = np.where(bits == 1, 1.0, -1.0) * np.sign(core[inside][clear])
    agreement = signs.mean(axis=0)
    if np.all(agreement > 0.8):
        return 1
    if np.all(agreement < -0.8):
        return -1
    raise ValueError(f"the folded currents follow no common sign; agreement by comparator: {np.round(agreement, 2)}")


def crossing_table(levels, core):
    """Crossing error (LSB) of every transition -1 to 63, as the zc bench finds them."""
    levels, core = _check_sweep(levels, core)
    table = dict(zip(range(1, LAST_TRANSITION + 1), crossing_errors(levels, core, CROSSING_WINDOW).tolist()))
    for transition in range(FIRST_TRANSITION, 1):
        offsets = zero_crossings(levels, core[:, comparator_of(transition)]) - ideal_level(transition)
        offsets = offsets[np.abs(offsets) <= CROSSING_WINDOW]
        if offsets.size == 0:
            raise ValueError(f"no crossing within {CROSSING_WINDOW} LSB of transition {transition}")
        table[transition] = float(offsets[np.argmin(np.abs(offsets))])
    return dict(sorted(table.items()))


def amplitudes(levels, core):
    """Half the swing (A) of each folder's own signal 4f inside full scale."""
    levels, core = _check_sweep(levels, core)
    inside = np.abs(levels) <= 32
    swing = core[inside][:, 0::4]
    return ((swing.max(axis=0) - swing.min(axis=0)) / 2).tolist()


def fold_range(levels, core, sign=1):
    """Full-switching range (LSB) of a square-law pair, sqrt(2) * swing / slope,
    the mean over the crossings of signals 0, 4, 8 and 12 inside full scale."""
    levels, core = _check_sweep(levels, core)
    swings = amplitudes(levels, core)
    ranges = []
    for folder in range(FOLDERS):
        signal = sign * core[:, 4 * folder]
        slope = np.gradient(signal, levels)
        for transition in range(2 + 4 * folder, LAST_TRANSITION + 1, 16):
            where = np.argmin(np.abs(levels - ideal_level(transition)))
            ranges.append(math.sqrt(2) * swings[folder] / abs(slope[where]))
    return float(np.mean(ranges))


# ---------------------------------------------------------------------------
# Trim DAC, bandwidth and offsets
# ---------------------------------------------------------------------------

def trim_table(codes, total, core):
    """Trim DAC current (A) of every comparator at codes 0 to 31 from a code
    sweep: the comparator's input current less the core's."""
    codes = np.asarray(codes, dtype=float)
    if codes.shape != (TRIM_CODES,) or np.any(np.abs(codes - np.arange(TRIM_CODES)) > 1e-6):
        raise ValueError(f"expected codes 0 to {TRIM_CODES - 1} in order, got {codes}")
    total, core = np.asarray(total, dtype=float), np.asarray(core, dtype=float)
    if total.shape != (TRIM_CODES, COMPARATORS) or core.shape != total.shape:
        raise ValueError(f"expected {TRIM_CODES} by {COMPARATORS} currents, got {total.shape} and {core.shape}")
    return (total - core).T


def pole_ns(frequency, magnitude):
    """Time constant (ns) of the pole at the -3 dB frequency of a response."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.shape != magnitude.shape or frequency.size < 3 or not np.all(np.diff(frequency) > 0):
        raise ValueError("expected a rising frequency sweep and one magnitude a point")
    if magnitude[0] <= 0:
        raise ValueError("the response has no gain at the lowest frequency")
    level = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    below = np.nonzero(level <= -3.0103)[0]
    if below.size == 0:
        raise ValueError(f"the response does not fall by 3 dB up to {frequency[-1]:.3g} Hz")
    n = below[0]
    if n == 0:
        raise ValueError("the response is 3 dB down at the lowest frequency")
    fraction = (-3.0103 - level[n - 1]) / (level[n] - level[n - 1])
    corner = 10 ** (np.log10(frequency[n - 1]) + fraction * (np.log10(frequency[n]) - np.log10(frequency[n - 1])))
    return 1e9 / (2 * math.pi * corner)


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def parameter_lines(vrefp, vrefn, range_lsb, pole, skew, amplitude_ua, errors, trim_ua, offset_ua):
    """Lines of the model's parameter file, in the model's units (V, LSB, ns, uA)."""
    if len(amplitude_ua) != FOLDERS or len(offset_ua) != COMPARATORS:
        raise ValueError("expected four amplitudes and sixteen offsets")
    if sorted(errors) != list(range(FIRST_TRANSITION, LAST_TRANSITION + 1)):
        raise ValueError(f"expected crossing errors of transitions {FIRST_TRANSITION} to {LAST_TRANSITION}")
    trim_ua = np.asarray(trim_ua, dtype=float)
    if trim_ua.shape != (COMPARATORS, TRIM_CODES):
        raise ValueError(f"expected a trim table of {COMPARATORS} by {TRIM_CODES}, got {trim_ua.shape}")
    values = [vrefp, vrefn, range_lsb, pole, skew, *amplitude_ua, *errors.values(), *trim_ua.ravel(), *offset_ua]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("model parameters hold NaN or infinite values")

    lines = [f"reference {vrefp:.9g} {vrefn:.9g}", f"fold {range_lsb:.9g}", f"pole {pole:.9g}", f"skew {skew:.9g}"]
    lines += [f"amplitude {folder} {value:.9g}" for folder, value in enumerate(amplitude_ua)]
    lines += [f"crossing {transition} {value:.9g}" for transition, value in errors.items()]
    lines += [f"trim {k} {code} {trim_ua[k, code]:.9g}" for k in range(COMPARATORS) for code in range(TRIM_CODES)]
    lines += [f"offset {k} {value:.9g}" for k, value in enumerate(offset_ua)]
    return lines + ["end"]


def ideal_parameter_lines(skew=0.0, vrefp=1.565625, vrefn=1.034375, range_lsb=5.5, amplitude_ua=10.0):
    """An ideal converter: no crossing error, offset, trim current or pole."""
    return parameter_lines(vrefp, vrefn, range_lsb, 0.0, skew, [amplitude_ua] * FOLDERS,
                           {j: 0.0 for j in range(FIRST_TRANSITION, LAST_TRANSITION + 1)},
                           np.zeros((COMPARATORS, TRIM_CODES)), [0.0] * COMPARATORS)


# ---------------------------------------------------------------------------
# Model records
# ---------------------------------------------------------------------------

def read_trips(path):
    """{transition: trip level in LSB} of transitions -1 to 63 from the model."""
    trips = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            try:
                transition, level = int(fields[0]), float(fields[1])
            except (IndexError, ValueError):
                raise ValueError(f"{path}:{number}: garbled line {line.strip()!r}") from None
            if len(fields) != 2 or transition in trips:
                raise ValueError(f"{path}:{number}: garbled or repeated line {line.strip()!r}")
            if not (math.isfinite(level) and abs(level) < 1e6):
                raise ValueError(f"{path}:{number}: the model found no trip point of transition {transition}")
            trips[transition] = level
    expected = list(range(FIRST_TRANSITION, LAST_TRANSITION + 1))
    if sorted(trips) != expected:
        missing = sorted(set(expected) - set(trips))
        raise ValueError(f"{path}: transitions {missing} are missing")
    return trips


def read_codes(path, count):
    """Exactly `count` output codes, one a line."""
    codes = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            text = line.strip()
            if not text.isdigit() or int(text) > 63:
                raise ValueError(f"{path}:{number}: {text!r} is not a code of 0 to 63")
            codes.append(int(text))
    if len(codes) != count:
        raise ValueError(f"{path}: {len(codes)} codes, expected {count}")
    return np.array(codes)
