"""Block benches at the crossing corners."""

import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from chobrel import MeasurementError

BLOCKS = {
    "vco_bands": "ring_control, ring_stage",
    "vco_start": "ring_control, ring_stage, bias",
    "bias_start": "bias",
    "pulser": "ref_pulser",
    "pump": "sampler, gm_pump",
    "pump_dc": "gm_pump",
    "filter": "loop_filter",
    "divider": "divider",
    "prescaler": "prescaler, divider",
    "pfd": "pfd",
    "fll_pump": "fll_pump",
    "fll_kick": "fll_pump",
    "out_buffer": "out_buffer",
}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUSES = {"met": "met", "missed": "missed", "not measured": "no figure"}
TROUBLE = ("error", "abort", "too small", "singular")


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    about: str
    corners: list = None
    reason: str = ""


@dataclass
class Result:
    row: Row
    limit: str
    worst: str
    unit: str
    where: str
    status: str


@dataclass
class Line:
    bench: str
    corner: str
    results: list = field(default_factory=list)
    trouble: str = ""

    @property
    def verdict(self):
        if self.trouble or any(result.status == "no figure" for result in self.results):
            return "no figure"
        if any(result.status == "missed" and binds(result.row, self.corner) for result in self.results):
            return "missed"
        return "met"


def binds(row, corner):
    """Whether a row's limit holds at a crossing, as it does for every row without a corner list."""
    return row.corners is None or corner in row.corners


def read_config(path, root):
    """Corners of the top file, and the benches and rows of the whole include tree."""
    def load(name):
        try:
            return tomllib.loads((root / name).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasurementError(f"configuration {name} cannot be read: {error}") from error

    top = load(path)
    corners = {corner["name"]: corner for corner in top.get("corner", [])}
    if not corners:
        raise MeasurementError(f"{path} defines no crossing corner of its own")

    benches, rows = [], []

    # Walk the includes depth first, as the sign-off command adds them up
    def walk(name, data):
        include = data.get("include", [])
        for child in [include] if isinstance(include, str) else include:
            walk(child, load(child))
        benches.extend(bench["name"] for bench in data.get("bench", []) if "deck" in bench)
        for spec in data.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            rows.append(Row(spec["name"], bench, figure, spec.get("about", spec["name"]),
                            spec.get("corners"), spec.get("reason", "")))

    try:
        walk(path, top)
    except (KeyError, TypeError, AttributeError) as error:
        raise MeasurementError(f"{path} or a file it includes holds a bench or row without {error}") from error
    if not benches:
        raise MeasurementError(f"{path} reaches no deck bench")
    unknown = [bench for bench in benches if bench not in BLOCKS]
    if unknown:
        raise MeasurementError(f"benches {', '.join(unknown)} name no block under test")
    return corners, benches, [row for row in rows if row.bench in benches]


def read_table(path):
    """The rows of a corner's table.md as dictionaries of its columns."""
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from error

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise MeasurementError(f"{path} holds a line outside the table: {line!r}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER:
        raise MeasurementError(f"{path} does not start with the columns {', '.join(TABLE_HEADER)}")
    table = []
    for line in lines[2:]:
        values = cells(line)
        if len(values) != len(TABLE_HEADER):
            raise MeasurementError(f"{path} holds a row of {len(values)} columns: {line!r}")
        table.append(dict(zip(TABLE_HEADER, values)))
    return table


def status_of(text):
    for start, status in STATUSES.items():
        if text.startswith(start):
            return status
    raise MeasurementError(f"unknown status {text!r}")


def match(table, rows, path):
    """Pair the table's rows with the configuration's, which the sign-off command prints in order."""
    if len(table) != len(rows):
        raise MeasurementError(f"{path} holds {len(table)} rows where the benches carry {len(rows)}")
    results = []
    for entry, row in zip(table, rows):
        if entry["Row"] != row.about:
            raise MeasurementError(f"{path} row {entry['Row']!r} is not row {row.name} ({row.about!r})")
        results.append(Result(row, entry["Limit"], entry["Worst"], entry["Unit"], entry["Where"],
                              status_of(entry["Status"])))
    return results


def run_trouble(folder, corner):
    """The first line of a bench's logs at a corner that tells why it gave no figure."""
    runs = sorted(log for log in folder.glob("*/run.log")
                  if log.parent.name == corner or log.parent.name.startswith(f"{corner}_"))
    if not runs:
        return f"no run log in {folder}"
    for log in runs:
        for line in log.read_text(errors="replace").splitlines():
            if any(mark in line.lower() for mark in TROUBLE):
                return f"{log.parent.name}/run.log: {line.strip()}"
    return f"no figure line in {runs[0].parent.name}/run.log"


def collect(corners, benches, rows, out):
    """A line for each bench and crossing, from each corner's own run folder, bench by bench."""
    lines = {}
    for corner in corners:
        table_path = out / corner / "spec" / "table.md"
        print(f"Reading {table_path}")
        if not table_path.is_file():
            lines.update({(bench, corner): Line(bench, corner, trouble=f"no table at {table_path}")
                          for bench in benches})
            continue
        results = match(read_table(table_path), rows, table_path)
        for bench in benches:
            line = Line(bench, corner, [result for result in results if result.row.bench == bench])
            if not line.results:
                raise MeasurementError(f"bench {bench} carries no row")
            if line.verdict == "no figure":
                line.trouble = run_trouble(out / corner / "spec" / bench, corner)
            lines[bench, corner] = line
    return [lines[bench, corner] for bench in benches for corner in corners]


def netlists_differ(corners, out):
    """Netlist files that are not the same at every crossing that copied its netlists."""
    copies = {}
    folders = [out / corner / "netlists" for corner in corners if (out / corner / "netlists").is_dir()]
    for folder in folders:
        for path in folder.rglob("*"):
            if path.is_file():
                copies.setdefault(str(path.relative_to(folder)), []).append(path.read_bytes())
    return sorted(name for name, texts in copies.items() if len(texts) != len(folders) or len(set(texts)) > 1)


def tree_state(out):
    """The commit and the uncommitted circuits and decks that the target recorded before its runs."""
    path = out / "tree.txt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from error
    if not lines or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0].strip()):
        raise MeasurementError(f"{path} does not start with a commit")
    changed = [line[3:].strip() for line in lines[1:] if line.strip()]
    if changed:
        return f"the tree of commit {lines[0].strip()} with uncommitted changes to {', '.join(changed)}"
    return f"the tree of commit {lines[0].strip()}"


def figure_text(result, corner):
    at = result.where[len(corner):].strip() if result.where.startswith(corner) else result.where
    value = f"{result.worst} {result.unit}".strip() if result.worst else "no value"
    text = f"``{result.row.figure}`` {value}"
    if at:
        text += f" at {at}"
    text += f", schematic ({result.limit}): {result.status}"
    if not binds(result.row, corner):
        text += f", row binds at {', '.join(result.row.corners)} only"
    return text


def escaped(text):
    """Log text made safe as plain reStructuredText."""
    for mark in "\\*`|_":
        text = text.replace(mark, "\\" + mark)
    return text


def result_text(line, page=False):
    if line.trouble:
        return f"no figure: {escaped(line.trouble) if page else line.trouble}"
    missed = [result.row.name for result in line.results
              if result.status == "missed" and binds(result.row, line.corner)]
    if missed:
        return f"missed: {', '.join(missed)}"
    return "met"


def corner_table(corners):
    text = [".. list-table::", "   :header-rows: 1", "",
            "   * - Crossing", "     - Process", "     - Supply", "     - Temperature",
            "     - rscale", "     - cscale"]
    for name, corner in corners.items():
        params = corner.get("params", {})
        text += [f"   * - {name}", f"     - {corner['process']}", f"     - {corner['vdd']} V",
                 f"     - {corner['temp']} °C", f"     - {params.get('rscale', 1.0)}",
                 f"     - {params.get('cscale', 1.0)}"]
    return text


def result_table(lines):
    text = [".. list-table::", "   :header-rows: 1", "   :widths: 10 14 12 52 12", "",
            "   * - Bench", "     - Block", "     - Crossing", "     - Figures", "     - Result"]
    for line in lines:
        figures = [figure_text(result, line.corner) for result in line.results] or ["none"]
        text += [f"   * - ``{line.bench}``", f"     - {BLOCKS[line.bench]}", f"     - {line.corner}"]
        text += [f"     - | {figures[0]}"] + [f"       | {figure}" for figure in figures[1:]]
        text += [f"     - {result_text(line, page=True)}"]
    return text


def listed(lines):
    names = [f"``{line.bench}`` at {line.corner}" for line in lines]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def summary(lines, differ):
    failed = [line for line in lines if line.verdict == "no figure"]
    missed = [line for line in lines if line.verdict == "missed"]
    met = len(lines) - len(failed) - len(missed)
    text = [f"{met} of the {len(lines)} bench runs met every row that binds them."]
    if differ:
        text.append(f"The crossings ran on different copies of {', '.join(differ)}, so the table mixes circuits "
                    "and ``make crossings`` failed.")
    if missed:
        text.append(f"Rows were missed by {listed(missed)}.")
    if failed:
        text.append(f"No figure came from {listed(failed)}, so ``make crossings`` failed.")
    else:
        text.append("Every bench gave its figures.")
    return " ".join(text)


def write_page(corners, benches, lines, differ, state, target):
    runs = " ".join(benches)
    text = [
        "Block benches at the crossing corners",
        "=====================================",
        "",
        "This page is generated by ``chobrel/crossings.py`` from ``make crossings``. Every figure on it comes "
        "from the schematic netlists with their wire loads, none from the model or a layout.",
        "",
        "The sign-off corners pair slow transistors with heat, low supply and high passives, and fast "
        "transistors with cold, high supply and low passives. The specification's ranges also allow the "
        "crossings below, so every block bench is run once at each of them, outside CI. The crossings are "
        "the corners of ``signoff/crossings.toml``, which includes the locked limits and the block bench "
        "files, so each row is judged against its own limit.",
        "",
        *corner_table(corners),
        "",
        "Running the crossings",
        "---------------------",
        "",
        "Run ``make crossings``. For each crossing it runs the command below, and then this script reads "
        "each crossing's ``spec/table.md`` and the run logs.",
        "",
        "::",
        "",
        f"   signoff sim signoff/crossings.toml {runs} \\",
        "     --corner CROSSING -j $(JOBS) --out build/crossings/CROSSING",
        "",
        "The target fails when a bench gives no figure at a crossing. A missed row is listed and does not "
        "stop the target. A row that the limits bind to named corners only, such as a power budget stated at "
        "the typical corner, is printed with its figure and those corners, and does not count as a miss. "
        "Each run's deck and log are in ``build/crossings/CROSSING/spec/BENCH/``.",
        "",
        "Results",
        "-------",
        "",
        f"The runs below were made on {state}." + ("" if differ else " Every crossing ran on the same netlists."),
        "",
        *result_table(lines),
        "",
        summary(lines, differ),
        "",
    ]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(text))
    print(f"Wrote {target}")


def main(arguments, root=Path(".")):
    if len(arguments) != 3:
        raise MeasurementError("usage: python -m chobrel.crossings CONFIG OUT_FOLDER PAGE")
    config, out, target = arguments
    corners, benches, rows = read_config(config, root)
    print(f"Crossings {', '.join(corners)}; benches {', '.join(benches)}")
    lines = collect(corners, benches, rows, root / out)
    differ = netlists_differ(corners, root / out)
    write_page(corners, benches, lines, differ, tree_state(root / out), root / target)
    for line in lines:
        print(f"{line.bench} at {line.corner}: {result_text(line)}")

    # Fail on a run without figures, or on crossings that saw different circuits
    failed = [line for line in lines if line.verdict == "no figure"]
    if failed:
        raise MeasurementError(f"{len(failed)} bench runs gave no figure")
    if differ:
        raise MeasurementError(f"the crossings ran on different netlists of {', '.join(differ)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
