"""Impulse sensitivity of the ring and its phase noise."""

import math
from dataclasses import dataclass

import numpy as np

from chobrel import MeasurementError


@dataclass(frozen=True)
class Sensitivity:
    """Phase shift per charge over one ring cycle.

    phases are shares of the period after the quiet ring's rising zero
    crossing of out_p - out_n, and values are radians of phase advance per
    coulomb put into the node, so a kick that makes the ring early is
    positive.
    """

    phases: np.ndarray
    values: np.ndarray
    period_s: float

    def at(self, phases):
        """Periodic linear interpolation at any phase."""
        phases = np.mod(np.asarray(phases, dtype=float), 1.0)
        return np.interp(phases, self.phases, self.values, period=1.0)

    @property
    def rms(self):
        grid = np.arange(1024) / 1024
        return float(np.sqrt(np.mean(self.at(grid) ** 2)))

    @property
    def dc(self):
        grid = np.arange(1024) / 1024
        return float(np.mean(self.at(grid)))


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} must be a finite series")
    return values


def pair_crossings(quiet, kicked, period):
    """Kicked crossing time less the quiet one, crossing by crossing.

    Each quiet crossing takes the nearest kicked crossing, which must lie
    within a quarter period, since a kick moves the ring by far less.
    """
    quiet, kicked = _finite(quiet, "quiet crossings"), _finite(kicked, "kicked crossings")
    if len(quiet) < 4 or len(kicked) < 4:
        raise MeasurementError(f"{len(quiet)} quiet and {len(kicked)} kicked crossings, too few")
    index = np.clip(np.searchsorted(kicked, quiet), 1, len(kicked) - 1)
    nearer = np.where(np.abs(kicked[index - 1] - quiet) < np.abs(kicked[index] - quiet), index - 1, index)
    shifts = kicked[nearer] - quiet
    if np.any(np.abs(shifts) > period / 4):
        worst = float(np.max(np.abs(shifts)))
        raise MeasurementError(f"a kicked crossing lies {worst * 1e12:.1f} ps from its quiet one, "
                               f"over a quarter of the {period * 1e12:.1f} ps period")
    return shifts


def sensitivity(quiet, kicked, kick_times, charge, settle_cycles=1.5):
    """Phase shift per charge of each kick, from the crossings of a kicked and a quiet ring.

    quiet and kicked are the rising crossings of the two rings in one run,
    kick_times the centre of each kick, and charge the kick's charge. Each
    kick's shift is the mean lag over the crossings from settle_cycles after
    it to the next kick, less the same mean before it. The kick's phase is
    taken on the kicked ring, which lags the quiet one by the earlier kicks.
    The period is the quiet ring's over its last eight cycles.
    """
    quiet, kicked = _finite(quiet, "quiet crossings"), _finite(kicked, "kicked crossings")
    kick_times = _finite(kick_times, "kick times")
    if not (math.isfinite(charge) and charge != 0):
        raise MeasurementError(f"kick charge is {charge}")
    if len(kick_times) < 2 or np.any(np.diff(kick_times) <= 0):
        raise MeasurementError("kicks must be two or more, in time order")
    if len(quiet) < 4 or np.any(np.diff(quiet) <= 0):
        raise MeasurementError("quiet crossings must be four or more, in time order")
    period = float(np.mean(np.diff(quiet[-9:])))
    lag = pair_crossings(quiet, kicked, period)

    # Mean lag in each quiet stretch between kicks
    bounds = np.concatenate((kick_times, [np.inf]))
    levels = []
    first = quiet < kick_times[0]
    if np.count_nonzero(first) < 1:
        raise MeasurementError("no crossing comes before the first kick")
    levels.append(float(np.mean(lag[first][-2:])))
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = (quiet > start + settle_cycles * period) & (quiet < stop)
        if np.count_nonzero(inside) < 1:
            raise MeasurementError(f"no settled crossing follows the kick at {start * 1e9:.4f} ns")
        levels.append(float(np.mean(lag[inside])))
    levels = np.array(levels)

    # Phase of each kick on the kicked ring, and its shift
    phases = phase_of(kick_times - levels[:-1], quiet)
    values = -2 * math.pi * np.diff(levels) / period / charge
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise MeasurementError("two kicks fall on the same phase")
    return Sensitivity(phases, values, period)


def phase_of(times, crossings):
    """Share of the local period after the last crossing before each time."""
    times, crossings = _finite(times, "times"), _finite(crossings, "crossings")
    if len(crossings) < 2 or np.any(np.diff(crossings) <= 0):
        raise MeasurementError("crossings must be two or more, in time order")
    index = np.searchsorted(crossings, times, side="right") - 1
    if np.any(index < 0) or np.any(index >= len(crossings) - 1):
        raise MeasurementError("a time lies outside the crossings that frame it")
    start, stop = crossings[index], crossings[index + 1]
    return (times - start) / (stop - start)


def node_delay(time, reference, node, period):
    """Delay d in [0, period) for which node(t) is closest to reference(t - d).

    Both waveforms are read over their last whole period on a uniform grid
    and compared by circular cross-correlation, refined by a parabola.
    """
    time = _finite(time, "time")
    reference, node = _finite(reference, "reference waveform"), _finite(node, "node waveform")
    if not (len(time) == len(reference) == len(node)) or len(time) < 3:
        raise MeasurementError("waveforms and time must match, three points or more")
    if not (period > 0 and time[-1] - time[0] >= period):
        raise MeasurementError("the waveforms are shorter than one period")
    points = 512
    grid = time[-1] - period + np.arange(points) * period / points
    a = np.interp(grid, time, reference)
    b = np.interp(grid, time, node)
    a, b = a - a.mean(), b - b.mean()
    if not (np.ptp(a) > 0 and np.ptp(b) > 0):
        raise MeasurementError("a waveform is flat over its last period")
    correlation = np.real(np.fft.ifft(np.conj(np.fft.fft(a)) * np.fft.fft(b)))
    best = int(np.argmax(correlation))
    before, here, after = correlation[best - 1], correlation[best], correlation[(best + 1) % points]
    curvature = before - 2 * here + after
    offset = 0.5 * (before - after) / curvature if curvature < 0 else 0.0
    return float(np.mod((best + offset) * period / points, period))


@dataclass(frozen=True)
class NodeNoise:
    """Noise current into one ring node at bias points over one cycle.

    phases are the bias points in shares of the period on the quiet ring's
    clock, delay_s the node's waveform delay after the kicked node, white the
    white density at each bias point (A^2/Hz) and flicker a row for each
    device, each the flicker density times frequency (A^2) at each bias
    point.
    """

    phases: np.ndarray
    delay_s: float
    white: np.ndarray
    flicker: np.ndarray


@dataclass(frozen=True)
class PhaseNoise:
    """S_phi(f) = (white + flicker / f) / (2 pi f)^2, one-sided, rad^2/Hz."""

    white: float
    flicker: float

    def psd(self, frequency_hz):
        frequency = np.asarray(frequency_hz, dtype=float)
        return (self.white + self.flicker / frequency) / (2 * math.pi * frequency) ** 2

    def dbc(self, frequency_hz):
        """Single-sideband L(f) = S_phi / 2 in dBc/Hz."""
        return 10 * np.log10(self.psd(frequency_hz) / 2)

    @property
    def corner_hz(self):
        """Offset at which the flicker part equals the white part."""
        return self.flicker / self.white if self.white > 0 else math.inf


def phase_noise(isf, nodes):
    """Free-running phase noise of the ring from its sensitivity and cyclostationary node noise.

    Each node takes the kicked node's sensitivity delayed by its own delay.
    The white part is the mean over the cycle of h^2 times the white
    density, and each device's flicker part is the square of the mean of h
    times the root of its flicker density, after the cyclostationary
    treatment of Hajimiri and Lee ("A General Theory of Phase Noise in
    Electrical Oscillators", section on cyclostationary noise sources).
    Devices are independent, so their parts add.
    """
    if not nodes:
        raise MeasurementError("no node noise to combine")
    white = flicker = 0.0
    for node in nodes:
        phases = _finite(node.phases, "bias phases")
        weights = _finite(node.white, "white densities")
        rows = np.asarray(node.flicker, dtype=float)
        if len(phases) < 4 or weights.shape != phases.shape:
            raise MeasurementError(f"{len(phases)} bias points against {len(weights)} white densities")
        if rows.ndim != 2 or rows.shape[1] != len(phases) or not np.all(np.isfinite(rows)):
            raise MeasurementError("flicker densities must be a row per device, a column per bias point")
        if np.any(weights < 0) or np.any(rows < 0):
            raise MeasurementError("a noise density is negative")
        steps = np.diff(np.concatenate((phases, [phases[0] + 1])))
        if phases[0] < 0 or phases[-1] >= 1 or np.any(np.abs(steps - 1 / len(phases)) > 1e-3 / len(phases)):
            raise MeasurementError("bias phases must be evenly spaced over one period")
        h = isf.at(phases - node.delay_s / isf.period_s)
        white += float(np.mean(h ** 2 * weights))
        flicker += float(np.sum(np.mean(h * np.sqrt(rows), axis=1) ** 2))
    return PhaseNoise(white, flicker)
