#!/usr/bin/env python3
"""PNG of a GDS top cell in the kit's layer colours, with its width and height in um."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
LAYER_PROPERTIES = os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")

LONG_SIDE = 800
MAX_BYTES = 200_000

# margins in pixels around the cell, room for the two rulers and their labels
LEFT, RIGHT, TOP, BOTTOM = 110, 20, 20, 60


def image_size(box):
    """Width and height in pixels, and the scale in pixels per um, for a cell of box with the margins."""
    scale = (LONG_SIDE - LEFT - RIGHT) / box.width()
    if box.height() * scale + TOP + BOTTOM <= LONG_SIDE:
        return LONG_SIDE, round(box.height() * scale) + TOP + BOTTOM, scale
    scale = (LONG_SIDE - TOP - BOTTOM) / box.height()
    return round(box.width() * scale) + LEFT + RIGHT, LONG_SIDE, scale


def ruler(start, end, label_align):
    annotation = lay.Annotation()
    annotation.p1 = start
    annotation.p2 = end
    annotation.style = lay.Annotation.StyleArrowBoth
    annotation.fmt = "$(sprintf('%.2f',D)) um"
    annotation.main_position = lay.Annotation.PositionCenter
    annotation.main_xalign = label_align
    return annotation


def draw(gds, png, layer_properties, cell_name=None):
    layout = db.Layout()
    layout.read(gds)
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise ValueError(f"no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{len(tops)} top cells, name one with --cell")
        cell = tops[0]
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"cell {cell.name} is empty")

    view = lay.LayoutView()
    for key, value in [("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false"),
                       ("ruler-color", "#000000")]:
        view.set_config(key, value)
    index = view.load_layout(gds, False)
    view.cellview(index).cell = view.cellview(index).layout().cell(cell.name)
    view.load_layer_props(layer_properties)
    view.max_hier()

    width, height, scale = image_size(box)
    below = box.bottom - BOTTOM * 0.5 / scale
    beside = box.left - LEFT * 0.25 / scale
    view.insert_annotation(ruler(db.DPoint(box.left, below), db.DPoint(box.right, below),
                                 lay.Annotation.AlignCenter))
    view.insert_annotation(ruler(db.DPoint(beside, box.bottom), db.DPoint(beside, box.top),
                                 lay.Annotation.AlignRight))
    frame = db.DBox(box.left - LEFT / scale, box.bottom - BOTTOM / scale,
                    box.right + RIGHT / scale, box.top + TOP / scale)

    # antialiasing makes the file larger, so a dense layout is drawn again without it
    for oversampling in (2, 1):
        view.save_image_with_options(png, width, height, 0, oversampling, 0, frame, False)
        if os.path.getsize(png) <= MAX_BYTES:
            return width, height
    os.remove(png)
    raise ValueError(f"image is larger than {MAX_BYTES} bytes")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to draw instead of the single top cell")
    parser.add_argument("--lyp", default=LAYER_PROPERTIES, help="kit layer properties")
    args = parser.parse_args(argv)

    for path in (args.gds, args.lyp):
        if not os.path.isfile(path):
            print(f"layout_png: no such file {path}", file=sys.stderr)
            return 1
    try:
        width, height = draw(args.gds, args.png, args.lyp, args.cell)
    except (RuntimeError, ValueError) as error:
        print(f"layout_png: {args.gds}: {error}", file=sys.stderr)
        return 1
    print(f"{args.png}: {width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
