"""Output buffer duty cycle under mismatch."""

import re
import sys

import numpy as np

from chobrel import MeasurementError, counting, duty, waveform
from chobrel.deck import (COLD_STEP, LEVELS, NOMINAL_RATIO, REFERENCE_HZ, Bench, diff, subcircuits,
                          window_frequency)
from chobrel.draws import expand, sigma

SEEDS = tuple(range(1, 11))
TARGET_HZ = NOMINAL_RATIO * REFERENCE_HZ

# Nominal runs of two bands fit the period against the band code, and each run leaves its last point. They start
# the ring with its enable edge from the operating point with en low, as every ring deck does, and read it over
# the last 1.4 ns.
FIRST_BANDS = (8, 24)
NOMINAL_STOP = 5.0e-9
NOMINAL_START = 3.6e-9
RING_OFF_TARGET = 0.05

# Seed runs: about ten cycles in the nominal band
RUN_STOP = 3.0e-9
WINDOW_START = 0.6e-9

# A run whose step collapses is run once more with this largest step
RETRY_STEP = 2e-12

# Threshold probe: constant-current threshold of one fin at 20 nm, drain 50 mV from the source
PROBE_MODELS = ("nmos_lvt", "pmos_lvt")
PROBE_LENGTH = 20e-9
PROBE_CURRENT = 1e-7
PROBE_DRAIN = 0.05
PROBE_TOLERANCE = 1e-3

# The operating point with the ring enabled converges only with the ring's nodes held, so the seed runs hold
# every node of a nominal run's last point. A rail pattern alone, which a ring has no rest in, leaves gmin and
# source stepping failing with drawn thresholds, and with the split starving even with none at ss.
RING_NODES = ("xvco.ring1_p", "xvco.ring1_n", "xvco.ring2_p", "xvco.ring2_n", "out_p", "out_n",
              "xvco.ring4_p", "xvco.ring4_n")
IC_PER_LINE = 8

# Leave the bias and the starving gates free in the seed runs, so that each seed's operating point sets its own
# currents; they settle over several nanoseconds from any other start
FREE_NODES = ("xbias.", "bias_n", "bias_p", "bias_ring", "xvco.xcontrol.", "xvco.fix_n", "xvco.fix_p", "xvco.tune_n",
              "xvco.tune_p")


class Buffer(Bench):
    """out_buffer on the loaded ring and the strobe load, ten fixed threshold mismatch seeds."""

    name = "buffer"

    def __init__(self):
        super().__init__()

        # Take the cold step at every corner, because with drawn thresholds the divider's fastest edges
        # collapse the 4.8 ps step at tt as well
        self.step = min(self.step, COLD_STEP)
        self.vctrl = counting.PRESETS[1] * self.vdd
        self.nominals = {}
        self.retries = 0

    def probe(self):
        """Threshold of each probed model with no offset and with one sigma of delvtrand."""
        offset = sigma(1, PROBE_LENGTH)
        lines = ["vgate gate_n 0 0", "egate gate_p 0 gate_n 0 -1"]
        for model in PROBE_MODELS:
            sign = 1 if model.startswith("n") else -1
            for index, value in enumerate((0.0, offset)):
                name = f"{model}_{index}"
                lines += [f"vdrain_{name} drain_{name} 0 {sign * PROBE_DRAIN}",
                          f"nprobe_{name} drain_{name} gate_{model[0]} 0 0 {model} l={PROBE_LENGTH:.3e} nfin=1"
                          + (f" delvtrand={value:.6e}" if value else "")]
        lines.append(f".dc vgate 0 {self.vdd:.4f} 0.5m")
        saved = [f"i(vdrain_{model}_{index})" for model in PROBE_MODELS for index in range(2)]
        raw, _ = self.simulate("probe", "\n".join(lines), saved)
        gate = raw.data[raw.names[0]]

        shifts = {}
        for model in PROBE_MODELS:
            thresholds = [threshold(gate, np.abs(raw[f"i(vdrain_{model}_{index})"])) for index in range(2)]
            shifts[model] = thresholds[1] - thresholds[0]
            self.say(f"{model}: threshold {thresholds[0] * 1e3:.1f} mV, {thresholds[1] * 1e3:.1f} mV "
                     f"with delvtrand = {offset * 1e3:.1f} mV")

            # Expect a positive delvtrand to lower the threshold's magnitude by exactly its value
            if abs(shifts[model] + offset) > PROBE_TOLERANCE:
                raise MeasurementError(f"delvtrand = {offset * 1e3:.1f} mV moves the threshold of {model} by "
                                       f"{shifts[model] * 1e3:+.1f} mV, not {-offset * 1e3:+.1f} mV")
        return offset, shifts

    def run(self, name, body, saved):
        try:
            raw, seconds = self.simulate(name, body, saved)
        except MeasurementError as error:
            if "timestep too small" not in str(error).lower():
                raise

            # Rerun with a shorter step, because with drawn thresholds the step can collapse on the divider's
            # fastest edges at any corner
            self.retries += 1
            self.say(f"{name}: the step collapsed, so it runs again with {RETRY_STEP * 1e12:.1f} ps steps")
            body = re.sub(r"(?m)^(\.tran \S+ \S+ 0 )\S+$", rf"\g<1>{RETRY_STEP:.3e}", body)
            raw, seconds = self.simulate(name, body, saved)
        if "IC on non-existent node" in self.last_log:
            raise MeasurementError(f"{name} holds a node that the deck does not have; see {name}.log")
        return raw, seconds

    def deck(self, band, stop, held, cells=None, lines=None):
        """The ring deck enabled from the start with held nodes, optionally with drawn copies of the cells."""
        base = lines if lines is not None else self.ring_deck(band, self.vctrl, stop).splitlines()
        kept = [line for line in base if not line.lower().startswith(("ven_ring", "ren_ring", ".tran"))]
        items = [f"v({node})={value:.6f}" for node, value in held.items()]
        body = [*([f".include {cells}"] if cells else []), *kept, *self.level("en_ring", True),
                *(".ic " + " ".join(items[index:index + IC_PER_LINE]) for index in range(0, len(items), IC_PER_LINE)),
                f".tran 1p {stop:.6e} 0 {self.step:.3e}"]
        return "\n".join(body)

    def nominal(self, band):
        """Period and last point of a band with no mismatch, run once."""
        if band not in self.nominals:
            raw, _ = self.run(f"nominal_band{band}", self.ring_deck(band, self.vctrl, NOMINAL_STOP), ["all"])
            period = 1 / ring_frequency(raw, NOMINAL_START, NOMINAL_STOP)

            # Hold the circuit's own nodes, not the devices' inner ones
            nodes = [name for name in raw.names[1:] if name.startswith("v(") and "#" not in name]
            held = {name[2:-1]: float(raw[name][-1]) for name in nodes}
            if len(held) < 100:
                raise MeasurementError(f"the nominal run of band {band} saved {len(held)} nodes")
            self.nominals[band] = {"period": period, "held": held}
            self.say(f"band {band} at {self.vctrl:.4f} V: {1e-9 / period:.4f} GHz with no mismatch")
        return self.nominals[band]

    def band_for_target(self):
        """The band whose period is nearest the target's.

        The period is taken as linear in the band code, fitted through every nominal run so far. Band code 0
        is the lowest frequency, so the period falls as the code rises.
        """
        bands = sorted(self.nominals)
        slope, intercept = np.polyfit(bands, [self.nominals[band]["period"] for band in bands], 1)
        if not slope < 0:
            raise MeasurementError(f"the period does not fall from band {bands[0]} to band {bands[-1]}")
        return int(np.clip(round((1 / TARGET_HZ - intercept) / slope), 0, counting.BANDS - 1))

    def unmismatched(self, band):
        """Duty cycle and ring frequency with no mismatch, run as a seed run is."""
        raw, _ = self.run("no_mismatch", self.deck(band, RUN_STOP, free(self.nominal(band)["held"])),
                          ["v(out_p)", "v(out_n)", "v(clk_out)"])
        value, cycles = duty.from_raw(self.folder / "no_mismatch.raw", "v(clk_out)", self.vdd / 2, WINDOW_START, RUN_STOP)
        frequency = ring_frequency(raw, WINDOW_START, RUN_STOP)
        self.say(f"no mismatch: duty {value:.3f} % over {cycles} cycles, ring {frequency / 1e9:.4f} GHz")
        return value, frequency

    def seed_run(self, seed, band, library):
        """One seed: every device of the deck with its own threshold offset."""
        generator = np.random.default_rng(seed)
        base = self.ring_deck(band, self.vctrl, RUN_STOP).splitlines()
        copies, lines, draws = expand(library, base, generator)
        cells = self.folder / f"seed{seed}_cells.spice"
        cells.write_text(f"* Drawn copies for seed {seed}\n{copies}")
        write_draws(self.folder / f"seed{seed}_draws.txt", draws)
        self.subcircuits |= subcircuits(copies)

        held = free(self.nominal(band)["held"])
        raw, seconds = self.run(f"seed{seed}", self.deck(band, RUN_STOP, held, cells, lines),
                                ["v(out_p)", "v(out_n)", "v(clk_out)"])
        value, cycles = duty.from_raw(self.folder / f"seed{seed}.raw", "v(clk_out)", self.vdd / 2, WINDOW_START, RUN_STOP)
        frequency = ring_frequency(raw, WINDOW_START, RUN_STOP)
        largest = max(draws, key=lambda draw: abs(draw.value) / draw.sigma)
        self.say(f"seed {seed}: duty {value:.3f} % over {cycles} cycles, ring {frequency / 1e9:.4f} GHz, "
                 f"{len(draws)} draws, largest {largest.value * 1e3:+.1f} mV on {largest.path} "
                 f"({largest.value / largest.sigma:+.2f} sigma), {seconds:.1f} CPU s")
        return value, frequency, len(draws)


def free(held):
    return {node: value for node, value in held.items() if not node.startswith(FREE_NODES)}


def ring_frequency(raw, start, stop):
    output = diff(raw, "v(out_p)", "v(out_n)")
    frequency = window_frequency(waveform.crossings(raw.time, output, 0.0, "rise"),
                                 waveform.crossings(raw.time, output, 0.0, "fall"), start, stop)
    if frequency is None:
        raise MeasurementError(f"the ring makes no whole period between {start:.3g} and {stop:.3g} s")
    return frequency


def threshold(gate, current):
    """Gate voltage where the drain current first reaches PROBE_CURRENT, by log interpolation."""
    above = np.flatnonzero(current >= PROBE_CURRENT)
    if len(above) == 0 or above[0] == 0:
        raise MeasurementError(f"the probe current never crosses {PROBE_CURRENT:g} A inside the sweep")
    index = above[0]
    low, high = np.log(current[index - 1]), np.log(current[index])
    share = (np.log(PROBE_CURRENT) - low) / (high - low)
    return abs(gate[index - 1] + share * (gate[index] - gate[index - 1]))


def write_draws(path, draws):
    rows = [f"{draw.path} {draw.model} {draw.nfin} {draw.length * 1e9:.0f} {draw.sigma * 1e3:.3f} "
            f"{draw.value * 1e3:.3f}" for draw in draws]
    path.write_text("# device, model, fins, length (nm), sigma (mV), delvtrand (mV)\n" + "\n".join(rows) + "\n")


def main():
    bench = Buffer()
    bench.say(f"vdd {bench.vdd} V, {bench.temperature:g} C, largest step {bench.step * 1e12:.2f} ps, "
              f"folder {bench.folder}")

    # Check that delvtrand reaches the devices
    offset, shifts = bench.probe()

    # Pick the nominal band nearest the middle of the output range at the mid preset
    for band in FIRST_BANDS:
        bench.nominal(band)
    band = bench.band_for_target()
    nominal = bench.nominal(band)
    if abs(1 / nominal["period"] / TARGET_HZ - 1) > RING_OFF_TARGET:
        raise MeasurementError(f"the ring runs at {1e-9 / nominal['period']:.4f} GHz in band {band}, more than "
                               f"{100 * RING_OFF_TARGET:.0f} % from {TARGET_HZ / 1e9:.2f} GHz")
    nominal_duty, nominal_frequency = bench.unmismatched(band)

    # Run every seed
    library = "\n".join(path.read_text(errors="replace")
                        for path in (bench.netlist, *(bench.root / level for level in LEVELS)))
    duties, frequencies = {}, {}
    for seed in SEEDS:
        duties[seed], frequencies[seed], devices = bench.seed_run(seed, band, library)
    rows = [[seed, duties[seed], frequencies[seed] / 1e9] for seed in SEEDS]
    np.savetxt(bench.folder / "seeds.txt", rows, fmt=["%d", "%.4f", "%.4f"], header="seed, duty %, GHz")

    errors = {seed: duty.duty_error_pct(value) for seed, value in duties.items()}
    worst_seed, worst_error = duty.worst(errors)
    bench.say(f"worst seed {worst_seed}: {worst_error:.3f} points from 50 %")

    figures = {"duty_error_pct": worst_error, "worst_seed": worst_seed,
               "duty_nominal_pct": nominal_duty, "duty_mean_pct": float(np.mean(list(duties.values()))),
               "duty_spread_pct": float(np.std(list(duties.values()), ddof=1))}
    for seed in SEEDS:
        figures[f"duty_seed{seed}_pct"] = duties[seed]
        figures[f"duty_error_seed{seed}_pct"] = errors[seed]
    figures |= {"band": band, "vctrl_v": bench.vctrl, "ring_ghz_nominal": nominal_frequency / 1e9,
                "ring_ghz_min": min(frequencies.values()) / 1e9, "ring_ghz_max": max(frequencies.values()) / 1e9,
                "devices": devices,
                "probe_sigma_mv": offset * 1e3,
                "probe_shift_nmos_mv": shifts["nmos_lvt"] * 1e3, "probe_shift_pmos_mv": shifts["pmos_lvt"] * 1e3,
                "max_step_ps": bench.step * 1e12, "step_retries": bench.retries, "cpu_minutes": bench.cpu_seconds / 60}
    bench.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"buffer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
