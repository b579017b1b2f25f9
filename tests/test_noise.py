# ---------------------------------------------------------------------------
# tests/test_noise.py: integrated noise and noise-limited SNDR
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from gibfold.noise import input_referred, integrate_density, read_columns, read_totals, sndr_with_noise

CASES = Path(__file__).resolve().parent / "cases"


def test_white_density_on_a_coarse_grid():
    frequency = np.logspace(3, 9, 7)
    density = np.full(7, 10e-9)
    assert integrate_density(frequency, density) == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3), rel=1e-9)


def test_flicker_density_is_exact():
    frequency = np.logspace(1, 7, 13)
    density = np.sqrt(4e-12 / frequency)
    assert integrate_density(frequency, density) == pytest.approx(math.sqrt(4e-12 * math.log(1e6)), rel=1e-9)


def test_single_pole_gives_its_noise_bandwidth():
    pole = 100e6
    frequency = np.logspace(0, 14, 14 * 50 + 1)
    density = 20e-9 / np.sqrt(1 + (frequency / pole) ** 2)
    expected = 20e-9 * math.sqrt(math.pi / 2 * pole)
    assert integrate_density(frequency, density) == pytest.approx(expected, rel=2e-3)


def test_input_referred_divides_by_the_gain():
    frequency = np.logspace(3, 9, 7)
    density = np.full(7, 10e-9)
    output = integrate_density(frequency, density)
    assert input_referred(frequency, density, 0.5) == pytest.approx(2 * output, rel=1e-12)
    with pytest.raises(ValueError, match="gain must be positive"):
        input_referred(frequency, density, -0.5)
    with pytest.raises(ValueError, match="gain must be positive"):
        input_referred(frequency, density, float("nan"))


def test_garbled_spectra_raise():
    frequency = np.logspace(3, 9, 7)
    density = np.full(7, 10e-9)
    with pytest.raises(ValueError, match="differ in shape"):
        integrate_density(frequency, density[:-1])
    with pytest.raises(ValueError, match="rise strictly"):
        integrate_density(frequency[::-1], density)
    with pytest.raises(ValueError, match="rise strictly"):
        integrate_density(np.concatenate([[0.0], frequency[1:]]), density)
    with pytest.raises(ValueError, match="cannot be negative"):
        integrate_density(frequency, -density)
    with pytest.raises(ValueError, match="NaN"):
        integrate_density(frequency, np.full(7, np.nan))
    with pytest.raises(ValueError, match="two or more"):
        integrate_density(frequency[:1], density[:1])


def test_noise_adds_as_power():
    # A sine of 1 LSB^2 power at 10 dB SNDR has 0.1 LSB^2 of error; as much
    # again from noise halves the SNDR's power ratio.
    assert sndr_with_noise(10.0, math.sqrt(0.1), math.sqrt(2)) == pytest.approx(10 * math.log10(5), abs=1e-9)
    assert sndr_with_noise(35.9, 0.0, 28.5) == pytest.approx(35.9, abs=1e-12)


def test_noise_never_raises_sndr():
    ideal = 6.02 * 6 + 1.76 - 1.0
    amplitude = 32 * 10 ** (-1 / 20)
    figures = [sndr_with_noise(ideal, noise, amplitude) for noise in (0.0, 0.1, 0.3, 1.0)]
    assert all(later < earlier for earlier, later in zip(figures, figures[1:]))
    # Quantisation alone is 1/12 LSB^2, so 0.289 LSB rms of noise costs 3 dB
    assert sndr_with_noise(ideal, math.sqrt(1 / 12), amplitude) == pytest.approx(ideal - 3.01, abs=0.1)


def test_garbled_sndr_inputs_raise():
    with pytest.raises(ValueError, match="noise_lsb cannot be negative"):
        sndr_with_noise(30.0, -0.1, 28.5)
    with pytest.raises(ValueError, match="amplitude_lsb must be positive"):
        sndr_with_noise(30.0, 0.1, 0.0)
    with pytest.raises(ValueError, match="sndr_db must be a finite number"):
        sndr_with_noise(float("nan"), 0.1, 28.5)
    with pytest.raises(ValueError, match="noise_lsb must be a finite number"):
        sndr_with_noise(30.0, "0.1", 28.5)


def test_spectrum_file_gives_the_known_answer():
    columns = read_columns(CASES / "noise_white_spectrum.txt", ["frequency", "onoise_spectrum"])
    rms = integrate_density(columns["frequency"], columns["onoise_spectrum"])
    assert rms == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3), rel=1e-9)


def test_missing_or_garbled_files_raise():
    with pytest.raises(FileNotFoundError, match="no such file"):
        read_columns(CASES / "absent_spectrum.txt", ["frequency"])
    with pytest.raises(ValueError, match="unreadable row"):
        read_columns(CASES / "noise_garbled_spectrum.txt", ["frequency", "onoise_spectrum"])
    with pytest.raises(ValueError, match="no column named gain"):
        read_columns(CASES / "noise_white_spectrum.txt", ["frequency", "gain"])
    with pytest.raises(FileNotFoundError, match="no such file"):
        read_totals(CASES / "absent_totals.txt")
    with pytest.raises(ValueError, match="not a 'name = value' line"):
        read_totals(CASES / "noise_garbled_totals.txt")


def test_totals_file_is_read_by_name():
    totals = read_totals(CASES / "noise_totals.txt")
    assert totals["onoise_total"] == pytest.approx(5e-4)
    assert totals["onoise_total_r.xadc.xfront.xladder.xr[0].rbody"] == pytest.approx(3e-4)
    assert len(totals) == 5
