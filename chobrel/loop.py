"""Locked-loop bench on transistors."""

import sys

import numpy as np

from chobrel import MeasurementError, lock, power, spectrum, waveform
from chobrel.deck import (EDGE, LOGIC_LOAD, REFERENCE_HZ, REFERENCE_PERIOD, RING_ENABLE, SOURCE_OHMS,
                          STROBE_LOAD, Bench, diff, split_cpu)

RATIO = 14
INITIAL_ERROR = 20e-12
EDGE_TOLERANCE = 0.2e-12
RING_PERIOD = REFERENCE_PERIOD / RATIO

# Timeline of the pre-run and the main run (s)
RING_SETTLED = 9.5e-9
FIRST_EDGE_EARLIEST = RING_SETTLED + 0.5e-9
PRE_RUN_EDGE = RING_SETTLED + 4.5e-9
PRE_RUN_STOP = PRE_RUN_EDGE + 0.6e-9
FREQUENCY_WINDOW = (PRE_RUN_EDGE - 3.2e-9, PRE_RUN_EDGE - 0.2e-9)
MAIN_CYCLES = 112
SPUR_PERIODS = 16
SETTLED_CYCLES = 20

# The whole deck may take 30 CPU minutes a corner on one core. The bench projects it from counts of
# device evaluations, since CPU time on a shared machine varies by a factor of two for the same run.
CORNER_MINUTES = 30
DEVICE_ITERATION_SECONDS = 5.655e-6
MAIN_RATE = 1.1

# Gain step: the trim scales the pump's gm against the oscillator gain between the outer presets
PRESETS = (5 / 14, 1 / 2, 9 / 14)
TRIM_MIDDLE = 16
KVCO_NOMINAL = 1.41e9

class Loop(Bench):
    """The whole transistor loop, started in lock with a phase error."""

    name = "loop"

    def choose_band(self):
        """Binary search at the middle preset, the nearer of two neighbours, then the gain step."""
        presets = [fraction * self.vdd for fraction in PRESETS]
        target = RATIO * REFERENCE_HZ
        measured = {}
        low, high = 0, 31
        while low < high:
            band = (low + high) // 2
            measured[band] = self.ring_frequency(band, presets[1])
            self.say(f"band {band} at {presets[1]:.3f} V runs at {measured[band] / 1e9:.4f} GHz")
            if measured[band] < target:
                low = band + 1
            else:
                high = band
        neighbours = (max(low - 1, 0), low)
        for band in neighbours:
            measured.setdefault(band, self.ring_frequency(band, presets[1]))
        band = min(neighbours, key=lambda one: abs(measured[one] - target))

        # Count the chosen band at the low and high presets
        curve = [self.ring_frequency(band, presets[0]), measured[band], self.ring_frequency(band, presets[2])]
        kvco = (curve[2] - curve[0]) / (presets[2] - presets[0])
        self.say(f"band {band}: {', '.join(f'{value / 1e9:.4f}' for value in curve)} GHz at the presets")
        guess = float(np.interp(target, curve, presets)) if curve[0] < target < curve[2] else \
            presets[1] + (target - curve[1]) / kvco
        return band, kvco, guess

    def loop_deck(self, band, trim, vctrl, start, stop, fll_on, clear_until):
        """The whole loop: reference through its source impedance, static codes, preset filter."""
        period = REFERENCE_PERIOD
        lines = ["vdd vdd 0 {vdd}",
                 f"vref ref_source 0 pulse(0 {{vdd}} {start:.6e} {EDGE:.3e} {EDGE:.3e} "
                 f"{period / 2 - EDGE:.6e} {period:.6e})",
                 f"rref ref_source ref {SOURCE_OHMS}",
                 "xdut vdd 0 ref en_bias en_ring en_divider en_prescaler en_fll en_pump"
                 " band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 trim4 ratio0 ratio1 ratio2"
                 " wide fired_clear preset_low preset_mid preset_high"
                 " clk_out ref_buf div count_clk fired chobrel_pll",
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
                 *self.edge("en_fll", fll_on),
                 *self.level("wide", True),
                 *self.edge("fired_clear", clear_until, rising=False),
                 *self.level("preset_low", False),
                 *self.level("preset_mid", False),
                 *self.level("preset_high", False),
                 f".ic v(xdut.vctrl)={vctrl:.6f}",
                 f".tran 1p {stop:.6e} 0 {self.step:.3e}"]
        return "\n".join(lines)

    def pre_run(self, band, vctrl):
        """The loop with one late reference edge: ring frequency and slew, crossings, divided edges, pulser delays."""
        deck = self.loop_deck(band, TRIM_MIDDLE, vctrl, PRE_RUN_EDGE, PRE_RUN_STOP, PRE_RUN_STOP, PRE_RUN_STOP)
        raw, seconds = self.simulate(f"pre_run_{vctrl:.5f}", deck, SAVED)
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
                "iterations_per_ns": self.last_iterations[1] / (PRE_RUN_STOP * 1e9)}

    def lock_voltage(self, band, kvco, guess):
        """Secant search of the control voltage that puts the loaded ring on N times the reference."""
        target = RATIO * REFERENCE_HZ
        points = []
        vctrl = guess
        for attempt in range(5):
            found = self.pre_run(band, vctrl)
            points.append((vctrl, found["frequency"]))
            self.say(f"pre-run at {vctrl:.5f} V: {found['frequency'] / 1e9:.5f} GHz, "
                     f"{found['cpu_per_ns']:.1f} CPU s per simulated ns")
            if abs(found["frequency"] / target - 1) < 5e-5:
                return vctrl, found
            if len(points) > 1:
                (v0, f0), (v1, f1) = points[-2:]
                if f1 != f0:
                    kvco = (f1 - f0) / (v1 - v0)
            vctrl += (target - found["frequency"]) / kvco
            if not 2 / 7 * self.vdd - 0.05 < vctrl < 5 / 7 * self.vdd + 0.05:
                raise MeasurementError(f"band {band} needs vctrl = {vctrl:.3f} V, outside the control range")
        raise MeasurementError("the control voltage search did not converge in five pre-runs")

    def place_edge(self, band, trim, vctrl, edge):
        """Short runs up to the first sample, moving the edge until the first error is INITIAL_ERROR."""
        for attempt in range(3):
            deck = self.loop_deck(band, trim, vctrl, edge, edge + 0.5e-9, edge + 1e-9, edge + 1e-9)
            raw, _ = self.simulate(f"edge_check_{attempt}", deck, SAVED)
            ring = waveform.crossings(raw.time, diff(raw, "v(xdut.out_p)", "v(xdut.out_n)"), 0.0, "rise")
            samples = waveform.crossings(raw.time, raw["v(xdut.sample)"], self.vdd / 2, "fall")
            first = lock.edge_errors(ring, samples[samples > edge][:1], RING_PERIOD)[0]
            self.say(f"first error {first * 1e12:.3f} ps with the reference edge at {edge * 1e9:.5f} ns")
            if abs(first - INITIAL_ERROR) < EDGE_TOLERANCE:
                return edge
            edge += first - INITIAL_ERROR
        raise MeasurementError("the first sampling error did not come within tolerance in three runs")

    def main_run(self, band, trim, vctrl, edge):
        stop = edge + MAIN_CYCLES * REFERENCE_PERIOD
        settle_pfd = edge + 2 * REFERENCE_PERIOD + 0.5e-9
        deck = self.loop_deck(band, trim, vctrl, edge, stop, settle_pfd, settle_pfd)
        raw, seconds = self.simulate("main_run", deck, SAVED)
        return raw, seconds, settle_pfd










def projected_minutes(spent, found, edge):
    """CPU minutes of the whole corner: device evaluations spent, two edge checks and the main run."""
    check = found["operating_point_iterations"] + found["iterations_per_ns"] * (edge + 0.5e-9) * 1e9
    main = found["operating_point_iterations"] + \
        MAIN_RATE * found["iterations_per_ns"] * (edge + MAIN_CYCLES * REFERENCE_PERIOD) * 1e9
    return (spent + found["devices"] * (2 * check + main)) * DEVICE_ITERATION_SECONDS / 60


def first_edge(found):
    """The reference edge that puts the sample INITIAL_ERROR ahead of a ring crossing, next to a divided edge."""
    if not len(found["divided"]):
        raise MeasurementError("the divider gives no edge in the pre-run")
    best = None
    for crossing in found["crossings"]:
        edge = crossing - INITIAL_ERROR - found["sample_delay"]
        if not FIRST_EDGE_EARLIEST <= edge <= PRE_RUN_EDGE - 0.5e-9:
            continue
        offset = np.min(np.abs(found["divided"] - edge - found["buffer_delay"]))
        if best is None or offset < best[1]:
            best = (edge, offset)
    if best is None:
        raise MeasurementError("no ring crossing lies in the window of the first reference edge")
    return best




def trim_code(kvco):
    """The gain step's trim: the pump's gm scaled against the oscillator gain."""
    if not kvco > 0:
        raise MeasurementError(f"the oscillator gain is {kvco / 1e9:.3f} GHz/V")
    return int(np.clip(round(TRIM_MIDDLE * KVCO_NOMINAL / kvco), 1, 31))


SAVED = ["v(xdut.out_p)", "v(xdut.out_n)", "v(xdut.sample)", "v(xdut.vctrl)", "v(ref_buf)", "v(div)",
         "v(clk_out)", "v(fired)", "v(ref)", "i(vdd)"]


def measure(raw, vdd, edge, settle_pfd):
    """Figures of the main run."""
    time = raw.time
    ring = waveform.crossings(time, diff(raw, "v(xdut.out_p)", "v(xdut.out_n)"), 0.0, "rise")
    samples = waveform.crossings(time, raw["v(xdut.sample)"], vdd / 2, "fall")
    samples = samples[samples > edge]
    errors = lock.edge_errors(ring, samples, RING_PERIOD)
    counts = lock.cycle_counts(ring, samples)
    locked = lock.locked_cycles(counts, errors[1:], RATIO, RING_PERIOD)
    final = float(np.mean(errors[-10:]))
    settled = lock.settling_time(samples, errors - final, 0.02)
    after = int(np.sum(samples > settled))
    if after < SETTLED_CYCLES:
        raise MeasurementError(f"the run ends {after} cycles after settling to 2 %, fewer than {SETTLED_CYCLES}")
    window = (samples[-1] - SPUR_PERIODS * REFERENCE_PERIOD, samples[-1])
    spur = spectrum.spur_dbc(time, raw["v(clk_out)"], REFERENCE_HZ, SPUR_PERIODS)
    supply = power.average_power_mw(time, raw["i(vdd)"], vdd, *window)
    fired = waveform.crossings(time, raw["v(fired)"], vdd / 2, "rise")
    return {"locked_cycles": locked, "spur_dbc": spur.dbc,
            "power_mw": supply, "fired_events": int(np.sum(fired > settle_pfd)),
            "initial_error_ps": errors[0] * 1e12, "final_error_ps": final * 1e12,
            "settle_ns": (settled - samples[0]) * 1e9, "errors": errors, "samples": samples}


def main():
    bench = Loop()
    bench.say(f"vdd {bench.vdd} V, folder {bench.folder}")
    band, kvco, guess = bench.choose_band()
    trim = trim_code(kvco)
    bench.say(f"band {band}, Kvco {kvco / 1e9:.3f} GHz/V between the outer presets, trim {trim}")
    vctrl, found = bench.lock_voltage(band, kvco, guess)
    print(f"cpu_seconds_per_ns = {found['cpu_per_ns']:.4g}", flush=True)
    edge, offset = first_edge(found)
    projected = projected_minutes(bench.device_iterations, found, edge)
    print(f"loop_devices = {found['devices']}", flush=True)
    print(f"projected_cpu_minutes = {projected:.4g}", flush=True)
    if projected > CORNER_MINUTES:
        raise MeasurementError(f"the whole deck would take {projected:.1f} CPU minutes by its device evaluations, "
                               f"over {CORNER_MINUTES}; the two-run form serves there and is not built")
    bench.say(f"first reference edge at {edge * 1e9:.4f} ns, divided edge {offset * 1e12:.0f} ps from the buffered reference")
    edge = bench.place_edge(band, trim, vctrl, edge)
    raw, seconds, settle_pfd = bench.main_run(band, trim, vctrl, edge)
    figures = measure(raw, bench.vdd, edge, settle_pfd)
    np.savetxt(bench.folder / "edge_errors.txt", np.column_stack([figures.pop("samples"), figures.pop("errors")]),
               header="sampling instant (s), timing error (s), ring late positive")
    figures |= {"band": band, "trim": trim, "vctrl_lock": vctrl, "kvco_ghz_per_v": kvco / 1e9,
                "kpd_v_per_rad": found["kpd"], "main_run_cpu_minutes": seconds / 60,
                "cpu_minutes": bench.cpu_seconds / 60, "device_iterations": bench.device_iterations,
                "counted_cpu_minutes": bench.device_iterations * DEVICE_ITERATION_SECONDS / 60}
    bench.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
