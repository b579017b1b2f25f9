# ---------------------------------------------------------------------------
# tests/test_power.py: average supply power of known waveforms
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from gibfold.power import average_power

PERIOD = 10e-9


def test_whole_periods_of_a_square_wave():
    time = np.linspace(0, 3.5 * PERIOD, 3501)
    current = np.where((time % PERIOD) < PERIOD / 2, 10e-3, 0.0)
    voltage = np.full(time.size, 1.8)
    assert average_power(time, voltage, current, PERIOD) == pytest.approx(9e-3, rel=2e-3)
    assert average_power(time, voltage, current, PERIOD, periods=1) == pytest.approx(9e-3, rel=2e-3)


def test_sine_on_a_dc_current():
    time = np.linspace(0, 4.25 * PERIOD, 4251)
    current = 5e-3 + 2e-3 * np.sin(2 * np.pi * time / PERIOD + 0.4)
    voltage = 1.8 + 0.01 * np.sin(2 * np.pi * time / PERIOD + 0.4)
    expected = 1.8 * 5e-3 + 0.01 * 2e-3 / 2
    assert average_power(time, voltage, current, PERIOD) == pytest.approx(expected, rel=1e-6)


def test_garbled_waveforms_raise():
    time = np.linspace(0, 3 * PERIOD, 301)
    voltage = np.full(time.size, 1.8)
    current = np.full(time.size, 5e-3)
    with pytest.raises(ValueError, match="differ in shape"):
        average_power(time, voltage[:-1], current, PERIOD)
    with pytest.raises(ValueError, match="rise strictly"):
        average_power(time[::-1], voltage, current, PERIOD)
    with pytest.raises(ValueError, match="NaN"):
        average_power(time, voltage, np.full(time.size, np.nan), PERIOD)
    with pytest.raises(ValueError, match="0 whole periods"):
        average_power(time, voltage, current, 4 * PERIOD)
    with pytest.raises(ValueError, match="3 whole periods, 4 asked"):
        average_power(time, voltage, current, PERIOD, periods=4)
    with pytest.raises(ValueError, match="period must be positive"):
        average_power(time, voltage, current, 0.0)


def test_window_of_a_step():
    from gibfold.power import window_power
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, 1e-3, 3e-3)
    voltage = np.full(time.size, 2.0)
    assert window_power(time, voltage, current, 30e-9, 70e-9) == pytest.approx(4e-3, rel=2e-3)
    assert window_power(time, voltage, current, 60e-9, 70e-9) == pytest.approx(6e-3, rel=1e-6)
    assert window_power(time, voltage, current, 10e-9, 20e-9) == pytest.approx(2e-3, rel=1e-6)


def test_window_outside_the_record_fails():
    from gibfold.power import window_power
    time = np.linspace(0, 100e-9, 1001)
    flat = np.ones(time.size)
    with pytest.raises(ValueError, match="does not cover"):
        window_power(time, flat, flat, 50e-9, 120e-9)
    with pytest.raises(ValueError, match="end after"):
        window_power(time, flat, flat, 50e-9, 40e-9)
    with pytest.raises(ValueError, match="NaN"):
        window_power(time, flat, np.full(time.size, np.nan), 10e-9, 20e-9)
