"""Deck writing and running for the command benches."""

import os
import re
import resource
import subprocess
from pathlib import Path

from chobrel import MeasurementError, rawfile, waveform

REFERENCE_HZ = 300e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
NOMINAL_RATIO = 14
NOMINAL_RING_PERIOD = REFERENCE_PERIOD / NOMINAL_RATIO
SOURCE_OHMS = 200
EDGE = 30e-12

# Largest time step: 50 steps a ring cycle at 4.2 GHz
MAX_STEP = NOMINAL_RING_PERIOD / 50
# The kit's models at -40 C lose convergence on the divider's fastest edges with 4.8 ps steps
# (the step collapses to 1e-23 s); 3 ps steps run through them
COLD_STEP = 3e-12

# Ring runs: enable at 0.1 ns, measure over the last 2 ns
RING_ENABLE = 0.1e-9
RING_RUN_STOP = 11e-9

# The logic's inputs that load the IP's digital outputs
LOGIC_LOAD = "INVx1_ASAP7_75t_R"
STROBE_LOAD = "50f"

# Bias, oscillator and its output loads, as every ring deck places them
RING_CORE = ("vdd vdd 0 {vdd}",
             "xbias vdd 0 vdd bias_n bias_p bias_ring bias",
             "xvco vdd 0 en_ring 0 vctrl bias_ring band0 band1 band2 band3 band4 out_p out_n tap vco",
             "xsampler vdd 0 out_p out_n 0 vdd hold_p hold_n sampler",
             "xbuffer vdd 0 out_p out_n clk_out out_buffer",
             f"cstrobe clk_out 0 {STROBE_LOAD}")

# Every node gets 1 aF to ground, over a hundred times below its wire load, because without it the
# band sweeps abort now and then with the step falling to 1e-24 s in one point at a static node
CSHUNT = "1e-18"

LEVELS = ("build/netlist/vco.spice", "build/netlist/chobrel_pll.spice")

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"unable to open|no such vector|undefined parameter|too (few|many) parameters", re.I | re.M)


class Bench:
    """One corner's runs of a command bench, in its own folder."""

    name = "bench"

    def __init__(self):
        self.root = Path.cwd()
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temperature = float(os.environ["SIGNOFF_TEMP"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.step = max_step(self.temperature)
        self.cpu_seconds = 0.0
        self.device_iterations = 0
        self.subcircuits = subcircuits("\n".join(path.read_text(errors="replace") for path in
                                                 (self.netlist, *(self.root / level for level in LEVELS))))

    def say(self, text):
        print(f"[{self.name} {self.corner}] {text}", flush=True)

    def simulate(self, name, body, saved, options="klu", raw_file=True):
        """Run one deck and return its raw file and CPU seconds.

        With raw_file False no raw file is written, so that ngspice prints the
        deck's .meas results in the log, and None is returned in its place.
        """
        deck = self.folder / f"{name}.sp"
        raw = self.folder / f"{name}.raw"
        log = self.folder / f"{name}.log"
        lines = [f"* {name} at {self.corner}",
                 ".control", "set num_threads=1", ".endc",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 *(f".include {self.root / level}" for level in LEVELS),
                 f".options method=trap rshunt=1e10 cshunt={CSHUNT} abstol=1e-11 acct {options}",
                 body,
                 ".save " + " ".join(saved),
                 ".end"]
        deck.write_text("\n".join(lines) + "\n")
        raw.unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as output:
            command = ["ngspice", "-b", *(["-r", str(raw)] if raw_file else []), str(deck)]
            done = subprocess.run(command, stdout=output,
                                  stderr=subprocess.STDOUT, cwd=self.folder)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        self.cpu_seconds += seconds
        text = log.read_text(errors="replace")
        if done.returncode != 0 or ERRORS.search(text):
            found = ERRORS.search(text)
            raise MeasurementError(f"ngspice failed on {deck.name} (exit {done.returncode}"
                                   f"{', ' + found.group(0).strip() if found else ''}); see {log}")
        self.last_log = text
        self.last_iterations = iterations(text, transient=".tran" in body)
        self.last_devices = device_count(body, self.subcircuits)
        self.device_iterations += self.last_iterations[0] * self.last_devices
        return (rawfile.read(raw) if raw_file else None), seconds

    def codes(self, prefix, value, bits):
        """Static code inputs, each through 1 kOhm."""
        lines = []
        for bit in range(bits):
            level = "{vdd}" if value >> bit & 1 else "0"
            lines.append(f"v{prefix}{bit} {prefix}{bit}_source 0 {level}")
            lines.append(f"r{prefix}{bit} {prefix}{bit}_source {prefix}{bit} 1k")
        return lines

    def level(self, name, high):
        return [f"v{name} {name}_source 0 {'{vdd}' if high else '0'}", f"r{name} {name}_source {name} 1k"]

    def edge(self, name, at, rising=True):
        """A control input that switches once, through 1 kOhm."""
        start, end = ("0", "{vdd}") if rising else ("{vdd}", "0")
        return [f"v{name} {name}_source 0 pwl(0 {start} {at:.6e} {start} {at + EDGE:.6e} {end})",
                f"r{name} {name}_source {name} 1k"]

    def ring_deck(self, band, vctrl, stop, settle=False, step=None):
        """Bias, oscillator and the oscillator's loads, with the control voltage held by a source.

        With settle True the fixed lines' filter is bypassed, as in the sequencer's bias step. The
        largest time step is the bench's unless step is given.
        """
        core = [line.replace(" en_ring 0 vctrl ", " en_ring vdd vctrl ") if settle and line.startswith("xvco ") else line
                for line in RING_CORE]
        lines = [*core,
                 "xpulser vdd 0 0 tap ref_buf sample sample_b gate gate_b ref_pulser",
                 "xdivider vdd 0 en_ring tap 0 vdd 0 div divider",
                 "xprescaler vdd 0 0 tap count_clk prescaler",
                 f"xload_div 0 vdd div div_load {LOGIC_LOAD}",
                 f"xload_ref 0 vdd ref_buf ref_load {LOGIC_LOAD}",
                 f"vctrl vctrl 0 {vctrl:.6f}",
                 *self.codes("band", band, 5),
                 *self.edge("en_ring", RING_ENABLE),
                 f".tran 1p {stop:.6e} 0 {step or self.step:.3e}"]
        return "\n".join(lines)

    def ring_frequency(self, band, vctrl):
        """Frequency of the loaded ring over the last 2 ns of a run from its enable."""
        raw, _ = self.simulate(f"ring_band{band}_{vctrl:.4f}", self.ring_deck(band, vctrl, RING_RUN_STOP),
                               ["v(out_p)", "v(out_n)"])
        times = waveform.crossings(raw.time, diff(raw, "v(out_p)", "v(out_n)"), 0.0, "rise")
        times = times[times > RING_RUN_STOP - 2e-9]
        if len(times) < 5:
            raise MeasurementError(f"the ring does not run in band {band} at {vctrl:.3f} V")
        return (len(times) - 1) / (times[-1] - times[0])

    def ring_segments(self, segments, settle=1.5e-9, window=1.5e-9, start=9.5e-9, name="ring_segments"):
        """Frequencies of the loaded ring through a list of (band, vctrl) segments in one run.

        Band bits and the control voltage step at each segment's start; the ring is measured over the
        last `window` of each segment, after `settle`, which is one time or a list with one per segment.
        The frequency comes from whole periods between rising and between falling crossings.
        """
        if not segments:
            raise MeasurementError("no ring segments to run")
        settles = list(settle) if isinstance(settle, (list, tuple)) else [settle] * len(segments)
        if len(settles) != len(segments) or not all(time > 0 for time in settles):
            raise MeasurementError(f"{len(settles)} settle times for {len(segments)} segments")
        starts = [start]
        for time in settles[:-1]:
            starts.append(starts[-1] + time + window)
        stop = starts[-1] + settles[-1] + window
        lines = self.ring_deck(segments[0][0], segments[0][1], stop).splitlines()
        lines = [line for line in lines if not line.startswith(("vctrl ", "vband", "rband", ".tran"))]
        points = ["0", f"{segments[0][1]:.6f}"]
        for at, (_, vctrl) in zip(starts[1:], segments[1:]):
            points += [f"{at - EDGE:.6e}", points[-1], f"{at:.6e}", f"{vctrl:.6f}"]
        lines.append(f"vctrl vctrl 0 pwl({' '.join(points)})")
        for bit in range(5):
            level = lambda band: "{vdd}" if band >> bit & 1 else "0"
            points = ["0", level(segments[0][0])]
            for at, (band, _) in zip(starts[1:], segments[1:]):
                points += [f"{at - EDGE:.6e}", points[-1], f"{at:.6e}", level(band)]
            lines.append(f"vband{bit} band{bit}_source 0 pwl({' '.join(points)})")
            lines.append(f"rband{bit} band{bit}_source band{bit} 1k")
        lines.append(f".tran 1p {stop:.6e} 0 {self.step:.3e}")
        raw, _ = self.simulate(name, "\n".join(lines), ["v(out_p)", "v(out_n)"])
        output = diff(raw, "v(out_p)", "v(out_n)")
        rises = waveform.crossings(raw.time, output, 0.0, "rise")
        falls = waveform.crossings(raw.time, output, 0.0, "fall")
        frequencies = []
        for at, time, (band, vctrl) in zip(starts, settles, segments):
            frequency = window_frequency(rises, falls, at + time, at + time + window)
            if frequency is None:
                raise MeasurementError(f"the ring does not run in band {band} at {vctrl:.3f} V")
            frequencies.append(frequency)
        return frequencies

    def print_figures(self, figures):
        for name, value in figures.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def diff(raw, positive, negative):
    return raw[positive] - raw[negative]


def window_frequency(rises, falls, begin, end):
    """Frequency from the rising and falling crossings inside a window, or None without a period of each."""
    rises = rises[(rises > begin) & (rises < end)]
    falls = falls[(falls > begin) & (falls < end)]
    if len(rises) < 2 or len(falls) < 2:
        return None
    return (len(rises) + len(falls) - 2) / (rises[-1] - rises[0] + falls[-1] - falls[0])


def split_cpu(log, seconds):
    """Share a run's CPU seconds between the operating point and the transient, by ngspice's own account."""
    total = re.search(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.M)
    transient = re.search(r"^Transient analysis time = ([0-9.eE+-]+)", log, re.M)
    if not total or not transient or not float(total.group(1)) > 0:
        raise MeasurementError("ngspice's log gives no analysis times")
    share = min(float(transient.group(1)) / float(total.group(1)), 1.0)
    return seconds * (1 - share), seconds * share


def iterations(log, transient=True):
    """Newton iterations of a run, in all and in the transient, by ngspice's own account."""
    total = re.search(r"^Total iterations = (\d+)", log, re.M)
    in_transient = re.search(r"^Transient iterations = (\d+)", log, re.M)
    if not total or transient and not in_transient:
        raise MeasurementError("ngspice's log gives no iteration counts")
    return int(total.group(1)), int(in_transient.group(1)) if in_transient else 0


def subcircuits(library):
    """Body lines of each subcircuit in a netlist, by lower-case name."""
    text = re.sub(r"\n\+", " ", library)
    return {match.group(1).lower(): match.group(2).splitlines()
            for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends", text)}


def device_count(body, subcircuits):
    """Transistors that a deck places, through every level of subcircuit."""
    def placed(lines, depth=0):
        if depth > 20:
            raise MeasurementError("subcircuits nest more than 20 deep")
        count = 0
        for line in lines:
            words = line.split()
            if not words or words[0][0] in "*.":
                continue
            if words[0][0] in "nNmM":
                count += 1
            elif words[0][0] in "xX":
                name = [word for word in words[1:] if "=" not in word][-1].lower()
                if name not in subcircuits:
                    raise MeasurementError(f"no subcircuit {name} for {words[0]}")
                count += placed(subcircuits[name], depth + 1)
        return count

    return placed(re.sub(r"\n\+", " ", body).splitlines())


def max_step(temperature):
    """Largest time step: 50 a ring cycle at 4.2 GHz, or COLD_STEP below 0 C."""
    return COLD_STEP if temperature < 0 else MAX_STEP
