"""Oscillator tuning measurements."""

import math

import numpy as np

from chobrel import MeasurementError
from chobrel.counting import CONTROL_RANGE

# Drift is taken 20 C from the corner, toward the middle of -40 to 125 C
DRIFT_SPAN = 20.0
MIDDLE_TEMPERATURE = (-40.0 + 125.0) / 2


def _finite_array(values, name, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a list of numbers: {error}") from None
    if array.ndim != 1 or len(array) == 0:
        raise MeasurementError(f"{name} is not a flat list of numbers")
    if length is not None and len(array) != length:
        raise MeasurementError(f"{name} holds {len(array)} values, not {length}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def band_table(low, high):
    """Check the frequencies of every band at the bottom and top of the control range."""
    low = _finite_array(low, "band frequencies at the bottom of the control range")
    high = _finite_array(high, "band frequencies at the top of the control range", len(low))
    if len(low) < 2:
        raise MeasurementError("a band table needs at least two bands")
    if np.any(low <= 0):
        raise MeasurementError("a band frequency is not positive")
    tuning = high - low
    if np.any(tuning <= 0):
        band = int(np.flatnonzero(tuning <= 0)[0])
        raise MeasurementError(f"band {band} does not tune up with the control voltage")
    return low, high


def overlaps_pct(low, high):
    """Overlap of each code with the next, as a share of the lower code's tuning range.

    The codes are taken in code order, not sorted by frequency, so a code
    whose successor runs slower shows as a negative overlap of more than 100 %.
    """
    low, high = band_table(low, high)
    return 100 * (high[:-1] - low[1:]) / (high[:-1] - low[:-1])


def tuning_pct(low, high):
    """Tuning range of each band, as a share of its frequency at the bottom of the range."""
    low, high = band_table(low, high)
    return 100 * (high / low - 1)


def control_share_pct(vctrl, vdd):
    """Control voltage as a share of the control range, 2/7 to 5/7 of vdd."""
    if not (math.isfinite(vctrl) and math.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"control voltage {vctrl} V at vdd {vdd} V")
    bottom, top = (fraction * vdd for fraction in CONTROL_RANGE)
    return 100 * (vctrl - bottom) / (top - bottom)


def tuning_curve(voltages, frequencies):
    """Check a tuning curve: rising voltages, frequencies that rise with them."""
    voltages = _finite_array(voltages, "control voltages")
    frequencies = _finite_array(frequencies, "curve frequencies", len(voltages))
    if len(voltages) < 3:
        raise MeasurementError(f"a tuning curve needs at least three points, not {len(voltages)}")
    if np.any(np.diff(voltages) <= 0):
        raise MeasurementError("control voltages of a tuning curve do not rise")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("frequency does not rise with the control voltage")
    return voltages, frequencies


def _local_quadratic(voltages, frequencies, at):
    """Quadratic through the three points of the curve nearest to at."""
    nearest = np.argsort(np.abs(voltages - at), kind="stable")[:3]
    nearest.sort()
    centre = voltages[nearest[1]]
    return np.polyfit(voltages[nearest] - centre, frequencies[nearest], 2), centre


def lock_voltage(voltages, frequencies, target):
    """Control voltage at which the curve reaches target.

    Inside the curve the voltage comes from the quadratic through the three
    points nearest the crossing. Outside it the end segment is extended in a
    straight line, so a target beyond the range gives a voltage beyond it.
    """
    voltages, frequencies = tuning_curve(voltages, frequencies)
    if not (math.isfinite(target) and target > 0):
        raise MeasurementError(f"target frequency {target}")

    # Extend the end segments
    if target <= frequencies[0] or target >= frequencies[-1]:
        pair = slice(0, 2) if target <= frequencies[0] else slice(-2, None)
        (v0, v1), (f0, f1) = voltages[pair], frequencies[pair]
        return float(v0 + (target - f0) * (v1 - v0) / (f1 - f0))

    # Solve the local quadratic inside the bracketing segment
    index = int(np.searchsorted(frequencies, target)) - 1
    low, high = voltages[index], voltages[index + 1]
    guess = low + (target - frequencies[index]) * (high - low) / (frequencies[index + 1] - frequencies[index])
    (curvature, slope, offset), centre = _local_quadratic(voltages, frequencies, guess)
    roots = np.roots([curvature, slope, offset - target]) + centre
    roots = [root.real for root in np.atleast_1d(roots)
             if abs(root.imag) < 1e-12 * max(1.0, abs(root.real)) and low - 1e-12 <= root.real <= high + 1e-12]
    if len(roots) != 1:
        return float(guess)
    return float(roots[0])


def local_slope(voltages, frequencies, at):
    """Slope of the curve at a control voltage, from the quadratic through its three nearest points."""
    voltages, frequencies = tuning_curve(voltages, frequencies)
    if not math.isfinite(at):
        raise MeasurementError(f"control voltage {at}")
    (curvature, slope, _), centre = _local_quadratic(voltages, frequencies, at)
    return float(2 * curvature * (at - centre) + slope)


def drift_temperature(temperature):
    """The second temperature of the drift run: 20 C from the corner toward the middle of the range."""
    if not math.isfinite(temperature):
        raise MeasurementError(f"temperature {temperature}")
    return temperature + DRIFT_SPAN if temperature < MIDDLE_TEMPERATURE else temperature - DRIFT_SPAN


def drift_ppm_per_c(frequency, temperature, other_frequency, other_temperature):
    """Frequency drift per degree at fixed codes and control voltage, in ppm of the corner's frequency."""
    values = (frequency, temperature, other_frequency, other_temperature)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasurementError(f"drift inputs {values} are not all finite numbers")
    if frequency <= 0 or other_frequency <= 0:
        raise MeasurementError("a drift frequency is not positive")
    if other_temperature == temperature:
        raise MeasurementError("drift needs two different temperatures")
    return 1e6 * (other_frequency / frequency - 1) / (other_temperature - temperature)


def pick(values, worst):
    """The key and value of the worst entry of a dict: "lowest", "highest" or "largest" in magnitude."""
    if not values:
        raise MeasurementError("nothing to pick the worst of")
    for key, value in values.items():
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
            raise MeasurementError(f"value {value!r} of {key} is not a finite number")
    order = {"lowest": lambda item: item[1], "highest": lambda item: -item[1],
             "largest": lambda item: -abs(item[1])}
    if worst not in order:
        raise MeasurementError(f"no worst called {worst!r}")
    key, value = min(values.items(), key=order[worst])
    return key, float(value)
