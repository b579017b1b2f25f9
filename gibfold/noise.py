# ---------------------------------------------------------------------------
# gibfold/noise.py: integrated noise and its effect on SNDR
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np


def integrate_density(frequency, density):
    """Rms value of a noise density (unit per root hertz) over its frequencies.

    Each interval between two points is taken as a power law in the power
    density, as ngspice integrates its .noise results, so white and 1/f
    spectra come out exact on any grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError(f"frequency must be a 1-D array of two or more points, got shape {frequency.shape}")
    if density.shape != frequency.shape:
        raise ValueError(f"frequency and density differ in shape: {frequency.shape}, {density.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("frequency or density holds NaN or infinite values")
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise ValueError("frequency must be positive and rise strictly")
    if np.any(density < 0):
        raise ValueError("a noise density cannot be negative")

    power = density**2
    total = 0.0
    for f1, f2, p1, p2 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        if p1 == 0 or p2 == 0:
            total += (p1 + p2) / 2 * (f2 - f1)
            continue
        ratio = f2 / f1
        slope = math.log(p2 / p1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(ratio)
        else:
            total += p1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return math.sqrt(total)


def input_referred(frequency, density, gain):
    """Integrated output noise divided by the low-frequency gain."""
    if not (np.isfinite(gain) and gain > 0):
        raise ValueError(f"gain must be positive, got {gain}")
    return integrate_density(frequency, density) / gain


def sndr_with_noise(sndr_db, noise_lsb, amplitude_lsb):
    """SNDR in dB once an input-referred rms noise is added as power.

    sndr_db is the noiseless figure, noise_lsb the rms noise and
    amplitude_lsb the sine's peak amplitude, both in LSB.
    """
    for name, value in (("sndr_db", sndr_db), ("noise_lsb", noise_lsb), ("amplitude_lsb", amplitude_lsb)):
        if not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, got {value!r}")
    if noise_lsb < 0:
        raise ValueError(f"noise_lsb cannot be negative, got {noise_lsb}")
    if amplitude_lsb <= 0:
        raise ValueError(f"amplitude_lsb must be positive, got {amplitude_lsb}")

    signal = amplitude_lsb**2 / 2
    distortion = signal / 10 ** (sndr_db / 10)
    return 10 * math.log10(signal / (distortion + noise_lsb**2))


# ---------------------------------------------------------------------------
# ngspice output files
# ---------------------------------------------------------------------------

def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: expected a header and two or more rows, got {len(lines)} lines")
    header = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the {len(header)} header names")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column named {', '.join(missing)}")
    return {name: rows[:, header.index(name)] for name in names}


def read_totals(path):
    """The 'name = value' lines that ngspice's print writes for scalars."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals or not name.strip():
                raise ValueError
            totals[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}") from None
    if not totals:
        raise ValueError(f"{path}: holds no values")
    return totals


# ---------------------------------------------------------------------------
# Figures of one noise run
# ---------------------------------------------------------------------------

LSB = 15.625e-3
RESIDUAL_MAX_LSB = 0.05
# Body and head of every res_high_po, as ngspice names their contributions
RESISTOR = re.compile(r"^onoise_total_r\..*\.(rbody|rhead)$")


def noise_figures(folder):
    """Input-referred noise and its companions from the noise run in folder."""
    spectrum = read_columns(folder / "noise_spectrum.txt", ["frequency", "onoise_spectrum"])
    response = read_columns(folder / "noise_gain.txt", ["frequency", "gain"])
    totals = read_totals(folder / "noise_totals.txt")
    crossing = read_totals(folder / "noise_crossing.txt")

    # The operating point must sit on the crossing
    residual = crossing.get("residual_lsb")
    if residual is None or not abs(residual) <= RESIDUAL_MAX_LSB:
        raise ValueError(f"the operating point is {residual} LSB from the crossing, more than {RESIDUAL_MAX_LSB}")

    # Low-frequency gain, checked flat over the first decade
    gain = response["gain"]
    if gain.size < 11 or abs(gain[10] / gain[0] - 1) > 1e-3:
        raise ValueError(f"the gain is not flat over the first decade ({gain[:11]})")
    low_gain = float(gain[0])
    target = low_gain / np.sqrt(2)
    below = np.nonzero(gain < target)[0]
    if below.size == 0:
        raise ValueError("the gain never falls 3 dB inside the band")
    i = below[0]
    frequency = response["frequency"]
    fraction = (gain[i - 1] - target) / (gain[i - 1] - gain[i])
    bandwidth = frequency[i - 1] * (frequency[i] / frequency[i - 1]) ** fraction

    # Output noise, integrated here and by ngspice, which must agree
    output = integrate_density(spectrum["frequency"], spectrum["onoise_spectrum"])
    if "onoise_total" not in totals:
        raise ValueError("ngspice's integrated output noise (onoise_total) is missing")
    if abs(output / totals["onoise_total"] - 1) > 0.02:
        raise ValueError(f"integrated output noise {output:.4e} V disagrees with ngspice's {totals['onoise_total']:.4e} V")
    noise_lsb = input_referred(spectrum["frequency"], spectrum["onoise_spectrum"], low_gain) / LSB

    # Share of the res_high_po loads and ladder in the output noise power
    resistors = {name: value for name, value in totals.items() if RESISTOR.match(name)}
    if not resistors:
        raise ValueError("no res_high_po contribution found in the noise totals")
    share = sum(value**2 for value in resistors.values()) / totals["onoise_total"] ** 2
    if not share > 0:
        raise ValueError("the res_high_po resistors contribute no noise")

    return {
        "input_noise_lsb": noise_lsb,
        "output_noise_uv": output * 1e6,
        "gain_low": low_gain,
        "bandwidth_mhz": bandwidth / 1e6,
        "resistor_noise_share": share,
        "resistor_count": len({name.rsplit(".", 1)[0] for name in resistors}),
    }
