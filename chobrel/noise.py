"""Phase noise and random jitter bench."""

import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from chobrel import MeasurementError, charge, counting, device_noise, filter_fit, isf, model, waveform
from chobrel.deck import (EDGE, LOGIC_LOAD, REFERENCE_HZ, RING_CORE, RING_ENABLE, STROBE_LOAD, Bench, diff,
                          window_frequency)

BOLTZMANN = 1.380649e-23
RING_RATIO = 14
MEASURED_TRIM = charge.TRIM

# Band table: three bands at the three presets, read after the ring settles
BAND_PROBES = (0, 16, 31)
SEGMENT_SETTLE = 1.2e-9
SEGMENT_WINDOW = 1.0e-9
SEGMENT_START = 4e-9

# Charge kicks: 24 kicks of 2 fC into ring1_p, three ring cycles apart, each a step later in phase
KICKS = 24
KICK_SPACING = 3
KICK_CHARGE = 2e-15
KICK_WIDTH = 4e-12
KICK_EDGE = 1e-12
KICK_START = 3e-9
KICK_NODE = "ring1_p"

# The fixed lines' filter settles over about 20 us, so the kicked run starts from the operating point
# with settle low. The stage enable kicks the fixed lines, which recover over tens of nanoseconds. Both
# rings drift alike, and the sensitivity scales with the period, so 0.2 % of drift over the kicks
# moves it by at most as much.
SETTLED_CYCLES = 4
SETTLED_TOLERANCE = 2e-3

# Bias points over one cycle and the noise sweep read at them
BIAS_POINTS = 16
RING_NODES = ("ring1_p", "ring1_n", "ring2_p", "ring2_n", "out_p", "out_n", "ring4_p", "ring4_n")
LINE_NODES = ("fix_n", "fix_p", "tune_n", "tune_p")
NOISE_SWEEP = "dec 1 1e3 1e9"
WHITE_HZ = 1e9
FLICKER_HZ = 1e4
CONTROL_SWEEP = "dec 5 1e3 1e9"
CONTROL_KINDS = "nr"
GAIN_HZ = 1e4

# Line sensitivities: all four lines held at their levels in the quiet ring, then each stepped by
# +/- LINE_STEP in turn; Kvco from vctrl stepped by +/- CONTROL_STEP with the lines free
LINE_STEP = 5e-3
LINE_START = 2.0e-9
LINE_SETTLE = 0.5e-9
LINE_WINDOW = 1.0e-9
CONTROL_STEP = 10e-3
CONTROL_START = 3.0e-9
CONTROL_SETTLE = 1.2e-9
CONTROL_WINDOW = 1.2e-9

# The ring held on its four lines must run within this share of the free ring
HELD_TOLERANCE = 2e-3
# The weights times each line's gain from vctrl must give Kvco within this share
REFERRAL_TOLERANCE = 0.05
# Operating point of the noise decks against the ring run
BIAS_TOLERANCE = 0.01
LINE_TOLERANCE = 0.005

# Groups of ring_control's noisy devices by the node that each drives; a resistor on the filter node is
# the line filter. A device on any other node stops the bench, so that a new device is placed by hand.
FILTER_NODE = "filter_n"
DRIVEN_GROUPS = {"chain_n": "fixed_chain", "settle_b": "fixed_chain", FILTER_NODE: "fixed_chain",
                 "fix_n": "line_drivers", "fix_p": "line_drivers",
                 "tune_n": "tuning_chain", "tune_p": "tuning_chain", "tune_drain": "tuning_chain",
                 "tune_source": "tuning_chain", "en_b": "tuning_chain"}
RAILS = ("vdd", "vss")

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
CONTROL_SOURCES = ("bias", "fixed_chain", "line_filter", "line_drivers", "tuning_chain")
SOURCES = ("ring", "resistor", "pump", "sampler", *CONTROL_SOURCES, "reference")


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


def settled_drift(crossings, start, cycles=SETTLED_CYCLES):
    """Largest relative change of the period, over any run of cycles from a time on, from the run's last cycles."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or not np.all(np.isfinite(crossings)) or np.any(np.diff(crossings) <= 0):
        raise MeasurementError("crossings must be finite and in time order")
    later = crossings[crossings >= start]
    if len(later) < 2 * cycles + 1:
        raise MeasurementError(f"fewer than {2 * cycles} whole cycles after {start * 1e9:.3f} ns")
    periods = (later[cycles:] - later[:-cycles]) / cycles
    drift = periods / periods[-1] - 1
    return float(drift[np.argmax(np.abs(drift))])


def line_slope(levels, frequencies):
    """Frequency per volt of one line, a straight line fitted through held levels and the ring's frequency."""
    levels, frequencies = np.asarray(levels, dtype=float), np.asarray(frequencies, dtype=float)
    if levels.ndim != 1 or levels.shape != frequencies.shape or len(levels) < 2:
        raise MeasurementError("a line slope needs matching levels and frequencies, two or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise MeasurementError("line levels and frequencies must be finite and the frequencies positive")
    if np.ptp(levels) < 1e-6:
        raise MeasurementError("the line levels span under 1 uV")
    return float(np.polyfit(levels, frequencies, 1)[0])


def line_weights(slopes, kvco):
    """Each line's weight in the sum referred to vctrl: its own slope over the ring's Kvco."""
    if not (isinstance(kvco, float) and math.isfinite(kvco) and kvco > 0):
        raise MeasurementError(f"Kvco is {kvco}")
    if set(slopes) != set(LINE_NODES):
        raise MeasurementError(f"line slopes for {sorted(slopes)}, not for {sorted(LINE_NODES)}")
    for line, slope in slopes.items():
        if not (isinstance(slope, float) and math.isfinite(slope)):
            raise MeasurementError(f"the slope of {line} is {slope}")
    return {line: slopes[line] / kvco for line in LINE_NODES}


def weighted_sum_source(weights, node="control_sum"):
    """A noiseless source whose voltage is the weighted sum of the four lines at the vco level."""
    terms = " + ".join(f"({weights[line]:.9e})*v({top_node(line)})" for line in LINE_NODES)
    return f"bcontrol {node} 0 v = {terms}"


def referred_gain(weights, gains):
    """Gain from vctrl to the weighted sum, from each line's gain, which is 1 when the slopes give Kvco."""
    if set(gains) != set(weights):
        raise MeasurementError(f"line gains for {sorted(gains)}, weights for {sorted(weights)}")
    total = 0.0
    for line, weight in weights.items():
        gain = gains[line]
        if not (isinstance(gain, float) and math.isfinite(gain)):
            raise MeasurementError(f"the gain of {line} from vctrl is {gain}")
        total += weight * gain
    return total


def control_groups(lines):
    """Group of each noisy device of ring_control, by lower-case instance name."""
    groups = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        name, kind = words[0].lower(), words[0][0].lower()
        if kind == "r":
            nodes = [node for node in words[1:3] if node not in RAILS]
            if FILTER_NODE in nodes:
                groups[name] = "line_filter"
                continue
        elif kind == "n":
            nodes = words[1:2]
        else:
            continue
        found = {DRIVEN_GROUPS.get(node) for node in nodes}
        if None in found or len(found) != 1:
            raise MeasurementError(f"ring_control's {words[0]} drives {', '.join(nodes) or 'a rail'}, "
                                   f"which no noise group holds")
        groups[name] = found.pop()
    if set(groups.values()) != set(CONTROL_SOURCES) - {"bias"}:
        raise MeasurementError(f"ring_control's devices fill the groups {sorted(set(groups.values()))}")
    return groups


def device_group(device, groups):
    """Noise group of a device vector name such as n.xvco.xcontrol.n11 or r.xbias.r1."""
    parts = device.split(".")
    if len(parts) < 3:
        raise MeasurementError(f"cannot place the device '{device}'")
    if parts[1] == "xbias":
        return "bias"
    if parts[1:3] == ["xvco", "xcontrol"] and parts[-1] in groups:
        return groups[parts[-1]]
    raise MeasurementError(f"the device '{device}' is in no noise group")


def group_densities(density, shares, groups):
    """The control noise split by group, from each device's share of its power."""
    found = {name: np.zeros_like(density) for name in CONTROL_SOURCES}
    for device, share in shares.items():
        found[device_group(device, groups)] += share * density
    if np.any(sum(found.values()) > density * (1 + 1e-3)):
        raise MeasurementError("the groups add up to more than the control noise")
    return found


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
        lines = ["vdd vdd 0 {vdd}", *ring_copy("quiet"), *ring_copy("kicked"),
                 f"vctrl vctrl 0 {choice.vctrl:.6f}", *self.codes("band", choice.band, 5),
                 *self.edge("en_ring", RING_ENABLE), kick_source(times, top_node(KICK_NODE, "kicked")),
                 f".tran 1p {stop:.6e} 0 {self.step:.3e}"]
        saved = [f"v({top_node(node, 'quiet')})" for node in RING_NODES + LINE_NODES]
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
                  for node in RING_NODES + LINE_NODES}
        window = (raw.time >= start - (stop - start)) & (raw.time <= stop)
        reference = raw[f"v({top_node(KICK_NODE, 'quiet')})"][window]
        delays = {node: isf.node_delay(raw.time[window], reference,
                                       raw[f"v({top_node(node, 'quiet')})"][window], stop - start)
                  for node in RING_NODES}
        return np.arange(BIAS_POINTS) / BIAS_POINTS, values, delays

    # Line sensitivities

    def line_run(self, choice, levels):
        """Ring frequency with the four lines held at their levels, and each line's slope from +/- LINE_STEP."""
        steps = [(None, 0.0)] + [(line, sign * LINE_STEP) for line in LINE_NODES for sign in (1, -1)]
        starts = LINE_START + np.arange(len(steps)) * (LINE_SETTLE + LINE_WINDOW)
        stop = starts[-1] + LINE_SETTLE + LINE_WINDOW
        lines = [line for line in self.ring_deck(choice.band, choice.vctrl, stop).splitlines()
                 if not line.startswith(".tran")]
        for line in LINE_NODES:
            points = ["0", f"{levels[line]:.6f}"]
            for at, (stepped, step) in zip(starts[1:], steps[1:]):
                level = levels[line] + (step if stepped == line else 0.0)
                points += [f"{at - EDGE:.6e}", points[-1], f"{at:.6e}", f"{level:.6f}"]
            lines.append(f"vhold_{line} {top_node(line)} 0 pwl({' '.join(points)})")
        lines.append(f".tran 1p {stop:.6e} 0 {self.step:.3e}")
        raw, _ = self.simulate("line_run", "\n".join(lines), ["v(out_p)", "v(out_n)"])
        frequencies = self.window_frequencies(raw, starts, LINE_SETTLE, LINE_WINDOW)
        slopes = {}
        for index, line in enumerate(LINE_NODES):
            levels_held = [levels[line], levels[line] + LINE_STEP, levels[line] - LINE_STEP]
            found = [frequencies[0], frequencies[1 + 2 * index], frequencies[2 + 2 * index]]
            slopes[line] = line_slope(levels_held, found)
        return frequencies[0], slopes

    def kvco_run(self, choice):
        """Slope of the ring's frequency against vctrl stepped up, down and up again, the lines free.

        The stage enable leaves the fixed lines recovering for tens of nanoseconds, and the third step
        cancels the linear part of that drift.
        """
        levels = [choice.vctrl + CONTROL_STEP, choice.vctrl - CONTROL_STEP, choice.vctrl + CONTROL_STEP]
        frequencies = self.ring_segments([(choice.band, level) for level in levels], settle=CONTROL_SETTLE,
                                         window=CONTROL_WINDOW, start=CONTROL_START, name="kvco_run")
        return line_slope(levels, frequencies)

    def window_frequencies(self, raw, starts, settle, window):
        output = diff(raw, "v(out_p)", "v(out_n)")
        rises = waveform.crossings(raw.time, output, 0.0, "rise")
        falls = waveform.crossings(raw.time, output, 0.0, "fall")
        found = []
        for start in starts:
            frequency = window_frequency(rises, falls, start + settle, start + settle + window)
            if frequency is None:
                raise MeasurementError(f"the ring does not run from {start * 1e9:.2f} ns in the line run")
            found.append(frequency)
        return found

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
        held = {node: values[node][0] for node in RING_NODES + LINE_NODES}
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

    def control_noise(self, choice, values, bias_n, weights):
        """Noise of bias and ring_control at the lines' weighted sum referred to vctrl, each device's share,
        and each line's gain from vctrl."""
        held = {node: values[node][0] for node in RING_NODES}
        devices = self.devices("xbias", "bias", CONTROL_KINDS) + self.devices("xvco.xcontrol", "ring_control",
                                                                              CONTROL_KINDS)
        lines = [f"v({top_node(line)})" for line in LINE_NODES]
        path = self.folder / "control_noise_sweeps.raw"
        path.unlink(missing_ok=True)
        control = [".control", "set appendwrite", "op",
                   f"write {path.name} v(bias_n) {' '.join(lines)}", "destroy all",
                   f"ac lin 1 {GAIN_HZ:.3e} {GAIN_HZ:.3e}", f"write {path.name} {' '.join(lines)}", "destroy all",
                   f"noise v(control_sum) vctrl {CONTROL_SWEEP} 1", "setplot noise1",
                   f"write {path.name} frequency {device_noise.TOTAL} {device_noise.INPUT} "
                   + " ".join(f"onoise_{device}" for device in devices), "destroy all",
                   "rusage all", ".endc"]
        body = self.noise_lines(choice, held) + [weighted_sum_source(weights)] + control
        self.simulate("control_noise", "\n".join(body), ["all"], options=self.noise_options(), raw_file=False)
        plots = list(device_noise.rawfile.read_all(path))
        if len(plots) != 3:
            raise MeasurementError(f"{path}: {len(plots)} plots, expected an operating point, a gain and a sweep")
        point, gain, sweep = plots

        # Check the bias and the lines against the ring run
        wanted = {"v(bias_n)": (bias_n, BIAS_TOLERANCE)}
        wanted |= {f"v({top_node(line)})": (values[line].mean(), LINE_TOLERANCE) for line in LINE_NODES}
        for name, (level, tolerance) in wanted.items():
            found = float(np.real(point[name][0]))
            if abs(found - level) > tolerance:
                raise MeasurementError(f"{name} is {found:.4f} V at the noise run's operating point "
                                       f"against {level:.4f} V in the ring run")
        gains = {line: float(np.real(gain[f"v({top_node(line)})"][0])) for line in LINE_NODES}
        frequency = np.real(sweep["frequency"])
        density = np.real(sweep[device_noise.INPUT]) ** 2
        shares = device_noise.shares([sweep], devices)[0]
        return frequency, density, dict(zip(devices, shares)), gains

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
    """Closed-loop phase noise of each source at the ring, one-sided rad^2/Hz; control holds each group's
    noise referred to vctrl."""
    found = {
        "ring": ring.psd(frequency) * ring_scale * model.ring_noise_transfer(loop, frequency),
        "resistor": model.resistor_noise(loop, frequency, temperature),
        "pump": pump * model.pump_noise_transfer(loop, frequency),
        "sampler": sampled_density(hold_variance, loop.reference_hz, frequency)
        * model.sampler_noise_transfer(loop, frequency, kpd),
    }
    found |= {name: control[name] * model.control_noise_transfer(loop, frequency) for name in CONTROL_SOURCES}
    found["reference"] = (model.phase_psd_from_dbc(np.full_like(frequency, REFERENCE_FLOOR_DBC))
                          * model.reference_noise_transfer(loop, frequency))
    return found


def device_jitter(loop, frequency, control, shares):
    """Jitter of each device of bias and ring_control, from its share of the noise referred to vctrl."""
    transfer = control * model.control_noise_transfer(loop, frequency)
    return {device: model.integrated_jitter(frequency, np.maximum(share, 1e-30) * transfer, loop.ring_hz) * 1e12
            for device, share in shares.items()}


def largest(jitter, count):
    """The count largest entries, largest first; a tie keeps the earlier name."""
    for name, value in jitter.items():
        if not (isinstance(value, float) and math.isfinite(value) and value >= 0):
            raise MeasurementError(f"jitter of {name} is {value}")
    return sorted(jitter.items(), key=lambda item: (-item[1], item[0]))[:count]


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
    drift = settled_drift(waveform.crossings(raw.time, diff(raw, "v(out_p_quiet)", "v(out_n_quiet)"), 0.0, "rise"),
                          times[0])
    bench.say(f"quiet ring's period over the kicks at most {drift * 1e6:+.0f} ppm from its last cycles")
    if abs(drift) > SETTLED_TOLERANCE:
        raise MeasurementError(f"the ring drifts by {drift * 1e6:+.0f} ppm over the kicks")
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

    # Measure each line's frequency slope and Kvco at the lock point
    levels = {line: float(values[line].mean()) for line in LINE_NODES}
    kvco = bench.kvco_run(ring_choice)
    held_hz, slopes = bench.line_run(ring_choice, levels)
    bench.say(f"Kvco {kvco / 1e9:.4f} GHz/V at {ring_choice.vctrl:.4f} V; lines held at "
              + ", ".join(f"{line} {levels[line]:.4f} V" for line in LINE_NODES))
    bench.say("line slopes " + ", ".join(f"{line} {slopes[line] / 1e9:.3f}" for line in LINE_NODES) + " GHz/V")
    held_error = held_hz / ring_hz - 1
    bench.say(f"ring with its lines held {held_error * 1e6:+.0f} ppm from the quiet ring")
    if abs(held_error) > HELD_TOLERANCE:
        raise MeasurementError(f"the ring held on its lines runs {held_error * 1e6:+.0f} ppm from the quiet ring")
    weights = line_weights(slopes, kvco)

    # Refer the lines' weighted sum to vctrl and split it by group
    control_frequency, control_density, control_shares, gains = bench.control_noise(ring_choice, values, bias_n,
                                                                                     weights)
    gain = referred_gain(weights, gains)
    bench.say("lines from vctrl " + ", ".join(f"{line} {gains[line]:.4f}" for line in LINE_NODES)
              + f" V/V; weighted sum {gain:.4f} V/V, of which the tuning lines "
              + f"{referred_gain({line: weights[line] for line in LINE_NODES[2:]}, {line: gains[line] for line in LINE_NODES[2:]}):.4f}")
    if abs(gain - 1) > REFERRAL_TOLERANCE:
        raise MeasurementError(f"the line slopes give {gain * kvco / 1e9:.4f} GHz/V against Kvco "
                               f"{kvco / 1e9:.4f} GHz/V measured directly")
    groups = control_groups(bench.subcircuits["ring_control"])
    control = group_densities(device_noise.interpolate(control_frequency, control_density, GRID),
                              {device: device_noise.interpolate_share(control_frequency, share, GRID)
                               for device, share in control_shares.items()}, groups)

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
                                     curve.kpd_v_per_rad, control, temperature)
        total = sum(densities.values())
        jitter[ratio] = model.integrated_jitter(GRID, total, loop.ring_hz) * 1e12
        shares[ratio] = {name: model.integrated_jitter(GRID, density, loop.ring_hz) * 1e12
                         for name, density in densities.items()}
        curves_at[ratio] = (densities, total, loop)
        bench.say(f"N = {ratio}: {jitter[ratio]:.3f} ps rms, "
                  + ", ".join(f"{name} {value:.3f}" for name, value in shares[ratio].items()))
    worst = worst_ratio(jitter)

    # Name the devices that set the control path at the worst ratio
    densities, total, loop = curves_at[worst]
    by_device = device_jitter(loop, GRID, device_noise.interpolate(control_frequency, control_density, GRID),
                              {device: device_noise.interpolate_share(control_frequency, share, GRID)
                               for device, share in control_shares.items()})
    ranked = largest(shares[worst], 3)
    bench.say(f"N = {worst}, largest sources: " + ", ".join(f"{name} {value:.3f} ps" for name, value in ranked))
    bench.say("control path by group: " + ", ".join(f"{name} {shares[worst][name]:.3f} ps"
                                                     for name in CONTROL_SOURCES))
    for device, value in largest(by_device, 10):
        bench.say(f"  {device} ({device_group(device, groups)}) {value:.3f} ps")

    # Write the worst ratio's curves for the plot
    columns = [GRID, ring.dbc(GRID) + 20 * math.log10(worst * REFERENCE_HZ / ring_hz)]
    columns += [10 * np.log10(np.maximum(densities[name], 1e-40) / 2) for name in SOURCES]
    columns += [10 * np.log10(total / 2)]
    np.savetxt(bench.folder / "phase_noise.txt", np.column_stack(columns),
               header=f"N = {worst}, {bench.corner}; offset (Hz), free-running ring, then closed loop "
                      f"{', '.join(SOURCES)}, total; L(f) in dBc/Hz, model estimate")

    # Print the figures
    for ratio in counting.RATIOS:
        print(f"rj_ps = {jitter[ratio]:.4f}", flush=True)
    figures = {"worst_ratio": worst, "rj_worst_ps": jitter[worst]}
    figures |= {f"{name}_ps": value for name, value in shares[worst].items()}
    figures |= {f"weight_{line}": weights[line] for line in LINE_NODES}
    figures |= {"kvco_ghz_per_v": kvco / 1e9, "referred_gain": gain, "settled_drift_ppm": drift * 1e6,
                "held_error_ppm": held_error * 1e6}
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
