"""Loop gain bench."""

import math
import pickle
import re
import sys
from dataclasses import dataclass

import numpy as np

from chobrel import MeasurementError, charge, counting, filter_fit, model, ring_poles, waveform
from chobrel.deck import COLD_STEP, EDGE, REFERENCE_HZ, SOURCE_OHMS, Bench

TARGET_BANDWIDTH = 8e6
COLD_START_OFFSETS = 16

# Mid-preset sweep of every band in ascending order: one band step at a fixed control voltage moves the
# frequency by about 2.5 % and settles to 1e-4 within 0.6 ns at tt
SWEEP_SETTLE = 0.5e-9
SWEEP_WINDOW = 0.9e-9

# Chosen bands at the low and high presets: a band step settles in 1 ns, the 0.2 V step between the presets
# needs 4.5 ns to come within 3e-4
PRESET_SETTLE = 1.0e-9
PRESET_STEP_SETTLE = 4.5e-9
PRESET_WINDOW = 1.0e-9

FLL_FIGURES = ("up_ua_low", "up_ua_mid", "up_ua_high", "dn_ua_low", "dn_ua_mid", "dn_ua_high")

# Dead-zone run: one quiet cycle, then the divided edge 150 ps late and early in the narrow zone and
# 1000 ps late and early in the wide one
ZONE_SKEWS = (0.0, 150e-12, -150e-12, 1000e-12, -1000e-12)
ZONE_NAMES = (None, "narrow_up", "narrow_dn", "wide_up", "wide_dn")
ZONE_FIRST_EDGE = 0.5e-9
ZONE_DIVIDED_HIGH = 1e-9
MEASURED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", re.M)


class Gain(Bench):
    name = "gain"


@dataclass
class Case:
    """The trimmed loop of one ratio with one gain count difference."""

    ratio: int
    band: int
    delta_count: int
    trim: int
    bandwidth_hz: float
    phase_margin_deg: float
    crossover_hz: float


class Tuning:
    """Measured frequencies: every band at the mid preset, the chosen bands at all three.

    A chosen band's curve is the parabola through its three presets. Any
    other band is known only at the mid preset.
    """

    def __init__(self, vdd, middle, presets):
        self.vdd = vdd
        self.mid = counting.PRESETS[1] * vdd
        self.middle = middle
        self.curves = {}
        voltages = [share * vdd for share in counting.PRESETS]
        for band, (low, high) in presets.items():
            points = [low, middle[band], high]
            if not points[0] < points[1] < points[2]:
                raise MeasurementError(f"band {band} does not tune up with vctrl: "
                                       + ", ".join(f"{value / 1e9:.4f}" for value in points) + " GHz")
            self.curves[band] = np.polyfit(voltages, points, 2)

    def __call__(self, band, vctrl):
        if band in self.curves:
            return float(np.polyval(self.curves[band], vctrl))
        if abs(vctrl - self.mid) < 1e-9 and band in self.middle:
            return self.middle[band]
        raise MeasurementError(f"band {band} is measured only at the mid preset, not at {vctrl:.4f} V")

    def slope(self, band, vctrl):
        return float(np.polyval(np.polyder(self.curves[band]), vctrl))


def search_bands(middle, ratios=counting.RATIOS):
    """The logic's search of each ratio at integer counts and the worst window phase."""
    found = {}
    for ratio in ratios:
        result = counting.search(lambda band, cycles: counting.count_bounds(middle[band], cycles), ratio)
        found[ratio] = result.band
    return found


def delta_counts(frequency_low, frequency_high):
    """Least and greatest gain count difference, each preset's count at its worst by one."""
    low = counting.count_bounds(frequency_low, counting.GAIN_CYCLES)
    high = counting.count_bounds(frequency_high, counting.GAIN_CYCLES)
    return high[0] - low[1], high[1] - low[0], low, high


def trimmed_loop(curve, fit, ratio, kvco, trim, poles=()):
    """The model's loop for one ratio, with the pump's charge scaled from trim 16 to trim."""
    scale = trim / charge.TRIM
    return model.LoopParameters(
        reference_hz=REFERENCE_HZ, ratio=ratio, kvco_hz_per_v=kvco, charge_slope=curve.slope * scale,
        r_ohm=fit.r_ohm, c1_farad=fit.c1_farad, c2_farad=fit.c2_farad, delay_s=curve.delay_s,
        charge_curve=(curve.errors, curve.charges * scale), curve_ratio=charge.RATIO, ring_poles_s=poles)


def pole_figures(poles, frequencies, step_v):
    """Printed figures of the ring's step: poles, fit, static gain and the shares of the step."""
    figures = {"tau1_ns": poles.tau1_s * 1e9, "tau2_ns": poles.tau2_s * 1e9,
               "pole_fit_residual_ps": poles.residual_s * 1e12, "pole_fit_misfit_pct": 100 * poles.misfit,
               "step_kvco_ghz_per_v": (frequencies[1] - frequencies[0]) / step_v / 1e9,
               "fitted_kvco_ghz_per_v": poles.frequency_step_hz / step_v / 1e9}
    for time in (1e-9, 2e-9, 4e-9):
        figures[f"step_share_{time * 1e9:.0f}ns"] = poles.share(time)
    return figures


def worst_cases(cases, target=TARGET_BANDWIDTH):
    """The case with the least phase margin and the one whose bandwidth lies furthest from target."""
    if not cases:
        raise MeasurementError("no loop cases to compare")
    for case in cases:
        if not (math.isfinite(case.bandwidth_hz) and case.bandwidth_hz > 0 and math.isfinite(case.phase_margin_deg)):
            raise MeasurementError(f"ratio {case.ratio} has no finite bandwidth and phase margin")
    margin = min(cases, key=lambda case: case.phase_margin_deg)
    spread = max(cases, key=lambda case: abs(math.log(case.bandwidth_hz / target)))
    return margin, spread


def measured_figures(log, names, deck):
    """Named .meas results from an ngspice log, every one of them present and finite."""
    values = {}
    for match in MEASURED.finditer(log):
        values.setdefault(match.group(1).lower(), float(match.group(2)))
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"the {deck} run printed no {', '.join(missing)}")
    found = {name: values[name] for name in names}
    if not all(math.isfinite(value) for value in found.values()):
        raise MeasurementError(f"the {deck} run printed a non-finite figure")
    return found


def fll_run(bench):
    """The fll_pump block bench's own deck, run on this corner's cells."""
    path = bench.root / "benches" / "blocks" / "fll_pump.sp"
    lines = path.read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasurementError(f"{path} does not end with .end")
    bench.simulate("fll_pump_block", "\n".join(lines[1:-1]), ["all"], options="", raw_file=False)
    return measured_figures(bench.last_log, FLL_FIGURES, "fll_pump")


def zone_deck(stop):
    """pfd with its loads, the reference and the divided clock through 200 Ohm, the zone widened mid-run."""
    period = 1 / REFERENCE_HZ
    edges = [ZONE_FIRST_EDGE + k * period for k in range(len(ZONE_SKEWS))]
    reference = ["0", "0"]
    divided = ["0", "0"]
    for edge, skew in zip(edges, ZONE_SKEWS):
        reference += [f"{edge:.6e}", "0", f"{edge + EDGE:.6e}", "{vdd}",
                      f"{edge + period / 2:.6e}", "{vdd}", f"{edge + period / 2 + EDGE:.6e}", "0"]
        rise = edge + skew
        divided += [f"{rise:.6e}", "0", f"{rise + EDGE:.6e}", "{vdd}",
                    f"{rise + ZONE_DIVIDED_HIGH:.6e}", "{vdd}", f"{rise + ZONE_DIVIDED_HIGH + EDGE:.6e}", "0"]
    widen = edges[2] + 1.5e-9
    lines = ["vdd vdd 0 pwl(0 0 0.2n {vdd})",
             f"vref ref_source 0 pwl({' '.join(reference)})", f"rref ref_source ref {SOURCE_OHMS}",
             f"vdiv div_source 0 pwl({' '.join(divided)})", f"rdiv div_source div {SOURCE_OHMS}",
             f"vwide wide 0 pwl(0 0 {widen:.6e} 0 {widen + EDGE:.6e} {{vdd}})",
             f"vclear fired_clear 0 pwl(0 {{vdd}} {edges[0] + 2e-9:.6e} {{vdd}} {edges[0] + 2e-9 + EDGE:.6e} 0)",
             "xpfd vdd 0 ref div wide fired_clear up dn fired pfd",
             "cup up 0 {1f*cscale}", "cdn dn 0 {1f*cscale}", "cfired fired 0 {2f*cscale}",
             f".tran 1p {stop:.6e} 0 {COLD_STEP:.3e}"]
    return "\n".join(lines), edges


def dead_zones(time, up, down, vdd, edges):
    """Each zone as its skew less the width of the qualified pulse that it lets through."""
    zones = {}
    for edge, skew, name in zip(edges, ZONE_SKEWS, ZONE_NAMES):
        if name is None:
            continue
        output = up if skew > 0 else down
        start = edge + min(skew, 0) - 50e-12
        rises = waveform.crossings(time, output, vdd / 2, "rise")
        falls = waveform.crossings(time, output, vdd / 2, "fall")
        rise = rises[(rises > start) & (rises < edge + abs(skew) + 0.5e-9)]
        if len(rise) != 1:
            raise MeasurementError(f"the {name.replace('_', ' ')} skew gives {len(rise)} pulses, not one")
        fall = falls[falls > rise[0]]
        if not len(fall):
            raise MeasurementError(f"the {name.replace('_', ' ')} pulse does not end")
        zones[f"{name}_zone_ps"] = float(abs(skew) - (fall[0] - rise[0])) * 1e12
    return zones


def zone_run(bench):
    """The pfd's narrow and wide dead zones in one short run."""
    stop = ZONE_FIRST_EDGE + (len(ZONE_SKEWS) - 1) / REFERENCE_HZ + 0.6e-9
    body, edges = zone_deck(stop)
    raw, _ = bench.simulate("pfd_zones", body, ["v(up)", "v(dn)"], options="")
    return dead_zones(raw.time, raw["v(up)"], raw["v(dn)"], bench.vdd, edges)


def main():
    bench = Gain()
    vdd = bench.vdd
    bench.say(f"vdd {vdd} V, folder {bench.folder}")
    figures = {}

    # Fit the loop filter
    fit = filter_fit.measure(bench)
    bench.say(f"filter R {fit.r_ohm / 1e3:.3f} kOhm, C1 {fit.c1_farad * 1e12:.3f} pF, "
              f"C2 {fit.c2_farad * 1e12:.4f} pF, misfit {100 * fit.misfit:.2f} %")
    figures |= {"filter_r_kohm": fit.r_ohm / 1e3, "filter_c1_pf": fit.c1_farad * 1e12,
                "filter_c2_pf": fit.c2_farad * 1e12}

    # Sweep every band at the mid preset and search each ratio
    mid = counting.PRESETS[1] * vdd
    sweep = bench.ring_segments([(band, mid) for band in range(counting.BANDS)], settle=SWEEP_SETTLE,
                                window=SWEEP_WINDOW, name="band_sweep")
    middle = dict(enumerate(sweep))
    bench.say("mid preset: " + ", ".join(f"{band}:{value / 1e9:.4f}" for band, value in middle.items()) + " GHz")
    bands = search_bands(middle)
    chosen = sorted(set(bands.values()))
    bench.say("search: " + ", ".join(f"N = {ratio} band {band}" for ratio, band in bands.items()))

    # Run the chosen bands at the low and high presets, stepping vctrl once
    low, high = counting.PRESETS[0] * vdd, counting.PRESETS[2] * vdd
    segments = [(band, low) for band in chosen] + [(band, high) for band in reversed(chosen)]
    settles = [PRESET_SETTLE] * len(segments)
    settles[len(chosen)] = PRESET_STEP_SETTLE
    outer = bench.ring_segments(segments, settle=settles, window=PRESET_WINDOW, name="presets")
    presets = {band: (outer[index], outer[-1 - index]) for index, band in enumerate(chosen)}
    tuning = Tuning(vdd, middle, presets)

    # Place each ratio's lock point
    locks = {}
    for ratio, band in bands.items():
        vctrl = model.lock_voltage(tuning, band, vdd, ratio, REFERENCE_HZ)
        if vctrl is None:
            raise MeasurementError(f"band {band} does not reach {ratio} times the reference in the control range")
        kvco = tuning.slope(band, vctrl)
        locks[ratio] = (vctrl, kvco)
        bench.say(f"N = {ratio}: band {band}, presets " + ", ".join(
            f"{tuning(band, share * vdd) / 1e9:.4f}" for share in counting.PRESETS)
            + f" GHz, lock at {vctrl:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V")
        figures[f"vctrl_lock_n{ratio}"] = vctrl
        figures[f"kvco_ghz_per_v_n{ratio}"] = kvco / 1e9

    # Measure Q(e) at the lock point of N = 14
    band, (vctrl, kvco) = bands[charge.RATIO], locks[charge.RATIO]
    curve = charge.measure(bench, band, vctrl, curve_levels_ps=charge.CURVE_LEVELS_PS)
    bench.say("Q(e): " + ", ".join(f"{error * 1e12:.1f} ps {amount * 1e15:.3f} fC"
                                   for error, amount in zip(curve.errors, curve.charges)))
    figures |= {"kpd": curve.kpd_v_per_rad, "gate_periods": curve.gate_periods,
                "charge_slope_fc_per_ps": curve.slope * 1e3, "charge_null_ps": curve.null_s * 1e12,
                "first_cycle_share": curve.share, "large_step_share": curve.large_share,
                "charge_centre_ns": curve.centre_s * 1e9, "gate_centre_ns": curve.gate_centre_s * 1e9,
                "td_ns": curve.delay_s * 1e9, "second_cycle_change": curve.settled_error,
                "charge_passes": curve.passes, "first_edge_miss_ps": curve.first_miss_s * 1e12}

    # Step vctrl at the lock point of N = 14 and fit the ring's poles
    poles, step_frequencies = ring_poles.measure(bench, band, vctrl, vctrl + ring_poles.STEP_V)
    ring = (poles.tau1_s, poles.tau2_s)
    step = pole_figures(poles, step_frequencies, ring_poles.STEP_V)
    bench.say(f"ring step in band {band} from {vctrl:.4f} V by {ring_poles.STEP_V * 1e3:.0f} mV: poles "
              f"{poles.tau1_s * 1e9:.3f} and {poles.tau2_s * 1e9:.3f} ns over {poles.crossings} crossings, "
              f"residual {poles.residual_s * 1e12:.3f} ps ({100 * poles.misfit:.2f} % of the lag), "
              f"Kvco {step['step_kvco_ghz_per_v']:.3f} GHz/V, "
              + ", ".join(f"{100 * step[f'step_share_{t}ns']:.1f} % at {t} ns" for t in (1, 2, 4)))
    figures |= step

    # Measure the helper's pump and dead zones
    helper = fll_run(bench) | zone_run(bench)
    fll_up, fll_down = helper["up_ua_mid"] * 1e-6, helper["dn_ua_mid"] * 1e-6
    narrow = max(helper["narrow_up_zone_ps"], helper["narrow_dn_zone_ps"]) * 1e-12
    wide = min(helper["wide_up_zone_ps"], helper["wide_dn_zone_ps"]) * 1e-12
    figures |= {f"fll_{name}": value for name, value in helper.items() if name.startswith(("up", "dn"))}
    figures |= {name: value for name, value in helper.items() if "zone" in name}

    # Trim and close the loop of each ratio with each count at its worst
    cases = []
    for ratio, band in bands.items():
        vctrl, kvco = locks[ratio]
        frequency_low, frequency_high = tuning(band, low), tuning(band, high)
        least, most, low_bounds, high_bounds = delta_counts(frequency_low, frequency_high)
        for count_low in low_bounds:
            for count_high in high_bounds:
                if counting.search_failed(count_low, count_high, ratio):
                    raise MeasurementError(f"the search of N = {ratio} fails with gain counts "
                                           f"{count_low} and {count_high}")
        for delta in sorted({least, most}):
            trim = counting.trim_code(delta, ratio)
            loop = trimmed_loop(curve, fit, ratio, kvco, trim, ring)
            crossover, margin = model.crossover(loop)
            case = Case(ratio, band, delta, trim, model.bandwidth(loop), margin, crossover)
            cases.append(case)
            bench.say(f"N = {ratio}: gain counts {low_bounds} to {high_bounds}, delta {delta}, trim {trim}, "
                      f"bandwidth {case.bandwidth_hz / 1e6:.3f} MHz, phase margin {margin:.2f} deg")

    # Walk the cold start of each ratio from the slowest pull-in start
    base = trimmed_loop(curve, fit, charge.RATIO, kvco, charge.TRIM, ring)

    # Keep the cold start's inputs, so that a start can be walked again from them without the runs
    # (Tuning(vdd, middle, presets) rebuilds the ring's frequencies)
    with open(bench.folder / "cold_start_inputs.pickle", "wb") as stored:
        pickle.dump({"middle": middle, "presets": presets, "vdd": vdd, "bands": bands, "loop": base, "fll_up_a": fll_up,
                     "fll_down_a": fll_down, "narrow_zone_s": narrow, "wide_zone_s": wide,
                     "measured_trim": charge.TRIM, "offsets": COLD_START_OFFSETS}, stored)
    lock_times = []
    never_locked = []
    for ratio in bands:
        start = model.slowest_cold_start(tuning, vdd, ratio, base, fll_up, fll_down, narrow, wide,
                                         offsets=COLD_START_OFFSETS, measured_trim=charge.TRIM)
        if not start.locked:
            bench.say(f"N = {ratio}: the cold start stops at every start offset: {start.failure}")
            never_locked.append(ratio)
            continue
        lock_times.append(start.lock_time_s)
        if start.attempts > 1:
            bench.say(f"N = {ratio}: {start.failed_offsets} of {COLD_START_OFFSETS} start offsets end "
                      f"'{start.first_failure}', so the logic starts again from bias")
        bench.say(f"N = {ratio}: cold start locks in {start.lock_time_s * 1e6:.3f} us after {start.attempts} "
                  f"attempt{'s' if start.attempts > 1 else ''}, last steps {start.steps}")

    margin, spread = worst_cases(cases)
    bench.say(f"least phase margin {margin.phase_margin_deg:.2f} deg at N = {margin.ratio}, delta {margin.delta_count}; "
              f"bandwidth furthest from 8 MHz {spread.bandwidth_hz / 1e6:.3f} MHz at N = {spread.ratio}")
    figures["cold_start_failed_ratios"] = len(never_locked)
    bench.print_figures(figures)
    for case in cases:
        print(f"bw_mhz = {case.bandwidth_hz / 1e6:.6g}", flush=True)
    for case in cases:
        print(f"pm_deg = {case.phase_margin_deg:.6g}", flush=True)
    # Leave out every lock time where a ratio never locks, so the cold start row has no figure to pass on
    if never_locked:
        bench.say(f"no lock_time_us is printed, because N = {', '.join(map(str, never_locked))} never locks")
    else:
        for lock_time in lock_times:
            print(f"lock_time_us = {lock_time * 1e6:.6g}", flush=True)
    print(f"cpu_minutes = {bench.cpu_seconds / 60:.4g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
