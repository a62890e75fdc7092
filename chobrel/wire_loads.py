"""Doubled wire-load report."""

import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from chobrel import MeasurementError, counting
from chobrel.plot_lock import read_errors
from chobrel.plot_tuning import pyplot, read_table

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "chobrel.limits.toml"
LOADS = {"nominal": 0.15e-15, "doubled": 0.3e-15}
SWEEP = "cwire=0.15e-15,0.3e-15"
BENCHES = {"tt": ("osc", "gain", "noise", "loop"), "ss": ("osc", "gain", "noise"), "ff": ("osc", "gain", "noise")}

SCHEMATIC = "schematic"
MODEL = "model on the schematic's runs"
ESTIMATE = "model estimate on the schematic's runs"
AGREEMENT = "model against schematic"


@dataclass(frozen=True)
class Figure:
    name: str
    row: str
    printed: str
    worst: object
    source: str

    @property
    def bench(self):
        return self.printed.split(".")[0]


# Figures of the report, each the worst that its bench prints in one run
FIGURES = (
    Figure("f_low, band 0 at the bottom of the control range", "range_low", "osc.f_low_ghz", max, SCHEMATIC),
    Figure("f_high, band 31 at the top of the control range", "range_high", "osc.f_high_ghz", min, SCHEMATIC),
    Figure("least overlap of neighbouring bands", "band_overlap", "osc.overlap_min_pct", min, SCHEMATIC),
    Figure("lowest lock voltage, share of the control range", "control_low", "osc.vctrl_lock_min_pct", min,
           SCHEMATIC),
    Figure("highest lock voltage, share of the control range", "control_high", "osc.vctrl_lock_max_pct", max,
           SCHEMATIC),
    Figure("bandwidth, least over ratios and counts", "bandwidth", "gain.bw_mhz", min, MODEL),
    Figure("bandwidth, greatest over ratios and counts", "bandwidth", "gain.bw_mhz", max, MODEL),
    Figure("phase margin, least over ratios and counts", "phase_margin", "gain.pm_deg", min, MODEL),
    Figure("random jitter, worst ratio", "jitter", "noise.rj_ps", max, ESTIMATE),
    Figure("reference spur", "reference_spur", "loop.spur_dbc", max, SCHEMATIC),
    Figure("power", "power", "loop.power_mw", max, SCHEMATIC),
    Figure("locked cycles", "lock_typical", "loop.locked_cycles", min, SCHEMATIC),
    Figure("phase-step response, model against transistors", "model_agreement", "loop.step_error_pct", max,
           AGREEMENT),
)

DECIMALS = {"GHz": 4, "MHz": 2, "deg": 1, "%": 1, "ps": 2, "dBc": 1, "mW": 2, "": 0}
RELATIVE_UNITS = ("GHz", "MHz", "ps", "mW")
CHANGE_UNITS = {"%": "points", "dBc": "dB"}
LOOP_FORMS = {"main_run": "the whole transistor loop",
              "settling_run": "the two-run form, whose locked cycles come from the settling run with a "
                              "behavioural ring and dividers"}


def command(corner):
    return (f"signoff sim signoff/chobrel.toml {' '.join(BENCHES[corner])} --corner {corner} "
            f"--at {SWEEP} --out build/wire_loads/{corner}")


def load_name(value):
    for name, load in LOADS.items():
        if math.isclose(value, load, rel_tol=1e-6):
            return name
    raise MeasurementError(f"wire load {value:g} F is neither {LOADS['nominal']:g} nor {LOADS['doubled']:g} F")


def run_folder(root, bench, corner, load):
    for folder in sorted((root / corner / "spec" / bench).glob(f"{corner}_cwire_*")):
        try:
            if load_name(float(folder.name.split("_cwire_")[1])) == load:
                return folder
        except (ValueError, MeasurementError):
            continue
    return None


def read_run(folder, bench):
    """How one bench run ended, why where it crashed, and every figure that it printed, from its own log."""
    log = folder / "command.log" if folder else None
    if log is None or not log.is_file():
        return "not run", "", {}
    text = log.read_text(errors="replace")
    failures = re.findall(rf"^{bench} bench failed: (.*)$", text, re.M)
    if failures or "Traceback" in text:
        return "crashed", failures[-1] if failures else text.strip().splitlines()[-1], {}
    printed = {}
    for name, value in re.findall(r"^(\w+) = (.*)$", text, re.M):
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"{log} prints {name} as '{value}', which is not a number") from None

        # Leave out an undefined value, so that the figure shows as missing
        if math.isfinite(number):
            printed.setdefault(name, []).append(number)
    return "ran", "", printed


def limit_text(row, limits):
    spec = limits[row]
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def collect(root):
    """Runs, figures and problems of the whole study."""
    runs, figures, problems = {}, {}, []

    # Read each run's log and take the worst of each figure
    for corner, benches in BENCHES.items():
        for bench in benches:
            for load in LOADS:
                state, reason, printed = read_run(run_folder(root, bench, corner, load), bench)
                minutes = printed.get("cpu_minutes", [None])[-1]
                runs[bench, corner, load] = state, minutes
                print(f"{bench} at {corner} with {load} wire loads: {state}, {len(printed)} figures")
                if state != "ran":
                    problems.append(f"{bench} at {corner} with {load} wire loads: {state}"
                                    + (f" ({reason})" if reason else ""))
                for index, figure in enumerate(FIGURES):
                    if figure.bench != bench:
                        continue
                    found = printed.get(figure.printed.split(".")[1])
                    figures[index, corner, load] = figure.worst(found) if found else None
                    problem = f"{figure.printed} at {corner} with {load} wire loads: no figure"
                    if state == "ran" and not found and problem not in problems:
                        problems.append(problem)

    # Name the loop's form at each load
    forms = {}
    for load in LOADS:
        folder = run_folder(root, "loop", "tt", load)
        try:
            forms[load] = LOOP_FORMS[read_errors(folder / "edge_errors.txt")[0]] if folder else None
        except MeasurementError:
            forms[load] = None
    return runs, figures, forms, problems


def figure_index(row):
    return next(index for index, figure in enumerate(FIGURES) if figure.row == row)


def number(value, unit):
    return "missing" if value is None else f"{value:.{DECIMALS[unit]}f}"


def cell(value, unit, state="ran"):
    if value is None:
        return "missing" if state == "ran" else state
    return f"{number(value, unit)} {unit}".strip()


def change(nominal, doubled, unit):
    if nominal is None or doubled is None:
        return "missing"
    shift = f"{doubled - nominal:+.{DECIMALS[unit]}f}"
    text = f"{shift if float(shift) else shift[1:]} {CHANGE_UNITS.get(unit, unit)}".strip()
    if unit in RELATIVE_UNITS and nominal != 0:
        text += f" ({100 * (doubled / nominal - 1):+.2f} %)"
    return text


def largest_change(figures, names, relative):
    """Largest change of some figures over the corners with both loads, and the corners without."""
    changes, lacking = [], []
    for (index, corner, load), doubled in figures.items():
        if load != "doubled" or FIGURES[index].row not in names:
            continue
        nominal = figures[index, corner, "nominal"]
        if nominal is None or doubled is None:
            lacking += [corner] if corner not in lacking else []
            continue
        changes.append(abs(100 * (doubled / nominal - 1) if relative else doubled - nominal))
    return (max(changes) if changes else None), lacking


def lacking_text(*lacks):
    corners = sorted({corner for lack in lacks for corner in lack}, key=list(BENCHES).index)
    if not corners:
        return ""
    return f" (not compared at {' and '.join(corners)}, where a run gave no figure)"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in (header, *rows):
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return lines + [""]


def meaning(figures, forms, limits):
    """The paragraph on what the doubled loads mean for a layout."""
    sentences = []
    (bandwidth, lack_bandwidth), (margin, lack_margin) = (largest_change(figures, ("bandwidth",), True),
                                                          largest_change(figures, ("phase_margin",), False))
    if bandwidth is not None and margin is not None:
        sentences.append(f"Doubling the wire loads moves the model's bandwidth by at most {bandwidth:.1f} % and its "
                         f"least phase margin by at most {margin:.1f}°{lacking_text(lack_bandwidth, lack_margin)}.")
    (low, lack_low), (high, lack_high) = (largest_change(figures, ("range_low",), True),
                                          largest_change(figures, ("range_high",), True))
    overlap, lack_overlap = largest_change(figures, ("band_overlap",), False)
    lock, lack_lock = largest_change(figures, ("control_low", "control_high"), False)
    if None not in (low, high, overlap, lock):
        sentences.append(f"The output range moves by at most {low:.2f} % at band 0's low end and {high:.2f} % at "
                         f"band 31's high end, the least band overlap by {overlap:.1f} points, and the lock "
                         f"voltages after band search by up to {lock:.1f} points of the control range"
                         f"{lacking_text(lack_low, lack_high, lack_overlap, lack_lock)}.")
    jitter, lack_jitter = largest_change(figures, ("jitter",), False)
    if jitter is not None:
        sentences.append(f"The jitter estimate moves by at most {jitter:.2f} ps{lacking_text(lack_jitter)}.")
    for row, words, unit in (("reference_spur", "The reference spur of the locked loop at tt", "dBc"),
                             ("power", "Its supply power", "mW"),
                             ("model_agreement", "The rms difference between the model's and the transistor "
                              "loop's phase-step responses, as a share of the step,", "%")):
        index = figure_index(row)
        nominal, doubled = figures[index, "tt", "nominal"], figures[index, "tt", "doubled"]
        if nominal is not None and doubled is not None:
            sentences.append(f"{words} goes from {cell(nominal, unit)} to {cell(doubled, unit)}.")
    if forms["doubled"] is None:
        sentences.append("The loop run with doubled loads at tt left no timing errors, so it gives no lock.")
    shift = f", while doubled loads move band 31's high end by at most {high:.2f} % here" if high is not None else ""
    margin_text = ""
    index = figure_index("range_high")
    tops = [(figures[index, corner, load], corner, load) for corner in BENCHES for load in LOADS
            if figures[index, corner, load] is not None]
    if tops:
        top, corner, load = min(tops)
        bound = limits["range_high"]["min"]
        margin_text = (f" Band 31's high end is lowest at {corner} with {load} loads, {top:.3f} GHz, which is "
                       f"{(top / bound - 1) * 100:.1f} % above the {bound:g} GHz that the range asks for, so a "
                       f"ring at 0.8 of its schematic would miss the range by this arithmetic.")
    sentences.append("An extracted ring runs at 0.45 to 0.8 of its bare schematic's frequency on this kit "
                     f"(Kit, simulator and sign-off notes, section Circuit lessons){shift}. These runs are "
                     "therefore a mild stand-in for a layout. They show how the figures move with more wire "
                     "capacitance on the schematic, and they cannot show that the range rows hold on an extracted "
                     "ring, which must be judged on its own netlist." + margin_text)
    return " ".join(sentences)


def report(runs, figures, forms, problems, limits, corners):
    """The text of doc/wire_loads.rst."""
    lines = ["Doubled wire loads", "==================", "",
             "This page is generated by ``chobrel/wire_loads.py`` from the runs of ``make wire-loads``, and so "
             "is its plot ``doc/plots/wire_loads.png``. Run the target again to refresh both.", "",
             "Chobrel has no analog layout, so its layout risk is judged on the schematic with every estimated "
             "wire load doubled. Each local net of each leaf and level carries one ``{cwire*cscale}`` capacitor "
             f"to vss, with ``cwire`` at {LOADS['nominal'] * 1e15:g} fF at every corner. The study runs the "
             f"benches with ``cwire`` at {LOADS['nominal'] * 1e15:g} fF (nominal) and "
             f"{LOADS['doubled'] * 1e15:g} fF (doubled) in the same call and compares the two.", "",
             "Running the study", "-----------------", "",
             "Run ``make -j 3 wire-loads`` outside CI. For each corner it makes the ``signoff sim`` call below "
             "with ``-j $(JOBS)`` cores, each into its own folder, the three corners side by side, then writes "
             "this page. Because ``signoff sim`` "
             "exits 1 where a row misses its limit, the target goes on to the report after each call. The "
             "report module, and with it the target, fails where a run crashed or printed no figure that the "
             "tables need, and the tables show such a figure as missing.", ""]
    lines += list_table(("Corner", "Call"), [(corner, f"``{command(corner)}``") for corner in BENCHES], (8, 92))

    # Runs
    lines += ["Each run writes its decks and logs to ``spec/BENCH/CORNER_cwire_LOAD`` in its call's folder, and "
              "its CPU minutes are the bench's own count.", ""]
    rows = []
    for (bench, corner, load), (state, minutes) in runs.items():
        if load == "nominal":
            rows.append([bench, corner])
        rows[-1].append(state if minutes is None else f"{state}, {minutes:.2f} CPU minutes")
    lines += list_table(("Bench", "Corner", "Nominal run", "Doubled run"), rows)

    # Figures of each corner
    lines += ["Results", "-------", "",
              "Each figure is read from its run's ``command.log``, where the bench prints it, and is the worst "
              "of the run where the bench prints one for each ratio. The call's ``values.csv`` is not used, "
              "because it leaves out a whole row where any run of the sweep gave no value. The gain bench's bandwidth and phase margin after the trim are "
              "model figures, with parameters that the same run measures on the schematic. The noise bench's "
              "jitter is a model estimate from .noise and the impulse sensitivity function of the schematic. "
              "All other figures are the schematic's. The limits are the specification's.", ""]
    for corner, benches in BENCHES.items():
        setting = corners[corner]
        title = f"{corner} ({setting['vdd']:.3g} V, {setting['temp']} °C)"
        lines += [title, "~" * len(title), "", f"The figures come from ``{command(corner)}``.", ""]
        rows = []
        for index, figure in enumerate(FIGURES):
            if figure.bench not in benches:
                continue
            unit = limits[figure.row].get("unit", "")
            nominal, doubled = figures[index, corner, "nominal"], figures[index, corner, "doubled"]
            states = [runs[figure.bench, corner, load][0] for load in LOADS]
            rows.append((figure.name, f"``{figure.printed}``, {figure.source}", limit_text(figure.row, limits),
                         cell(nominal, unit, states[0]), cell(doubled, unit, states[1]),
                         change(nominal, doubled, unit)))
        lines += list_table(("Figure", "Bench figure and source", "Limit", "Nominal", "Doubled", "Change"), rows,
                            (30, 18, 12, 13, 13, 14))

    # Lock and range at tt
    locked = figure_index("lock_typical")
    lines += ["Lock at tt", "----------", ""]
    for load in LOADS:
        cycles = figures[locked, "tt", load]
        form = forms[load] or "a loop run that left no timing errors"
        lines.append(f"With {load} wire loads the loop bench ran {form} and ended with {number(cycles, '')} "
                     f"locked cycles, where the lock rows ask for at least {limits['lock']['min']:g}."
                     if cycles is not None else
                     f"With {load} wire loads the loop bench gave no locked cycles, so lock is not shown.")
        lines.append("")
    lines += ["Range at tt", "-----------", "",
              "The plot gives the frequency of every band at the bottom and top of the control range (2/7 and "
              "5/7 of vdd) at tt, from the osc bench's ``bands.txt`` of both runs, and the change of each.", "",
              ".. image:: plots/wire_loads.png", "   :alt: band ends at tt, nominal and doubled wire loads", ""]

    # Meaning and anything missing
    lines += ["What it means for a layout", "--------------------------", "", meaning(figures, forms, limits), ""]
    if problems:
        lines += ["Missing", "-------", "", "The study is incomplete, so ``make wire-loads`` failed:", "",
                  *(f"- {problem}" for problem in problems), ""]
    return "\n".join(lines)


def plot(root, output):
    """Band ends at tt with both loads, and their change."""
    tables = {}
    for load in LOADS:
        folder = run_folder(root, "osc", "tt", load)
        if folder is None:
            raise MeasurementError(f"no osc run at tt with {load} wire loads")
        tables[load] = read_table(folder / "bands.txt", 4)
        if list(tables[load][:, 0].astype(int)) != list(range(counting.BANDS)):
            raise MeasurementError(f"{folder / 'bands.txt'} does not list bands 0 to {counting.BANDS - 1} in order")
    print(f"plotting {counting.BANDS} bands at tt with both wire loads")

    # Draw the band ends with both loads
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 5.2), dpi=90,
                                             gridspec_kw={"height_ratios": (2, 1)})
    bands = tables["nominal"][:, 0]
    for load, style in (("nominal", {"color": "tab:blue"}), ("doubled", {"color": "tab:red", "linestyle": "--"})):
        for column, end in ((1, "bottom"), (3, "top")):
            upper.plot(bands, tables[load][:, column], marker=".", markersize=3, linewidth=0.9, **style,
                       label=f"{load} ({LOADS[load] * 1e15:g} fF), {end} of the range")
    for limit in (3.6, 4.8):
        upper.axhline(limit, color="0.5", linewidth=0.6, linestyle=":")
    upper.set_ylabel("frequency (GHz)")
    upper.set_title("Band ends at tt, schematic, nominal and doubled wire loads")
    upper.legend(fontsize=7, loc="upper left")
    upper.grid(True, linewidth=0.3)

    # Draw the change of each end
    for column, end in ((1, "bottom"), (3, "top")):
        lower.plot(bands, 100 * (tables["doubled"][:, column] / tables["nominal"][:, column] - 1),
                   marker=".", markersize=3, linewidth=0.9, label=f"{end} of the range")
    lower.axhline(0, color="0.5", linewidth=0.6)
    lower.set_xlabel("band code")
    lower.set_ylabel("change (%)")
    lower.legend(fontsize=7)
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    pyplot.close(figure)
    print(f"wrote {output}")


def main(root, document, image, limits_path=LIMITS):
    """Write the report and plot, and return 1 where any run or figure is missing."""
    with open(limits_path, "rb") as file:
        settings = tomllib.load(file)
    limits = {spec["name"]: spec for spec in settings["spec"]}
    corners = {corner["name"]: corner for corner in settings["corner"]}
    for figure in FIGURES:
        if limits[figure.row]["figure"] != figure.printed:
            raise MeasurementError(f"row {figure.row} judges {limits[figure.row]['figure']}, not {figure.printed}")
    runs, figures, forms, problems = collect(root)

    # Plot first, so that a plot that cannot be drawn is listed in the report
    try:
        plot(root, image)
    except MeasurementError as error:
        problems.append(f"plot of the band ends at tt: {error}")

    document.parent.mkdir(parents=True, exist_ok=True)
    document.write_text(report(runs, figures, forms, problems, limits, corners))
    print(f"wrote {document}")
    for problem in problems:
        print(f"missing: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: python -m chobrel.wire_loads RUNS_FOLDER OUTPUT_RST OUTPUT_PNG", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(*map(Path, sys.argv[1:])))
    except MeasurementError as error:
        print(f"wire-load report failed: {error}", file=sys.stderr)
        sys.exit(1)
