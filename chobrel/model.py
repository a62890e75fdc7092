"""Phase-domain model of the loop."""

import math
from dataclasses import dataclass, field, replace

import control
import numpy as np
from scipy import linalg, optimize

from chobrel import MeasurementError, counting

BOLTZMANN = 1.380649e-23
JITTER_BAND_HZ = (10e3, 150e6)
CURVE_SPAN_S = 40e-12


@dataclass(frozen=True)
class LoopParameters:
    """Loop figures at one corner, band and ratio.

    charge_slope is dQ/de at the lock point in coulombs per second of timing
    error, per reference cycle. A late ring (e > 0) gives positive charge into
    vctrl. charge_curve, when given, is (errors in s, charges per cycle in C)
    measured over at least +/-40 ps, at curve_ratio if that is given and at
    ratio if not. ring_poles_s holds the time constants with which the ring's
    frequency follows vctrl, Kvco / ((1 + s tau1)(1 + s tau2)).
    """

    reference_hz: float
    ratio: int
    kvco_hz_per_v: float
    charge_slope: float
    r_ohm: float
    c1_farad: float
    c2_farad: float
    delay_s: float
    charge_curve: tuple = None
    curve_ratio: int = None
    ring_poles_s: tuple = ()
    ratio_curve: tuple = field(default=None, init=False, repr=False, compare=False)

    def __post_init__(self):
        for name in ("reference_hz", "kvco_hz_per_v", "charge_slope", "r_ohm", "c1_farad", "c2_farad"):
            _check_positive(name, getattr(self, name))
        if not (isinstance(self.ratio, (int, np.integer)) and not isinstance(self.ratio, bool) and self.ratio > 0):
            raise MeasurementError(f"ratio is {self.ratio!r}")
        if not (_is_number(self.delay_s) and 0 <= self.delay_s < 1 / self.reference_hz):
            raise MeasurementError(f"delay of {self.delay_s} s is outside one reference period")
        if self.curve_ratio is not None and not (
                isinstance(self.curve_ratio, (int, np.integer)) and not isinstance(self.curve_ratio, bool)
                and self.curve_ratio > 0):
            raise MeasurementError(f"curve ratio is {self.curve_ratio!r}")
        poles = tuple(self.ring_poles_s)
        if not all(_is_number(tau) and 0 <= tau < 1 / self.reference_hz for tau in poles):
            raise MeasurementError(f"ring poles {poles!r} are not times within one reference period")
        object.__setattr__(self, "ring_poles_s", tuple(float(tau) for tau in poles if tau > 0))
        if self.charge_curve is not None:
            object.__setattr__(self, "charge_curve", _check_curve(self.charge_curve))
            measured = self.ratio if self.curve_ratio is None else self.curve_ratio
            object.__setattr__(self, "ratio_curve", curve_at_ratio(self.charge_curve, measured, self.ratio))

    @property
    def ring_hz(self):
        return self.ratio * self.reference_hz

    @property
    def current_per_radian(self):
        """Kpd * gm * D, the pump's average current per radian of ring phase."""
        return self.reference_hz * self.charge_slope / (2 * math.pi * self.ring_hz)

    @property
    def kvco_rad(self):
        return 2 * math.pi * self.kvco_hz_per_v

    def scaled(self, factor):
        """The same loop with the pump's current scaled, as a trim step does."""
        curve = None
        if self.charge_curve is not None:
            curve = (self.charge_curve[0], factor * self.charge_curve[1])
        return replace(self, charge_slope=factor * self.charge_slope, charge_curve=curve)

    def charge(self, error_s):
        """Charge per cycle for a timing error, Q(e).

        The sampler cannot tell one ring cycle from the next, so the error is
        first wrapped into half a ring period either side. Outside the
        measured span the charge is taken down linearly to zero at half a
        period, where the sampled waveform crosses back.
        """
        period = 1 / self.ring_hz
        wrapped = (np.asarray(error_s, dtype=float) + period / 2) % period - period / 2
        if self.charge_curve is None:
            return self.charge_slope * wrapped

        errors, charges = self.ratio_curve
        half = period / 2
        inside = np.interp(wrapped, errors, charges)
        high = charges[-1] * np.clip((half - wrapped) / max(half - errors[-1], 1e-18), 0, 1)
        low = charges[0] * np.clip((wrapped + half) / max(errors[0] + half, 1e-18), 0, 1)
        return np.where(wrapped > errors[-1], high, np.where(wrapped < errors[0], low, inside))


def _is_number(value):
    return isinstance(value, (int, float, np.number)) and not isinstance(value, bool) and math.isfinite(value)


def _check_positive(name, value):
    if not (_is_number(value) and value > 0):
        raise MeasurementError(f"{name} is {value!r}, not a positive number")


def _check_curve(curve):
    if len(curve) != 2:
        raise MeasurementError("charge curve must be (errors, charges)")
    errors, charges = (np.asarray(part, dtype=float) for part in curve)
    if errors.ndim != 1 or errors.shape != charges.shape:
        raise MeasurementError(f"charge curve has {errors.size} errors against {charges.size} charges")
    if errors.size < 3:
        raise MeasurementError(f"charge curve has {errors.size} points")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasurementError("charge curve holds non-finite values")
    if np.any(np.diff(errors) <= 0):
        raise MeasurementError("charge curve errors do not rise")
    if errors[0] > -CURVE_SPAN_S * (1 - 1e-6) or errors[-1] < CURVE_SPAN_S * (1 - 1e-6):
        raise MeasurementError(
            f"charge curve spans {errors[0] * 1e12:.1f} to {errors[-1] * 1e12:.1f} ps, short of +/-40 ps")
    if not charges[-1] > charges[0]:
        raise MeasurementError("charge curve falls with the timing error, so its sign is swapped")
    return errors, charges


def curve_null(errors, charges):
    """Error at which Q(e) crosses zero going up, by linear interpolation."""
    rising = np.flatnonzero((charges[:-1] < 0) & (charges[1:] >= 0))
    if len(rising) != 1:
        raise MeasurementError(f"charge curve crosses zero going up {len(rising)} times, not once")
    low = rising[0]
    return errors[low] - charges[low] * (errors[low + 1] - errors[low]) / (charges[low + 1] - charges[low])


def curve_at_ratio(curve, measured_ratio, ratio):
    """Q(e) measured at one ratio, moved to another.

    The held voltage follows the ring's phase and the gate lasts a fixed
    number of ring periods, so about its null the curve stretches in both
    error and charge by measured_ratio / ratio, and its slope stays.
    """
    errors, charges = curve
    if measured_ratio == ratio:
        return errors, charges
    null = curve_null(errors, charges)
    stretch = measured_ratio / ratio
    return null + (errors - null) * stretch, charges * stretch


# Continuous loop

def filter_impedance(parameters, s):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    r, c1, c2 = parameters.r_ohm, parameters.c1_farad, parameters.c2_farad
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def ring_response(parameters, s):
    """1 / ((1 + s tau1)(1 + s tau2)), the ring's frequency per unit of Kvco dV."""
    response = np.ones_like(s)
    for tau in parameters.ring_poles_s:
        response = response / (1 + s * tau)
    return response


def open_loop_gain(parameters, frequency_hz):
    """G(jw) = Kpd gm D Z(jw) 2 pi Kvco / (jw (1 + jw tau1)(1 + jw tau2)) exp(-jw td), ring phase in radians."""
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    return (parameters.current_per_radian * filter_impedance(parameters, s)
            * parameters.kvco_rad * ring_response(parameters, s) / s * np.exp(-s * parameters.delay_s))


def open_loop_phase_deg(parameters, frequency_hz):
    """Phase of G, unwrapped.

    -180 + atan(w R C1) - atan(w R C1 C2 / (C1 + C2)) - atan(w tau1) - atan(w tau2) - w td.
    """
    r, c1, c2 = parameters.r_ohm, parameters.c1_farad, parameters.c2_farad
    omega = 2 * math.pi * np.asarray(frequency_hz, dtype=float)
    radians = (np.arctan(omega * r * c1) - np.arctan(omega * r * c1 * c2 / (c1 + c2))
               - sum(np.arctan(omega * tau) for tau in parameters.ring_poles_s) - omega * parameters.delay_s)
    return -180 + np.degrees(radians)


def crossover(parameters):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    def excess(log_frequency):
        return np.log(abs(open_loop_gain(parameters, 10 ** log_frequency)))

    low, high = 0.0, 12.0
    if not (excess(low) > 0 > excess(high)):
        raise MeasurementError("the open-loop gain does not cross unity between 1 Hz and 1 THz")
    frequency = 10 ** optimize.brentq(excess, low, high, xtol=1e-12)
    return frequency, 180 + float(open_loop_phase_deg(parameters, frequency))


def closed_loop(parameters, frequency_hz):
    gain = open_loop_gain(parameters, frequency_hz)
    return gain / (1 + gain)


def bandwidth(parameters):
    """First frequency at which |G / (1 + G)| falls 3 dB below its low-frequency value."""
    grid = np.logspace(2, 11, 3601)
    level = abs(closed_loop(parameters, grid[0])) / math.sqrt(2)
    below = np.flatnonzero(np.abs(closed_loop(parameters, grid)) < level)
    if len(below) == 0 or below[0] == 0:
        raise MeasurementError("the closed loop has no -3 dB point between 100 Hz and 100 GHz")
    first = below[0]
    return optimize.brentq(lambda f: abs(closed_loop(parameters, f)) - level,
                           grid[first - 1], grid[first], xtol=1e-6)


def open_loop_transfer(parameters, pade_order=4):
    """G(s) as a control.TransferFunction, with a Pade delay, for plots."""
    r, c1, c2 = parameters.r_ohm, parameters.c1_farad, parameters.c2_farad
    gain = parameters.current_per_radian * parameters.kvco_rad / (c1 + c2)
    rational = control.tf([gain * r * c1, gain], [r * c1 * c2 / (c1 + c2), 1, 0, 0])
    for tau in parameters.ring_poles_s:
        rational = rational * control.tf([1], [tau, 1])
    delay = control.tf(*control.pade(parameters.delay_s, pade_order)) if parameters.delay_s > 0 else 1
    return rational * delay


# Sampled loop

@dataclass
class SampledRun:
    """Timing error at each sampling instant and the filter state after the last cycle."""

    errors: np.ndarray
    vctrl: float
    c1_voltage: float


def _system(parameters, current):
    """State matrix with a constant pump current.

    The state is the vctrl and C1 voltages from the lock voltage, the ring's
    lagged copy of the vctrl deviation after each pole, the integral of the
    last of them, and 1 for the current's column. Kvco times that integral is
    the ring's phase gained in cycles.
    """
    r, c1, c2 = parameters.r_ohm, parameters.c1_farad, parameters.c2_farad
    size = 4 + len(parameters.ring_poles_s)
    matrix = np.zeros((size, size))
    matrix[0, [0, 1, -1]] = -1 / (r * c2), 1 / (r * c2), current / c2
    matrix[1, [0, 1]] = 1 / (r * c1), -1 / (r * c1)

    # Chain the ring's poles behind vctrl
    source = 0
    for index, tau in enumerate(parameters.ring_poles_s, start=2):
        matrix[index, [source, index]] = 1 / tau, -1 / tau
        source = index
    matrix[-2, source] = 1
    return matrix


def initial_state(parameters, vctrl, c1_voltage):
    """State with both capacitors at their deviations and the ring settled on vctrl."""
    return np.array([vctrl, c1_voltage, *[vctrl] * len(parameters.ring_poles_s), 0.0, 1.0])


def ring_deviation(parameters, state):
    """The vctrl deviation that the ring's frequency follows, after its poles."""
    return state[1 + len(parameters.ring_poles_s)] if parameters.ring_poles_s else state[0]


def propagator(parameters, duration, current=0.0):
    """State transition over duration with a constant pump current."""
    return linalg.expm(_system(parameters, current) * duration)


def sampled_loop(parameters, initial_error_s, cycles, vctrl=0.0, c1_voltage=0.0):
    """Timing error at each reference edge, cycle by cycle.

    Each cycle the detector sees e_k and the pump delivers Q(e_k) into vctrl
    at td after the sample. The filter and the ring's poles are propagated
    exactly over the cycle, and e_{k+1} = e_k - Kvco * integral(v_ring) / f_ring,
    where v_ring is the vctrl deviation after the poles, because a faster
    ring arrives earlier. vctrl and c1_voltage start as deviations from the
    lock voltage, with the ring settled on vctrl.
    """
    if not (_is_number(initial_error_s) and isinstance(cycles, int) and cycles > 0):
        raise MeasurementError(f"step of {initial_error_s} s over {cycles} cycles")
    period = 1 / parameters.reference_hz
    before = propagator(parameters, parameters.delay_s)
    after = propagator(parameters, period - parameters.delay_s)
    c2 = parameters.c2_farad

    errors = np.empty(cycles + 1)
    errors[0] = initial_error_s
    state = initial_state(parameters, vctrl, c1_voltage)
    for k in range(cycles):
        state[-2] = 0.0
        state = before @ state
        state[0] += parameters.charge(errors[k]) / c2
        state = after @ state
        errors[k + 1] = errors[k] - parameters.kvco_hz_per_v * state[-2] / parameters.ring_hz
    return SampledRun(errors, float(state[0]), float(state[1]))


def step_response(parameters, step_s, cycles):
    """Timing error at each reference edge after a phase step from lock."""
    return sampled_loop(parameters, step_s, cycles).errors


def capture_excursion(parameters, start_offset_s, null_offset_s, drift_s_per_cycle=0.0,
                      cycles=counting.CAPTURE_LIMIT_CYCLES):
    """Largest offset of the divided edge from the reference during capture.

    The helper leaves the divided edge at start_offset_s, drifting by
    drift_s_per_cycle, and the sampler's nulls sit at null_offset_s plus any
    whole ring period. The helper stays silent while the result is inside the
    wide zone.
    """
    if not (_is_number(null_offset_s) and _is_number(drift_s_per_cycle)):
        raise MeasurementError(f"null at {null_offset_s} s, drift {drift_s_per_cycle} s a cycle")

    # Turn the drift into a vctrl deviation on both capacitors
    deviation = -drift_s_per_cycle * parameters.reference_hz * parameters.ring_hz / parameters.kvco_hz_per_v
    run = sampled_loop(parameters, start_offset_s - null_offset_s, cycles, deviation, deviation)
    return float(np.max(np.abs(run.errors + null_offset_s)))


# Noise to output phase (one-sided, rad^2/Hz at the ring)

def _oscillator_path(parameters, frequency_hz):
    """Output phase per volt at vctrl: 2 pi Kvco / (s (1 + s tau1)(1 + s tau2)) / (1 + G)."""
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    return parameters.kvco_rad * ring_response(parameters, s) / s / (1 + open_loop_gain(parameters, frequency_hz))


def ring_noise_transfer(parameters, frequency_hz):
    """|1 / (1 + G)|^2 on the ring's own phase noise."""
    return np.abs(1 / (1 + open_loop_gain(parameters, frequency_hz))) ** 2


def reference_noise_transfer(parameters, frequency_hz):
    """N^2 |G / (1 + G)|^2 on the reference's phase noise."""
    return parameters.ratio ** 2 * np.abs(closed_loop(parameters, frequency_hz)) ** 2


def sampler_noise_transfer(parameters, frequency_hz, kpd_v_per_rad):
    """|G / (1 + G)|^2 / Kpd^2 on the held voltage's noise in V^2/Hz."""
    _check_positive("kpd_v_per_rad", kpd_v_per_rad)
    return np.abs(closed_loop(parameters, frequency_hz)) ** 2 / kpd_v_per_rad ** 2


def pump_noise_transfer(parameters, frequency_hz):
    """|Z 2 pi Kvco / (s (1 + s tau1)(1 + s tau2)) / (1 + G)|^2 on the pump's output current noise in A^2/Hz."""
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    return np.abs(filter_impedance(parameters, s) * _oscillator_path(parameters, frequency_hz)) ** 2


def resistor_noise(parameters, frequency_hz, temperature_k):
    """Output phase noise of the filter resistor, 4kTR in series with C1.

    The source reaches vctrl through C1 / (C1 + C2) / (1 + s R C1 C2 / (C1 + C2)).
    """
    _check_positive("temperature_k", temperature_k)
    r, c1, c2 = parameters.r_ohm, parameters.c1_farad, parameters.c2_farad
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    divider = c1 / (c1 + c2) / (1 + s * r * c1 * c2 / (c1 + c2))
    return 4 * BOLTZMANN * temperature_k * r * np.abs(divider * _oscillator_path(parameters, frequency_hz)) ** 2


def control_noise_transfer(parameters, frequency_hz):
    """|2 pi Kvco / (s (1 + s tau1)(1 + s tau2)) / (1 + G)|^2 on noise at vctrl in V^2/Hz, such as the bias's."""
    return np.abs(_oscillator_path(parameters, frequency_hz)) ** 2


def phase_noise_by_source(parameters, frequency_hz, ring=None, reference=None, sampler=None, kpd_v_per_rad=None,
                          pump=None, control_voltage=None, temperature_k=None):
    """Output phase noise of each source given, one-sided rad^2/Hz at the ring.

    ring and reference are phase PSDs in rad^2/Hz, sampler the held voltage's
    in V^2/Hz, pump the output current's in A^2/Hz and control_voltage the
    noise at vctrl in V^2/Hz. The resistor's is added when temperature_k is
    given.
    """
    found = {}
    if ring is not None:
        found["ring"] = np.asarray(ring) * ring_noise_transfer(parameters, frequency_hz)
    if reference is not None:
        found["reference"] = np.asarray(reference) * reference_noise_transfer(parameters, frequency_hz)
    if sampler is not None:
        if kpd_v_per_rad is None:
            raise MeasurementError("sampler noise needs the detector gain kpd_v_per_rad")
        found["sampler"] = np.asarray(sampler) * sampler_noise_transfer(parameters, frequency_hz, kpd_v_per_rad)
    if pump is not None:
        found["pump"] = np.asarray(pump) * pump_noise_transfer(parameters, frequency_hz)
    if control_voltage is not None:
        found["control"] = np.asarray(control_voltage) * control_noise_transfer(parameters, frequency_hz)
    if temperature_k is not None:
        found["resistor"] = resistor_noise(parameters, frequency_hz, temperature_k)
    for name, psd in found.items():
        if not np.all(np.isfinite(psd)) or np.any(psd < 0):
            raise MeasurementError(f"{name} noise holds non-finite or negative values")
    return found


def phase_psd_from_dbc(level_dbc_per_hz):
    """One-sided phase PSD S(f) = 2 * 10^(L(f) / 10) from single-sideband L(f)."""
    return 2 * 10 ** (np.asarray(level_dbc_per_hz, dtype=float) / 10)


def integrated_jitter(frequency_hz, phase_psd, ring_hz, band_hz=JITTER_BAND_HZ):
    """Rms jitter in seconds from a one-sided phase PSD in rad^2/Hz.

    The rms phase is sqrt(integral of S(f) df) over the band, which equals
    sqrt(2 * integral of L(f) df) for the single-sideband L(f) = S(f) / 2.
    The PSD is integrated as a power law between neighbouring points, and the
    band's ends are interpolated the same way.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    psd = np.asarray(phase_psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise MeasurementError("frequencies and phase PSD must be matching series of two or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd)) and np.all(psd > 0)):
        raise MeasurementError("phase PSD holds non-finite or non-positive values")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequencies must be positive and rising")
    low, high = band_hz
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(
            f"phase PSD covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, short of {low:.3g} to {high:.3g} Hz")
    _check_positive("ring_hz", ring_hz)

    # Clip to the band on log axes
    log_f, log_s = np.log(frequency), np.log(psd)
    inner = (frequency > low) & (frequency < high)
    log_f_band = np.concatenate(([math.log(low)], log_f[inner], [math.log(high)]))
    log_s_band = np.interp(log_f_band, log_f, log_s)

    # Integrate each power-law segment
    f1, f2 = np.exp(log_f_band[:-1]), np.exp(log_f_band[1:])
    s1 = np.exp(log_s_band[:-1])
    slope = np.diff(log_s_band) / np.diff(log_f_band)
    ratio = f2 / f1
    near_minus_one = np.abs(slope + 1) < 1e-9
    exponent = np.where(near_minus_one, 1.0, slope + 1)
    segments = np.where(near_minus_one, s1 * f1 * np.log(ratio),
                        s1 * f1 * (ratio ** exponent - 1) / exponent)
    return math.sqrt(segments.sum()) / (2 * math.pi * ring_hz)


# Cold start

@dataclass
class ColdStart:
    """The sequence's steps in reference cycles and the lock time.

    failure names the step that stopped the sequence, and lock_time_s is
    infinite when lock was not reached. attempts counts the starts from bias.
    """

    locked: bool
    lock_time_s: float
    steps: dict
    band: int = None
    trim: int = None
    search: counting.SearchResult = None
    gain_counts: tuple = ()
    vctrl_lock: float = None
    vctrl_range: tuple = ()
    loop: LoopParameters = None
    failure: str = None
    attempts: int = 1
    first_failure: str = None
    failed_offsets: int = 0
    pull_in_errors: np.ndarray = field(default_factory=lambda: np.empty(0))
    capture_errors: np.ndarray = field(default_factory=lambda: np.empty(0))


# Failures after which the logic stops instead of starting again
NO_RETRY = ("search failed", "no lock voltage in the control range")


class _Ring:
    """Filter, ring and divided edge of the cold start, cycle by cycle.

    offset is the divided edge's time from its reference edge, never wrapped,
    so that the windows can count slipped cycles. Over each cycle the ring's
    frequency offset is the table's secant slope from the lock voltage times
    the vctrl deviation after the ring's poles, which is exact at the lock
    point and at the cycle's start.
    """

    def __init__(self, frequency, band, vctrl_lock, loop, vctrl):
        self.frequency = frequency
        self.band = band
        self.vctrl_lock = vctrl_lock
        self.loop = loop
        self.period = 1 / loop.reference_hz
        self.state = initial_state(loop, vctrl - vctrl_lock, vctrl - vctrl_lock)
        self.offset = 0.0
        self.lowest = self.highest = vctrl
        self.propagators = {}

    def propagate(self, duration, current):
        key = (duration, current)
        if key not in self.propagators:
            self.propagators[key] = propagator(self.loop, duration, current)
        return self.propagators[key] @ self.state

    @property
    def vctrl(self):
        return self.vctrl_lock + self.state[0]

    def slope(self):
        deviation = ring_deviation(self.loop, self.state)
        if abs(deviation) < 1e-6:
            return self.loop.kvco_hz_per_v
        return (self.frequency(self.band, self.vctrl_lock + deviation) - self.loop.ring_hz) / deviation

    def cycle(self, pulse=None, charge=None):
        """Advance one reference period.

        pulse is (stop, current) for a helper pump pulse, placed at the
        cycle's start, and charge is (time, coulombs) for the sampler's charge.
        """
        slope = self.slope()
        events = [(self.period, None)]
        if pulse is not None:
            events.append((pulse[0], "pulse end"))
        if charge is not None:
            events.append((charge[0], "charge"))
        events.sort(key=lambda event: event[0])

        current = pulse[1] if pulse is not None else 0.0
        self.state[-2] = 0.0
        now = 0.0
        for time, kind in events:
            self.state = self.propagate(time - now, current)
            now = time
            if kind == "pulse end":
                current = 0.0
            elif kind == "charge":
                self.state[0] += charge[1] / self.loop.c2_farad
        self.offset -= slope * self.state[-2] / self.loop.ring_hz
        self.lowest = min(self.lowest, self.vctrl)
        self.highest = max(self.highest, self.vctrl)


def pfd_pulse(offset, period, zone, up_current, down_current):
    """Qualified helper pulse for a divided edge offset from its reference edge.

    The tri-state detector sees the offset within one reference period, and
    keeps its sign across a slip. A pulse of width w passes w - zone.
    """
    seen = math.copysign(abs(offset) % period, offset)
    width = abs(seen) - zone
    if width <= 0:
        return None
    if seen > 0:
        return width, up_current
    return width, -down_current


def _window_count(offsets, start, window_offset):
    """Divided edges inside the window of LOCK_WINDOW_CYCLES reference periods from start.

    Edge j falls at j + offsets[j] in reference periods, and the window opens
    window_offset periods after reference edge start. Edges past the last
    offset known take that offset.
    """
    stop = start + counting.LOCK_WINDOW_CYCLES
    edges = np.arange(start - 2, stop + 3)
    positions = edges + np.asarray(offsets)[np.clip(edges, 0, len(offsets) - 1)]
    return int(np.count_nonzero((positions >= start + window_offset) & (positions < stop + window_offset)))


def lock_voltage(frequency, band, vdd, ratio, reference_hz):
    """Control voltage in the control range at which the band runs at ratio times the reference."""
    low, high = (share * vdd for share in counting.CONTROL_RANGE)
    target = ratio * reference_hz

    def excess(vctrl):
        return frequency(band, vctrl) - target

    if excess(low) * excess(high) > 0:
        return None
    return optimize.brentq(excess, low, high, xtol=1e-7)


def cold_start(frequency, vdd, ratio, loop, fll_up_a, fll_down_a, narrow_zone_s, wide_zone_s,
               measured_trim=16, t0=counting.T0, worst=True, phase=0.5, start_offset_s=None,
               window_offset=0.5, confirm_windows=counting.CONFIRM_WINDOWS,
               quiet_windows=counting.QUIET_WINDOWS):
    """Walk the start-up sequence from bias to lock.

    frequency(band, vctrl) is the ring's measured frequency. loop carries the
    filter, td and the pump's charge slope and curve measured at
    measured_trim; its ratio and Kvco are replaced by ratio and the table's
    slope at the lock voltage, and its pump is scaled to the trim the gain
    step finds. phase places the count windows, and start_offset_s is the
    divided edge's offset from the reference when pull-in begins (half a
    reference period if not given).

    Pull-in hands over to capture at the end of a window that counts within
    1 of its length after the helper has been quiet for quiet_windows
    windows, two in the logic. confirm_windows sets the windows that
    confirm a qualified capture before lock is asserted. The lock windows
    are read window_offset reference periods after the reference edge. In
    lock the divided edge sits on the reference edge, so windows read on
    that edge would see it on either side and count 31 or 33.
    """
    _check_positive("vdd", vdd)
    for name, value in (("fll_up_a", fll_up_a), ("fll_down_a", fll_down_a),
                        ("narrow_zone_s", narrow_zone_s), ("wide_zone_s", wide_zone_s)):
        _check_positive(name, value)
    counting.check_ratio(ratio)
    if not (isinstance(quiet_windows, int) and quiet_windows >= 1):
        raise MeasurementError(f"{quiet_windows!r} quiet windows before the hand-over")
    reference_hz = loop.reference_hz
    period = 1 / reference_hz
    steps = {"bias": counting.BIAS_STEP_CYCLES}

    def result(failure, **found):
        return ColdStart(False, math.inf, steps, failure=failure, **found)

    # Search the bands at the mid preset
    mid = counting.PRESETS[1] * vdd
    search = counting.search(lambda band, cycles: counting.count_bounds(frequency(band, mid), cycles),
                             ratio, worst)
    band = search.band
    steps["search"] = counting.SEARCH_STEP_CYCLES

    # Count at the low and high presets and trim
    count_low, count_high = (counting.window_count(frequency(band, share * vdd), counting.GAIN_CYCLES, phase)
                             for share in (counting.PRESETS[0], counting.PRESETS[2]))
    steps["gain"] = counting.GAIN_STEP_CYCLES
    found = {"band": band, "search": search, "gain_counts": (count_low, count_high)}
    if counting.search_failed(count_low, count_high, ratio):
        return result("search failed", **found)
    trim = counting.trim_code(count_high - count_low, ratio, t0)
    found["trim"] = trim

    # Place the lock point
    vctrl_lock = lock_voltage(frequency, band, vdd, ratio, reference_hz)
    if vctrl_lock is None:
        return result("no lock voltage in the control range", **found)
    step = 0.005 * vdd
    kvco = (frequency(band, vctrl_lock + step) - frequency(band, vctrl_lock - step)) / (2 * step)
    trimmed = replace(loop, ratio=ratio, kvco_hz_per_v=kvco).scaled(trim / measured_trim)
    found |= {"vctrl_lock": vctrl_lock, "loop": trimmed}

    # Pull in on the helper with the narrow zone, handing over after a quiet window
    window = counting.LOCK_WINDOW_CYCLES
    ring = _Ring(frequency, band, vctrl_lock, trimmed, mid)
    ring.offset = period / 2 if start_offset_s is None else start_offset_s
    pull_in, fired = [ring.offset], []
    while True:
        if len(fired) == counting.PULL_IN_LIMIT_CYCLES:
            steps["pull_in"] = counting.PULL_IN_LIMIT_CYCLES
            return result("pull-in did not settle", pull_in_errors=np.array(pull_in),
                          vctrl_range=(ring.lowest, ring.highest), **found)
        pulse = pfd_pulse(ring.offset, period, narrow_zone_s, fll_up_a, fll_down_a)
        fired.append(pulse is not None)
        ring.cycle(pulse=pulse)
        pull_in.append(ring.offset)
        if len(fired) % window == 0:
            count = _window_count(np.array(pull_in) / period, len(fired) - window, window_offset)
            quiet = quiet_windows * window
            if abs(count - window) <= 1 and len(fired) >= quiet and not any(fired[-quiet:]):
                break
    steps["pull_in"] = len(fired)
    found["pull_in_errors"] = np.array(pull_in)

    # Capture on the sampler with the wide zone, then confirm
    detector = counting.LockDetector(confirm_windows)
    capture = [ring.offset]
    qualified_at = None
    while not detector.locked and detector.ended is None:
        if not detector.qualified and len(capture) - 1 + window > counting.CAPTURE_LIMIT_CYCLES:
            detector.ended = "lock not reached in capture"
            break
        fired = False
        for k in range(window):
            pulse = pfd_pulse(ring.offset, period, wide_zone_s, fll_up_a, fll_down_a)
            fired = fired or pulse is not None
            ring.cycle(pulse=pulse, charge=(trimmed.delay_s, float(trimmed.charge(ring.offset))))
            capture.append(ring.offset)
        count = _window_count(np.array(capture) / period, len(capture) - 1 - window, window_offset)
        detector.window(count, fired)
        if detector.qualified and qualified_at is None:
            qualified_at = len(capture) - 1
    steps["capture"] = qualified_at if qualified_at is not None else len(capture) - 1
    steps["confirm"] = len(capture) - 1 - steps["capture"]
    found["capture_errors"] = np.array(capture)
    found["vctrl_range"] = (ring.lowest, ring.highest)
    if not detector.locked:
        return result(detector.ended, **found)
    return ColdStart(True, sum(steps.values()) / reference_hz, steps, **found)


def slowest_cold_start(frequency, vdd, ratio, loop, fll_up_a, fll_down_a, narrow_zone_s, wide_zone_s,
                       offsets=16, retry=True, **options):
    """The slowest cold start over pull-in start offsets spread over one reference period.

    A run that does not lock is slower than any that does. With retry, an
    attempt that fails after the search is followed, as in the logic, by a
    second attempt from bias. Its pull-in start cannot be predicted, so it is
    taken as the slowest of the offsets that lock, and a second failure is
    not followed. The result then has attempts 2, the failure of the first
    attempt in first_failure, and failed_offsets counts the offsets that
    failed.
    """
    period = 1 / loop.reference_hz
    runs = [cold_start(frequency, vdd, ratio, loop, fll_up_a, fll_down_a, narrow_zone_s, wide_zone_s,
                       start_offset_s=(k / offsets - 0.5) * period, **options)
            for k in range(offsets)]
    slowest = max(runs, key=lambda run: run.lock_time_s)
    locked = [run for run in runs if run.locked]
    failed = [run for run in runs if not run.locked]
    if slowest.locked or not retry or not locked or slowest.failure in NO_RETRY:
        return replace(slowest, failed_offsets=len(failed))

    # Add the longest failed attempt ahead of the slowest one that locks
    first = max(failed, key=lambda run: sum(run.steps.values()))
    second = max(locked, key=lambda run: run.lock_time_s)
    cycles = sum(first.steps.values()) + sum(second.steps.values())
    return replace(second, lock_time_s=cycles / loop.reference_hz, attempts=2, first_failure=first.failure,
                   failed_offsets=len(failed))
