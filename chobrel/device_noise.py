"""Reading .noise sweeps into white and flicker parts."""

import numpy as np

from chobrel import MeasurementError, rawfile

TOTAL = "onoise_spectrum"
INPUT = "inoise_spectrum"
FLICKER_SUFFIX = "_1overf"

# A device's flicker part must fall as 1/f within this share between two decades
FLICKER_SLOPE_TOLERANCE = 0.2


def flicker_vector(device):
    return f"onoise_{device}{FLICKER_SUFFIX}"


def sweeps(path, count):
    """The noise plots appended to one raw file, which must number exactly count."""
    plots = [plot for plot in rawfile.read_all(path)]
    if len(plots) != count:
        raise MeasurementError(f"{path}: {len(plots)} noise sweeps, expected {count}")
    for plot in plots:
        if plot.names[0] != "frequency" or TOTAL not in plot.names:
            raise MeasurementError(f"{path}: plot '{plot.plotname}' is not a noise spectrum")
    return plots


def _density(plot, name):
    values = np.real(np.asarray(plot[name]))
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasurementError(f"{plot.path}: {name} holds non-finite or negative densities")
    return values ** 2


def _index(frequency, wanted):
    index = int(np.argmin(np.abs(np.log(frequency / wanted))))
    if abs(frequency[index] / wanted - 1) > 1e-6:
        raise MeasurementError(f"the sweep has no point at {wanted:.3g} Hz")
    return index


def split(plot, devices, white_hz, flicker_hz):
    """White density of the whole output at white_hz, and each device's flicker coefficient.

    The densities are squared from ngspice's root densities. The white part
    is the total less every device's flicker part at white_hz. A device's
    flicker coefficient is its flicker density times frequency at
    flicker_hz, checked against the next decade up for a 1/f slope.
    """
    frequency = np.real(np.asarray(plot["frequency"]))
    if frequency.ndim != 1 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{plot.path}: frequencies do not rise")
    at_white, at_flicker = _index(frequency, white_hz), _index(frequency, flicker_hz)
    above = _index(frequency, flicker_hz * 10)
    total = _density(plot, TOTAL)
    flicker = np.array([_density(plot, flicker_vector(device)) for device in devices])
    white = total[at_white] - flicker[:, at_white].sum()
    if not white > 0:
        raise MeasurementError(f"{plot.path}: no white noise left at {white_hz:.3g} Hz")
    coefficients = flicker[:, at_flicker] * frequency[at_flicker]
    upper = flicker[:, above] * frequency[above]
    scale = max(float(coefficients.max()), 1e-300)
    strong = coefficients > 1e-3 * scale
    if np.any(np.abs(upper[strong] / coefficients[strong] - 1) > FLICKER_SLOPE_TOLERANCE):
        raise MeasurementError(f"{plot.path}: a device's flicker noise does not fall as 1/f")
    return float(white), coefficients


def interpolate(frequency, density, at):
    """A density read at other frequencies, linearly on log axes and flat beyond the ends."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise MeasurementError("a density needs matching frequencies, two or more")
    if np.any(np.diff(frequency) <= 0) or not np.all(density > 0):
        raise MeasurementError("frequencies must rise and densities be positive")
    return np.exp(np.interp(np.log(np.asarray(at, dtype=float)), np.log(frequency), np.log(density)))


def shares(plots, devices):
    """Each device's share of the output noise power in each sweep, as an array of sweeps, devices and frequencies."""
    found = []
    for plot in plots:
        total = _density(plot, TOTAL)
        if not np.all(total > 0):
            raise MeasurementError(f"{plot.path}: the output noise is zero at some frequency")
        parts = np.array([_density(plot, f"onoise_{device}") for device in devices])
        if np.any(parts.sum(axis=0) > total * (1 + 1e-3)):
            raise MeasurementError(f"{plot.path}: the devices' noise adds up to more than the output's")
        found.append(parts / total)
    return np.array(found)


def interpolate_share(frequency, share, at):
    """A share of noise power read at other frequencies, linearly in share on a log axis of frequency."""
    frequency, share = np.asarray(frequency, dtype=float), np.asarray(share, dtype=float)
    if frequency.ndim != 1 or frequency.shape != share.shape or len(frequency) < 2:
        raise MeasurementError("a share needs matching frequencies, two or more")
    if np.any(np.diff(frequency) <= 0) or np.any(share < 0) or np.any(share > 1 + 1e-3):
        raise MeasurementError("frequencies must rise and shares lie between 0 and 1")
    return np.interp(np.log(np.asarray(at, dtype=float)), np.log(frequency), share)
