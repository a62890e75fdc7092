"""Reference spur of the locked output."""

from typing import NamedTuple

import numpy as np

from chobrel import MeasurementError
from chobrel.waveform import as_series

CARRIER_BAND_HZ = (3e9, 6e9)

# Sample far above 32 points a ring period, because clk_out is nearly square
# and its aliased harmonics must stay well below the sidebands.
POINTS_PER_REFERENCE_PERIOD = 4096


class Spur(NamedTuple):
    dbc: float
    side: str


def settled_periods(end, settled, reference_frequency, most):
    """Whole reference periods from the settled instant to the record's end, at most `most`."""
    if not (np.isfinite(end) and np.isfinite(settled) and reference_frequency > 0 and most >= 2):
        raise MeasurementError(f"record end {end}, settled instant {settled} or {most} periods are not usable")
    return int(min(most, max(np.floor((end - settled) * reference_frequency + 1e-9), 0)))


def spur_dbc(time, values, reference_frequency, periods, settled=None):
    """Return the larger reference sideband of the carrier as a Spur.

    The last `periods` whole reference periods are resampled uniformly and
    transformed with no window. In lock the record holds exactly N x periods
    ring cycles, so the carrier and its sidebands each fall on one bin. A
    window that would begin before the settled instant raises, because a
    ring still settling leaks into the sideband bins by about
    20 log10(df / f_ref) for a frequency offset df.
    """
    time, values = as_series(time, values)
    if not (reference_frequency > 0 and int(periods) == periods and periods >= 2):
        raise MeasurementError(
            f"reference frequency {reference_frequency} or period count {periods} is not usable")
    periods = int(periods)
    length = periods / reference_frequency
    start = time[-1] - length
    if start < time[0]:
        raise MeasurementError(
            f"record holds {(time[-1] - time[0]) * reference_frequency:.2f} reference "
            f"periods, {periods} are asked")
    if settled is not None and start < settled - 1e-15:
        raise MeasurementError(
            f"the window of {periods} periods begins {(settled - start) * 1e9:.3f} ns before the run settles")

    # Resample the record
    count = periods * POINTS_PER_REFERENCE_PERIOD
    grid = start + np.arange(count) * (length / count)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, values)))

    # Find the carrier
    bin_hz = reference_frequency / periods
    first = int(np.ceil(CARRIER_BAND_HZ[0] / bin_hz))
    last = int(np.floor(CARRIER_BAND_HZ[1] / bin_hz))
    carrier = first + int(np.argmax(spectrum[first:last + 1]))
    harmonic = round(carrier / periods)
    if abs(carrier - harmonic * periods) > 1:
        raise MeasurementError(
            f"carrier at {carrier * bin_hz / 1e9:.4f} GHz is not a multiple of "
            f"{reference_frequency / 1e6:g} MHz")

    # Compare the sidebands with the carrier
    with np.errstate(divide="ignore"):
        lower = 20 * np.log10(spectrum[carrier - periods] / spectrum[carrier])
        upper = 20 * np.log10(spectrum[carrier + periods] / spectrum[carrier])
    if not (np.isfinite(lower) and np.isfinite(upper)):
        raise MeasurementError("a sideband or the carrier is exactly zero")
    return larger_sideband(lower, upper)


def larger_sideband(lower_dbc, upper_dbc):
    """Return the worse of the two sidebands as a Spur (lower wins a tie)."""
    if upper_dbc > lower_dbc:
        return Spur(float(upper_dbc), "upper")
    return Spur(float(lower_dbc), "lower")
