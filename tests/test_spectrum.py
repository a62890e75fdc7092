"""Tests of the reference spur."""

import numpy as np
import pytest
from scipy.special import jv

from chobrel import MeasurementError
from chobrel.spectrum import Spur, larger_sideband, spur_dbc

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
