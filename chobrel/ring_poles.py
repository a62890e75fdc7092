"""Ring poles from a control step."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from chobrel import MeasurementError, charge, waveform
from chobrel.deck import EDGE, SOURCE_OHMS, diff, window_frequency

# Step run: the ring is steady from STEADY_FROM and vctrl steps at STEP_AT through the source resistance.
# Where the fixed lines start from the disabled ring's operating point they still move after the enable
# (a slowing of about 5e-5 a ns at tt and ff), which a line through the steady crossings would carry on as
# a fall of 1 to 2 ps against a lag of 4 ps, so the leads are then taken against a held run
STEADY_FROM = 11e-9
STEP_AT = 16e-9
STOP = 22.5e-9
WINDOW = 1.5e-9
STEP_V = 10e-3

MIN_STEADY_CROSSINGS = 8
MIN_RESPONSE_CROSSINGS = 12
SETTLED_POLES = 4
MAX_MISFIT = 0.2
EQUAL_POLES = 1e-4
# A held run's crossing matches the stepped run's within this share of a period before the step
REFERENCE_MATCH = 0.01


@dataclass(frozen=True)
class Poles:
    """Two-pole fit of the ring's frequency against a control step.

    tau1_s is the faster pole and tau2_s the slower. frequency_step_hz is
    the fitted final frequency step, and misfit the rms residual of the
    crossing times over the lead that the lag tau1 + tau2 (or one ring
    period, if longer) gives after the step.
    """

    tau1_s: float
    tau2_s: float
    frequency_step_hz: float
    ring_hz: float
    residual_s: float
    misfit: float
    crossings: int

    def share(self, time_s):
        """Fraction of the frequency step reached time_s after the step."""
        return float(step_share(np.asarray(time_s, dtype=float), self.tau1_s, self.tau2_s))


def _divided_difference(function, tau_a, tau_b, t):
    """(f(tau_a) - f(tau_b)) / (tau_a - tau_b), its derivative at the mean when the two are nearly equal."""
    if abs(tau_a - tau_b) <= EQUAL_POLES * max(tau_a, tau_b):
        middle = (tau_a + tau_b) / 2
        step = max(middle * 1e-6, 1e-18)
        return (function(middle + step, t) - function(middle - step, t)) / (2 * step)
    return (function(tau_a, t) - function(tau_b, t)) / (tau_a - tau_b)


def _decay(tau, t):
    return tau * np.exp(-t / tau) if tau > 0 else np.zeros_like(t)


def _decay_area(tau, t):
    return tau ** 2 * np.exp(-t / tau) if tau > 0 else np.zeros_like(t)


def step_share(t, tau1, tau2):
    """h(t) = 1 - (tau1 e^(-t/tau1) - tau2 e^(-t/tau2)) / (tau1 - tau2) for t >= 0."""
    t = np.maximum(t, 0.0)
    return 1 - _divided_difference(_decay, tau1, tau2, t)


def excess_response(t, tau1, tau2):
    """Integral of h: t - tau1 - tau2 + (tau1^2 e^(-t/tau1) - tau2^2 e^(-t/tau2)) / (tau1 - tau2)."""
    t = np.maximum(t, 0.0)
    return t - tau1 - tau2 + _divided_difference(_decay_area, tau1, tau2, t)


def excess_phase(crossings, step_time, steady_from, reference=None):
    """Lead of each crossing after the step on the steady ring, in seconds.

    Without a reference, a line through the crossings from steady_from to
    the step continues the steady ring. With one, the crossings of the same
    deck with vctrl held continue it, crossing for crossing, so that the
    ring's own slow drift after its enable cancels. A crossing that comes
    before the one it is matched with has gained phase, and its lead times
    the ring frequency is the excess phase in cycles. Returns the crossings'
    times from the step, their leads and the steady ring's period.
    """
    crossings = _series(crossings)
    steady = crossings[(crossings >= steady_from) & (crossings < step_time)]
    after = crossings[crossings > step_time]
    if len(steady) < MIN_STEADY_CROSSINGS:
        raise MeasurementError(f"{len(steady)} steady crossings before the step, fewer than {MIN_STEADY_CROSSINGS}")
    if len(after) < MIN_RESPONSE_CROSSINGS:
        raise MeasurementError(f"{len(after)} crossings after the step, fewer than {MIN_RESPONSE_CROSSINGS}")

    # Refuse a skipped or doubled crossing
    period, start = np.polyfit(np.arange(len(steady)), steady, 1)
    intervals = np.diff(np.concatenate([steady, after]))
    if np.any(np.abs(intervals / period - 1) > 0.25):
        raise MeasurementError("a crossing is missing or doubled, so the crossings are not one per ring period")

    if reference is None:
        # Continue the steady ring past the step
        count = np.arange(len(steady), len(steady) + len(after))
        return after - step_time, start + count * period - after, period

    # Match the held run crossing for crossing from the first steady one
    reference = _series(reference)
    held_first = int(np.argmin(np.abs(reference - steady[0])))
    if abs(reference[held_first] - steady[0]) > REFERENCE_MATCH * period:
        raise MeasurementError(f"the held run has no crossing within {REFERENCE_MATCH:.2f} of a period of the "
                               f"stepped run's at {steady[0] * 1e9:.3f} ns")
    matched = reference[held_first:]
    # The stepped ring gains under a period by the end, so the held run may hold one crossing fewer
    after = after[:max(len(matched) - len(steady), 0)]
    if len(after) < MIN_RESPONSE_CROSSINGS:
        raise MeasurementError(f"{len(after)} crossings after the step have a match in the held run, fewer than "
                               f"{MIN_RESPONSE_CROSSINGS}")
    before = matched[:len(steady)] - steady
    if np.max(np.abs(before)) > REFERENCE_MATCH * period:
        raise MeasurementError(f"before the step the held run moves up to {np.max(np.abs(before)) * 1e12:.2f} ps "
                               f"from the stepped run, so they are not the same ring")
    return after - step_time, matched[len(steady):len(steady) + len(after)] - after, period


def _series(crossings):
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or not np.all(np.isfinite(crossings)):
        raise MeasurementError("crossings must be a series of finite times")
    if np.any(np.diff(crossings) <= 0):
        raise MeasurementError("crossings do not rise")
    return crossings


def fit(times, leads, period):
    """Two poles, the faster first, and the frequency step, from the leads after a step.

    The lead is (df / f) * excess_response(t), so the frequency step is
    solved in closed form for each pair of poles, and the pair is found by
    least squares from a few starts spread around the lag that the record's
    last crossings show.
    """
    times = np.asarray(times, dtype=float)
    leads = np.asarray(leads, dtype=float)
    if times.ndim != 1 or times.shape != leads.shape or len(times) < MIN_RESPONSE_CROSSINGS:
        raise MeasurementError(f"{times.size} times against {leads.size} leads, at least "
                               f"{MIN_RESPONSE_CROSSINGS} of each are needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(leads)) and period > 0):
        raise MeasurementError("times, leads or the period are not finite")
    if np.any(times <= 0) or np.any(np.diff(times) <= 0):
        raise MeasurementError("times after the step must be positive and rising")

    # Estimate the lag from the last third
    tail = times > times[-1] * 2 / 3
    slope, intercept = np.polyfit(times[tail], leads[tail], 1)
    if not slope > 0:
        raise MeasurementError("the ring does not speed up after the step, so the step's sign is swapped")
    lag = max(-intercept / slope, period / 10)

    # Work in units of the lag and the largest lead, since least squares stops early on values near 1e-11
    unit_t, unit_lead = lag, float(np.max(np.abs(leads)))
    scaled_times, scaled_leads = times / unit_t, leads / unit_lead

    def amplitude(taus):
        shape = excess_response(scaled_times, *taus)
        return float(shape @ scaled_leads / (shape @ shape)), shape

    def residual(taus):
        scale, shape = amplitude(taus)
        return scale * shape - scaled_leads

    best = None
    for share in (0.5, 0.25, 0.05):
        found = optimize.least_squares(residual, [share, (1 - share) * 1.0001], bounds=([0, 0], [10, 10]),
                                       xtol=1e-12, ftol=1e-12, gtol=1e-12)
        if best is None or found.cost < best.cost:
            best = found
    tau1, tau2 = sorted(float(tau) for tau in best.x)
    scale, shape = amplitude((tau1, tau2))
    if not scale > 0:
        raise MeasurementError("the fitted frequency step is not positive, so the step's sign is swapped")
    tau1, tau2 = tau1 * unit_t, tau2 * unit_t
    scale, shape = scale * unit_lead / unit_t, shape * unit_t

    # Check the record and the fit
    if times[-1] < SETTLED_POLES * tau2:
        raise MeasurementError(f"the record ends {times[-1] * 1e9:.2f} ns after the step, short of "
                               f"{SETTLED_POLES} times the slower pole of {tau2 * 1e9:.2f} ns")
    # Judge the residual against a ring period where the lag is shorter, which the crossings cannot resolve
    rms = float(np.sqrt(np.mean((scale * shape - leads) ** 2)))
    spread = scale * max(tau1 + tau2, period)
    misfit = rms / spread if spread > 0 else math.inf
    if misfit > MAX_MISFIT:
        raise MeasurementError(f"two poles leave {100 * misfit:.1f} % of the lag unexplained, over "
                               f"{100 * MAX_MISFIT:.0f} %")
    ring_hz = 1 / period
    return Poles(tau1, tau2, float(scale * ring_hz), float(ring_hz), rms, float(misfit), len(times))


def measure_crossings(rises, falls, step_time, steady_from=STEADY_FROM, held=None):
    """Poles from the rising and falling crossings, each against its own steady ring.

    held gives the rising and falling crossings of the same deck with vctrl
    held, against which each lead is taken where it is given.
    """
    times, leads, periods = [], [], []
    for crossings, reference in zip((rises, falls), held or (None, None)):
        after, lead, period = excess_phase(crossings, step_time, steady_from, reference)
        times.append(after)
        leads.append(lead)
        periods.append(period)
    times, leads = np.concatenate(times), np.concatenate(leads)
    order = np.argsort(times)
    return fit(times[order], leads[order], float(np.mean(periods)))


def step_deck(bench, band, before, after, fixed_lines=None):
    """The loaded ring with vctrl stepping from before to after through the source resistance.

    fixed_lines, from chobrel.charge.settled_lines, holds the fixed lines at the operating point.
    """
    lines = [line for line in bench.ring_deck(band, before, STOP).splitlines() if not line.startswith("vctrl ")]
    lines[-1:-1] = charge.line_conditions(fixed_lines)
    start = STEP_AT - EDGE / 2
    lines.insert(-1, f"vstep vctrl_source 0 pwl(0 {before:.6f} {start:.6e} {before:.6f} "
                     f"{start + EDGE:.6e} {after:.6f})")
    lines.insert(-1, f"rstep vctrl_source vctrl {SOURCE_OHMS}")
    return "\n".join(lines)


def measure(bench, band, before, after, name="ring_step", fixed_lines=None):
    """Run the step, and the same deck held, and return the poles and the ring's frequency at each voltage.

    Without fixed_lines, the fixed lines start from the disabled ring's operating point and drift after
    the enable, so the leads are taken against the held run and both frequencies are read over the last
    WINDOW of their runs. With fixed_lines they start where a long run leaves them, the ring holds its
    period, and the step run alone serves: the leads are taken against the line through the steady
    crossings, and the frequencies over the WINDOW before the step and before the run's end.
    """
    if not after > before:
        raise MeasurementError(f"the step from {before:.4f} to {after:.4f} V does not rise")
    runs = []
    plan = [(name, after)] if fixed_lines is not None else [(name, after), (f"{name}_held", before)]
    for run, to in plan:
        raw, _ = bench.simulate(run, step_deck(bench, band, before, to, fixed_lines), ["v(out_p)", "v(out_n)"])
        output = diff(raw, "v(out_p)", "v(out_n)")
        runs.append((waveform.crossings(raw.time, output, 0.0, "rise"),
                     waveform.crossings(raw.time, output, 0.0, "fall")))
    rises, falls = runs[0]
    if fixed_lines is not None:
        held = None
        frequencies = [window_frequency(rises, falls, STEP_AT - EDGE - WINDOW, STEP_AT - EDGE),
                       window_frequency(rises, falls, STOP - WINDOW, STOP)]
    else:
        held = runs[1]
        frequencies = [window_frequency(*held, STOP - WINDOW, STOP),
                       window_frequency(rises, falls, STOP - WINDOW, STOP)]
    if None in frequencies:
        raise MeasurementError(f"the ring does not run in band {band} around {before:.3f} V")
    return measure_crossings(rises, falls, STEP_AT, held=held), frequencies
