"""Tests of the average supply power."""

import numpy as np
import pytest

from chobrel import MeasurementError, rawfile
from chobrel.power import average_power_mw

SUPPLY = 0.7
LOAD = 1e3
FREQUENCY = 4.2e9


def test_rippled_current_over_whole_periods(time_grid):
    time = time_grid(3e-9)
    current = -5e-3 * (1 + np.sin(2 * np.pi * FREQUENCY * time))
    start, stop = 2 / FREQUENCY, 12 / FREQUENCY
    assert average_power_mw(time, current, SUPPLY, start, stop) == pytest.approx(3.5, rel=1e-4)


def test_ramp_between_samples(time_grid):
    time = time_grid(3e-9)
    current = -(1e-3 + 2e6 * time)
    start, stop = 0.3137e-9, 2.7071e-9
    expected = (1e-3 + 2e6 * (start + stop) / 2) * SUPPLY * 1e3
    assert average_power_mw(time, current, SUPPLY, start, stop) == pytest.approx(expected, rel=1e-9)


def test_supply_voltage_as_waveform(time_grid):
    time = time_grid(3e-9)
    voltage = SUPPLY * (1 + 0.1 * np.sin(2 * np.pi * FREQUENCY * time))
    current = -4e-3 * voltage / SUPPLY
    start, stop = 1 / FREQUENCY, 11 / FREQUENCY

    # Mean of V^2 carries half the squared ripple
    expected = 4e-3 * SUPPLY * (1 + 0.1 ** 2 / 2) * 1e3
    assert average_power_mw(time, current, voltage, start, stop) == pytest.approx(expected, rel=1e-4)


def test_sinking_supply_is_negative(time_grid):
    time = time_grid(1e-9)
    assert average_power_mw(time, np.full_like(time, 2e-3), SUPPLY, 0.1e-9, 0.9e-9) == pytest.approx(-1.4)


@pytest.mark.parametrize("start, stop", [(-0.1e-9, 0.5e-9), (0.5e-9, 1.1e-9), (0.5e-9, 0.5e-9),
                                         (0.6e-9, 0.5e-9)])
def test_window_outside_data_raises(time_grid, start, stop):
    time = time_grid(1e-9)
    with pytest.raises(MeasurementError, match="window"):
        average_power_mw(time, np.full_like(time, -1e-3), SUPPLY, start, stop)


def test_ngspice_supply(raw_folder):
    plot = rawfile.read(raw_folder / "rc_tran_binary.raw")
    power = average_power_mw(plot.time, plot["i(vdd)"], SUPPLY, 0.5e-9, 1.5e-9)
    assert power == pytest.approx(SUPPLY ** 2 / LOAD * 1e3, rel=1e-9)
