"""Tests of the reference spur."""

import numpy as np
import pytest
from scipy.special import jv

from chobrel import MeasurementError
from chobrel.spectrum import Spur, larger_sideband, settled_periods, spur_dbc

REFERENCE = 300e6
CARRIER = 14 * REFERENCE
AMPLITUDE = 0.35
PERIODS = 20


def carrier_angle(time):
    return 2 * np.pi * CARRIER * time + 0.3


def reference_angle(time):
    return 2 * np.pi * REFERENCE * time


def test_phase_modulation(time_grid):
    time = time_grid(30 / REFERENCE)
    index = 0.02
    values = AMPLITUDE + AMPLITUDE * np.sin(carrier_angle(time) + index * np.sin(reference_angle(time)))
    spur = spur_dbc(time, values, REFERENCE, PERIODS)
    assert spur.dbc == pytest.approx(20 * np.log10(jv(1, index) / jv(0, index)), abs=0.05)


def test_amplitude_modulation(time_grid):
    time = time_grid(30 / REFERENCE)
    depth = 0.1
    values = AMPLITUDE * (1 + depth * np.cos(reference_angle(time))) * np.sin(carrier_angle(time))
    spur = spur_dbc(time, values, REFERENCE, PERIODS)
    assert spur.dbc == pytest.approx(20 * np.log10(depth / 2), abs=0.05)


@pytest.mark.parametrize("upper, lower, side", [(0.03, 0.01, "upper"), (0.01, 0.03, "lower")])
def test_unequal_sidebands(time_grid, upper, lower, side):
    time = time_grid(30 / REFERENCE)
    values = (np.sin(carrier_angle(time))
              + upper * np.sin(carrier_angle(time) + reference_angle(time))
              + lower * np.sin(carrier_angle(time) - reference_angle(time)))
    spur = spur_dbc(time, values, REFERENCE, PERIODS)
    assert spur.side == side
    assert spur.dbc == pytest.approx(20 * np.log10(0.03), abs=0.05)
    dbc, named_side = spur
    assert (dbc, named_side) == (spur.dbc, side)


def test_only_the_last_periods_count(time_grid):
    time = time_grid(30 / REFERENCE)

    # Modulate hard for ten periods, then lightly, switching where sin() is zero
    index = np.where(time < 10 / REFERENCE, 0.3, 0.02)
    values = np.sin(carrier_angle(time) + index * np.sin(reference_angle(time)))
    spur = spur_dbc(time, values, REFERENCE, PERIODS)
    assert spur.dbc == pytest.approx(20 * np.log10(jv(1, 0.02) / jv(0, 0.02)), abs=0.05)


def test_short_record_raises(time_grid):
    time = time_grid(15 / REFERENCE)
    values = np.sin(carrier_angle(time))
    with pytest.raises(MeasurementError, match="20 are asked"):
        spur_dbc(time, values, REFERENCE, PERIODS)


def test_carrier_off_the_reference_grid_raises(time_grid):
    time = time_grid(30 / REFERENCE)
    values = np.sin(2 * np.pi * 4.25e9 * time)
    with pytest.raises(MeasurementError, match="not a multiple"):
        spur_dbc(time, values, REFERENCE, PERIODS)


def test_fractional_period_count_raises(time_grid):
    time = time_grid(30 / REFERENCE)
    with pytest.raises(MeasurementError, match="not usable"):
        spur_dbc(time, np.sin(carrier_angle(time)), REFERENCE, 20.5)


def test_larger_sideband_in_both_orders():
    assert larger_sideband(-45.0, -38.0) == Spur(-38.0, "upper")
    assert larger_sideband(-38.0, -45.0) == Spur(-38.0, "lower")
    assert larger_sideband(-40.0, -40.0) == Spur(-40.0, "lower")


def test_window_before_the_settled_instant_raises(time_grid):
    time = time_grid(30 / REFERENCE)
    values = np.sin(carrier_angle(time))
    spur_dbc(time, values, REFERENCE, PERIODS, settled=time[-1] - PERIODS / REFERENCE)
    with pytest.raises(MeasurementError, match="before the run settles"):
        spur_dbc(time, values, REFERENCE, PERIODS, settled=time[-1] - (PERIODS - 0.5) / REFERENCE)


def test_a_settling_ring_leaks_into_the_sidebands(time_grid):
    # A frequency offset of df leaks about 20 log10(df / f_ref) into the sideband bins
    time = time_grid(30 / REFERENCE)
    values = np.sin(carrier_angle(time) + 2 * np.pi * 1e6 * time)
    spur = spur_dbc(time, values, REFERENCE, PERIODS)
    print(f"1 MHz off the bin: {spur.dbc:.1f} dBc")
    assert spur.dbc == pytest.approx(20 * np.log10(1e6 / REFERENCE), abs=1.5)


def test_settled_periods_count_whole_periods():
    end = 40 / REFERENCE
    assert settled_periods(end, end - 12.7 / REFERENCE, REFERENCE, 16) == 12
    assert settled_periods(end, end - 30 / REFERENCE, REFERENCE, 16) == 16
    assert settled_periods(end, end - 16 / REFERENCE, REFERENCE, 16) == 16
    assert settled_periods(end, end + 1e-9, REFERENCE, 16) == 0
    with pytest.raises(MeasurementError):
        settled_periods(end, np.nan, REFERENCE, 16)
