"""ngspice raw file reader."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from chobrel import MeasurementError

HEADER_KEYS = ["title", "date", "plotname", "flags", "no. variables", "no. points"]

# Accept these anywhere after Title, because ngspice versions differ in where they write them
OPTIONAL_KEYS = {"command", "option", "dimensions"}


@dataclass
class RawFile:
    """One plot of a raw file, with lower-case variable names."""

    path: str
    title: str
    plotname: str
    names: list
    data: dict

    def __getitem__(self, name):
        key = name.strip().lower()
        for candidate in _aliases(key):
            if candidate in self.data:
                return self.data[candidate]
        raise MeasurementError(
            f"{self.path}: plot '{self.plotname}' has no variable '{name}' "
            f"(it has {', '.join(self.names)})")

    @property
    def time(self):
        if self.names[0] != "time":
            raise MeasurementError(
                f"{self.path}: plot '{self.plotname}' is not a transient plot")
        return self.data["time"]


def read(path):
    """Return the last plot of a raw file."""
    return read_all(path)[-1]


def read_all(path):
    """Return every plot of a raw file, in file order."""
    path = str(path)
    try:
        buffer = Path(path).read_bytes()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read raw file ({error.strerror})") from None

    plots = []
    position = 0
    while position < len(buffer):
        plot, position = _read_plot(path, buffer, position)
        plots.append(plot)
    if not plots:
        raise MeasurementError(f"{path}: raw file is empty")
    return plots


def _aliases(key):
    if key.startswith("v(") and key.endswith(")"):
        return [key, key[2:-1]]
    if key.startswith("i(") and key.endswith(")"):
        return [key, key[2:-1] + "#branch"]
    if key.endswith("#branch"):
        return [key, "i(" + key[:-len("#branch")] + ")"]
    return [key, f"v({key})"]


def _next_line(path, buffer, position):
    end = buffer.find(b"\n", position)
    if end < 0:
        raise MeasurementError(f"{path}: file ends inside the header")
    return buffer[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(path, buffer, position):
    # Read the header keys in ngspice's order
    fields = {}
    while True:
        line, position = _next_line(path, buffer, position)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if colon and key == "variables" and not value.strip():
            break
        if colon and key in OPTIONAL_KEYS and fields:
            continue
        expected = HEADER_KEYS[len(fields)] if len(fields) < len(HEADER_KEYS) else "variables"
        if not colon or key != expected:
            raise MeasurementError(f"{path}: header line '{line}' where '{expected}:' belongs")
        fields[key] = value.strip()
    if len(fields) < len(HEADER_KEYS):
        raise MeasurementError(f"{path}: header has no '{HEADER_KEYS[len(fields)]}:' line")

    flags = fields["flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise MeasurementError(f"{path}: unknown flags '{fields['flags']}'")
    variable_count = _count(path, fields, "no. variables")
    point_count = _count(path, fields, "no. points")

    # Read the variable list
    names = []
    for index in range(variable_count):
        line, position = _next_line(path, buffer, position)
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise MeasurementError(
                f"{path}: variable line '{line}' where variable {index} of "
                f"{variable_count} belongs")
        names.append(words[1].lower())
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated variable names")

    line, position = _next_line(path, buffer, position)
    form = line.strip().lower()
    if form == "binary:":
        table, position = _binary_values(path, buffer, position, variable_count,
                                         point_count, is_complex)
    elif form == "values:":
        table, position = _ascii_values(path, buffer, position, variable_count,
                                        point_count, is_complex)
    else:
        raise MeasurementError(
            f"{path}: '{line}' follows the {variable_count} variables instead of "
            "'Binary:' or 'Values:'")

    # Expect the next plot or the end of the file
    if position < len(buffer) and not buffer.startswith(b"Title:", position):
        raise MeasurementError(
            f"{path}: data of plot '{fields['plotname']}' runs past {point_count} points")

    # Check the values
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: plot '{fields['plotname']}' holds non-finite values")
    data = {name: table[:, column] for column, name in enumerate(names)}

    # Keep the sweep variable real
    if is_complex:
        data[names[0]] = data[names[0]].real

    if names[0] == "time" and np.any(np.diff(data["time"]) <= 0):
        raise MeasurementError(f"{path}: time does not increase in '{fields['plotname']}'")

    plot = RawFile(path=path, title=fields["title"], plotname=fields["plotname"],
                   names=names, data=data)
    return plot, position


def _count(path, fields, key):
    try:
        count = int(fields[key])
    except ValueError:
        raise MeasurementError(f"{path}: '{key}' is '{fields[key]}', not a count") from None
    if count < 1:
        raise MeasurementError(f"{path}: '{key}' is {count}")
    return count


def _binary_values(path, buffer, position, variable_count, point_count, is_complex):
    width = 2 if is_complex else 1
    size = point_count * variable_count * width * 8
    if len(buffer) - position < size:
        raise MeasurementError(
            f"{path}: binary data holds {len(buffer) - position} bytes, "
            f"{point_count} points need {size}")
    table = np.frombuffer(buffer, dtype=np.float64, count=size // 8, offset=position)
    table = table.reshape(point_count, variable_count, width)
    if is_complex:
        table = table[:, :, 0] + 1j * table[:, :, 1]
    else:
        table = table[:, :, 0].copy()
    return table, position + size


def _ascii_values(path, buffer, position, variable_count, point_count, is_complex):
    table = np.empty((point_count, variable_count),
                     dtype=np.complex128 if is_complex else np.float64)
    for point in range(point_count):
        for column in range(variable_count):

            # Skip the blank line between points
            line = ""
            while not line.strip():
                if position >= len(buffer):
                    raise MeasurementError(
                        f"{path}: file ends at point {point} of {point_count}")
                line, position = _data_line(buffer, position)

            words = line.split()
            if column == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise MeasurementError(f"{path}: line '{line}' where point {point} begins")
                text = words[1]
            else:
                if len(words) != 1:
                    raise MeasurementError(f"{path}: line '{line}' in point {point}")
                text = words[0]
            table[point, column] = _number(path, text, is_complex)

    # Skip trailing blank lines
    while position < len(buffer) and not buffer.startswith(b"Title:", position):
        line, next_position = _data_line(buffer, position)
        if line.strip():
            break
        position = next_position
    return table, position


def _data_line(buffer, position):
    end = buffer.find(b"\n", position)
    if end < 0:
        end = len(buffer)
    return buffer[position:end].decode("latin-1"), end + 1


def _number(path, text, is_complex):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise MeasurementError(f"{path}: '{text}' is not a number") from None
