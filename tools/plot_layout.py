"""Render a SKY130 GDS layout to a PNG with KLayout, one colour for each drawn layer."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Bottom of the stack first, since the view paints each entry over the ones before it.
# The last two numbers are KLayout's fill pattern (0 solid, 1 outline only, 2 and 3 dotted,
# 5 and 9 light hatches, 13 light cross-hatch) and the outline width in pixels.
LAYERS = [
    ("n-well", 64, 20, 0xB8A000, 1, 1),
    ("tap", 65, 44, 0x8C6D31, 3, 1),
    ("diffusion", 65, 20, 0x5DBB5D, 0, 1),
    ("poly", 66, 20, 0xD01010, 0, 1),
    ("li", 67, 20, 0x9A9A9A, 2, 1),
    ("metal 1", 68, 20, 0x1F4FE0, 5, 1),
    ("metal 2", 69, 20, 0xE0307A, 9, 1),
    ("metal 3", 70, 20, 0x00A5A5, 13, 1),
    ("MIM", 89, 44, 0xF08C00, 2, 1),
    ("metal 4", 71, 20, 0x7A2FC0, 1, 2),
    ("MIM 2", 97, 44, 0xC04000, 3, 1),
    ("metal 5", 72, 20, 0x208040, 1, 2),
]
BACKGROUND = "#ffffff"


def add_legend(layout, top, scale, bottom):
    """Draw one swatch and name per layer in a row below the cell, sized in pixels."""
    text_layer = layout.layer(255, 0)
    swatch = 12 / scale
    x = top.dbbox().left
    for name, number, datatype, *_ in LAYERS:
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x, bottom, x + swatch, bottom + swatch))
        top.shapes(text_layer).insert(db.DText(name, db.DTrans(x + swatch + 4 / scale, bottom)))
        x += (30 + 7 * len(name)) / scale


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout to render, for example build/layout/switch_array.gds")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    arguments = parser.parse_args()

    if not Path(arguments.gds).is_file():
        print(f"error: no layout at {arguments.gds}", file=sys.stderr)
        return 1
    layout = db.Layout()
    try:
        layout.read(arguments.gds)
    except RuntimeError as error:
        print(f"error: cannot read {arguments.gds}: {error}", file=sys.stderr)
        return 1
    tops = list(layout.top_cells())
    if len(tops) != 1:
        print(f"error: {arguments.gds} has {len(tops)} top cells, expected one", file=sys.stderr)
        return 1
    top = tops[0]
    if top.bbox().empty():
        print(f"error: cell {top.name} in {arguments.gds} is empty", file=sys.stderr)
        return 1
    cell = top.dbbox()
    margin = 0.03 * max(cell.width(), cell.height())
    scale = arguments.width / (cell.width() + 2 * margin)
    legend = cell.bottom - margin - 24 / scale
    add_legend(layout, top, scale, legend)
    frame = db.DBox(cell.left - margin, legend - margin, cell.right + margin, cell.top + margin)
    height = int(round(frame.height() * scale))

    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.1")
    index = view.show_layout(layout, False)
    view.clear_layers()
    # The legend's text layer has no outline, which would mark each text origin with a dot.
    for name, number, datatype, colour, pattern, outline in LAYERS + [("legend", 255, 0, 0x000000, 1, 0)]:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.width = outline
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_box(frame)
    view.save_image(arguments.output, arguments.width, height)
    print(f"wrote {arguments.output} ({arguments.width} x {height} px, cell {top.name})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
