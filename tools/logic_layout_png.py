"""Layout picture of the routed logic."""

import sys
from pathlib import Path

import klayout.lay as lay

# Layers drawn, as GDS layer and colour: the cell boundary, then M1 to M7 of the ASAP7 PDK
LAYERS = [
    ("100/0", 0x909090),
    ("19/0", 0x3060ff),
    ("20/0", 0xe03030),
    ("30/0", 0x20a040),
    ("40/0", 0xe08000),
    ("50/0", 0x8040c0),
    ("60/0", 0x00a0b0),
    ("70/0", 0xc0a000),
]


def main(gds, png, size=640):
    gds = Path(gds)
    if not gds.is_file():
        raise SystemExit(f"no layout {gds}")
    print(f"drawing {gds} into {png}", flush=True)

    # Load the merged GDS down to the cells' own shapes
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.max_hier()

    # Draw each metal half filled, over a white background with no grid
    view.clear_layers()
    for source, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5 if source != "100/0" else 1
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # Save a small picture of the whole block
    view.zoom_fit()
    view.save_image(str(png), size, size)
    print(f"wrote {png} ({Path(png).stat().st_size // 1024} kB)", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: logic_layout_png.py 6_final.gds out.png")
    main(*sys.argv[1:])
