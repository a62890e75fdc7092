"""Lock transient plot."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

from chobrel import MeasurementError, rawfile

LABELS = {"main_run": "whole transistor loop", "settling_run": "settling run, behavioural ring and dividers"}


def read_errors(path):
    """Sampling instants, the run's errors and the model's, and the run's name from the header."""
    try:
        text = path.read_text()
        edges = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from error
    found = re.match(r"#\s*(\w+):", text)
    if not found or found.group(1) not in LABELS:
        raise MeasurementError(f"{path} does not name its run in its header")
    if edges.shape[1] != 3 or len(edges) < 2 or not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{path} holds {edges.shape} values, not three columns of two or more cycles")
    return found.group(1), edges


def main():
    folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"Reading {folder}")
    run, edges = read_errors(folder / "edge_errors.txt")
    raw = rawfile.read(folder / f"{run}.raw")

    # Draw the timing errors and the control voltage
    figure, (upper, lower) = plot.subplots(2, 1, sharex=True, figsize=(6, 4.6), dpi=100)
    start = edges[0, 0]
    cycles = (edges[:, 0] - start) * 1e9
    upper.plot(cycles, edges[:, 1] * 1e12, ".", markersize=3, label=f"schematic, {LABELS[run]}")
    upper.plot(cycles, edges[:, 2] * 1e12, "-", linewidth=1, label="model, Q(e) from the charge run")
    upper.axhline(0, color="gray", linewidth=0.5)
    upper.set_ylabel("timing error (ps)")
    upper.set_title(f"Chobrel lock transient at {folder.name}")
    upper.legend(fontsize=8)
    time = raw.time
    shown = time >= start
    lower.plot((time[shown] - start) * 1e9, raw["v(xdut.vctrl)"][shown] * 1e3, linewidth=0.8)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("time after the first reference edge (ns)")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"Wrote {target}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"plot_lock failed: {error}", file=sys.stderr)
        sys.exit(1)
