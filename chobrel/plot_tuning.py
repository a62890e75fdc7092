"""Tuning curve plot from an osc bench run."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

from chobrel import MeasurementError, counting

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402


def read_table(path, columns):
    if not path.is_file():
        raise MeasurementError(f"no {path.name} in {path.parent}")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from None
    if rows.shape[1] != columns or len(rows) == 0 or not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path} does not hold rows of {columns} numbers")
    return rows


def plot(folder, output):
    bands = read_table(folder / "bands.txt", 4)
    curves = read_table(folder / "curves.txt", 3)
    if sorted(bands[:, 0].astype(int)) != list(range(counting.BANDS)):
        raise MeasurementError(f"bands.txt does not list bands 0 to {counting.BANDS - 1} once each")
    print(f"plotting {len(bands)} bands and {len(np.unique(curves[:, 0]))} five-point curves from {folder}")

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=90)
    fractions = [counting.CONTROL_RANGE[0], counting.PRESETS[1], counting.CONTROL_RANGE[1]]

    # Draw every band through its three points
    for row in bands:
        axes.plot(fractions, row[1:], color="0.65", linewidth=0.8, marker=".", markersize=3)

    # Draw the chosen bands' five-point curves
    for band in np.unique(curves[:, 0]):
        rows = curves[curves[:, 0] == band]
        axes.plot(rows[:, 1], rows[:, 2], linewidth=1.4, marker="o", markersize=3.5, label=f"band {int(band)}")

    # Mark the ratios' targets and the control range
    for ratio in counting.RATIOS:
        axes.axhline(ratio * counting.REFERENCE_HZ / 1e9, color="tab:red", linewidth=0.6, linestyle=":")
    axes.set_xlim(counting.CONTROL_RANGE[0] - 0.02, counting.CONTROL_RANGE[1] + 0.02)
    axes.set_xlabel("vctrl / vdd")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning curves, 32 bands (dotted: N = 12 to 16)")
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python -m chobrel.plot_tuning RUN_FOLDER OUTPUT_PNG", file=sys.stderr)
        sys.exit(2)
    try:
        plot(Path(sys.argv[1]), Path(sys.argv[2]))
    except MeasurementError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
