#!/usr/bin/env python3
"""Lock check of the bring-up loop."""

import argparse
import os
import pathlib
import sys

# Keep BLAS on one thread, since its idle threads spin on the shared cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from chobrel import MeasurementError, lock, rawfile, waveform

PLAN = {
    "kpd": 0.4,
    "gm_d": 2.5e-6,
    "r": 6.4e3,
    "c1": 18.6e-12,
    "c2": 1.44e-12,
    "kvco": 0.84e9,
}


def ring_crossings(raw):
    """Rising zero crossings of out_p - out_n after the ring has started."""
    ring = waveform.crossings(raw.time, raw["v(out_p)"] - raw["v(out_n)"], 0.0, "rise")
    return ring[ring > 0.2e-9]


def sampling_instants(raw, vdd):
    """Falling edges of sample after the first reference edge."""
    reference = waveform.crossings(raw.time, raw["v(ref)"], vdd / 2, "rise")
    if len(reference) == 0:
        raise MeasurementError("the reference never rises")
    samples = waveform.crossings(raw.time, raw["v(sample)"], vdd / 2, "fall")
    return samples[samples > reference[0]]


def loop_response(at, step, td, kpd, gm_d, r, c1, c2, kvco, f_ring, period):
    """The plan's linear loop started with a timing error step, read at the instants at."""
    from scipy.linalg import expm

    # States: timing error (ring late positive), vctrl and the C1 node, from lock
    a = np.array([
        [0.0, -kvco / f_ring, 0.0],
        [0.0, -1 / (r * c2), 1 / (r * c2)],
        [0.0, 1 / (r * c1), -1 / (r * c1)],
    ])
    b = np.array([0.0, 1 / c2, 0.0])
    dt = period / 64
    augmented = expm(np.block([[a, b[:, None]], [np.zeros((1, 4))]]) * dt)
    a_step, b_step = augmented[:3, :3], augmented[:3, 3]

    # Integrate with the pump current delayed by td
    steps = int(np.ceil(at[-1] / dt)) + 2
    lag = int(round(td / dt))
    current = np.zeros(steps + lag)
    state = np.array([step, 0.0, 0.0])
    error = np.zeros(steps)
    for n in range(steps):
        error[n] = state[0]
        current[n + lag] = gm_d * kpd * 2 * np.pi * f_ring * state[0]
        state = a_step @ state + b_step * current[n]
    return np.interp(at, np.arange(steps) * dt, error)


def loop_figures(td, kpd, gm_d, r, c1, c2, kvco):
    """Closed-loop bandwidth and phase margin of the plan's loop gain."""
    f = np.logspace(5, 9, 40001)
    s = 2j * np.pi * f
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    gain = kpd * gm_d * z * 2 * np.pi * kvco / s * np.exp(-s * td)
    crossover = np.argmin(np.abs(np.abs(gain) - 1))
    margin = 180 + np.degrees(np.angle(gain[crossover]))
    closed = np.abs(gain / (1 + gain))
    bandwidth = f[np.argmax(closed < 1 / np.sqrt(2))]
    return bandwidth, margin


def check(path, ratio=14, reference=300e6, vdd=0.7, settle=0.02, after=20, **plan):
    """Judge one loop run and return (passed, figures)."""
    loop = dict(PLAN, **plan)
    print(f"lock_check: reading {path}")
    raw = rawfile.read(path)
    time = raw.time
    period = 1 / reference

    # Timing error at each sampling instant
    ring = ring_crossings(raw)
    samples = sampling_instants(raw, vdd)
    samples = samples[(samples > ring[1]) & (samples < ring[-2])]
    if len(samples) < after + 2:
        raise MeasurementError(f"only {len(samples)} sampling instants")
    ring_period = np.median(np.diff(ring[-200:]))
    errors = lock.edge_errors(ring, samples, ring_period)
    print(f"lock_check: {len(samples)} sampling instants, first at {samples[0] * 1e9:.4f} ns")

    # Ring cycles in each reference cycle
    counts = lock.cycle_counts(ring, samples)
    locked = lock.locked_cycles(counts, errors, ratio, ring_period)

    # Settling to the final error
    final = np.mean(errors[-10:])
    step = errors[0] - final
    outside = np.flatnonzero(np.abs(errors - final) > settle * abs(step))
    settled = outside[-1] + 1 if len(outside) else 0
    settle_time = samples[min(settled, len(samples) - 1)] - samples[0]
    cycles_after = len(samples) - 1 - settled

    # Delay from the sample to the middle of the gate
    gate_rise = waveform.crossings(time, raw["v(gate)"], vdd / 2, "rise")
    gate_fall = waveform.crossings(time, raw["v(gate)"], vdd / 2, "fall")
    gate_fall = gate_fall[gate_fall > gate_rise[0]]
    pairs = min(len(gate_rise), len(gate_fall))
    middles = (gate_rise[:pairs] + gate_fall[:pairs]) / 2
    td = np.median(middles[-20:] - samples[np.searchsorted(samples, middles[-20:]) - 1])
    gate_width = np.median(gate_fall[:pairs][-20:] - gate_rise[:pairs][-20:])

    # Slope per radian at the ring's crossings
    slew = waveform.slew_at(time, raw["v(out_p)"] - raw["v(out_n)"], ring[-50:])
    kpd = np.median(slew) * ring_period / (2 * np.pi)

    # Linear model with the same numbers
    f_ring = 1 / ring_period
    at = samples - samples[0]
    model = loop_response(at, step, td, f_ring=f_ring, period=period, **loop)
    step_error = lock.step_error_pct(errors - final, model, step)
    bandwidth, margin = loop_figures(td, **loop)

    # Loop gain that fits the transient best, as a ratio to the plan's
    def misfit(ratio):
        scaled = dict(loop, gm_d=loop["gm_d"] * ratio)
        trial = loop_response(at, step, td, f_ring=f_ring, period=period, **scaled)
        return np.sqrt(np.mean((errors - final - trial) ** 2))

    ratios = np.arange(0.5, 1.505, 0.05)
    best = ratios[np.argmin([misfit(ratio) for ratio in ratios])]
    ratios = np.arange(best - 0.05, best + 0.0505, 0.005)
    gain_ratio = ratios[np.argmin([misfit(ratio) for ratio in ratios])]
    fitted_bandwidth, fitted_margin = loop_figures(td, **dict(loop, gm_d=loop["gm_d"] * gain_ratio))

    # Helper loop stays quiet
    later = time > samples[0] - 0.05e-9
    helper_pulses = max(raw["v(up)"][later].max(), raw["v(dn)"][later].max()) > vdd / 2
    fired = raw["v(fired)"][later].max() > vdd / 2

    print("lock_check: error at each sampling instant, ps, ring late positive (transient, model)")
    for k in list(range(0, min(len(errors), 40), 2)) + list(range(40, len(errors), 10)):
        print(f"  {k:4d} {samples[k] * 1e9:9.3f} ns {errors[k] * 1e12:8.3f} {(model[k] + final) * 1e12:8.3f}")

    figures = {
        "first_error_ps": errors[0] * 1e12,
        "final_error_ps": final * 1e12,
        "settle_time_ns": settle_time * 1e9,
        "cycles_after_settling": cycles_after,
        "locked_cycles": locked,
        "ring_cycles_last": int(counts[-1]),
        "ring_frequency_ghz": f_ring / 1e9,
        "kpd_v_per_rad": kpd,
        "td_ns": td * 1e9,
        "gate_periods": gate_width / ring_period,
        "model_bw_mhz": bandwidth / 1e6,
        "model_pm_deg": margin,
        "step_error_pct": step_error,
        "fitted_gain_ratio": gain_ratio,
        "fitted_bw_mhz": fitted_bandwidth / 1e6,
        "fitted_pm_deg": fitted_margin,
        "helper_pulses": int(helper_pulses),
        "fired": int(fired),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Judge
    failures = []
    if locked < after:
        failures.append(f"only {locked} locked cycles at the end")
    if counts[-1] != ratio:
        failures.append(f"last reference cycle holds {counts[-1]} ring cycles")
    if cycles_after < after:
        failures.append(f"only {cycles_after} cycles after settling to {settle:.0%}")
    if step_error > 20:
        failures.append(f"transient and model differ by {step_error:.1f} % of the step")
    if helper_pulses or fired:
        failures.append("the helper loop fired")
    for failure in failures:
        print(f"lock_check: FAIL {failure}")
    print("lock_check: PASS" if not failures else "lock_check: FAIL")
    return not failures, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file of the loop run")
    parser.add_argument("--ratio", type=int, default=14)
    parser.add_argument("--vdd", type=float, default=0.7)
    for name, value in PLAN.items():
        parser.add_argument(f"--{name.replace('_', '-')}", type=float, default=value)
    args = parser.parse_args()

    plan = {name: getattr(args, name) for name in PLAN}
    try:
        passed, _ = check(args.raw, ratio=args.ratio, vdd=args.vdd, **plan)
    except MeasurementError as error:
        sys.exit(f"lock_check: cannot judge {args.raw}: {error}")
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
