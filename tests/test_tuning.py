"""Tests of the oscillator tuning measurements."""

import math

import numpy as np
import pytest

from chobrel import MeasurementError, tuning

STEP = 1.025
TUNING = 0.10


def geometric_bands(step=STEP, tuning_share=TUNING, count=32, base=3.0e9):
    low = base * step ** np.arange(count)
    return low, low * (1 + tuning_share)


def crossed(values, first, second):
    """Values reordered as a bank whose band bits first and second are swapped."""
    def swap(code):
        one, other = code >> first & 1, code >> second & 1
        code &= ~(1 << first | 1 << second)
        return code | other << first | one << second
    return np.array([values[swap(code)] for code in range(len(values))])


def test_overlap_of_a_geometric_bank():
    print("bands 2.5 % apart that tune 10 % overlap by 75 %, and by 87.5 % when they tune 20 %")
    low, high = geometric_bands()
    assert tuning.overlaps_pct(low, high) == pytest.approx(np.full(31, 75.0))
    low, high = geometric_bands(tuning_share=0.20)
    assert tuning.overlaps_pct(low, high) == pytest.approx(np.full(31, 87.5))


def test_overlap_uses_the_lower_band_of_each_pair():
    print("a band whose tuning range is halved reads its own overlap, not its neighbour's")
    low, high = geometric_bands()
    high[10] = low[10] * (1 + TUNING / 2)
    overlaps = tuning.overlaps_pct(low, high)
    assert overlaps[10] == pytest.approx(100 * (1.05 - STEP) / 0.05)
    assert overlaps[9] == pytest.approx(75.0)
    assert overlaps[11] == pytest.approx(75.0)


def test_overlap_shows_a_band_twice_too_fast():
    print("one band at twice its frequency gives a negative overlap below it")
    low, high = geometric_bands()
    low[20], high[20] = 2 * low[20], 2 * high[20]
    overlaps = tuning.overlaps_pct(low, high)
    assert overlaps[19] < -500
    assert overlaps[20] > 100


def test_crossed_band_bits_show_in_code_order():
    print("band bits 3 and 4 crossed: codes 7 to 8 and 23 to 24 jump 9 steps, an overlap of about -149 %")
    low, high = geometric_bands()
    overlaps = tuning.overlaps_pct(crossed(low, 3, 4), crossed(high, 3, 4))
    jump = 100 * (1 + TUNING - STEP ** 9) / TUNING
    assert overlaps.min() == pytest.approx(jump)
    assert overlaps[[7, 23]] == pytest.approx([jump, jump])
    assert np.sum(overlaps < 0) == 2


def test_swapped_band_ends_fail():
    print("ends swapped (a band that tunes down) and a band of zero range fail")
    low, high = geometric_bands()
    with pytest.raises(MeasurementError):
        tuning.overlaps_pct(high, low)
    high[3] = low[3]
    with pytest.raises(MeasurementError):
        tuning.overlaps_pct(low, high)


@pytest.mark.parametrize("low, high", [
    ([3e9, math.nan], [3.3e9, 3.4e9]),
    ([3e9, 3.1e9, 3.2e9], [3.3e9, 3.4e9]),
    ([], []),
    ([3e9], [3.3e9]),
    ([3e9, -3.1e9], [3.3e9, 3.4e9]),
    (["3e9", "garbled"], [3.3e9, 3.4e9]),
    ([[3e9, 3.1e9]], [[3.3e9, 3.4e9]]),
])
def test_bad_band_tables_fail(low, high):
    print(f"band table {low} / {high} fails")
    with pytest.raises(MeasurementError):
        tuning.overlaps_pct(low, high)


def test_tuning_range():
    print("a band from 3.0 to 3.3 GHz tunes 10 %")
    assert tuning.tuning_pct([3.0e9, 3.2e9], [3.3e9, 3.68e9]) == pytest.approx([10.0, 15.0])


def test_control_share_follows_vdd():
    print("2/7, 1/2 and 5/7 of vdd are 0, 50 and 100 % of the control range at 0.665 and 0.735 V")
    for vdd in (0.665, 0.735):
        assert tuning.control_share_pct(2 / 7 * vdd, vdd) == pytest.approx(0.0, abs=1e-9)
        assert tuning.control_share_pct(vdd / 2, vdd) == pytest.approx(50.0)
        assert tuning.control_share_pct(5 / 7 * vdd, vdd) == pytest.approx(100.0)
    assert tuning.control_share_pct(0.23, 0.70) == pytest.approx(10.0)
    assert tuning.control_share_pct(0.47, 0.70) == pytest.approx(90.0)
    with pytest.raises(MeasurementError):
        tuning.control_share_pct(math.nan, 0.7)
    with pytest.raises(MeasurementError):
        tuning.control_share_pct(0.3, 0.0)


VOLTAGES = np.array([0.20, 0.25, 0.35, 0.45, 0.50])


def quadratic(voltage):
    return 4.0e9 + 1.4e9 * (voltage - 0.35) + 0.8e9 * (voltage - 0.35) ** 2


def test_lock_voltage_on_a_quadratic_curve():
    print("a quadratic curve is solved exactly between points and at a point")
    frequencies = quadratic(VOLTAGES)
    for voltage in (0.212, 0.30, 0.35, 0.41, 0.487):
        assert tuning.lock_voltage(VOLTAGES, frequencies, quadratic(voltage)) == pytest.approx(voltage, abs=1e-9)


def test_lock_voltage_beyond_the_curve_is_beyond_the_range():
    print("a target past either end gives a voltage past that end, on the end segment's line")
    frequencies = 4.0e9 + 1.4e9 * (VOLTAGES - 0.35)
    assert tuning.lock_voltage(VOLTAGES, frequencies, 4.0e9 + 1.4e9 * (0.17 - 0.35)) == pytest.approx(0.17)
    assert tuning.lock_voltage(VOLTAGES, frequencies, 4.0e9 + 1.4e9 * (0.53 - 0.35)) == pytest.approx(0.53)


def test_local_slope_on_a_quadratic_curve():
    print("the slope of the quadratic is 1.4 GHz/V at 0.35 V and 1.376 GHz/V at 0.335 V")
    frequencies = quadratic(VOLTAGES)
    assert tuning.local_slope(VOLTAGES, frequencies, 0.35) == pytest.approx(1.4e9)
    assert tuning.local_slope(VOLTAGES, frequencies, 0.335) == pytest.approx(1.4e9 - 2 * 0.8e9 * 0.015)
    assert tuning.local_slope(VOLTAGES, 2 * frequencies, 0.35) == pytest.approx(2.8e9)


@pytest.mark.parametrize("voltages, frequencies", [
    (VOLTAGES, [4.0e9, 4.1e9, 4.05e9, 4.2e9, 4.3e9]),
    (VOLTAGES, [4.3e9, 4.2e9, 4.1e9, 4.0e9, 3.9e9]),
    (VOLTAGES[::-1], quadratic(VOLTAGES)),
    (VOLTAGES, [4.0e9, 4.1e9, math.nan, 4.2e9, 4.3e9]),
    (VOLTAGES, [4.0e9, 4.1e9, 4.2e9, 4.3e9]),
    (VOLTAGES[:2], [4.0e9, 4.1e9]),
    (VOLTAGES, None),
])
def test_bad_tuning_curves_fail(voltages, frequencies):
    print(f"curve {frequencies} against {voltages} fails")
    with pytest.raises(MeasurementError):
        tuning.lock_voltage(voltages, frequencies, 4.15e9)
    with pytest.raises(MeasurementError):
        tuning.local_slope(voltages, frequencies, 0.35)


def test_bad_targets_fail():
    print("a target of NaN, zero or minus one fails")
    for target in (math.nan, 0.0, -1.0):
        with pytest.raises(MeasurementError):
            tuning.lock_voltage(VOLTAGES, quadratic(VOLTAGES), target)


def test_drift_temperature_moves_toward_the_middle():
    print("25 C goes to 45 C, 125 C to 105 C, -40 C to -20 C")
    assert tuning.drift_temperature(25.0) == 45.0
    assert tuning.drift_temperature(125.0) == 105.0
    assert tuning.drift_temperature(-40.0) == -20.0


def test_drift_sign_and_size():
    print("4.2 GHz to 4.1916 GHz over 20 C up is -100 ppm/C, and the reverse order reads the same slope")
    assert tuning.drift_ppm_per_c(4.2e9, 25.0, 4.1916e9, 45.0) == pytest.approx(-100.0)
    assert tuning.drift_ppm_per_c(4.2e9, 125.0, 4.2084e9, 105.0) == pytest.approx(-100.0)
    assert tuning.drift_ppm_per_c(4.2e9, 25.0, 4.2084e9, 45.0) == pytest.approx(100.0)
    for bad in ((4.2e9, 25.0, math.nan, 45.0), (4.2e9, 25.0, 4.2e9, 25.0), (0.0, 25.0, 4.2e9, 45.0),
                (4.2e9, 25.0, "4.2e9", 45.0)):
        with pytest.raises(MeasurementError):
            tuning.drift_ppm_per_c(*bad)


@pytest.mark.parametrize("values", [{12: 31.0, 16: 58.0, 14: 44.0}, {16: 58.0, 14: 44.0, 12: 31.0}])
def test_worst_pickers_in_both_orders(values):
    print(f"lowest, highest and largest of {values}")
    assert tuning.pick(values, "lowest") == (12, 31.0)
    assert tuning.pick(values, "highest") == (16, 58.0)
    assert tuning.pick(values, "largest") == (16, 58.0)


@pytest.mark.parametrize("values", [{"a": -250.0, "b": 120.0}, {"b": 120.0, "a": -250.0}])
def test_largest_drift_keeps_its_sign(values):
    print(f"the largest of {values} in magnitude is -250")
    assert tuning.pick(values, "largest") == ("a", -250.0)
    assert tuning.pick(values, "lowest") == ("a", -250.0)
    assert tuning.pick(values, "highest") == ("b", 120.0)


@pytest.mark.parametrize("values, worst", [({}, "lowest"), ({1: math.nan, 2: 3.0}, "lowest"),
                                           ({1: "3"}, "highest"), ({1: 3.0}, "middle")])
def test_bad_picks_fail(values, worst):
    print(f"picking the {worst} of {values} fails")
    with pytest.raises(MeasurementError):
        tuning.pick(values, worst)
