"""Phase noise and random jitter bench."""

import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from chobrel import MeasurementError, charge, counting, device_noise, filter_fit, isf, model, waveform
from chobrel.deck import LOGIC_LOAD, REFERENCE_HZ, RING_CORE, STROBE_LOAD, Bench, diff

BOLTZMANN = 1.380649e-23
RING_RATIO = 14
MEASURED_TRIM = charge.TRIM

# Band table: three bands at the three presets, read after the ring settles
BAND_PROBES = (0, 16, 31)
SEGMENT_SETTLE = 1.2e-9
SEGMENT_WINDOW = 1.0e-9
SEGMENT_START = 7e-9

# Charge kicks: 24 kicks of 2 fC into ring1_p, three ring cycles apart, each a step later in phase
KICKS = 24
KICK_SPACING = 3
KICK_CHARGE = 2e-15
KICK_WIDTH = 4e-12
KICK_EDGE = 1e-12
KICK_START = 6e-9
KICK_NODE = "ring1_p"

# The two stopped rings at ff and -40 C leave the kicked run with no operating point, so the
# supply ramps up from zero and the ring is enabled once it has settled
SUPPLY_RAMP = 0.1e-9
KICK_ENABLE = 0.2e-9

# Bias points over one cycle and the noise sweep read at them
BIAS_POINTS = 16
RING_NODES = ("ring1_p", "ring1_n", "ring2_p", "ring2_n", "out_p", "out_n", "ring4_p", "ring4_n")
STARVE_NODES = ("starve_n", "starve_p")
NOISE_SWEEP = "dec 1 1e3 1e9"
WHITE_HZ = 1e9
FLICKER_HZ = 1e4
CONTROL_SWEEP = "dec 5 1e3 1e9"
CONTROL_KINDS = "nr"

# The noise decks find their operating point by source stepping, which converges where the
# default gmin stepping takes ten times the iterations; KLU is left out because it breaks .noise
NOISE_OPTIONS = "noopiter gminsteps=0 itl1=1000"
# Below 0 C source stepping fails on the held ring at ff, and gmin stepping solves it
COLD_NOISE_OPTIONS = "noopiter itl1=1000"

# Levels of the charge run: enough settled points round the null for the slope, steps for td, one level held
# three times. The last level reaches past the ss null, which lies near -13 ps and moves further out with
# doubled wire loads, and comes last so that the levels before it keep their history.
CHARGE_LEVELS_PS = (-15, -15, -9, -9, -3, -3, 12, 12, 12, -21, -21)

# The reference's phase noise is a stated floor, not a measurement
REFERENCE_FLOOR_DBC = -150.0

GRID = np.logspace(3, 9, 601)
SOURCES = ("ring", "resistor", "pump", "sampler", "bias", "reference")


def top_node(node, tag=""):
    """Name of a ring node from the top level of a deck."""
    suffix = f"_{tag}" if tag else ""
    return f"{node}{suffix}" if node.startswith("out_") else f"xvco{suffix}.{node}"


def ring_copy(tag):
    """Bias, oscillator and the oscillator's loads, with every net named for its copy."""
    def net(name):
        return f"{name}_{tag}"

    return [f"xbias_{tag} vdd 0 vdd {net('bias_n')} {net('bias_p')} {net('bias_ring')} bias",
            f"xvco_{tag} vdd 0 en_ring 0 vctrl {net('bias_ring')} band0 band1 band2 band3 band4 "
            f"{net('out_p')} {net('out_n')} {net('tap')} vco",
            f"xsampler_{tag} vdd 0 {net('out_p')} {net('out_n')} 0 vdd {net('hold_p')} {net('hold_n')} sampler",
            f"xbuffer_{tag} vdd 0 {net('out_p')} {net('out_n')} {net('clk_out')} out_buffer",
            f"cstrobe_{tag} {net('clk_out')} 0 {STROBE_LOAD}",
            f"xpulser_{tag} vdd 0 0 {net('tap')} {net('ref_buf')} {net('sample')} {net('sample_b')} "
            f"{net('gate')} {net('gate_b')} ref_pulser",
            f"xdivider_{tag} vdd 0 en_ring {net('tap')} 0 vdd 0 {net('div')} divider",
            f"xprescaler_{tag} vdd 0 0 {net('tap')} {net('count_clk')} prescaler",
            f"xload_div_{tag} 0 vdd {net('div')} {net('div_load')} {LOGIC_LOAD}",
            f"xload_ref_{tag} 0 vdd {net('ref_buf')} {net('ref_load')} {LOGIC_LOAD}"]


def kick_times(period):
    """Centre of each kick: KICK_SPACING cycles apart, each 1/KICKS of a cycle later in phase."""
    return np.array([KICK_START + k * KICK_SPACING * period + k * period / KICKS for k in range(KICKS)])


def kick_source(times, node):
    """Current pulses of KICK_CHARGE into a node, flat for KICK_WIDTH with KICK_EDGE ramps."""
    current = KICK_CHARGE / (KICK_WIDTH + KICK_EDGE)
    points = ["0", "0"]
    for centre in times:
        start = centre - KICK_WIDTH / 2 - KICK_EDGE
        for at, level in ((start, 0), (start + KICK_EDGE, current), (start + KICK_EDGE + KICK_WIDTH, current),
                          (start + 2 * KICK_EDGE + KICK_WIDTH, 0)):
            points += [f"{at:.6e}", f"{level:.6e}"]
    return f"ikick 0 {node} pwl({' '.join(points)})"


def spice_value(text, parameters):
    """A SPICE value or brace expression of numbers with scale suffixes and named parameters."""
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                "f": 1e-15, "a": 1e-18}
    expression = text.strip().lower()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    tokens = re.findall(r"\s*(\d+\.?\d*(?:e[+-]?\d+)?[a-z]*|\.\d+(?:e[+-]?\d+)?[a-z]*|[a-z_]\w*|[-+*/()])",
                        expression)
    if "".join(tokens).replace(" ", "") != expression.replace(" ", ""):
        raise MeasurementError(f"cannot read the value '{text}'")
    python = []
    for token in tokens:
        token = token.strip()
        number = re.fullmatch(r"(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)([a-z]*)", token)
        if number:
            unit = number.group(2)
            scale = next((suffixes[key] for key in ("meg", *suffixes) if unit.startswith(key)), None) if unit else 1
            if scale is None:
                raise MeasurementError(f"unknown scale '{unit}' in '{text}'")
            python.append(repr(float(number.group(1)) * scale))
        elif re.fullmatch(r"[a-z_]\w*", token):
            if token not in parameters:
                raise MeasurementError(f"no parameter '{token}' for '{text}'")
            python.append(repr(float(parameters[token])))
        else:
            python.append(token)
    try:
        value = eval(" ".join(python), {"__builtins__": {}}, {})
    except (SyntaxError, ZeroDivisionError) as error:
        raise MeasurementError(f"cannot evaluate '{text}': {error}") from None
    return float(value)


def hold_capacitance(lines, node, parameters):
    """Capacitance from a node to vss among a subcircuit's lines."""
    total = 0.0
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and node in (words[1], words[2]):
            other = words[2] if words[1] == node else words[1]
            if other != "vss":
                raise MeasurementError(f"{words[0]} ties {node} to {other}, not to vss")
            total += spice_value(words[3], parameters)
    if not total > 0:
        raise MeasurementError(f"no capacitor holds {node}")
    return total


def sampled_density(variance, reference_hz, frequency_hz):
    """One-sided density of independent samples each held for one reference period (V^2/Hz)."""
    period = 1 / reference_hz
    return 2 * variance * period * np.sinc(np.asarray(frequency_hz) * period) ** 2


def gated_density(white, flicker, duty, frequency_hz):
    """A pump's noise let through a gate of the given duty: white scales with it, flicker with its square."""
    if not 0 < duty <= 1:
        raise MeasurementError(f"gate duty {duty}")
    return duty * white + duty ** 2 * flicker / np.asarray(frequency_hz)


def worst_ratio(jitter):
    """The ratio with the largest jitter; a tie keeps the lower ratio."""
    if not jitter:
        raise MeasurementError("no ratio has a jitter figure")
    for ratio, value in jitter.items():
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise MeasurementError(f"jitter at N = {ratio} is {value}")
    return max(sorted(jitter), key=lambda ratio: jitter[ratio])


@dataclass
class BandChoice:
    ratio: int
    band: int
    preset_hz: tuple
    vctrl: float
    kvco: float
    trim: int


def band_curves(table, bands):
    """Ring frequency of every band at each preset, with 1/f quadratic in band through the probes."""
    curves = []
    for frequencies in table:
        periods = 1 / np.asarray(frequencies, dtype=float)
        fit = np.polyfit(np.asarray(BAND_PROBES, dtype=float), periods, len(BAND_PROBES) - 1)
        curves.append(1 / np.polyval(fit, np.asarray(bands, dtype=float)))
    return np.array(curves)


def choose_band(curves, ratio, vdd):
    """The logic's search, gain count and trim on the band table, and the lock voltage and Kvco."""
    presets = np.array(counting.PRESETS) * vdd
    mid = curves[1]
    search = counting.search(lambda band, cycles: counting.count_bounds(float(mid[band]), cycles), ratio,
                             worst=False)
    band = search.band
    frequencies = curves[:, band]
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError(f"band {band} does not tune up over the presets")
    low, high = (counting.window_count(float(frequencies[index]), counting.GAIN_CYCLES, 0.5) for index in (0, 2))
    trim = counting.trim_code(high - low, ratio)
    target = ratio * REFERENCE_HZ
    fit = np.polyfit(presets, frequencies, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, target]))
             if abs(root.imag) < 1e-9 and presets[0] - 0.1 * vdd <= root.real <= presets[2] + 0.1 * vdd]
    if len(roots) != 1:
        raise MeasurementError(f"band {band} does not reach {target / 1e9:.3f} GHz near its presets")
    vctrl = roots[0]
    kvco = float(np.polyval(np.polyder(fit), vctrl))
    if not kvco > 0:
        raise MeasurementError(f"band {band} has Kvco {kvco:.3g} Hz/V at {vctrl:.3f} V")
    return BandChoice(ratio, band, tuple(float(value) for value in frequencies), float(vctrl), kvco, trim)


class Noise(Bench):
    """Ring sensitivity, device noise and the model's phase noise by source."""

    name = "noise"

    def devices(self, path, cell, kinds="n"):
        """Vector names of every device of the given kinds under an instance, as ngspice's noise analysis gives them."""
        found = []
        for line in self.subcircuits[cell]:
            words = line.split()
            if not words or words[0][0] in "*.":
                continue
            kind = words[0][0].lower()
            if kind in kinds:
                found.append(f"{kind}.{path}.{words[0].lower()}")
            elif kind == "x":
                child = [word for word in words[1:] if "=" not in word][-1].lower()
                found += self.devices(f"{path}.{words[0].lower()}", child, kinds)
        return found

    def noise_options(self):
        return COLD_NOISE_OPTIONS if self.temperature < 0 else NOISE_OPTIONS

    # Band table

    def band_table(self):
        presets = [share * self.vdd for share in counting.PRESETS]
        segments = [(band, vctrl) for vctrl in presets for band in BAND_PROBES]
        frequencies = self.ring_segments(segments, settle=SEGMENT_SETTLE, window=SEGMENT_WINDOW,
                                         start=SEGMENT_START, name="band_table")
        table = np.array(frequencies).reshape(len(presets), len(BAND_PROBES))
        for vctrl, row in zip(presets, table):
            self.say(f"at {vctrl:.3f} V bands {BAND_PROBES} run at "
                     f"{', '.join(f'{value / 1e9:.4f}' for value in row)} GHz")
        return table

    # Kicked and quiet rings

    def kick_run(self, choice):
        period = 1 / (choice.ratio * REFERENCE_HZ)
        times = kick_times(period)
        stop = times[-1] + (KICK_SPACING + 2.5) * period
        lines = [f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})", *ring_copy("quiet"), *ring_copy("kicked"),
                 f"vctrl vctrl 0 {choice.vctrl:.6f}", *self.codes("band", choice.band, 5),
                 *self.edge("en_ring", KICK_ENABLE), kick_source(times, top_node(KICK_NODE, "kicked")),
                 f".tran 1p {stop:.6e} 0 {self.step:.3e}"]
        saved = [f"v({top_node(node, 'quiet')})" for node in RING_NODES + STARVE_NODES]
        saved += ["v(out_p_kicked)", "v(out_n_kicked)", f"v({top_node(KICK_NODE, 'kicked')})", "v(bias_n_quiet)"]
        raw, _ = self.simulate("kicks", "\n".join(lines), saved)
        return raw, times

    def sensitivity(self, raw, times):
        quiet = waveform.crossings(raw.time, diff(raw, "v(out_p_quiet)", "v(out_n_quiet)"), 0.0, "rise")
        kicked = waveform.crossings(raw.time, diff(raw, "v(out_p_kicked)", "v(out_n_kicked)"), 0.0, "rise")
        start = KICK_START - 3 / (RING_RATIO * REFERENCE_HZ)
        quiet, kicked = quiet[quiet > start], kicked[kicked > start]
        return isf.sensitivity(quiet, kicked, times, KICK_CHARGE), quiet

    def node_capacitance(self, raw, times):
        """Kick charge over the kicked node's voltage step at the end of each kick."""
        ends = times + KICK_WIDTH / 2 + KICK_EDGE
        kicked = np.interp(ends, raw.time, raw[f"v({top_node(KICK_NODE, 'kicked')})"])
        quiet = np.interp(ends, raw.time, raw[f"v({top_node(KICK_NODE, 'quiet')})"])
        steps = (kicked - quiet) - np.interp(times - KICK_WIDTH / 2 - KICK_EDGE, raw.time,
                                             raw[f"v({top_node(KICK_NODE, 'kicked')})"]
                                             - raw[f"v({top_node(KICK_NODE, 'quiet')})"])
        capacitance = KICK_CHARGE / float(np.median(steps))
        if not 0 < capacitance < 1e-12:
            raise MeasurementError(f"the kicks give a node capacitance of {capacitance:.3g} F")
        return capacitance

    def bias_points(self, raw, quiet):
        """Node voltages at BIAS_POINTS instants over the quiet ring's last whole cycle."""
        start, stop = quiet[-2], quiet[-1]
        instants = start + np.arange(BIAS_POINTS) * (stop - start) / BIAS_POINTS
        values = {node: np.interp(instants, raw.time, raw[f"v({top_node(node, 'quiet')})"])
                  for node in RING_NODES + STARVE_NODES}
        window = (raw.time >= start - (stop - start)) & (raw.time <= stop)
        reference = raw[f"v({top_node(KICK_NODE, 'quiet')})"][window]
        delays = {node: isf.node_delay(raw.time[window], reference,
                                       raw[f"v({top_node(node, 'quiet')})"][window], stop - start)
                  for node in RING_NODES}
        return np.arange(BIAS_POINTS) / BIAS_POINTS, values, delays

    # Device noise

    def noise_lines(self, choice, held):
        """Bias, oscillator and its loads on the ring nodes, every node in held tied by a source with a current sense."""
        lines = [*RING_CORE,
                 f"vctrl vctrl 0 dc {choice.vctrl:.6f} ac 1",
                 *self.codes("band", choice.band, 5), *self.level("en_ring", True)]
        for node, level in held.items():
            lines.append(f"vhold_{node} {top_node(node)} 0 dc {level:.6f}")
            lines.append(f"hsense_{node} sense_{node} 0 vhold_{node} 1")
        return lines

    def ring_noise(self, choice, values):
        """Short-circuit noise current of each ring node at each bias point."""
        devices = self.devices("xvco", "vco")
        path = self.folder / "ring_noise_sweeps.raw"
        path.unlink(missing_ok=True)
        held = {node: values[node][0] for node in RING_NODES + STARVE_NODES}
        control = [".control", "set appendwrite"]
        for point in range(BIAS_POINTS):
            control += [f"alter vhold_{node} dc = {values[node][point]:.6f}" for node in held]
            for node in RING_NODES:
                control += [f"noise v(sense_{node}) vctrl {NOISE_SWEEP} 1", "setplot noise1",
                            f"write {path.name} frequency {device_noise.TOTAL} "
                            + " ".join(device_noise.flicker_vector(device) for device in devices),
                            "destroy all"]
        control += ["rusage all", ".endc"]
        self.simulate("ring_noise", "\n".join(self.noise_lines(choice, held) + control), ["all"],
                      options=self.noise_options(), raw_file=False)
        plots = device_noise.sweeps(path, BIAS_POINTS * len(RING_NODES))
        white = np.zeros((len(RING_NODES), BIAS_POINTS))
        flicker = np.zeros((len(RING_NODES), len(devices), BIAS_POINTS))
        for point in range(BIAS_POINTS):
            for index, node in enumerate(RING_NODES):
                plot = plots[point * len(RING_NODES) + index]
                white[index, point], flicker[index, :, point] = device_noise.split(plot, devices, WHITE_HZ,
                                                                                     FLICKER_HZ)
        return white, flicker

    def control_noise(self, choice, values, bias_n):
        """Noise of bias and ring_control referred to vctrl, the larger of the two starve nodes', and each device's share."""
        held = {node: values[node][0] for node in RING_NODES}
        devices = self.devices("xbias", "bias", CONTROL_KINDS) + self.devices("xvco.xcontrol", "ring_control",
                                                                              CONTROL_KINDS)
        path = self.folder / "control_noise_sweeps.raw"
        path.unlink(missing_ok=True)
        control = [".control", "set appendwrite", "op",
                   f"write {path.name} v(bias_n) v(xvco.starve_n) v(xvco.starve_p)", "destroy all"]
        for node in STARVE_NODES:
            control += [f"noise v(xvco.{node}) vctrl {CONTROL_SWEEP} 1", "setplot noise1",
                        f"write {path.name} frequency {device_noise.TOTAL} {device_noise.INPUT} "
                        + " ".join(f"onoise_{device}" for device in devices), "destroy all"]
        control += ["rusage all", ".endc"]
        self.simulate("control_noise", "\n".join(self.noise_lines(choice, held) + control), ["all"],
                      options=self.noise_options(), raw_file=False)
        plots = list(device_noise.rawfile.read_all(path))
        if len(plots) != 3:
            raise MeasurementError(f"{path}: {len(plots)} plots, expected an operating point and two sweeps")
        point, sweeps = plots[0], plots[1:]

        # Check the bias and the starving voltages against the ring run
        for name, wanted in (("v(bias_n)", bias_n), ("v(xvco.starve_n)", values["starve_n"].mean()),
                             ("v(xvco.starve_p)", values["starve_p"].mean())):
            found = float(np.real(point[name][0]))
            if abs(found - wanted) > 0.01:
                raise MeasurementError(f"{name} is {found:.4f} V at the noise run's operating point "
                                       f"against {wanted:.4f} V in the ring run")
        frequency = np.real(sweeps[0]["frequency"])
        densities = np.array([np.real(plot[device_noise.INPUT]) ** 2 for plot in sweeps])
        larger = np.argmax(densities, axis=0)
        shares = device_noise.shares(sweeps, devices)[larger, :, np.arange(len(frequency))].T
        return frequency, densities.max(axis=0), dict(zip(devices, shares))

    def pump_noise(self, level, vctrl, trims):
        """Output current noise of gm_pump with its gate open, at each trim code, into vctrl held by a source."""
        devices = self.devices("xpump", "gm_pump") + self.devices("xbias", "bias")
        path = self.folder / "pump_noise_sweeps.raw"
        path.unlink(missing_ok=True)
        lines = ["vdd vdd 0 {vdd}",
                 "xbias vdd 0 vdd bias_n bias_p bias_ring bias",
                 "xpump vdd 0 en hold_p hold_n gate gate_b bias_n trim0 trim1 trim2 trim3 trim4 vctrl gm_pump",
                 f"vhold_p hold_p 0 dc {level:.6f} ac 1",
                 f"vhold_n hold_n 0 dc {level:.6f}",
                 f"vctrl vctrl 0 dc {vctrl:.6f}",
                 "hsense sense 0 vctrl 1",
                 *self.level("en", True), *self.level("gate", True), *self.level("gate_b", False),
                 *self.codes("trim", trims[0], 5)]
        control = [".control", "set appendwrite"]
        for trim in trims:
            control += [f"alter vtrim{bit} dc = {self.vdd if trim >> bit & 1 else 0}" for bit in range(5)]
            control += [f"noise v(sense) vhold_p {NOISE_SWEEP} 1", "setplot noise1",
                        f"write {path.name} frequency {device_noise.TOTAL} {device_noise.INPUT} "
                        + " ".join(device_noise.flicker_vector(device) for device in devices), "destroy all"]
        control += ["rusage all", ".endc"]
        self.simulate("pump_noise", "\n".join(lines + control), ["all"], options=self.noise_options(), raw_file=False)
        found = {}
        for trim, plot in zip(trims, device_noise.sweeps(path, len(trims))):
            white, flicker = device_noise.split(plot, devices, WHITE_HZ, FLICKER_HZ)
            at = device_noise._index(np.real(plot["frequency"]), WHITE_HZ)
            gm = float(np.real(plot[device_noise.TOTAL][at]) / np.real(plot[device_noise.INPUT][at]))
            found[trim] = (white, float(flicker.sum()), gm)
        return found

    def hold_variance(self):
        """Variance of the held difference, kT/C of each hold capacitor."""
        parameters = {"cscale": float(self.environment("CSCALE")), "cwire": float(self.environment("CWIRE"))}
        temperature = self.temperature + 273.15
        lines = [re.sub(r"\n\+", " ", line) for line in self.subcircuits["sampler"]]
        capacitances = [hold_capacitance(lines, node, parameters) for node in ("hold_p", "hold_n")]
        return sum(BOLTZMANN * temperature / value for value in capacitances), capacitances

    def environment(self, name):
        value = os.environ.get(f"SIGNOFF_{name}")
        if value is None:
            raise MeasurementError(f"SIGNOFF_{name} is not set")
        return value


def source_densities(loop, frequency, ring, ring_scale, pump, hold_variance, kpd, control, temperature):
    """Closed-loop phase noise of each source at the ring, one-sided rad^2/Hz."""
    return {
        "ring": ring.psd(frequency) * ring_scale * model.ring_noise_transfer(loop, frequency),
        "resistor": model.resistor_noise(loop, frequency, temperature),
        "pump": pump * model.pump_noise_transfer(loop, frequency),
        "sampler": sampled_density(hold_variance, loop.reference_hz, frequency)
        * model.sampler_noise_transfer(loop, frequency, kpd),
        "bias": control * model.control_noise_transfer(loop, frequency),
        "reference": model.phase_psd_from_dbc(np.full_like(frequency, REFERENCE_FLOOR_DBC))
        * model.reference_noise_transfer(loop, frequency),
    }


def device_jitter(loop, frequency, control, shares):
    """Jitter of each device of bias and ring_control, from its share of the noise referred to vctrl."""
    transfer = control * model.control_noise_transfer(loop, frequency)
    return {device: model.integrated_jitter(frequency, np.maximum(share, 1e-30) * transfer, loop.ring_hz) * 1e12
            for device, share in shares.items()}


def group_jitter(jitter):
    """Devices' jitter summed in power by the block that holds them (bias, ring_control)."""
    groups = {}
    for device, value in jitter.items():
        block = device.split(".")[-2]
        name = {"xbias": "bias", "xcontrol": "ring_control"}.get(block, block)
        groups[name] = groups.get(name, 0.0) + value ** 2
    return {name: math.sqrt(power) for name, power in groups.items()}


def main():
    bench = Noise()
    bench.say(f"vdd {bench.vdd} V, {bench.temperature} C, folder {bench.folder}")
    bench.say("figures are model estimates: ngspice has no periodic noise analysis and its devices are silent "
              "in transient, so the ring's noise comes from charge kicks and .noise at frozen bias points")
    bench.say("device noise is BSIM-CMG's own defaults (NOIA, NOIB, NOIC), since the kit's cards set no flicker "
              "parameters")

    # Fit the loop filter
    fitted = filter_fit.measure(bench)
    bench.say(f"filter R {fitted.r_ohm / 1e3:.3f} kOhm, C1 {fitted.c1_farad * 1e12:.3f} pF, "
              f"C2 {fitted.c2_farad * 1e12:.4f} pF")

    # Pick the band, lock voltage, Kvco and trim of every ratio
    table = bench.band_table()
    curves = band_curves(table, np.arange(counting.BANDS))
    choices = {ratio: choose_band(curves, ratio, bench.vdd) for ratio in counting.RATIOS}
    for choice in choices.values():
        bench.say(f"N = {choice.ratio}: band {choice.band}, lock at {choice.vctrl:.4f} V, "
                  f"Kvco {choice.kvco / 1e9:.3f} GHz/V, trim {choice.trim}")

    # Kick the ring and read its sensitivity
    ring_choice = choices[RING_RATIO]
    raw, times = bench.kick_run(ring_choice)
    sensitivity, quiet = bench.sensitivity(raw, times)
    ring_hz = 1 / sensitivity.period_s
    capacitance = bench.node_capacitance(raw, times)
    charge_max = capacitance * bench.vdd
    bench.say(f"ring at {ring_hz / 1e9:.5f} GHz ({(ring_hz / (RING_RATIO * REFERENCE_HZ) - 1) * 1e6:.0f} ppm "
              f"from N = {RING_RATIO}), kicked node {capacitance * 1e15:.1f} fF")
    np.savetxt(bench.folder / "sensitivity.txt", np.column_stack([sensitivity.phases, sensitivity.values]),
               header="phase after the rising crossing (cycles), phase advance per charge (rad/C)")

    # Read the device noise at the bias points
    phases, values, delays = bench.bias_points(raw, quiet)
    bias_n = float(raw["v(bias_n_quiet)"][-1])
    crossing = quiet[-1]
    hold_level = float(np.interp(crossing, raw.time, raw["v(out_p_quiet)"]))
    white, flicker = bench.ring_noise(ring_choice, values)
    nodes = [isf.NodeNoise(phases, delays[node], white[index], flicker[index]) for index, node in enumerate(RING_NODES)]
    ring = isf.phase_noise(sensitivity, nodes)
    control_frequency, control_density, control_shares = bench.control_noise(ring_choice, values, bias_n)

    # Measure the detector and pump's charge per cycle
    curve = charge.measure(bench, ring_choice.band, ring_choice.vctrl, CHARGE_LEVELS_PS)
    trims = sorted({choice.trim for choice in choices.values()})
    pump = bench.pump_noise(hold_level, ring_choice.vctrl, trims)
    hold_variance, hold_capacitances = bench.hold_variance()
    temperature = bench.temperature + 273.15

    # Run the model at every ratio
    jitter, shares, curves_at = {}, {}, {}
    for ratio, choice in choices.items():
        loop = model.LoopParameters(reference_hz=REFERENCE_HZ, ratio=ratio, kvco_hz_per_v=choice.kvco,
                                    charge_slope=curve.slope, r_ohm=fitted.r_ohm, c1_farad=fitted.c1_farad,
                                    c2_farad=fitted.c2_farad, delay_s=curve.delay_s).scaled(choice.trim / MEASURED_TRIM)
        white_pump, flicker_pump, _ = pump[choice.trim]
        duty = curve.gate_periods / ratio
        densities = source_densities(loop, GRID, ring, (ratio * REFERENCE_HZ / ring_hz) ** 2,
                                     gated_density(white_pump, flicker_pump, duty, GRID), hold_variance,
                                     curve.kpd_v_per_rad,
                                     device_noise.interpolate(control_frequency, control_density, GRID), temperature)
        total = sum(densities.values())
        jitter[ratio] = model.integrated_jitter(GRID, total, loop.ring_hz) * 1e12
        shares[ratio] = {name: model.integrated_jitter(GRID, density, loop.ring_hz) * 1e12
                         for name, density in densities.items()}
        curves_at[ratio] = (densities, total, loop)
        bench.say(f"N = {ratio}: {jitter[ratio]:.3f} ps rms, "
                  + ", ".join(f"{name} {value:.3f}" for name, value in shares[ratio].items()))
    worst = worst_ratio(jitter)

    # Name the devices that set the bias source at the worst ratio
    densities, total, loop = curves_at[worst]
    control = device_noise.interpolate(control_frequency, control_density, GRID)
    by_device = device_jitter(loop, GRID, control,
                              {device: device_noise.interpolate_share(control_frequency, share, GRID)
                               for device, share in control_shares.items()})
    by_group = group_jitter(by_device)
    ranked = sorted(shares[worst].items(), key=lambda item: -item[1])
    bench.say(f"N = {worst}, largest sources: " + ", ".join(f"{name} {value:.3f} ps" for name, value in ranked[:3]))
    bench.say("bias source by block: " + ", ".join(f"{name} {value:.3f} ps" for name, value in by_group.items()))
    for device, value in sorted(by_device.items(), key=lambda item: -item[1])[:10]:
        bench.say(f"  {device} {value:.3f} ps")

    # Write the worst ratio's curves for the plot
    columns = [GRID, ring.dbc(GRID) + 20 * math.log10(worst * REFERENCE_HZ / ring_hz)]
    columns += [10 * np.log10(densities[name] / 2) for name in SOURCES] + [10 * np.log10(total / 2)]
    np.savetxt(bench.folder / "phase_noise.txt", np.column_stack(columns),
               header=f"N = {worst}, {bench.corner}; offset (Hz), free-running ring, then closed loop "
                      f"{', '.join(SOURCES)}, total; L(f) in dBc/Hz, model estimate")

    # Print the figures
    for ratio in counting.RATIOS:
        print(f"rj_ps = {jitter[ratio]:.4f}", flush=True)
    figures = {"worst_ratio": worst, "rj_worst_ps": jitter[worst]}
    figures |= {f"{name}_ps": value for name, value in shares[worst].items()}
    figures |= {f"bias_from_{name}_ps": value for name, value in by_group.items()}
    figures |= {f"rj_n{ratio}_ps": jitter[ratio] for ratio in counting.RATIOS}
    figures |= {"ring_pn_1mhz_dbc": float(ring.dbc(1e6) + 20 * math.log10(RING_RATIO * REFERENCE_HZ / ring_hz)),
                "ring_ghz": ring_hz / 1e9, "ring_flicker_corner_khz": ring.corner_hz / 1e3,
                "gamma_rms": sensitivity.rms * charge_max, "gamma_dc": sensitivity.dc * charge_max,
                "kicked_node_ff": capacitance * 1e15, "hold_ff": min(hold_capacitances) * 1e15,
                "kpd_v_per_rad": curve.kpd_v_per_rad, "charge_slope_fc_per_ps": curve.slope * 1e3,
                "delay_ps": curve.delay_s * 1e12, "charge_null_ps": curve.null_s * 1e12,
                "charge_passes": curve.passes, "first_edge_miss_ps": curve.first_miss_s * 1e12,
                "pump_gm_ua_per_v": pump[choices[worst].trim][2] * 1e6,
                "cpu_minutes": bench.cpu_seconds / 60}
    bench.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
