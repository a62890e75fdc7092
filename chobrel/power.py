"""Average supply power."""

import numpy as np

from chobrel import MeasurementError
from chobrel.waveform import as_series


def average_power_mw(time, supply_current, supply_voltage, start, stop):
    """Return the mean of -I x V over [start, stop] in mW.

    ngspice gives the current into the positive terminal of a voltage source,
    so a supply that delivers power has a negative current and a positive
    result.
    """
    time, current = as_series(time, supply_current)
    voltage = np.broadcast_to(np.asarray(supply_voltage, dtype=float), time.shape)
    if not np.all(np.isfinite(voltage)):
        raise MeasurementError("supply voltage holds non-finite values")
    if not start < stop:
        raise MeasurementError(f"window [{start}, {stop}] is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window [{start}, {stop}] lies outside the data [{time[0]}, {time[-1]}]")

    # Cut the window with interpolated ends
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = -np.interp(grid, time, current) * np.interp(grid, time, voltage)

    return np.trapezoid(power, grid) / (stop - start) * 1e3
