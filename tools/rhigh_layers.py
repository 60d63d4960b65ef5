"""Add the EXTBlock and nSD layers that Magic leaves out of an rhigh's GDS."""

import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)

# EXTBlock and nSD both enclose the resistor poly by 0.18 um (Rhi.c, Rhi.e). nSD is drawn wider than
# EXTBlock, because the deck checks pSD and nSD for being identical only along the EXTBlock outline,
# and Magic's pSD runs on over the guard ring.
EXTBLOCK_ENCLOSURE = 0.18
NSD_ENCLOSURE = 0.30


def add_layers(layout):
    """Draw the layers into every rhigh cell, returning how many cells were changed."""
    polyres = layout.layer(*POLYRES)
    gatpoly = layout.layer(*GATPOLY)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    changed = 0
    for cell in layout.each_cell():
        marker = db.Region(cell.shapes(polyres))
        if marker.is_empty():
            continue
        if not cell.name.startswith("rhigh"):
            raise ValueError(f"cell {cell.name} has a poly resistor marker but is no rhigh")
        # magic draws the body on the marker layer and only the contact heads on GatPoly
        heads = db.Region(cell.shapes(gatpoly)).interacting(marker)
        if heads.is_empty():
            raise ValueError(f"cell {cell.name} has a poly resistor marker but no poly heads")
        body = (heads + marker).merged()
        step = layout.dbu
        cell.shapes(extblock).insert(body.sized(round(EXTBLOCK_ENCLOSURE / step)))
        cell.shapes(nsd).insert(body.sized(round(NSD_ENCLOSURE / step)))
        changed += 1
    return changed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="GDS written by Magic")
    parser.add_argument("target", help="GDS to write")
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.source)
    if layout.cells() == 0:
        sys.exit(f"{args.source} holds no cell")
    changed = add_layers(layout)
    layout.write(args.target)
    print(f"{args.target}: EXTBlock and nSD drawn in {changed} rhigh cells")


if __name__ == "__main__":
    main()
