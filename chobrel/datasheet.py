"""Datasheet results table."""

import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from chobrel import MeasurementError

COLUMNS = ("row", "where", "value", "unit", "netlist")
CONFIG = "signoff/chobrel.toml"
TYPICAL = "tt"
SOURCE = re.compile(r"^([a-z][a-z ]*):\s*(.*)$", re.S)


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    corners: list
    stretch: bool
    specification: bool
    values: list = field(default_factory=list)

    @property
    def source(self):
        """Model, schematic or whatever else the row's description names first."""
        match = SOURCE.match(self.about)
        return match.group(1) if match else f"{self.figure.split('.')[0]} bench"

    @property
    def description(self):
        match = SOURCE.match(self.about)
        return match.group(2) if match else self.about


def load_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from error


def limit_number(spec, key, path):
    value = spec.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"row {spec.get('name')} of {path} has {key} = {value!r}, not a number")
    return float(value)


def read_limits(config, root=Path(".")):
    """Corners and rows of a configuration and every file it includes."""
    corners, rows, reading = [], {}, []

    # Walk the includes depth first, as the sign-off command adds them up
    def walk(name):
        path = root / name
        if name in reading:
            raise MeasurementError(f"{path} includes itself through {' and '.join(reading)}")
        reading.append(name)
        data = load_toml(path)
        include = data.get("include", [])
        for child in [include] if isinstance(include, str) else include:
            walk(child)
        reading.pop()
        corners.extend(corner.get("name") for corner in data.get("corner", []))
        for spec in data.get("spec", []):
            name_of_row = spec.get("name")
            if not name_of_row or not spec.get("figure"):
                raise MeasurementError(f"{path} holds a row without a name or figure")
            if name_of_row in rows:
                raise MeasurementError(f"row {name_of_row} is defined twice, again in {path}")
            low, high = limit_number(spec, "min", path), limit_number(spec, "max", path)
            if low is None and high is None:
                raise MeasurementError(f"row {name_of_row} of {path} has neither min nor max")
            if low is not None and high is not None and low > high:
                raise MeasurementError(f"row {name_of_row} of {path} has min above max")
            rows[name_of_row] = Row(name_of_row, spec["figure"], spec.get("about", name_of_row), spec.get("unit", ""),
                                    low, high, list(spec.get("corners", [])), bool(spec.get("stretch", False)),
                                    path.name.endswith(".limits.toml"))

    walk(config)
    if not rows:
        raise MeasurementError(f"{config} and its includes hold no row")
    if not corners or not all(corners):
        raise MeasurementError(f"{config} and its includes name no corner, or a corner without a name")
    for row in rows.values():
        row.corners = row.corners or list(corners)
    return corners, rows


def read_values(path, rows):
    """Attach every figure of a values.csv to its row."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from error
    if not lines or tuple(cell.strip() for cell in lines[0]) != COLUMNS:
        raise MeasurementError(f"{path} does not begin with the columns {','.join(COLUMNS)}")

    count = 0
    for number, line in enumerate(lines[1:], start=2):
        if not any(cell.strip() for cell in line):
            continue
        if len(line) != len(COLUMNS):
            raise MeasurementError(f"{path} line {number} has {len(line)} columns, not {len(COLUMNS)}")
        name, where, text, unit, _ = (cell.strip() for cell in line)
        if name not in rows:
            raise MeasurementError(f"{path} line {number}: row {name} has no limit")
        row = rows[name]
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path} line {number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path} line {number}: {name} is {text}")
        if not where:
            raise MeasurementError(f"{path} line {number}: {name} names no corner")
        if unit != row.unit:
            raise MeasurementError(f"{path} line {number}: {name} is in '{unit}', its limit in '{row.unit}'")
        row.values.append((value, where))
        count += 1
    if count == 0:
        raise MeasurementError(f"{path} holds no figure")
    return count


def worst(row):
    """The row's worst figure in its own direction, and every place where it occurs."""
    if not row.values:
        return None, []
    if row.low is not None and row.high is not None:
        # Take the lower end where both ends lie equally far out, so the pick does not follow the file's order
        middle = (row.low + row.high) / 2
        value = max((value for value, _ in row.values), key=lambda value: (abs(value - middle), -value))
    elif row.high is not None:
        value = max(value for value, _ in row.values)
    else:
        value = min(value for value, _ in row.values)
    places = {where for candidate, where in row.values if candidate == value}

    # List the places in the configuration's corner order
    def order(where):
        corner = where.split()[0]
        return (row.corners.index(corner) if corner in row.corners else len(row.corners), where)
    return value, sorted(places, key=order)


def number(value):
    """Four significant digits without an exponent, and whole numbers as they are."""
    if value.is_integer() and abs(value) < 1e4:
        return str(int(value))
    rounded = float(f"{value:.4g}")
    digits = 3 - math.floor(math.log10(abs(rounded)))
    return f"{rounded:.{max(digits, 0)}f}"


def bound(value):
    return f"{value:g}"


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{bound(row.low)} to {bound(row.high)}"
    if row.low is not None:
        return f"at least {bound(row.low)}"
    return f"at most {bound(row.high)}"


def typical_text(row):
    values = [value for value, where in row.values if where == TYPICAL]
    if not row.values:
        return "not measured"
    if not values:
        return f"not run at {TYPICAL}"
    if min(values) == max(values):
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def read_pending(path, name):
    """Rows that the pending list holds open, under NAME:spec:ROW keys or, for a stretch row, ROW_stretch."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from error
    keys = [line.split()[0] for line in lines if line.strip() and not line.startswith("#")]
    rows = {key.split(":")[2] for key in keys if key.startswith(f"{name}:spec:") and len(key.split(":")) >= 3}

    # A stretch row fails nothing, so the project's own key, ROW_stretch, holds it open
    return rows | {key[:-len("_stretch")] for key in keys if ":" not in key and key.endswith("_stretch")}


def status_text(row, pending):
    """Open where the pending list holds the row, else met in the run, which fails on any other miss."""
    value, _ = worst(row)
    if value is None:
        status = "not measured"
    else:
        status = "open" if row.name in pending else "met"
        measured = {where.split()[0] for _, where in row.values}
        lacking = [corner for corner in row.corners if corner not in measured]
        if lacking:
            status += f", not measured at {' and '.join(lacking)}"
    return f"{status} (stretch)" if row.stretch else status


def table(title, rows, pending):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 38 13 13 14 7 9 10", ""]
    header = ["Row", "Limit", "Typical (tt)", "Worst", "Unit", "From", "Status"]
    lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(header)]
    for row in rows:
        value, places = worst(row)
        cells = [f"``{row.name}``: {row.description}", limit_text(row), typical_text(row),
                 "not measured" if value is None else f"{number(value)} ({', '.join(places)})",
                 row.unit, row.source, status_text(row, pending)]
        lines += [f"   {'*' if index == 0 else ' '} - {cell}".rstrip() for index, cell in enumerate(cells)]
    return lines + [""]


def page(rows, run, command, pending):
    specification = [row for row in rows.values() if row.specification]
    blocks = [row for row in rows.values() if not row.specification]
    if not specification:
        raise MeasurementError("no row comes from a .limits.toml file, so the specification's table is empty")
    lines = [f".. Generated by chobrel/datasheet.py from the figures of the {run}, with",
             f"   {command}",
             "   Run make datasheet to refresh it instead of editing it.",
             "   A row is open where signoff/pending lists it. The run fails on a miss that the list does not hold,",
             "   so every other measured row was met in it.", ""]
    lines += table(f"Rows of the specification, {run}", specification, pending)
    if blocks:
        lines += table(f"Rows of the block benches, {run}", blocks, pending)
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m chobrel.datasheet",
                                     description="Write the datasheet's results table from a sign-off run.")
    parser.add_argument("values", type=Path, help="the run's spec/values.csv")
    parser.add_argument("output", type=Path, help="the table to write, an reStructuredText include")
    parser.add_argument("--run", required=True, help='name of the run, for example "whole sign-off of 5c56288"')
    parser.add_argument("--config", default=CONFIG, help="configuration whose includes hold the limits")
    parser.add_argument("--root", type=Path, default=Path("."), help="project root that the includes start from")
    parser.add_argument("--pending", default="signoff/pending", help="the pending list, from the root")
    parser.add_argument("--name", default="chobrel", help="the configuration's name in the pending keys")
    options = parser.parse_args(arguments)
    if not options.run.strip():
        raise MeasurementError("the run has no name")

    # Read limits and figures
    corners, rows = read_limits(options.config, options.root)
    print(f"read {len(rows)} rows and the corners {', '.join(corners)} from {options.config} and its includes")
    count = read_values(options.values, rows)
    print(f"read {count} figures from {options.values}")

    # Write the table
    command = shlex.join(["python", "-m", "chobrel.datasheet", *arguments])
    pending = read_pending(options.root / options.pending, options.name)
    text = page(rows, options.run.strip(), command, pending)
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    missed = sorted(name for name in pending if name in rows)
    absent = [row.name for row in rows.values() if not row.values]
    print(f"wrote {options.output}: {len(rows)} rows, open {', '.join(missed) or 'none'}, "
          f"not measured {', '.join(absent) or 'none'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasurementError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        sys.exit(1)
