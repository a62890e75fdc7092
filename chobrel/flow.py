"""Flow bench: chobrel_ctrl through the stock OpenROAD flow, and its sign-off timing."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from chobrel import MeasurementError, flow_reports

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "asap7/chobrel_ctrl/base"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}


def say(text):
    print(f"[flow] {text}", flush=True)


def tail(path, lines=15):
    """The last lines of a log, for an error message."""
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"(no {path.name})"


def make(folder, targets, log):
    """Run the stock Makefile with the flow's config.mk in folder, logging to log."""
    with open(log, "w") as output:
        done = subprocess.run([str(FLOW / "run.sh"), str(folder), *targets],
                              stdout=output, stderr=subprocess.STDOUT)
    return done.returncode


def liberty(folder):
    """The Liberty files of each corner, as the flow's own variables name them."""
    log = folder / "liberty.log"
    if make(folder, [f"print-{name}" for name in CORNERS.values()], log) != 0:
        raise MeasurementError(f"the flow's Makefile cannot list its Liberty files:\n{tail(log)}")
    files = {}
    text = log.read_text()
    for corner, name in CORNERS.items():
        lines = [line for line in text.splitlines() if line.startswith(f"{name}: ")]
        if len(lines) != 1 or not lines[0].split(": ", 1)[1].split():
            raise MeasurementError(f"the flow's Makefile gives no {name}")
        files[corner] = lines[0].split(": ", 1)[1].split()
        missing = [path for path in files[corner] if not Path(path).is_file()]
        if missing:
            raise MeasurementError(f"missing Liberty of the {corner} corner: {', '.join(missing)}")
    return files


def time_corner(folder, results, corner, libraries):
    """Time the routed block at one corner in its own OpenROAD session and return the report."""
    log = folder / f"timing_{corner}.log"
    environment = dict(os.environ, CHOBREL_RESULTS=str(results), CHOBREL_CORNER=corner,
                       CHOBREL_LIBERTY=" ".join(libraries),
                       CHOBREL_SDC=str(FLOW / "chobrel_ctrl.sdc"))
    with open(log, "w") as output:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "timing.tcl")],
                              stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=folder)
    if done.returncode != 0:
        raise MeasurementError(f"OpenROAD exited {done.returncode} timing the {corner} corner:\n{tail(log)}")
    return log.read_text()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("openroad") is None or not os.environ.get("FLOW_HOME"):
        raise MeasurementError("openroad or FLOW_HOME is missing")

    # Start from an empty flow, as make would otherwise keep stale results
    for name in ("results", "logs", "reports", "objects"):
        shutil.rmtree(folder / name, ignore_errors=True)
    libraries = liberty(folder)

    # Synthesis to the final report
    say(f"stock OpenROAD flow on one core in {folder}")
    log = folder / "flow.log"
    code = make(folder, [], log)
    if code != 0:
        raise MeasurementError(f"the flow exited {code}:\n{tail(log)}")
    results = folder / "results" / DESIGN
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise MeasurementError(f"the flow wrote no {name}")

    # Violations of the final route
    report = folder / "reports" / DESIGN / "5_route_drc.rpt"
    route_log = folder / "logs" / DESIGN / "5_2_route.log"
    if not report.is_file() or not route_log.is_file():
        raise MeasurementError("the detailed router left no report or no log")
    violations = flow_reports.route_violations(report.read_text(), route_log.read_text())
    say(f"router's checker: {violations} violations")

    # Time each corner alone with its parasitics and a 5% derate
    corners = {}
    cells = None
    for corner, files in libraries.items():
        say(f"timing at the {corner} corner")
        text = time_corner(folder, results, corner, files)
        corners[corner] = flow_reports.worst_slacks(text)
        say(f"{corner}: setup {corners[corner]['setup']:.3f} ns, hold {corners[corner]['hold']:.3f} ns")
        if cells is None:
            cells = flow_reports.cell_usage(text)
    worst = flow_reports.worst_over_corners(corners)
    say(f"worst setup at {worst['setup'][1]}, worst hold at {worst['hold'][1]}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells[0]}")
    print(f"area_um2 = {cells[1]:.2f}")
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
