#!/usr/bin/env python3
"""Block diagram for the datasheet."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from matplotlib.patches import FancyArrowPatch, Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "chobrel_pll.spice"

# Blocks of the analog top level: centre, width, height and label
BLOCKS = {
    "ref_pulser": ((1.6, 6.0), 1.6, 0.6, "ref_pulser"),
    "sampler": ((4.2, 6.0), 1.4, 0.6, "sampler"),
    "gm_pump": ((6.8, 6.0), 1.5, 0.6, "gm_pump\n5-bit trim"),
    "vco": ((4.2, 4.6), 2.0, 0.9, "vco\nring_control,\n4 x ring_stage"),
    "loop_filter": ((8.3, 4.6), 1.6, 0.7, "loop_filter\nand presets"),
    "pfd": ((1.2, 3.2), 1.0, 0.5, "pfd"),
    "divider": ((3.0, 3.2), 1.1, 0.5, "divider\n/12 to /16"),
    "prescaler": ((4.6, 3.2), 1.3, 0.5, "prescaler\n/4"),
    "out_buffer": ((6.6, 3.2), 1.4, 0.5, "out_buffer"),
    "fll_pump": ((1.4, 2.0), 1.3, 0.5, "fll_pump"),
    "bias": ((4.6, 2.0), 2.8, 0.5, "bias\nbias_n, bias_p to every block"),
}
LOGIC = ((5.0, 0.55), 4.6, 0.6, "chobrel_ctrl (SystemVerilog)\nsequencer, band search, trim, lock, registers")
FRAME = (0.4, 1.35, 9.6, 6.8)

# Signals as polylines, each with its label, the label's place and alignment
SIGNALS = [
    ([(0.0, 6.0), (0.8, 6.0)], "ref", (0.05, 6.07), "left"),
    ([(2.4, 6.0), (3.5, 6.0)], "sample", (2.95, 6.07), "center"),
    ([(4.9, 6.0), (6.05, 6.0)], "hold_p/n", (5.47, 6.07), "center"),
    ([(1.6, 6.3), (1.6, 6.5), (6.8, 6.5), (6.8, 6.3)], "gate, 4 ring periods", (4.2, 6.56), "center"),
    ([(7.55, 6.0), (8.3, 6.0), (8.3, 4.95)], "vctrl", (8.37, 5.5), "left"),
    ([(7.5, 4.6), (5.2, 4.6)], "vctrl", (6.35, 4.67), "center"),
    ([(4.2, 5.05), (4.2, 5.7)], "out_p/n", (4.27, 5.35), "left"),
    ([(3.2, 4.75), (2.0, 4.75), (2.0, 5.7)], "tap", (2.6, 4.82), "center"),
    ([(1.2, 5.7), (1.2, 3.45)], "ref_buf", (1.13, 4.3), "right"),
    ([(3.45, 4.15), (3.45, 3.45)], "tap", (3.38, 3.8), "right"),
    ([(4.6, 4.15), (4.6, 3.45)], "tap", (4.67, 3.8), "left"),
    ([(5.0, 4.15), (5.0, 3.85), (6.6, 3.85), (6.6, 3.45)], "out_p/n", (5.8, 3.92), "center"),
    ([(2.45, 3.2), (1.7, 3.2)], "div", (2.07, 3.27), "center"),
    ([(1.2, 2.95), (1.2, 2.25)], "up/dn", (1.27, 2.6), "left"),
    ([(1.4, 1.75), (1.4, 1.55), (9.3, 1.55), (9.3, 4.6), (9.1, 4.6)], "vctrl", (9.37, 2.4), "left"),
    ([(7.3, 3.2), (10.0, 3.2)], "clk_out, 50 fF", (7.45, 3.27), "left"),
    ([(0.0, 0.55), (2.7, 0.55)], "APB on pclk", (0.05, 0.62), "left"),
    ([(7.3, 0.55), (10.0, 0.55)], "lock, irq", (7.45, 0.62), "left"),
    ([(3.6, 1.35), (3.6, 0.85)], "ref_buf, div, count_clk, fired", (3.53, 1.1), "right"),
    ([(6.4, 0.85), (6.4, 1.35)], "band, trim, ratio codes,\nenables, wide, presets", (6.47, 1.1), "left"),
]


def instantiated(top):
    """Subcircuits that the analog top level instantiates."""
    names, inside = set(), False
    for line in top.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "chobrel_pll"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            names.add(words[-1])
    return names


def box(axes, centre, width, height, label, colour):
    (x, y) = centre
    axes.add_patch(Rectangle((x - width / 2, y - height / 2), width, height, facecolor=colour,
                             edgecolor="black", linewidth=1.0, zorder=2))
    axes.text(x, y, label, ha="center", va="center", fontsize=7.5, zorder=3)


def signal(axes, points, label, place, alignment):
    for start, end in zip(points[:-2], points[1:-1]):
        axes.plot(*zip(start, end), color="black", linewidth=0.9, zorder=1)
    axes.add_patch(FancyArrowPatch(points[-2], points[-1], arrowstyle="-|>", mutation_scale=9,
                                   color="black", linewidth=0.9, shrinkA=0, shrinkB=0, zorder=1))
    axes.text(*place, label, ha=alignment, va="bottom" if "\n" not in label else "center", fontsize=6.5,
              color="#333333", zorder=3)


def draw(output):
    figure, axes = pyplot.subplots(figsize=(8.0, 5.6), dpi=120)
    axes.set_xlim(-0.1, 10.1)
    axes.set_ylim(0.1, 7.0)
    axes.set_aspect("equal")
    axes.axis("off")

    # Draw the analog frame and its blocks
    left, bottom, right, top = FRAME
    axes.add_patch(Rectangle((left, bottom), right - left, top - bottom, facecolor="#f4f6fa",
                             edgecolor="#7a869a", linewidth=1.0, linestyle="--", zorder=0))
    axes.text(right - 0.08, top - 0.1, "chobrel_pll, transistors", ha="right", va="top", fontsize=7.5,
              color="#4a5568")
    for centre, width, height, label in BLOCKS.values():
        box(axes, centre, width, height, label, "#dce6f5")
    box(axes, *LOGIC, "#f5e8d0")

    # Draw the signals
    for points, label, place, alignment in SIGNALS:
        signal(axes, points, label, place, alignment)

    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, bbox_inches="tight", pad_inches=0.05, metadata={"Software": None})
    pyplot.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw the block diagram of the IP.")
    parser.add_argument("output", type=Path)
    options = parser.parse_args(arguments)

    # Check that the drawing holds every block of the top level
    print(f"reading the blocks of {TOP.relative_to(ROOT)}")
    blocks = instantiated(TOP)
    if not blocks:
        sys.exit(f"{TOP} instantiates no block inside chobrel_pll")
    missing, extra = sorted(blocks - set(BLOCKS)), sorted(set(BLOCKS) - blocks)
    if missing or extra:
        sys.exit(f"the drawing and the top level disagree: not drawn {missing}, not in the top level {extra}")

    print(f"drawing {len(BLOCKS)} blocks and chobrel_ctrl into {options.output}")
    draw(options.output)
    print(f"wrote {options.output}")


if __name__ == "__main__":
    main(sys.argv[1:])
