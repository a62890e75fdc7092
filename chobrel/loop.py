"""Locked-loop bench on transistors."""

import os
import sys

import numpy as np

from chobrel import (MeasurementError, charge, counting, filter_fit, lock, model, power, ring_poles, spectrum,
                     two_run, waveform)
from chobrel.deck import (EDGE, LOGIC_LOAD, REFERENCE_HZ, REFERENCE_PERIOD, RING_ENABLE, SOURCE_OHMS,
                          STROBE_LOAD, Bench, diff, split_cpu)

RATIO = 14
INITIAL_ERROR = 20e-12
INITIAL_ERROR_TOLERANCE = 3e-12
RING_PERIOD = REFERENCE_PERIOD / RATIO

# Timeline of the pre-run and the main run (s)
RING_SETTLED = 9.5e-9
FIRST_EDGE_EARLIEST = RING_SETTLED + 0.5e-9
PRE_RUN_EDGE = RING_SETTLED + 4.5e-9
PRE_RUN_STOP = PRE_RUN_EDGE + 0.6e-9
FREQUENCY_WINDOW = (PRE_RUN_EDGE - 3.2e-9, PRE_RUN_EDGE - 0.2e-9)
MAIN_CYCLES = 112
SPUR_PERIODS = 16
SPUR_PERIODS_LEAST = 4
SETTLED_CYCLES = 20
SETTLED_FRACTION = 0.02

# The loop's zero lies some six times below its bandwidth, so a 20 ps step overshoots by about a fifth and
# returns with the filter's R C1 (about 35 cycles); at tt the model settles to 2 % 87 cycles after the first
# edge and the whole transistor deck 94 (tree of 9b3ca97), so 112 cycles left it 17 after settling. The
# main run is therefore sized from the model's own settling at the bench's measured loop: the fewest cycles
# after which the model ends SETTLED_CYCLES + a margin after settling. The whole
# deck's margin stands for its ring's slower tail, which still drifts by tens of ppm after the enable: an
# exponential fitted to that tt run's tail (35 cycles) leaves it 19, 20 and 23 cycles after settling at 120,
# 128 and 136 cycles, where the model, settling earlier and judged the same way, holds 36 at 127. The
# settling run's behavioural ring follows the model's: at 127 cycles it settled at cycle 92 at tt and ss
# where the model settles at 91 (loop bench on 5624dbb with this sizing at a margin of 16 for both runs,
# before the margins were split), so its margin is smaller.
# A run ends on these counts, so a loop that settles early runs fewer cycles than MAIN_CYCLES, down to
# SHORTEST_CYCLES, with the same settled cycles for the spur and the agreement; LONGEST_CYCLES bounds both.
TAIL_MARGIN = 24
SETTLING_TAIL_MARGIN = 4
SHORTEST_CYCLES = 80
LONGEST_CYCLES = 160

# The whole deck may take 30 CPU minutes a corner on one core. The bench projects it from counts of
# device evaluations, since CPU time on a shared machine varies by a factor of two for the same run.
CORNER_MINUTES = 30
DEVICE_ITERATION_SECONDS = 5.655e-6
MAIN_RATE = 1.1
# The two-run form's runs take the iterations per nanosecond of their own pre-runs within a few per cent:
# 1.024, 1.022 and 1.026 times for the settling run at tt, ss and ff, and 1.002 and 1.005 for the transistor
# run at tt and ss (the same runs on 5624dbb), so their projection carries 1.05 in place of MAIN_RATE
TWO_RUN_RATE = 1.05

# Ring runs: the first two levels of the search, band steps, and control voltage steps
FIRST_BANDS = (16, 8, 24)
SEARCH_RUNS = 3
BAND_SETTLE = 1.5e-9
CONTROL_SETTLE = 5e-9
KVCO_SPAN = 0.01
WINDOW_PHASE = 0.5
LOCK_PPM = 50

SAVED = ["v(xdut.out_p)", "v(xdut.out_n)", "v(xdut.sample)", "v(xdut.vctrl)", "v(ref_buf)", "v(div)",
         "v(clk_out)", "v(fired)", "v(ref)", "i(vdd)"]
FILTER_SAVED = ["v(xdut.xfilter.c1_top)"]


class Unmeasured(Exception):
    """The search asked for a band that no ring run has measured yet."""

    def __init__(self, band):
        super().__init__(f"band {band}")
        self.band = band


class Loop(Bench):
    """The whole transistor loop, started in lock with a phase error."""

    # The whole deck's fixed lines start where a long run leaves them, as in the charge run
    # (chobrel.charge.settled_lines), since a ring started with the disabled ring's lines slows by 4e-4 to
    # 1.8e-3 over some 50 ns, which the loop would correct as part of its step
    lines = None

    name = "loop"

    def choose_band(self):
        """The logic's search on the ring's frequencies at the mid preset, in as few ring runs as it needs."""
        mid = counting.PRESETS[1] * self.vdd
        target = RATIO * REFERENCE_HZ
        measured = {}
        bands = list(FIRST_BANDS)
        for attempt in range(SEARCH_RUNS):
            frequencies = self.ring_segments([(band, mid) for band in bands], settle=BAND_SETTLE,
                                             name=f"search_{attempt}")
            measured.update(zip(bands, frequencies))
            for band in bands:
                self.say(f"band {band} at {mid:.4f} V runs at {measured[band] / 1e9:.4f} GHz")
            try:
                return search(measured, RATIO), measured
            except Unmeasured as missing:
                bands = [band for band in search_bands(predicted_band(measured, target)) if band not in measured]
                if missing.band not in bands:
                    bands.insert(0, missing.band)
                self.say(f"search needs band {missing.band}; running bands {bands}")
        raise MeasurementError(f"the band search needed more than {SEARCH_RUNS} ring runs")

    def gain_step(self, band, mid_frequency):
        """Counts of the chosen band at the low and high presets, and the trim from their difference."""
        low, high = (share * self.vdd for share in (counting.PRESETS[0], counting.PRESETS[2]))
        frequencies = self.ring_segments([(band, low), (band, high)], settle=CONTROL_SETTLE, name="gain_step")
        counts = [counting.window_count(frequency, counting.GAIN_CYCLES, WINDOW_PHASE) for frequency in frequencies]
        if counting.search_failed(*counts, RATIO):
            raise MeasurementError(f"band {band} counts {counts[0]} and {counts[1]} at the outer presets, "
                                   f"so the search failed for N = {RATIO}")
        trim = gain_trim(*counts, RATIO)
        curve = [frequencies[0], mid_frequency, frequencies[1]]
        self.say(f"band {band}: {', '.join(f'{value / 1e9:.4f}' for value in curve)} GHz at the presets, "
                 f"counts {counts[0]} and {counts[1]}, trim {trim}")
        return trim, counts, curve

    def local_gain(self, band, curve):
        """Oscillator gain and poles from one vctrl step across a span around the lock voltage."""
        presets = [share * self.vdd for share in counting.PRESETS]
        guess = curve_voltage(presets, curve, RATIO * REFERENCE_HZ)
        low, high = guess - KVCO_SPAN, guess + KVCO_SPAN
        self.lines = charge.settled_lines(self, band, guess)
        poles, frequencies = ring_poles.measure(self, band, low, high, name="local_gain", fixed_lines=self.lines)
        kvco = (frequencies[1] - frequencies[0]) / (high - low)
        if not kvco > 0:
            raise MeasurementError(f"band {band} does not tune up around {guess:.3f} V")
        vctrl = low + (RATIO * REFERENCE_HZ - frequencies[0]) / kvco
        self.say(f"band {band}: {frequencies[0] / 1e9:.5f} and {frequencies[1] / 1e9:.5f} GHz at "
                 f"{low:.4f} and {high:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V, lock near {vctrl:.4f} V, ring poles "
                 f"{poles.tau1_s * 1e9:.3f} and {poles.tau2_s * 1e9:.3f} ns (residual {poles.residual_s * 1e12:.3f} ps, "
                 f"{100 * poles.misfit:.2f} % of the lag)")
        return kvco, vctrl, poles

    def loop_deck(self, band, trim, vctrl, start, stop, fll_on, clear_until, top="chobrel_pll", extra=()):
        """The whole loop: reference through its source impedance, static codes, preset filter."""
        period = REFERENCE_PERIOD
        lines = [*extra,
                 "vdd vdd 0 {vdd}",
                 f"vref ref_source 0 pulse(0 {{vdd}} {start:.6e} {EDGE:.3e} {EDGE:.3e} "
                 f"{period / 2 - EDGE:.6e} {period:.6e})",
                 f"rref ref_source ref {SOURCE_OHMS}",
                 "xdut vdd 0 ref en_bias en_ring en_divider en_prescaler en_fll en_pump settle"
                 " band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 trim4 ratio0 ratio1 ratio2"
                 " wide fired_clear preset_low preset_mid preset_high"
                 f" clk_out ref_buf div count_clk fired {top}",
                 f"cstrobe clk_out 0 {STROBE_LOAD}",
                 *[f"xload_{name} 0 vdd {name} {name}_load {LOGIC_LOAD}" for name in ("ref_buf", "div", "count_clk", "fired")],
                 *self.codes("band", band, 5),
                 *self.codes("trim", trim, 5),
                 *self.codes("ratio", RATIO - 12, 3),
                 *self.level("en_bias", True),
                 *self.edge("en_ring", RING_ENABLE),
                 *self.edge("en_divider", RING_ENABLE),
                 *self.level("en_prescaler", False),
                 *self.level("en_pump", True),
                 *self.level("settle", False),
                 *self.edge("en_fll", fll_on),
                 *self.level("wide", True),
                 *self.edge("fired_clear", clear_until, rising=False),
                 *self.level("preset_low", False),
                 *self.level("preset_mid", False),
                 *self.level("preset_high", False),
                 f".ic v(xdut.vctrl)={vctrl:.6f}",
                 *(charge.line_conditions(self.lines, ring="xdut.xvco") if top == "chobrel_pll" else []),
                 f".tran 1p {stop:.6e} 0 {self.step:.3e}"]
        return "\n".join(lines)

    def pre_run(self, band, trim, vctrl, name="pre_run", **top):
        """The loop with one late reference edge: ring frequency and slew, crossings, divided edges, pulser delays."""
        deck = self.loop_deck(band, trim, vctrl, PRE_RUN_EDGE, PRE_RUN_STOP, PRE_RUN_STOP, PRE_RUN_STOP, **top)
        raw, seconds = self.simulate(f"{name}_{vctrl:.5f}", deck, SAVED + ["v(xdut.tap)"])
        differential = diff(raw, "v(xdut.out_p)", "v(xdut.out_n)")
        crossings = waveform.crossings(raw.time, differential, 0.0, "rise")
        window = crossings[(crossings > FREQUENCY_WINDOW[0]) & (crossings < FREQUENCY_WINDOW[1])]
        if len(window) < 10:
            raise MeasurementError("the ring does not run in the pre-run")
        period = np.polyfit(np.arange(len(window)), window, 1)[0]
        slew = np.mean(waveform.slew_at(raw.time, differential, window))
        samples = waveform.crossings(raw.time, raw["v(xdut.sample)"], self.vdd / 2, "fall")
        buffered = waveform.crossings(raw.time, raw["v(ref_buf)"], self.vdd / 2, "rise")
        divided = waveform.crossings(raw.time, raw["v(div)"], self.vdd / 2, "rise")
        samples, buffered = samples[samples > PRE_RUN_EDGE], buffered[buffered > PRE_RUN_EDGE]
        if not len(samples) or not len(buffered):
            raise MeasurementError("the pre-run's reference edge gave no sample or no buffered reference")

        # Keep the crossings that come before the first sample, which no pump has moved
        return {"frequency": 1 / period, "kpd": slew * period / (2 * np.pi),
                "crossings": crossings[(crossings > FIRST_EDGE_EARLIEST) & (crossings < samples[0])],
                "sample_delay": samples[0] - PRE_RUN_EDGE, "buffer_delay": buffered[0] - PRE_RUN_EDGE,
                "divided": divided[divided < PRE_RUN_EDGE],
                "cpu_per_ns": split_cpu(self.last_log, seconds)[1] / (PRE_RUN_STOP * 1e9),
                "devices": self.last_devices,
                "operating_point_iterations": self.last_iterations[0] - self.last_iterations[1],
                "iterations_per_ns": self.last_iterations[1] / (PRE_RUN_STOP * 1e9), "raw": raw}

    def lock_voltage(self, band, trim, kvco, guess):
        """Secant search of the control voltage that puts the loaded ring on N times the reference."""
        target = RATIO * REFERENCE_HZ
        points = []
        vctrl = guess
        for attempt in range(4):
            found = self.pre_run(band, trim, vctrl)
            points.append((vctrl, found["frequency"]))
            self.say(f"pre-run at {vctrl:.5f} V: {found['frequency'] / 1e9:.5f} GHz, "
                     f"{found['cpu_per_ns']:.1f} CPU s per simulated ns")
            if abs(found["frequency"] / target - 1) < LOCK_PPM * 1e-6:
                return vctrl, found
            if len(points) > 1:
                (v0, f0), (v1, f1) = points[-2:]
                if f1 != f0 and abs(v1 - v0) > 1e-3:
                    kvco = (f1 - f0) / (v1 - v0)
            vctrl += (target - found["frequency"]) / kvco
            if not 2 / 7 * self.vdd - 0.05 < vctrl < 5 / 7 * self.vdd + 0.05:
                raise MeasurementError(f"band {band} needs vctrl = {vctrl:.3f} V, outside the control range")
        raise MeasurementError("the control voltage search did not converge in four pre-runs")

    def main_run(self, band, trim, vctrl, edge, cycles=MAIN_CYCLES, tail=0.0, name="main_run", **top):
        stop = edge + cycles * REFERENCE_PERIOD + tail
        settle_pfd = edge + 2 * REFERENCE_PERIOD + 0.5e-9
        deck = self.loop_deck(band, trim, vctrl, edge, stop, settle_pfd, settle_pfd, **top)
        raw, seconds = self.simulate(name, deck, SAVED + FILTER_SAVED)
        return raw, seconds, settle_pfd

    def whole_deck(self, band, trim, vctrl, found, cycles=MAIN_CYCLES):
        """The main run of the whole transistor loop from the placed first edge."""
        edge, offset = first_edge(found)
        self.say(f"first reference edge at {edge * 1e9:.4f} ns, divided edge {offset * 1e12:.0f} ps "
                 f"from the buffered reference")
        raw, seconds, settle_pfd = self.main_run(band, trim, vctrl, edge, cycles)
        figures = measure(raw, self.vdd, edge, settle_pfd)
        figures["main_run_cpu_minutes"] = seconds / 60
        return figures

    def two_runs(self, band, trim, vctrl, kvco, poles, found, lock_error, projection, cycles=MAIN_CYCLES):
        """The settling run on behavioural oscillator and dividers, then ten transistor cycles from lock."""
        oscillator = two_run.oscillator_fit(found["raw"], self.vdd, found["frequency"], vctrl, kvco, FREQUENCY_WINDOW,
                                            (poles.tau1_s, poles.tau2_s))
        self.say("behavioural ring: " + ", ".join(f"{name} {value:.5g}" for name, value in oscillator.items()))
        divider = two_run.divider_fit(found["raw"], self.vdd, (FREQUENCY_WINDOW[0] - REFERENCE_PERIOD, PRE_RUN_STOP))
        self.say(f"behavioural divider: edge {divider['edge_time'] * 1e12:.2f} ps from 20 to 80 %")
        top_text = two_run.settling_top((self.root / "build/netlist/chobrel_pll.spice").read_text(), oscillator,
                                        divider)
        top_path = self.folder / "settling_top.spice"
        top_path.write_text(f"* Settling top written by chobrel.two_run\n{top_text}")
        two_run.add_blocks(self, top_text)
        settling = {"top": two_run.SETTLING_TOP, "extra": two_run.includes(top_path)}

        # Settling run from the placed first edge
        placed = self.pre_run(band, trim, vctrl, name="settling_pre_run", **settling)
        self.device_iterations += self.last_iterations[0] * two_run.BEHAVIOURAL_DEVICES
        projected = projection(self.device_iterations, placed, found, cycles)
        print(f"projected_two_run_cpu_minutes = {projected:.4g}", flush=True)
        if projected > CORNER_MINUTES:
            raise MeasurementError(f"the two-run form would take {projected:.1f} CPU minutes by its device "
                                   f"evaluations, over {CORNER_MINUTES}")
        edge, offset = first_edge(placed)
        self.say(f"settling run: first edge at {edge * 1e9:.4f} ns, divided edge {offset * 1e12:.0f} ps away")
        raw, seconds, settle_pfd = self.main_run(band, trim, vctrl, edge, cycles, name="settling_run", **settling)
        self.device_iterations += self.last_iterations[0] * two_run.BEHAVIOURAL_DEVICES
        figures = measure(raw, self.vdd, edge, settle_pfd)
        figures["settling_run_cpu_minutes"] = seconds / 60
        for name in ("spur_dbc", "power_mw"):
            figures[f"settling_{name}"] = figures.pop(name)

        # Ten cycles on transistors alone, started just late of the lock point
        edge, offset = first_edge(found, lock_error + two_run.LOCK_OFFSET)
        raw, seconds, settle_pfd = self.main_run(band, trim, vctrl, edge, two_run.TRANSISTOR_CYCLES,
                                                 two_run.transistor_tail(found["sample_delay"]),
                                                 name="transistor_run")
        ten = two_run.ten_cycles(raw, self.vdd, edge, lock_error, RATIO, SETTLED_FRACTION)
        np.savetxt(self.folder / "transistor_errors.txt", np.column_stack([ten.pop("samples"), ten.pop("errors")]),
                   header="transistor run: sampling instant (s), timing error (s), ring late positive")
        figures |= ten
        figures["transistor_run_cpu_minutes"] = seconds / 60

        # Take the spur from the settling run where the ten cycles have not settled
        if "spur_dbc" not in ten:
            self.say(f"the transistor run holds {ten['transistor_spur_periods']} whole reference periods after "
                     f"settling, too few for the spur, so spur_dbc comes from the settling run's last "
                     f"{figures['spur_periods']} settled periods (transistor pump, sampler and filter, "
                     f"behavioural ring)")
            figures["spur_dbc"] = figures["settling_spur_dbc"]
        else:
            self.say(f"spur_dbc comes from the transistor run's last {ten['transistor_spur_periods']} settled periods")
        figures["settling_locked_cycles"] = figures["locked_cycles"]
        if ten["transistor_cycles_at_ratio"] != two_run.TRANSISTOR_CYCLES or ten["transistor_correction_sign"] != 1:
            self.say("the transistor run misses the count or the sign of its correction, so lock is not shown")
            figures["locked_cycles"] = 0
        return figures


def search(measured, ratio):
    """counting.search on measured frequencies, raising Unmeasured for a band not run yet."""
    def count(band, cycles):
        if band not in measured:
            raise Unmeasured(band)
        return counting.count_bounds(measured[band], cycles)

    return counting.search(count, ratio, worst=True)


def search_bands(band):
    """Bands that the search counts on its way to band, then band and its upper neighbour."""
    bands, prefix = [], 0
    for bit in reversed(range(counting.BAND_BITS)):
        trial = prefix | 1 << bit
        bands.append(trial)
        if band & 1 << bit:
            prefix = trial
    for extra in (band, min(band + 1, counting.BANDS - 1)):
        if extra not in bands:
            bands.append(extra)
    return bands


def predicted_band(measured, target):
    """The highest band at or below the target, from frequencies of a few bands, linear between them."""
    bands = sorted(measured)
    frequencies = np.array([measured[band] for band in bands])
    if len(bands) < 2 or np.any(np.diff(frequencies) <= 0):
        raise MeasurementError(f"band frequencies {frequencies} do not rise with the band code")

    # Extend the end segments beyond the measured bands
    if target <= frequencies[0]:
        pair = slice(0, 2)
    elif target >= frequencies[-1]:
        pair = slice(-2, None)
    else:
        code = float(np.interp(target, frequencies, bands))
        return int(np.clip(np.floor(code), 0, counting.BANDS - 1))
    (b0, b1), (f0, f1) = bands[pair], frequencies[pair]
    code = b0 + (target - f0) * (b1 - b0) / (f1 - f0)
    return int(np.clip(np.floor(code), 0, counting.BANDS - 1))


def gain_trim(count_low, count_high, ratio):
    """The logic's trim from the gain step's integer counts: round(T0 N / delta_count)."""
    return counting.trim_code(count_high - count_low, ratio)


def curve_voltage(presets, frequencies, target):
    """Control voltage at the target on the parabola through three preset points."""
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError(f"frequencies {np.asarray(frequencies) / 1e9} GHz do not rise with the presets")
    coefficients = np.polyfit(presets, frequencies, 2)
    coefficients[-1] -= target
    roots = [root.real for root in np.roots(coefficients) if abs(root.imag) < 1e-12]
    span = presets[-1] - presets[0]
    inside = [root for root in roots if presets[0] - span / 2 <= root <= presets[-1] + span / 2
              and np.polyval(np.polyder(np.polyfit(presets, frequencies, 2)), root) > 0]
    if not inside:
        return float(np.interp(target, frequencies, presets))
    return float(min(inside, key=lambda root: abs(root - presets[1])))


def projected_minutes(spent, found, cycles=MAIN_CYCLES):
    """CPU minutes of the whole corner: device evaluations spent, then the main run."""
    main = found["operating_point_iterations"] + \
        MAIN_RATE * found["iterations_per_ns"] * (PRE_RUN_EDGE + cycles * REFERENCE_PERIOD) * 1e9
    return (spent + found["devices"] * main) * DEVICE_ITERATION_SECONDS / 60


def first_edge(found, error=INITIAL_ERROR):
    """The reference edge that puts the sample error ahead of a ring crossing, next to a divided edge."""
    if not len(found["divided"]):
        raise MeasurementError("the divider gives no edge in the pre-run")
    best = None
    for crossing in found["crossings"]:
        edge = crossing - error - found["sample_delay"]
        if not FIRST_EDGE_EARLIEST <= edge <= PRE_RUN_EDGE - 0.5e-9:
            continue
        offset = np.min(np.abs(found["divided"] - edge - found["buffer_delay"]))
        if best is None or offset < best[1]:
            best = (edge, offset)
    if best is None:
        raise MeasurementError("no ring crossing lies in the window of the first reference edge")
    return best


def measure(raw, vdd, edge, settle_pfd):
    """Figures of the main run."""
    time = raw.time
    ring = waveform.crossings(time, diff(raw, "v(xdut.out_p)", "v(xdut.out_n)"), 0.0, "rise")
    samples = waveform.crossings(time, raw["v(xdut.sample)"], vdd / 2, "fall")
    samples = samples[samples > edge]
    errors = lock.edge_errors(ring, samples, RING_PERIOD)
    counts = lock.cycle_counts(ring, samples)
    locked = lock.locked_cycles(counts, errors[1:], RATIO, RING_PERIOD)
    final, settled, settled_index = settling(samples, errors)
    after = len(samples) - 1 - settled_index
    if after < SETTLED_CYCLES:
        raise MeasurementError(f"the run ends {after} cycles after settling to 2 %, fewer than {SETTLED_CYCLES}")
    window = (samples[-1] - SPUR_PERIODS * REFERENCE_PERIOD, samples[-1])
    spur_periods = spectrum.settled_periods(time[-1], settled, REFERENCE_HZ, SPUR_PERIODS)
    if spur_periods < SPUR_PERIODS_LEAST:
        raise MeasurementError(f"the run holds {spur_periods} whole reference periods after settling, fewer than "
                               f"{SPUR_PERIODS_LEAST} for the spur")
    spur = spectrum.spur_dbc(time, raw["v(clk_out)"], REFERENCE_HZ, spur_periods, settled=settled)
    supply = power.average_power_mw(time, raw["i(vdd)"], vdd, *window)
    fired = waveform.crossings(time, raw["v(fired)"], vdd / 2, "rise")
    return {"locked_cycles": locked, "spur_dbc": spur.dbc, "spur_periods": spur_periods,
            "power_mw": supply, "fired_events": int(np.sum(fired > settle_pfd)),
            "initial_error_ps": errors[0] * 1e12, "final_error_ps": final * 1e12,
            "settle_ns": (settled - samples[0]) * 1e9, "settled_index": settled_index,
            "errors": errors, "samples": samples,
            "filter_voltages": (np.interp(samples, time, raw["v(xdut.vctrl)"]),
                                np.interp(samples, time, raw["v(xdut.xfilter.c1_top)"]))}


def filter_charges(vctrl, c1_voltage, c1_farad, c2_farad):
    """Charge into the loop filter over each cycle, from vctrl and the C1 node at successive samples."""
    vctrl, c1_voltage = np.asarray(vctrl, dtype=float), np.asarray(c1_voltage, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != c1_voltage.shape or len(vctrl) < 2:
        raise MeasurementError(f"{vctrl.shape} vctrl and {c1_voltage.shape} C1 samples")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(c1_voltage))):
        raise MeasurementError("filter voltages hold non-finite values")
    if not (c1_farad > 0 and c2_farad > 0):
        raise MeasurementError(f"C1 {c1_farad} F and C2 {c2_farad} F")
    return c2_farad * np.diff(vctrl) + c1_farad * np.diff(c1_voltage)


def step_error_pct(transistor_errors, model_errors, model_final, settled_index):
    """100 x rms(e_transistor - e_model) / rms(e_model - e_final), up to 20 cycles after settling."""
    transistor = np.asarray(transistor_errors, dtype=float)
    predicted = np.asarray(model_errors, dtype=float)
    stop = settled_index + SETTLED_CYCLES + 1
    if transistor.ndim != 1 or predicted.shape != transistor.shape or stop > len(transistor):
        raise MeasurementError(f"{transistor.shape} transistor and {predicted.shape} model errors do not cover "
                               f"{stop} cycles")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(predicted)) and np.isfinite(model_final)):
        raise MeasurementError("errors hold non-finite values")
    response = np.sqrt(np.mean((predicted[:stop] - model_final) ** 2))
    if not response > 0:
        raise MeasurementError("the model gives no response to the step")
    return 100 * np.sqrt(np.mean((transistor[:stop] - predicted[:stop]) ** 2)) / response


def settling(times, errors):
    """The final error (the mean of the last ten), the instant of settling to SETTLED_FRACTION of the first
    offset from it, and the index of that instant in times."""
    errors = np.asarray(errors, dtype=float)
    final = float(np.mean(errors[-10:]))
    settled = lock.settling_time(times, errors - final, SETTLED_FRACTION)
    return final, settled, int(np.searchsorted(times, settled))


def settled_after(errors):
    """Cycles that a run of these errors holds after settling, judged as measure judges a run."""
    return len(errors) - 1 - settling(np.arange(len(errors), dtype=float), errors)[2]


def main_cycles(parameters, first_error, vctrl_offset=0.0, margin=TAIL_MARGIN):
    """Reference cycles of the main run: the fewest from SHORTEST_CYCLES whose model run ends SETTLED_CYCLES +
    margin cycles after settling."""
    run = model.sampled_loop(parameters, first_error, LONGEST_CYCLES, vctrl=vctrl_offset, c1_voltage=vctrl_offset)
    for cycles in range(SHORTEST_CYCLES, LONGEST_CYCLES + 1):
        try:
            after = settled_after(run.errors[:cycles])
        except MeasurementError:
            continue
        if after >= SETTLED_CYCLES + margin:
            return cycles
    raise MeasurementError(f"the model does not settle {SETTLED_CYCLES + margin} cycles before the end of "
                           f"{LONGEST_CYCLES} cycles")


def model_response(parameters, first_error, cycles, vctrl_offset=0.0):
    """The model's errors at the same sampling instants, and the error it settles to."""
    run = model.sampled_loop(parameters, first_error, max(cycles, 4 * MAIN_CYCLES),
                             vctrl=vctrl_offset, c1_voltage=vctrl_offset)
    return run.errors[:cycles], float(run.errors[-1])


def loop_parameters(curve, fit, kvco, trim, poles=()):
    """The model's loop from this bench's own runs, with the pump scaled from the charge run's trim."""
    parameters = model.LoopParameters(reference_hz=REFERENCE_HZ, ratio=RATIO, kvco_hz_per_v=kvco,
                                      charge_slope=curve.slope, r_ohm=fit.r_ohm, c1_farad=fit.c1_farad,
                                      c2_farad=fit.c2_farad, delay_s=curve.delay_s,
                                      charge_curve=(curve.errors, curve.charges), ring_poles_s=poles)
    return parameters.scaled(trim / charge.TRIM)


def projected_two_run(spent, placed, found, cycles=MAIN_CYCLES):
    """CPU minutes of the corner in the two-run form, from the settling pre-run and the transistor pre-run."""
    settling = (placed["devices"] + two_run.BEHAVIOURAL_DEVICES) * (
        placed["operating_point_iterations"]
        + TWO_RUN_RATE * placed["iterations_per_ns"] * (PRE_RUN_EDGE + cycles * REFERENCE_PERIOD) * 1e9)
    transistor = found["devices"] * (
        found["operating_point_iterations"] + TWO_RUN_RATE * found["iterations_per_ns"]
        * (PRE_RUN_EDGE + two_run.TRANSISTOR_CYCLES * REFERENCE_PERIOD
           + two_run.transistor_tail(found["sample_delay"])) * 1e9)
    return (spent + settling + transistor) * DEVICE_ITERATION_SECONDS / 60


def main():
    bench = Loop()
    form = os.environ.get("CHOBREL_LOOP_FORM", "auto")
    if form not in ("auto", "whole"):
        raise MeasurementError(f"CHOBREL_LOOP_FORM is '{form}', not 'auto' or 'whole'")
    bench.say(f"vdd {bench.vdd} V, step {bench.step * 1e12:.2f} ps, folder {bench.folder}")

    # Search, gain step and lock voltage
    result, measured = bench.choose_band()
    band = result.band
    bench.say(f"search chose band {band} (decisions {[(d.trial, d.count, d.kept) for d in result.decisions]}, "
              f"final counts {result.final_counts})")
    trim, counts, curve = bench.gain_step(band, measured[band])
    kvco, guess, poles = bench.local_gain(band, curve)
    vctrl, found = bench.lock_voltage(band, trim, kvco, guess)
    print(f"cpu_seconds_per_ns = {found['cpu_per_ns']:.4g}", flush=True)

    # Measure the filter and the detector's charge for the model
    fit = filter_fit.measure(bench)
    charges = charge.measure(bench, band, vctrl, curve_levels_ps=charge.CURVE_LEVELS_PS, lines=bench.lines,
                             measure_lines=False)
    parameters = loop_parameters(charges, fit, kvco, trim, (poles.tau1_s, poles.tau2_s))
    bench.say(f"model: R {fit.r_ohm / 1e3:.3f} kOhm, C1 {fit.c1_farad * 1e12:.3f} pF, C2 {fit.c2_farad * 1e12:.3f} pF, "
              f"Q(e) null {charges.null_s * 1e12:.2f} ps, slope {charges.slope * 1e3:.4f} fC/ps at trim {charge.TRIM}, "
              f"td {charges.delay_s * 1e9:.3f} ns, ring poles {poles.tau1_s * 1e9:.3f} and {poles.tau2_s * 1e9:.3f} ns")

    # Size the main run from the model's settling, then choose the form by the whole deck's projected cost
    offset = (found["frequency"] - RATIO * REFERENCE_HZ) / kvco
    cycles = main_cycles(parameters, INITIAL_ERROR, offset)
    settling_cycles = main_cycles(parameters, INITIAL_ERROR, offset, SETTLING_TAIL_MARGIN)
    print(f"main_cycles = {cycles}", flush=True)
    projected = projected_minutes(bench.device_iterations, found, cycles)
    print(f"loop_devices = {found['devices']}", flush=True)
    print(f"projected_cpu_minutes = {projected:.4g}", flush=True)
    if projected <= CORNER_MINUTES or form == "whole":
        bench.say("whole transistor deck")
        figures = bench.whole_deck(band, trim, vctrl, found, cycles)
        run = "main_run"
    else:
        bench.say(f"the whole deck would take {projected:.1f} CPU minutes by its device evaluations, over "
                  f"{CORNER_MINUTES}, so the two-run form serves")
        print(f"settling_cycles = {settling_cycles}", flush=True)
        figures = bench.two_runs(band, trim, vctrl, kvco, poles, found, charges.null_s, projected_two_run,
                                 settling_cycles)
        run = "settling_run"

    # Run the model from the same first error
    errors, samples = figures.pop("errors"), figures.pop("samples")
    predicted, model_final = model_response(parameters, float(errors[0]), len(errors), offset)
    figures["step_error_pct"] = step_error_pct(errors, predicted, model_final, figures.pop("settled_index"))
    np.savetxt(bench.folder / "edge_errors.txt", np.column_stack([samples, errors, predicted]),
               header=f"{run}: sampling instant (s), timing error (s), model's timing error (s), ring late positive")

    # Compare the charge that each cycle moved into the filter with Q(e) at the cycle's error
    moved = filter_charges(*figures.pop("filter_voltages"), fit.c1_farad, fit.c2_farad)
    expected = parameters.charge(errors[:-1])
    np.savetxt(bench.folder / "cycle_charges.txt", np.column_stack([samples[:-1], errors[:-1], moved, expected]),
               header=f"{run}: sampling instant (s), timing error (s), charge into the filter over the cycle (C), "
                      f"Q(e) at the run's trim (C)")
    figures["lock_charge_offset_fc"] = float(np.mean(moved[-10:] - expected[-10:])) * 1e15
    if abs(errors[0] - INITIAL_ERROR) > INITIAL_ERROR_TOLERANCE:
        raise MeasurementError(f"the first error is {errors[0] * 1e12:.2f} ps, not {INITIAL_ERROR * 1e12:.0f} ps")

    figures |= {"band": band, "trim": trim, "gain_count_low": counts[0], "gain_count_high": counts[1],
                "vctrl_lock": vctrl, "kvco_ghz_per_v": kvco / 1e9, "kpd_v_per_rad": found["kpd"],
                "lock_frequency_ppm": (found["frequency"] / (RATIO * REFERENCE_HZ) - 1) * 1e6,
                "filter_r_kohm": fit.r_ohm / 1e3, "filter_c1_pf": fit.c1_farad * 1e12,
                "filter_c2_pf": fit.c2_farad * 1e12, "charge_null_ps": charges.null_s * 1e12,
                "charge_slope_fc_per_ps": parameters.charge_slope * 1e3, "delay_ns": charges.delay_s * 1e9,
                "tau1_ns": poles.tau1_s * 1e9, "tau2_ns": poles.tau2_s * 1e9,
                "pole_fit_residual_ps": poles.residual_s * 1e12,
                "model_final_error_ps": model_final * 1e12,
                "cpu_minutes": bench.cpu_seconds / 60, "device_iterations": bench.device_iterations,
                "counted_cpu_minutes": bench.device_iterations * DEVICE_ITERATION_SECONDS / 60}
    bench.print_figures(figures)

    # The projection chose the form; the corner's own count must hold the limit too, unless the whole deck was
    # asked for outside CI
    if form == "auto" and figures["counted_cpu_minutes"] > CORNER_MINUTES:
        raise MeasurementError(f"the corner took {figures['counted_cpu_minutes']:.1f} CPU minutes by its device "
                               f"evaluations, over {CORNER_MINUTES}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
