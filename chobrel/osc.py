"""Oscillator range, band plan, search and drift bench."""

import sys

import numpy as np

from chobrel import MeasurementError, counting, tuning, waveform
from chobrel.deck import COLD_STEP, REFERENCE_HZ, RING_RUN_STOP, Bench, window_frequency

CURVE_FRACTIONS = (counting.CONTROL_RANGE[0], counting.PRESETS[0], counting.PRESETS[1], counting.PRESETS[2],
                   counting.CONTROL_RANGE[1])
TABLE_FRACTIONS = (counting.CONTROL_RANGE[0], counting.PRESETS[1], counting.CONTROL_RANGE[1])

# Settling before each window (s), checked at tt against 4.5 ns segments: a step of band0, band1 or band2
# comes within 300 ppm in 0.5 ns, a step of band3, band4 or several bits within 130 ppm in 1.5 ns and a
# control voltage step within 100 ppm in 4.5 ns. The first window waits for the ring's start, slowest at ss.
FIRST_SETTLE = 1.5e-9
BIT_SETTLE = 0.5e-9
BITS_SETTLE = 1.5e-9
CONTROL_SETTLE = 5.0e-9
WINDOW = 0.9e-9

# Band and control voltage of the runs with the fixed lines' filter bypassed and in use. Both runs take
# the cold step, because with the bypass closed a 4 to 5 ps step collapses on the operating ring.
SETTLE_BAND = 16

# The benches' 10 GOhm node shunts draw 30 pA from the filter node, as much as its own gate current, and
# would read as a 50 to 100 uV line shift, so the settle runs shunt with 1 TOhm (0.3 pA)
SETTLE_SHUNT = ".options rshunt=1e12"
SETTLE_FRACTION = counting.PRESETS[1]
LINES = ("fix_n", "fix_p")


def gray(index):
    return index ^ index >> 1


def settle_times(segments):
    """Settling before each segment's window, from what changed since the segment before."""
    times = [FIRST_SETTLE]
    for (band, vctrl), (previous_band, previous_vctrl) in zip(segments[1:], segments[:-1]):
        if vctrl != previous_vctrl:
            times.append(CONTROL_SETTLE)
        elif band ^ previous_band >= 1 << 3 or bin(band ^ previous_band).count("1") > 1:
            times.append(BITS_SETTLE)
        else:
            times.append(BIT_SETTLE)
    return times


class Oscillator(Bench):
    """Every band at the range ends and the mid preset, the search, the chosen bands' curves and drift."""

    name = "osc"

    def sweep(self, segments, name):
        plan = [(band, fraction * self.vdd) for band, fraction in segments]
        frequencies = self.ring_segments(plan, settle=settle_times(plan), window=WINDOW, name=name)
        self.say(f"{name}: {len(plan)} segments, {self.last_iterations[1]} transient iterations, "
                 f"{self.cpu_seconds / 60:.2f} CPU minutes so far")
        return {segment: frequency for segment, frequency in zip(segments, frequencies)}

    def band_table(self):
        """Every band at the bottom, middle and top, in Gray order so that each band step flips one bit."""
        order = [gray(index) for index in range(counting.BANDS)]
        bottom, middle, top = TABLE_FRACTIONS
        segments = [(band, bottom) for band in order] + [(band, middle) for band in reversed(order)] + \
                   [(band, top) for band in order]
        return self.sweep(segments, "bands")

    def curves(self, bands):
        """The chosen bands at the low and high presets."""
        low, high = counting.PRESETS[0], counting.PRESETS[2]
        ordered = sorted(bands)
        segments = [(band, low) for band in ordered] + [(band, high) for band in reversed(ordered)]
        return self.sweep(segments, "curves")

    def settle_runs(self):
        """The ring at fixed codes with settle high and low: its frequency and the fixed lines at the operating point."""
        vctrl = SETTLE_FRACTION * self.vdd
        found = {}
        for settle in (False, True):
            name = f"settle_{'high' if settle else 'low'}"
            deck = self.ring_deck(SETTLE_BAND, vctrl, RING_RUN_STOP, settle=settle, step=COLD_STEP)
            raw, _ = self.simulate(name, f"{SETTLE_SHUNT}\n{deck}",
                                   ["v(out_p)", "v(out_n)", *(f"v(xvco.{line})" for line in LINES)])
            frequency, lines = settle_figures(raw, RING_RUN_STOP - 2e-9, RING_RUN_STOP)
            self.say(f"{name}: band {SETTLE_BAND} at {vctrl:.4f} V runs {frequency / 1e9:.6f} GHz, "
                     + ", ".join(f"{line} {value:.6f} V" for line, value in lines.items()))
            found[settle] = frequency, lines
        return found[False], found[True]

    def drift(self, bands, temperature):
        """The chosen bands at the mid preset, at another temperature."""
        header = self.folder / "header_drift.spice"
        lines = self.header.read_text().splitlines()
        if sum(line.lower().startswith(".temp") for line in lines) != 1:
            raise MeasurementError(f"{self.header} does not set the temperature once")
        header.write_text("\n".join(f".temp {temperature:g}" if line.lower().startswith(".temp") else line
                                    for line in lines) + "\n")
        corner_header, self.header = self.header, header
        try:
            return self.sweep([(band, counting.PRESETS[1]) for band in sorted(bands)], "drift")
        finally:
            self.header = corner_header


def settle_figures(raw, begin, end):
    """Ring frequency from whole periods inside a window, and each fixed line at the operating point.

    The lines are read at the run's first point, the operating point with the ring disabled, because
    after the ring's enable they take tens of nanoseconds to settle, longer than the run.
    """
    output = raw["v(out_p)"] - raw["v(out_n)"]
    rises = waveform.crossings(raw.time, output, 0.0, "rise")
    falls = waveform.crossings(raw.time, output, 0.0, "fall")
    frequency = window_frequency(rises, falls, begin, end)
    if frequency is None:
        raise MeasurementError(f"the ring does not run between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    if not len(raw.time) or raw.time[0] != 0:
        raise MeasurementError("the run does not start at its operating point")
    lines = {line: float(raw[f"v(xvco.{line})"][0]) for line in LINES}
    return frequency, lines


def settle_shifts(settle_low, settle_high):
    """The larger fixed line shift in uV and the ring's frequency shift in percent, settle high against low."""
    (low_frequency, low_lines), (high_frequency, high_lines) = settle_low, settle_high
    if set(low_lines) != set(high_lines) or not low_lines:
        raise MeasurementError("the settle runs read different fixed lines")
    if not low_frequency > 0 or not high_frequency > 0:
        raise MeasurementError("a settle run gives no ring frequency")
    shifts = {line: abs(high_lines[line] - low_lines[line]) * 1e6 for line in low_lines}
    line, shift = tuning.pick(shifts, "largest")
    return line, shift, 100 * abs(high_frequency - low_frequency) / low_frequency


def measured(table, band, fraction):
    if (band, fraction) not in table:
        raise MeasurementError(f"band {band} was not measured at {fraction:.4f} of vdd")
    return table[band, fraction]


def search_ratio(table, ratio):
    """The logic's search at the worst window phase, on the mid-preset frequencies."""
    middle = counting.PRESETS[1]
    result = counting.search(lambda band, cycles: counting.count_bounds(measured(table, band, middle), cycles), ratio)
    return result.band


def lock(table, band, ratio, vdd):
    """Lock voltage, its share of the control range, local gain and the end-band rule for one ratio."""
    voltages = [fraction * vdd for fraction in CURVE_FRACTIONS]
    frequencies = [measured(table, band, fraction) for fraction in CURVE_FRACTIONS]
    target = ratio * REFERENCE_HZ
    vctrl = tuning.lock_voltage(voltages, frequencies, target)

    # Gain counts at the presets, at the phases that narrow them most
    low = counting.count_bounds(measured(table, band, counting.PRESETS[0]), counting.GAIN_CYCLES)[1]
    high = counting.count_bounds(measured(table, band, counting.PRESETS[2]), counting.GAIN_CYCLES)[0]
    if low > high:
        raise MeasurementError(f"band {band} counts {low} at the low preset and {high} at the high one")
    return {"vctrl": vctrl, "share": tuning.control_share_pct(vctrl, vdd),
            "kvco": tuning.local_slope(voltages, frequencies, vctrl),
            "failed": counting.search_failed(low, high, ratio)}


def write_tables(folder, table, chosen, drift_table, drift_temperature):
    bands = range(counting.BANDS)
    rows = [[band] + [table[band, fraction] / 1e9 for fraction in TABLE_FRACTIONS] for band in bands]
    np.savetxt(folder / "bands.txt", rows, fmt=["%d", "%.6f", "%.6f", "%.6f"],
               header="band, GHz at 2/7, 1/2 and 5/7 of vdd")
    rows = [[band, fraction] + [table[band, fraction] / 1e9] for band in sorted(chosen) for fraction in CURVE_FRACTIONS]
    np.savetxt(folder / "curves.txt", rows, fmt=["%d", "%.6f", "%.6f"], header="band, vctrl / vdd, GHz")
    rows = [[band, drift_table[band, counting.PRESETS[1]] / 1e9] for band in sorted(chosen)]
    np.savetxt(folder / "drift.txt", rows, fmt=["%d", "%.6f"], header=f"band, GHz at 1/2 of vdd and {drift_temperature:g} C")


def main():
    bench = Oscillator()
    bench.say(f"vdd {bench.vdd} V, {bench.temperature:g} C, largest step {bench.step * 1e12:.2f} ps, folder {bench.folder}")

    # Measure every band at the ends and the middle
    table = bench.band_table()
    bottom, middle, top = TABLE_FRACTIONS
    low = [table[band, bottom] for band in range(counting.BANDS)]
    high = [table[band, top] for band in range(counting.BANDS)]
    overlaps = tuning.overlaps_pct(low, high)
    weakest, overlap = tuning.pick(dict(enumerate(overlaps)), "lowest")
    narrowest, tuning_range = tuning.pick(dict(enumerate(tuning.tuning_pct(low, high))), "lowest")
    steps = {band: 100 * (table[band + 1, middle] / table[band, middle] - 1) for band in range(counting.BANDS - 1)}
    widest_step, step = tuning.pick(steps, "highest")
    bench.say(f"least overlap {overlap:.1f} % from band {weakest} to {weakest + 1}, "
              f"narrowest band {narrowest} tunes {tuning_range:.1f} %")

    # Search every ratio, then measure the chosen bands' curves
    chosen = {ratio: search_ratio(table, ratio) for ratio in counting.RATIOS}
    bench.say("chosen bands: " + ", ".join(f"N = {ratio}: {band}" for ratio, band in chosen.items()))
    table |= bench.curves(set(chosen.values()))
    locks = {ratio: lock(table, band, ratio, bench.vdd) for ratio, band in chosen.items()}
    for ratio, found in locks.items():
        bench.say(f"N = {ratio}: band {chosen[ratio]} locks at {found['vctrl']:.4f} V ({found['share']:.1f} %), "
                  f"{found['kvco'] / 1e9:.3f} GHz/V{', search fails' if found['failed'] else ''}")

    # Measure drift at fixed codes
    other = tuning.drift_temperature(bench.temperature)
    drift_table = bench.drift(set(chosen.values()), other)
    drifts = {band: tuning.drift_ppm_per_c(table[band, middle], bench.temperature, drift_table[band, middle], other)
              for band in set(chosen.values())}
    drift_band, drift = tuning.pick(drifts, "largest")
    write_tables(bench.folder, table, set(chosen.values()), drift_table, other)

    # Compare the fixed lines and the ring with the filter bypassed and in use
    settle_line, line_shift, ring_shift = settle_shifts(*bench.settle_runs())
    bench.say(f"settle high against low: {settle_line} moves {line_shift:.2f} uV, the ring {ring_shift:.4f} %")

    # Leave out the lock figures where a search fails, because those ratios never lock
    failed = [ratio for ratio, found in locks.items() if found["failed"]]
    figures = {"f_low_ghz": table[0, bottom] / 1e9, "f_high_ghz": table[counting.BANDS - 1, top] / 1e9,
               "overlap_min_pct": overlap, "overlap_min_band": weakest,
               "tuning_min_pct": tuning_range, "step_max_pct": step, "step_max_band": widest_step,
               "search_failed_ratios": len(failed)}
    if not failed:
        lowest, lowest_share = tuning.pick({ratio: found["share"] for ratio, found in locks.items()}, "lowest")
        highest, highest_share = tuning.pick({ratio: found["share"] for ratio, found in locks.items()}, "highest")
        figures |= {"vctrl_lock_min_pct": lowest_share, "vctrl_lock_min_ratio": lowest,
                    "vctrl_lock_max_pct": highest_share, "vctrl_lock_max_ratio": highest}
    else:
        bench.say(f"search_failed at N = {', '.join(map(str, failed))}, so vctrl_lock_min_pct and "
                  "vctrl_lock_max_pct are not printed")
    for ratio, found in locks.items():
        figures |= {f"band_n{ratio}": chosen[ratio], f"vctrl_lock_n{ratio}_pct": found["share"],
                    f"kvco_n{ratio}_ghz_per_v": found["kvco"] / 1e9}
    figures |= {"settle_line_shift_uv": line_shift, "settle_ring_shift_pct": ring_shift}
    figures |= {"drift_ppm_per_c": drift, "drift_band": drift_band, "drift_temp_c": other,
                "max_step_ps": bench.step * 1e12, "cpu_minutes": bench.cpu_seconds / 60}
    bench.print_figures(figures)



if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
