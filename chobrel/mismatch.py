"""Oscillator range under mismatch."""

import math
import sys

import numpy as np

from chobrel import MeasurementError, counting, tuning
from chobrel.buffer import NOMINAL_START, NOMINAL_STOP, RING_NODES, SEEDS, Buffer, ring_frequency, write_draws
from chobrel.deck import LEVELS, diff, subcircuits, window_frequency
from chobrel.draws import expand
from chobrel.waveform import as_series, crossings

# Band, control voltage as a share of vdd, and run length of each setting. Band 0 runs 0.8 ns longer, so that
# its window holds 2.7 periods of the slowest seed at ss (1.37 GHz).
SETTINGS = {"low": (0, counting.CONTROL_RANGE[0], 3.6e-9),
            "high": (counting.BANDS - 1, counting.CONTROL_RANGE[1], 2.8e-9),
            "fixed": (counting.BANDS // 2, counting.PRESETS[1], 2.8e-9)}

# Hold the ring's own nodes and its loads' nodes, and leave bias and vco with every node on their lines free,
# so that each seed's operating point sets its own currents. The TSPC divider and the pulser's counter have
# no single static state with the ring held, and with drawn thresholds the operating point fails unless their
# nodes are held too.
FREE_INSTANCES = ("xbias", "xvco")

# Measure from 1.6 ns, because the ring speeds up by about 0.5 % over the first 3 ns while the free bias and
# starving nodes move from their static operating point to the running ring's. From 1.6 to 2.8 ns, seed 1 in
# band 31 at tt reads 0.12 % below the last 2 ns of a 6 ns run.
WINDOW_START = 1.6e-9

# The first and last periods of the window must agree this closely, and the ring must swing this share of vdd
# each way
SETTLED = 0.005
SWING = 0.5


class Mismatch(Buffer):
    """The loaded ring at the range ends and at fixed codes, ten fixed threshold mismatch seeds."""

    name = "mismatch"

    def __init__(self):
        super().__init__()
        self.library = "\n".join(path.read_text(errors="replace")
                                 for path in (self.netlist, *(self.root / level for level in LEVELS)))
        self.starts = {}

    def base(self, setting, stop):
        band, fraction, _ = SETTINGS[setting]
        return self.ring_deck(band, fraction * self.vdd, stop).splitlines()

    def start(self, setting):
        """Nodes of the ring and its loads at the end of a run with no mismatch, run once a setting."""
        if setting not in self.starts:
            lines = self.base(setting, NOMINAL_STOP)
            raw, seconds = self.run(f"start_{setting}", "\n".join(lines), ["all"])
            frequency = ring_frequency(raw, NOMINAL_START, NOMINAL_STOP)
            names = [name[2:-1] for name in raw.names[1:] if name.startswith("v(") and "#" not in name]
            held = held_nodes(names, list(RING_NODES), lines)
            self.starts[setting] = {node: float(raw[f"v({node})"][-1]) for node in held}
            self.say(f"{setting}: start run at {frequency / 1e9:.4f} GHz, {len(self.starts[setting])} nodes held "
                     f"from it, {seconds:.1f} CPU s")
        return self.starts[setting]

    def measure(self, name, setting, lines, cells=None):
        """Ring frequency of one run from the setting's held start."""
        band, _, stop = SETTINGS[setting]
        raw, seconds = self.run(name, self.deck(band, stop, self.start(setting), cells, lines),
                                ["v(out_p)", "v(out_n)"])
        output = diff(raw, "v(out_p)", "v(out_n)")
        return settled_frequency(raw.time, output, WINDOW_START, stop, self.vdd), seconds

    def undrawn(self, setting):
        """Ring frequency with no mismatch, run as a seed run is."""
        frequency, seconds = self.measure(f"undrawn_{setting}", setting, self.base(setting, SETTINGS[setting][2]))
        self.say(f"{setting}: {frequency / 1e9:.4f} GHz with no mismatch, {seconds:.1f} CPU s")
        return frequency

    def seed_runs(self, seed):
        """One seed's three settings, every device of the deck with its own threshold offset."""
        cells = self.folder / f"seed{seed}_cells.spice"
        frequencies = {}
        for setting in SETTINGS:
            copies, lines, draws = expand(self.library, self.base(setting, SETTINGS[setting][2]),
                                          np.random.default_rng(seed))
            if not cells.exists():
                cells.write_text(f"* Drawn copies for seed {seed}\n{copies}")
                write_draws(self.folder / f"seed{seed}_draws.txt", draws)
                self.subcircuits |= subcircuits(copies)
            elif cells.read_text() != f"* Drawn copies for seed {seed}\n{copies}":
                raise MeasurementError(f"seed {seed} draws differently in setting {setting}")
            frequencies[setting], seconds = self.measure(f"seed{seed}_{setting}", setting, lines, cells)
        self.say(f"seed {seed}: " + ", ".join(f"{setting} {value / 1e9:.4f} GHz" for setting, value in frequencies.items())
                 + f", {self.cpu_seconds / 60:.2f} CPU minutes so far")
        return frequencies


def held_nodes(names, ring, lines):
    """The ring's own nodes and every node of its loads, out of a run's node names and its deck lines."""
    missing = [node for node in ring if node not in names]
    if missing:
        raise MeasurementError(f"the run saved no {', '.join(missing)}")
    free = set()
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower() in FREE_INSTANCES:
            free |= {word.lower() for word in words[1:-1]}
    if not free:
        raise MeasurementError(f"the deck places none of {', '.join(FREE_INSTANCES)}")
    inside = tuple(f"{name}." for name in FREE_INSTANCES)
    loads = [name for name in names
             if name not in ring and name.lower() not in free and not name.lower().startswith(inside)]
    if not any("." in name for name in loads):
        raise MeasurementError("the run saved no node inside the ring's loads")
    return [*ring, *loads]


def settled_frequency(time, output, start, stop, vdd):
    """Frequency of the ring's differential output over a window, checked for a steady, full swing."""
    time, output = as_series(time, output)
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the run covers {time[0]:.3g} to {time[-1]:.3g} s, not {start:.3g} to {stop:.3g} s")
    rises = crossings(time, output, 0.0, "rise")
    falls = crossings(time, output, 0.0, "fall")
    frequency = window_frequency(rises, falls, start, stop)
    if frequency is None:
        raise MeasurementError(f"the ring makes no whole period between {start:.3g} and {stop:.3g} s")

    # Compare the first and the last whole period
    periods = []
    for edges in (rises, falls):
        edges = edges[(edges > start) & (edges < stop)]
        periods += [(end, end - begin) for begin, end in zip(edges[:-1], edges[1:])]
    periods.sort()
    first, last = periods[0][1], periods[-1][1]
    if abs(first / last - 1) > SETTLED:
        raise MeasurementError(f"the ring's period goes from {first * 1e12:.2f} to {last * 1e12:.2f} ps between "
                               f"{start:.3g} and {stop:.3g} s, so it has not settled")

    # Check the swing over the second half, because a dying ring still crosses zero for a while
    late = output[(time >= (start + stop) / 2) & (time <= stop)]
    if min(late.max(), -late.min()) < SWING * vdd:
        raise MeasurementError(f"the ring swings {late.min():+.3f} to {late.max():+.3f} V late in {start:.3g} to "
                               f"{stop:.3g} s, less than {SWING:.0%} of vdd each way")
    return frequency


def seed_values(values, seeds=SEEDS):
    """Each seed's value, checked to be there once and finite and positive."""
    if sorted(values) != sorted(seeds):
        raise MeasurementError(f"values for seeds {sorted(values)}, not {sorted(seeds)}")
    for seed, value in values.items():
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise MeasurementError(f"seed {seed} has {value!r}, not a positive frequency")
    return values


def highest(values, seeds=SEEDS):
    """The seed with the highest frequency, and that frequency."""
    return tuning.pick(seed_values(values, seeds), "highest")


def lowest(values, seeds=SEEDS):
    """The seed with the lowest frequency, and that frequency."""
    return tuning.pick(seed_values(values, seeds), "lowest")


def spread_pct(values, nominal, seeds=SEEDS):
    """Highest less lowest frequency, as a share of the frequency with no mismatch."""
    if not (isinstance(nominal, (int, float, np.floating)) and math.isfinite(nominal) and nominal > 0):
        raise MeasurementError(f"{nominal!r} is not a positive frequency with no mismatch")
    return 100 * (highest(values, seeds)[1] - lowest(values, seeds)[1]) / nominal


def sigma_pct(values, nominal, seeds=SEEDS):
    """Standard deviation of the seeds' frequencies, as a share of the frequency with no mismatch."""
    if not (isinstance(nominal, (int, float, np.floating)) and math.isfinite(nominal) and nominal > 0):
        raise MeasurementError(f"{nominal!r} is not a positive frequency with no mismatch")
    if len(seeds) < 2:
        raise MeasurementError("a spread needs at least two seeds")
    return 100 * float(np.std(list(seed_values(values, seeds).values()), ddof=1)) / nominal


def main():
    bench = Mismatch()
    bench.say(f"vdd {bench.vdd} V, {bench.temperature:g} C, largest step {bench.step * 1e12:.2f} ps, "
              f"folder {bench.folder}")
    for setting, (band, fraction, stop) in SETTINGS.items():
        bench.say(f"{setting}: band {band} at {fraction * bench.vdd:.4f} V, measured from "
                  f"{WINDOW_START * 1e9:.1f} to {stop * 1e9:.1f} ns")

    # Check that delvtrand reaches the devices
    offset, shifts = bench.probe()

    # Run each setting with no mismatch
    nominals = {setting: bench.undrawn(setting) for setting in SETTINGS}

    # Run every seed
    runs = {seed: bench.seed_runs(seed) for seed in SEEDS}
    table = {setting: {seed: runs[seed][setting] for seed in SEEDS} for setting in SETTINGS}
    rows = [[seed] + [runs[seed][setting] / 1e9 for setting in SETTINGS] for seed in SEEDS]
    np.savetxt(bench.folder / "seeds.txt", rows, fmt=["%d", "%.6f", "%.6f", "%.6f"],
               header="seed, GHz " + ", ".join(SETTINGS))

    # Pick the worst seed at each end
    low_seed, f_low = highest(table["low"])
    high_seed, f_high = lowest(table["high"])
    bench.say(f"band 0 at the bottom: seed {low_seed} highest at {f_low / 1e9:.4f} GHz; "
              f"band {SETTINGS['high'][0]} at the top: seed {high_seed} lowest at {f_high / 1e9:.4f} GHz")

    figures = {"f_low_ghz": f_low / 1e9, "f_high_ghz": f_high / 1e9,
               "spread_pct": spread_pct(table["fixed"], nominals["fixed"]),
               "sigma_pct": sigma_pct(table["fixed"], nominals["fixed"]),
               "f_low_seed": low_seed, "f_high_seed": high_seed,
               "f_low_nominal_ghz": nominals["low"] / 1e9, "f_high_nominal_ghz": nominals["high"] / 1e9,
               "fixed_nominal_ghz": nominals["fixed"] / 1e9, "fixed_band": SETTINGS["fixed"][0],
               "fixed_min_ghz": lowest(table["fixed"])[1] / 1e9, "fixed_max_ghz": highest(table["fixed"])[1] / 1e9}
    for seed in SEEDS:
        figures |= {f"low_seed{seed}_ghz": runs[seed]["low"] / 1e9, f"high_seed{seed}_ghz": runs[seed]["high"] / 1e9,
                    f"fixed_seed{seed}_ghz": runs[seed]["fixed"] / 1e9}
    figures |= {"probe_sigma_mv": offset * 1e3,
                "probe_shift_nmos_mv": shifts["nmos_lvt"] * 1e3, "probe_shift_pmos_mv": shifts["pmos_lvt"] * 1e3,
                "max_step_ps": bench.step * 1e12, "step_retries": bench.retries,
                "cpu_minutes": bench.cpu_seconds / 60}
    bench.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
