"""Loop filter fit from an .ac run."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from chobrel import MeasurementError

SWEEP = (10e3, 10e9, 10)
SOURCE_OHMS = 200

# A fit whose impedance misses the simulated one by more than this is not an R-C1-C2 network
MISFIT_LIMIT = 0.03


@dataclass(frozen=True)
class FilterFit:
    r_ohm: float
    c1_farad: float
    c2_farad: float
    misfit: float


def impedance(r_ohm, c1_farad, c2_farad, frequency_hz):
    """Z of R in series with C1, the pair shunted by C2."""
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    return 1 / (s * c2_farad + 1 / (r_ohm + 1 / (s * c1_farad)))


def fit(frequency_hz, impedance_ohm):
    """R, C1 and C2 that best match an impedance sweep.

    The start comes from the sweep's ends (C1 + C2 at the lowest frequency,
    R and C2 at the highest), and the fit then minimises the relative error
    of Z over every point.
    """
    frequency = np.asarray(frequency_hz)
    measured = np.asarray(impedance_ohm)
    if frequency.ndim != 1 or frequency.shape != measured.shape:
        raise MeasurementError(f"{frequency.size} frequencies against {measured.size} impedances")
    if frequency.size < 6:
        raise MeasurementError(f"an impedance sweep of {frequency.size} points is too short to fit")
    if np.any(np.iscomplex(frequency)):
        raise MeasurementError("frequencies are complex")
    frequency = frequency.real.astype(float)
    measured = measured.astype(complex)
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(measured))):
        raise MeasurementError("impedance sweep holds non-finite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    if np.any(measured == 0):
        raise MeasurementError("impedance sweep holds a zero")
    if frequency[-1] / frequency[0] < 1e4:
        raise MeasurementError(
            f"sweep from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz is too narrow to separate R, C1 and C2")

    # Start from the sweep's ends
    admittance = 1 / measured
    omega = 2 * math.pi * frequency
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    conductance = admittance[-1].real
    if not (total > c2 > 0 and conductance > 0):
        raise MeasurementError("the sweep does not look like a series R-C1 branch beside a shunt C2")
    start = np.log([1 / conductance, total - c2, c2])

    # Fit on log values so every parameter stays positive
    def residual(logs):
        error = impedance(*np.exp(logs), frequency) / measured - 1
        return np.concatenate([error.real, error.imag])

    found = optimize.least_squares(residual, start, x_scale=1.0, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    r, c1, c2 = np.exp(found.x)
    misfit = float(np.max(np.abs(impedance(r, c1, c2, frequency) / measured - 1)))
    if misfit > MISFIT_LIMIT:
        raise MeasurementError(f"the best R-C1-C2 fit misses the sweep by {100 * misfit:.1f} %")
    return FilterFit(float(r), float(c1), float(c2), misfit)


def deck(vdd_level="{vdd/2}"):
    """loop_filter with no preset, an .ac current probe into vctrl and 1 GOhm to hold its level."""
    start, stop, per_decade = SWEEP
    lines = ["vdd vdd 0 {vdd}",
             *[f"v{name} {name}_source 0 0\nr{name} {name}_source {name} {SOURCE_OHMS}"
               for name in ("preset_low", "preset_mid", "preset_high")],
             "iprobe 0 vctrl dc 0 ac 1",
             "rhold vctrl hold_level 1g",
             f"vhold hold_level 0 {vdd_level}",
             "xfilter vdd 0 vctrl preset_low preset_mid preset_high loop_filter",
             f".ac dec {per_decade} {start:g} {stop:g}"]
    return "\n".join(lines)


def measure(bench):
    """Run the .ac deck on a Bench and fit R, C1 and C2."""
    raw, _ = bench.simulate("filter_ac", deck(), ["v(vctrl)"], options="")
    if raw.names[0] != "frequency":
        raise MeasurementError(f"the filter run wrote a '{raw.plotname}' plot, not an .ac sweep")
    return fit(raw["frequency"], raw["v(vctrl)"])
