"""Threshold mismatch draws."""

import math
import re
from dataclasses import dataclass

from chobrel import MeasurementError

# Pelgrom coefficient of the threshold (V m) and the width of one fin (m)
AVT = 1.2e-9
FIN_WIDTH = 0.0705e-6

MODEL = re.compile(r"^[np]mos_\w+$", re.I)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.I)


@dataclass
class Draw:
    """One device's threshold offset."""

    path: str
    model: str
    nfin: int
    length: float
    sigma: float
    value: float


def sigma(nfin, length):
    """Standard deviation of the threshold (V) of a device of nfin fins and length (m)."""
    if not (nfin >= 1 and length > 0):
        raise MeasurementError(f"no threshold spread for {nfin} fins of length {length}")
    return AVT / math.sqrt(nfin * FIN_WIDTH * length)


def spice_number(text):
    """Value of a SPICE number such as 20n or 2e-08."""
    found = NUMBER.match(text.strip())
    if not found:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with continuations joined and inline comments cut."""
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s\$|\s;", line, maxsplit=1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_library(text):
    """Subcircuits of a netlist by lower-case name, as (header words, body lines)."""
    library = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {words[1]} starts inside {current[0][1]}")
            if len(words) < 2:
                raise MeasurementError("a .subckt line has no name")
            current = (words, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends outside a subcircuit")
            library[current[0][1].lower()] = current
            current = None
        elif current is not None:
            current[1].append(line)
    if current is not None:
        raise MeasurementError(f"subcircuit {current[0][1]} has no .ends")
    return library


def device_parts(line):
    """Model, fin count and length of a transistor line."""
    words = line.split()
    settings = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            settings[key.lower()] = value
    if "delvtrand" in settings:
        raise MeasurementError(f"{words[0]} already carries delvtrand")
    models = [word for word in words[1:] if "=" not in word]
    if len(models) < 2 or not MODEL.match(models[-1]):
        raise MeasurementError(f"{words[0]} names no kit transistor model")
    if "nfin" not in settings or "l" not in settings:
        raise MeasurementError(f"{words[0]} does not give both nfin and l")
    nfin = spice_number(settings["nfin"])
    if nfin != int(nfin):
        raise MeasurementError(f"{words[0]} has {nfin} fins")
    return models[-1], int(nfin), spice_number(settings["l"])


def instance_target(line):
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 2:
        raise MeasurementError(f"instance '{line}' names no subcircuit")
    return words[-1]


def is_device(line):
    return line.startswith(("n", "N", "m", "M"))


def is_instance(line):
    return line.startswith(("x", "X"))


class Expander:
    """Copies of every subcircuit for each instance that reaches a transistor, each device with its own draw."""

    def __init__(self, library_text, generator):
        self.library = parse_library(library_text)
        self.generator = generator
        self.draws = []
        self.copies = []
        self.names = {}
        self.holds = {}

    def holds_devices(self, name, depth=0):
        key = name.lower()
        if key not in self.library:
            raise MeasurementError(f"no subcircuit {name}")
        if depth > 20:
            raise MeasurementError("subcircuits nest more than 20 deep")
        if key not in self.holds:
            body = self.library[key][1]
            self.holds[key] = any(is_device(line) for line in body) or any(
                self.holds_devices(instance_target(line), depth + 1) for line in body if is_instance(line))
        return self.holds[key]

    def device(self, line, path):
        model, nfin, length = device_parts(line)
        spread = sigma(nfin, length)
        value = float(self.generator.normal(0.0, spread))
        name = line.split()[0]
        self.draws.append(Draw(f"{path}.{name}" if path else name, model, nfin, length, spread, value))
        return f"{line} delvtrand={value:.6e}"

    def instance(self, line, path):
        target = instance_target(line)
        if not self.holds_devices(target):
            return line
        name = line.split()[0]
        inner = f"{path}.{name}" if path else name
        copy = f"{target}__{inner.replace('.', '_')}"
        if copy.lower() in self.names or copy.lower() in self.library:
            raise MeasurementError(f"instances {self.names.get(copy.lower(), copy)} and {inner} "
                                   f"would share the copy {copy}")
        self.names[copy.lower()] = inner
        header, body = self.library[target.lower()]
        lines = [" ".join([header[0], copy, *header[2:]])]
        lines += [self.line(text, inner) for text in body]
        lines.append(".ends")
        self.copies.append("\n".join(lines))

        words = line.split()
        position = max(index for index, word in enumerate(words) if "=" not in word)
        words[position] = copy
        return " ".join(words)

    def line(self, text, path):
        if is_device(text):
            return self.device(text, path)
        if is_instance(text):
            return self.instance(text, path)
        return text

    def expand(self, top):
        """Top-level lines with their instances pointed at the drawn copies."""
        return [self.line(text, "") for text in logical_lines("\n".join(top))]


def expand(library_text, top, generator):
    """Drawn copies of the subcircuits, the top lines that use them, and the draws in netlist order."""
    expander = Expander(library_text, generator)
    lines = expander.expand(top)
    if not expander.draws:
        raise MeasurementError("the deck places no transistor to draw a threshold for")
    return "\n\n".join(expander.copies) + "\n", lines, expander.draws
