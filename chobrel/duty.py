"""Duty cycle of a clock."""

import math

import numpy as np

from chobrel import MeasurementError, rawfile, waveform

MIN_CYCLES = 4

# A cycle further than this from the median period is a glitch or a lost edge
PERIOD_TOLERANCE = 0.2


def duty_pct(time, values, level, start, stop):
    """Share of time above level over the whole cycles between start and stop, in percent, and the cycle count.

    Cycles run from one rising crossing to the next, and each must hold exactly one falling crossing and
    lie within PERIOD_TOLERANCE of the median period.
    """
    time, values = waveform.as_series(time, values)
    if not start < stop:
        raise MeasurementError(f"window [{start}, {stop}] is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window [{start}, {stop}] lies outside the data [{time[0]}, {time[-1]}]")
    rises = waveform.crossings(time, values, level, "rise")
    falls = waveform.crossings(time, values, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < MIN_CYCLES + 1:
        raise MeasurementError(f"{max(len(rises) - 1, 0)} whole cycles between {start:.4g} and {stop:.4g} s, "
                               f"fewer than {MIN_CYCLES}")

    # Refuse cycles that a glitch split or a lost edge joined
    periods = np.diff(rises)
    median = np.median(periods)
    if np.any(np.abs(periods / median - 1) > PERIOD_TOLERANCE):
        raise MeasurementError(f"cycles of {periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps, more than "
                               f"{100 * PERIOD_TOLERANCE:.0f} % from their median {median * 1e12:.1f} ps")

    # Pair each cycle's rise with its one fall
    high = 0.0
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling crossings in the cycle from {begin:.6g} s")
        high += inside[0] - begin
    return 100 * high / (rises[-1] - rises[0]), len(rises) - 1


def duty_error_pct(duty):
    """Distance of a duty cycle from 50 %, in points."""
    if not math.isfinite(duty) or not 0 < duty < 100:
        raise MeasurementError(f"duty cycle {duty!r} % is not a measured value")
    return abs(duty - 50.0)


def from_raw(path, node, level, start, stop):
    """Duty cycle and cycle count of one node of a transient raw file."""
    raw = rawfile.read(path)
    return duty_pct(raw.time, raw[node], level, start, stop)


def worst(errors):
    """Key and value of the largest duty error."""
    if not errors:
        raise MeasurementError("no duty errors to pick the worst of")
    for key, value in errors.items():
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value >= 0):
            raise MeasurementError(f"duty error {value!r} of {key} is not a distance")
    key = max(errors, key=lambda item: errors[item])
    return key, float(errors[key])
