"""Phase noise plot by source."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

from chobrel import MeasurementError
from chobrel.noise import SOURCES

# Gray is left out, since the free-running ring is drawn in it
COLORS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown", "tab:pink", "tab:olive",
          "tab:cyan", "navy", "darkgoldenrod")


def read_curves(path):
    """Offsets, the free-running ring and the closed-loop curves, with the ratio and corner from the header."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    found = re.match(r"#\s*N = (\d+), (\w+);", text)
    if not found:
        raise MeasurementError(f"{path} does not name its ratio and corner in its header")
    try:
        curves = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if curves.shape[1] != len(SOURCES) + 3 or len(curves) < 10 or not np.all(np.isfinite(curves)):
        raise MeasurementError(f"{path} holds {curves.shape} values, not {len(SOURCES) + 3} columns of curves")
    if np.any(np.diff(curves[:, 0]) <= 0):
        raise MeasurementError(f"{path}: offsets do not rise")
    return int(found.group(1)), found.group(2), curves


def main():
    folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"Reading {folder}")
    ratio, corner, curves = read_curves(folder / "phase_noise.txt")

    # Draw each source and the total
    figure, axes = plot.subplots(figsize=(6, 4.2), dpi=100)
    offset = curves[:, 0]
    axes.semilogx(offset, curves[:, 1], ":", color="gray", linewidth=1, label="ring, free-running")
    for index, name in enumerate(SOURCES):
        axes.semilogx(offset, curves[:, index + 2], linewidth=1, color=COLORS[index % len(COLORS)],
                      label=name.replace("_", " "))
    axes.semilogx(offset, curves[:, -1], "k", linewidth=1.8, label="total")
    axes.axvspan(10e3, 150e6, color="0.93", zorder=0)
    axes.set_ylim(max(curves[:, 2:].min(), -190), curves[:, 1:].max() + 5)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Chobrel closed-loop phase noise, N = {ratio}, {corner} (model estimate)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"Wrote {target}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"plot_noise failed: {error}", file=sys.stderr)
        sys.exit(1)
