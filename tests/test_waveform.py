"""Tests of crossings, periods and slew."""

import numpy as np
import pytest

from chobrel import MeasurementError, rawfile, waveform

AMPLITUDE = 0.3
OFFSET = 0.35
FREQUENCY = 4.2e9
DELAY = 37e-12


@pytest.fixture
def ring(time_grid):
    time = time_grid(5e-9)
    values = OFFSET + AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * (time - DELAY))
    return time, values


def expected_edges(phase, stop):
    edges = DELAY + (np.arange(-1, int(stop * FREQUENCY) + 2) + phase) / FREQUENCY
    return edges[(edges > 0) & (edges < stop)]


def test_rising_crossings(ring):
    time, values = ring
    rising = waveform.crossings(time, values, OFFSET, "rise")
    np.testing.assert_allclose(rising, expected_edges(0.0, time[-1]), rtol=0, atol=10e-15)


def test_falling_crossings(ring):
    time, values = ring
    falling = waveform.crossings(time, values, OFFSET, "fall")
    np.testing.assert_allclose(falling, expected_edges(0.5, time[-1]), rtol=0, atol=10e-15)


def test_crossings_off_the_middle_level(ring):
    time, values = ring
    level = OFFSET + AMPLITUDE / 2
    phase = np.arcsin(0.5) / (2 * np.pi)
    rising = waveform.crossings(time, values, level, "rise")
    np.testing.assert_allclose(rising, expected_edges(phase, time[-1]), rtol=0, atol=20e-15)


def test_no_crossing_gives_empty_array(ring):
    time, values = ring
    assert len(waveform.crossings(time, values, OFFSET + 2 * AMPLITUDE, "rise")) == 0


def test_touch_from_above_is_no_crossing():
    time = np.arange(5.0)
    values = np.array([1.0, 0.0, 1.0, 0.0, 1.0])
    assert len(waveform.crossings(time, values, 0.0, "rise")) == 0
    assert len(waveform.crossings(time, values, 0.0, "fall")) == 0


def test_unknown_direction_raises(ring):
    with pytest.raises(MeasurementError, match="not 'rise' or 'fall'"):
        waveform.crossings(*ring, OFFSET, "up")


def test_periods(ring):
    time, values = ring
    intervals = waveform.periods(waveform.crossings(time, values, OFFSET, "rise"))
    np.testing.assert_allclose(intervals, 1 / FREQUENCY, rtol=1e-4)


def test_periods_of_unordered_times_raise():
    with pytest.raises(MeasurementError):
        waveform.periods([1e-9, 0.5e-9, 2e-9])
    with pytest.raises(MeasurementError):
        waveform.periods([1e-9])


def test_slew_at_crossings(ring):
    time, values = ring
    slew = 2 * np.pi * FREQUENCY * AMPLITUDE
    rising = waveform.crossings(time, values, OFFSET, "rise")
    falling = waveform.crossings(time, values, OFFSET, "fall")
    np.testing.assert_allclose(waveform.slew_at(time, values, rising), slew, rtol=1e-3)
    np.testing.assert_allclose(waveform.slew_at(time, values, falling), -slew, rtol=1e-3)


def test_slew_outside_waveform_raises(ring):
    time, values = ring
    with pytest.raises(MeasurementError, match="outside"):
        waveform.slew_at(time, values, [time[-1] + 1e-12])


@pytest.mark.parametrize("time, values", [
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
])
def test_bad_series_raise(time, values):
    with pytest.raises(MeasurementError):
        waveform.crossings(time, values, 0.5, "rise")


def test_ngspice_sine(raw_folder):
    plot = rawfile.read(raw_folder / "rc_tran_binary.raw")
    rising = waveform.crossings(plot.time, plot["v(in)"], OFFSET, "rise")
    assert len(rising) == 8
    np.testing.assert_allclose(waveform.periods(rising), 1 / FREQUENCY, rtol=1e-4)
    slew = waveform.slew_at(plot.time, plot["v(in)"], rising)
    np.testing.assert_allclose(slew, 2 * np.pi * FREQUENCY * AMPLITUDE, rtol=1e-3)
