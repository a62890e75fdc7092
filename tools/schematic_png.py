#!/usr/bin/env python3
"""Schematic picture for the datasheet."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import cairosvg

ROOT = Path(__file__).resolve().parent.parent
XSCHEM_HOME = ROOT / "build" / "xschem-home"
RCFILE = ROOT / "xschem" / "xschemrc"
MARGIN = 20.0
CHARACTER_WIDTH = 30.0
LINE_HEIGHT = 50.0


def xschem(schematic, command):
    """Run one Tcl command on the loaded sheet with xschem headless."""
    (XSCHEM_HOME / ".xschem").mkdir(parents=True, exist_ok=True)
    result = subprocess.run(
        ["xschem", "-q", "-x", "--rcfile", str(RCFILE),
         "--tcl", "set undo_type memory; set dark_colorscheme 0",
         "--command", command, str(schematic)],
        env=dict(os.environ, HOME=str(XSCHEM_HOME)), capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"xschem failed on {schematic}: {result.stderr.strip()}")


def text_boxes(schematic):
    """Boxes of the sheet's own texts, which xschem leaves out of its bounding box without a display."""
    pattern = re.compile(r"^T \{(.*?)\} (\S+) (\S+) (\d) (\d) (\S+) (\S+)", re.M | re.S)
    for match in pattern.finditer(schematic.read_text()):
        text, x, y, rotation, flip, xscale, yscale = match.groups()
        x, y = float(x), float(y)
        lines = text.split("\n")
        width = max(len(line) for line in lines) * CHARACTER_WIDTH * float(xscale)
        height = len(lines) * LINE_HEIGHT * float(yscale)
        if rotation != "0":
            size = max(width, height)
            yield x - size, y - size, x + size, y + size
        elif flip == "1":
            yield x - width, y, x, y + height
        else:
            yield x, y, x + width, y + height


def frame(schematic, scratch):
    """Bounding box of the drawing, texts included, with a margin."""
    bbox_file = scratch / f"{schematic.stem}.bbox"
    bbox_file.unlink(missing_ok=True)
    xschem(schematic, f"set f [open {bbox_file} w]; puts $f [xschem get bbox]; close $f")
    if not bbox_file.exists():
        sys.exit(f"xschem gave no bounding box for {schematic}")
    boxes = [tuple(float(value) for value in bbox_file.read_text().split())]
    boxes += list(text_boxes(schematic))
    return (min(box[0] for box in boxes) - MARGIN, min(box[1] for box in boxes) - MARGIN,
            max(box[2] for box in boxes) + MARGIN, max(box[3] for box in boxes) + MARGIN)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    args = parser.parse_args()
    scratch = ROOT / "build" / "schematic_png"
    scratch.mkdir(parents=True, exist_ok=True)

    # Frame the whole sheet
    x1, y1, x2, y2 = frame(args.schematic, scratch)
    print(f"Framing {args.schematic}: x {x1:.0f} to {x2:.0f}, y {y1:.0f} to {y2:.0f}")

    # Export the framed sheet as SVG
    svg = scratch / f"{args.schematic.stem}.svg"
    svg.unlink(missing_ok=True)
    svg_width = 2000
    svg_height = round(svg_width * (y2 - y1) / (x2 - x1))
    xschem(args.schematic, f"xschem print svg {svg} {svg_width} {svg_height} {x1} {y1} {x2} {y2}")
    if not svg.exists() or svg.stat().st_size == 0:
        sys.exit(f"xschem wrote no SVG for {args.schematic}")
    print(f"Exported {svg}")

    # Render it on white
    args.png.parent.mkdir(parents=True, exist_ok=True)
    cairosvg.svg2png(url=str(svg), write_to=str(args.png), output_width=args.width,
                     background_color="white")
    print(f"Wrote {args.png} ({args.width} px wide)")


if __name__ == "__main__":
    main()
