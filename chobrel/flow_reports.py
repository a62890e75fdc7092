"""Reports of the logic's OpenROAD flow."""

import re

from chobrel import MeasurementError

# Nanoseconds in one unit of time as OpenSTA reports it
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}

CELL_ROW = re.compile(r"^  (\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$")
VIOLATION = "violation type:"


def time_unit_ns(text):
    """Nanoseconds in the time unit of an OpenSTA session, from report_units."""
    found = re.findall(r"^\s*time 1(fs|ps|ns|us)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasurementError(f"expected one time unit in the timing report, found {len(found)}")
    return TIME_UNITS[found[0]]


def worst_slacks(text):
    """Worst setup and hold slack in ns of one corner's timing report."""
    scale = time_unit_ns(text)
    slacks = {}
    for check, name in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {check} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise MeasurementError(f"expected one worst {name} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasurementError(f"worst {name} slack '{found[0]}' is not a number") from None

        # OpenSTA gives an unconstrained design an infinite slack
        if value != value or abs(value) == float("inf") or abs(value) > 1e9:
            raise MeasurementError(f"worst {name} slack is {found[0]}, so nothing was timed")
        slacks[name] = value * scale
    return slacks


def worst_over_corners(corners):
    """Worst setup and hold slack over corners, with the corner that sets each.

    corners maps a corner's name to its worst_slacks().
    """
    if not corners:
        raise MeasurementError("no corner was timed")
    worst = {}
    for check in ("setup", "hold"):
        corner = min(corners, key=lambda name: corners[name][check])
        worst[check] = (corners[corner][check], corner)
    return worst


def route_violations(report_text, log_text):
    """Violations in the detailed router's final report, checked against its log.

    The report lists each violation as a 'violation type:' line followed by indented lines,
    one of them its bbox. A clean route leaves the report empty, so the count from the log's
    last iteration must agree before an empty report is taken as no violation.
    """
    count = 0
    bounded = True
    for number, line in enumerate(report_text.splitlines(), 1):
        if line.startswith(VIOLATION):
            if not bounded:
                raise MeasurementError(f"violation before line {number} of the route report has no bbox")
            if not line[len(VIOLATION):].strip():
                raise MeasurementError(f"violation at line {number} of the route report has no type")
            count += 1
            bounded = False
        elif line[:1].isspace() and count:
            if line.strip().startswith("bbox") and " on Layer " in line:
                bounded = True
        elif line.strip():
            raise MeasurementError(f"unexpected line {number} in the route report: {line.strip()[:60]}")
    if not bounded:
        raise MeasurementError("the last violation of the route report has no bbox, so it is cut short")
    if report_text and not report_text.endswith("\n"):
        raise MeasurementError("the route report does not end with a line break, so it is cut short")

    logged = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not logged:
        raise MeasurementError("the router's log gives no count of violations")
    if int(logged[-1]) != count:
        raise MeasurementError(f"the route report lists {count} violations and the router's log "
                               f"{logged[-1]}")
    return count


def cell_usage(text):
    """Standard-cell count and area in um2 from report_cell_usage, fill cells left out."""
    start = text.find("Cell type report:")
    if start < 0:
        raise MeasurementError("no cell type report")
    rows = {}
    for line in text[start:].splitlines()[1:]:
        match = CELL_ROW.match(line)
        if not match:
            break
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in rows:
        raise MeasurementError("the cell type report has no total, so it is cut short")
    total_count, total_area = rows.pop("Total")

    # Check the rows against the total, so that a lost row shows
    if sum(count for count, _ in rows.values()) != total_count:
        raise MeasurementError("the rows of the cell type report do not add up to its total")
    if abs(sum(area for _, area in rows.values()) - total_area) > 0.01 * len(rows) + 0.01:
        raise MeasurementError("the areas of the cell type report do not add up to its total")

    fill_count, fill_area = rows.get("Fill cell", (0, 0.0))
    return total_count - fill_count, total_area - fill_area
