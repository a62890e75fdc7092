"""Lock transient plot."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

from chobrel import rawfile


def main():
    folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"Reading {folder}")
    edges = np.loadtxt(folder / "edge_errors.txt")
    raw = rawfile.read(folder / "main_run.raw")

    # Draw timing error and control voltage
    figure, (upper, lower) = plot.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    start = edges[0, 0]
    upper.plot((edges[:, 0] - start) * 1e9, edges[:, 1] * 1e12, ".-", markersize=3)
    upper.axhline(0, color="gray", linewidth=0.5)
    upper.set_ylabel("timing error (ps)")
    upper.set_title(f"Chobrel lock transient, schematic, {folder.name}")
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
    main()
