#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing of a GDS top cell, measured for the datasheet."""

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# keep numpy's blas to one thread, it starts a spinning one per core at import and these arrays are small
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
LAYER_PROPERTIES = os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")

FRONT_END = ["Activ", "pSD", "NWell", "Cont"]

# class name, width above and parallel run above, in um
METALS = [
    ("Metal1", [("wide", 0.30, 1.0), ("wide10", 10.0, 10.0)]),
    ("Metal2", [("wide", 0.39, 1.0), ("wide10", 10.0, 10.0)]),
    ("Metal3", [("wide", 0.39, 1.0), ("wide10", 10.0, 10.0)]),
    ("Metal4", [("wide", 0.39, 1.0), ("wide10", 10.0, 10.0)]),
    ("Metal5", [("wide", 0.39, 1.0), ("wide10", 10.0, 10.0)]),
    ("TopMetal1", []),
    ("TopMetal2", [("wide5", 5.0, 50.0)]),
]
TOP_METALS = {"TopMetal1", "TopMetal2"}

CIRCLE_SIDES = 256
DISTANCE_RESOLUTION = 0.002
BISECTION_STEPS = 64


class LayoutError(Exception):
    pass


def read_layer_map(path):
    """Layer and datatype of each drawing layer that the measurements need, from the kit's .lyp."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise LayoutError(f"cannot read layer map {path}: {error}")
    found = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name.endswith(".drawing") and source:
            found.setdefault(name[: -len(".drawing")], (int(source[1]), int(source[2])))
    wanted = FRONT_END + [metal for metal, _ in METALS]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise LayoutError(f"layer map {path} has no drawing layer for {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def read_top_cell(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError("no top cell")
    if len(tops) > 1:
        raise LayoutError(f"{len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius):
    """Regular polygon inscribed in a circle of radius dbu, so that a sizing by it never reaches past the circle."""
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(area, ties, radius):
    # the ties grown by the circle are the ties and their edges swept along it, which klayout builds
    # far faster than its region minkowski sum once a tie is a ring with a hole
    disk = circle(radius)
    grown = db.Region([disk.minkowski_sum(edge, False) for edge in ties.edges().each()]) + ties
    return not (area - grown).is_empty()


def farthest_distance(area, ties, dbu):
    """Largest distance in um from any point of area to the nearest tie, by bisection on the tie sizing."""
    resolution = max(1, int(DISTANCE_RESOLUTION / dbu))

    # double the sizing from the resolution up, since a sizing far past the answer merges slowly
    span = area.bbox() + ties.bbox()
    limit = int(math.hypot(span.width(), span.height()) / math.cos(math.pi / CIRCLE_SIDES)) + 4
    low, high = 0, resolution
    while uncovered(area, ties, high):
        if high >= limit:
            raise LayoutError("tie sizing does not cover the n+ area at its bounding distance")
        low, high = high, min(2 * high, limit)

    for _ in range(BISECTION_STEPS):
        if high - low <= resolution:
            break
        middle = (low + high) // 2
        if uncovered(area, ties, middle):
            low = middle
        else:
            high = middle
    return high * dbu


def tie_distance(layout, cell, layers):
    activ, select, well, contact = (flat_region(layout, cell, layers[name]) for name in FRONT_END)

    # gates stay in the n+ area, which can only raise the figure by half a gate length
    nplus = (activ - select) - well
    ties = ((activ & select) - well).interacting(contact)

    if nplus.is_empty():
        return "none (no n+ active outside nwell)"
    if ties.is_empty():
        raise LayoutError("n+ active outside nwell but no contacted p+ substrate tie")
    return f"{farthest_distance(nplus, ties, layout.dbu):.3f}"


def edge_groups(edges):
    """Edges as rows of x1 y1 x2 y2, keyed by their direction in lowest terms."""
    groups = {}
    for edge in edges.each():
        step = math.gcd(edge.dx(), edge.dy())
        groups.setdefault((edge.dx() // step, edge.dy() // step), []).append(
            (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
    return {direction: numpy.array(rows, dtype=float) for direction, rows in groups.items()}


def smallest_facing_space(wide_edges, all_edges, run):
    """Smallest gap in dbu from a wide-line edge to an antiparallel edge facing it over a projection above run."""
    others = edge_groups(all_edges)
    best = None
    for direction, rows in edge_groups(wide_edges).items():
        facing = others.get((-direction[0], -direction[1]))
        if facing is None:
            continue
        along = numpy.array(direction, dtype=float) / math.hypot(*direction)

        # polygon edges run clockwise, so the outside of an edge is on its left
        outward = numpy.array([-along[1], along[0]])

        for start_x, start_y, end_x, end_y in rows:
            length = math.hypot(end_x - start_x, end_y - start_y)
            if length <= run:
                continue
            offset_start = facing[:, :2] - (start_x, start_y)
            offset_end = facing[:, 2:] - (start_x, start_y)
            gap = offset_start @ outward
            first, second = offset_start @ along, offset_end @ along
            overlap = numpy.minimum(length, numpy.maximum(first, second)) - numpy.maximum(0, numpy.minimum(first, second))
            beside = (gap > 0) & (overlap > run)
            if beside.any():
                nearest = gap[beside].min()
                best = nearest if best is None else min(best, nearest)
    return best


def wide_space(metal, width, run, dbu):
    """Smallest space beside the parts of metal wider than width over a parallel run above run, both in um."""
    half = round(width / dbu / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return f"none (no line wider than {width:g} um)"

    space = smallest_facing_space(wide.edges(), metal.edges(), run / dbu)
    if space is None:
        return f"none (no shape beside a line wider than {width:g} um over a run above {run:g} um)"
    return f"{space * dbu:.3f}"


def measure(path, layers, cell_name=None):
    layout, cell = read_top_cell(path, cell_name)
    name = cell.name
    figures = [(f"{name}.nplus_tie_distance_max_um", tie_distance(layout, cell, layers))]
    for metal_name, classes in METALS:
        metal = flat_region(layout, cell, layers[metal_name])
        prefix = f"{name}.{metal_name.lower()}"
        if metal_name in TOP_METALS and metal.is_empty():
            continue
        if not classes:
            figures.append((f"{prefix}.wide_space_min_um", "none (the kit sets no wide-line space on this layer)"))
        for class_name, width, run in classes:
            figures.append((f"{prefix}.{class_name}_space_min_um", wide_space(metal, width, run, layout.dbu)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="cell to measure instead of the single top cell")
    parser.add_argument("--lyp", default=LAYER_PROPERTIES, help="kit layer properties with the layer numbers")
    args = parser.parse_args(argv)

    try:
        layers = read_layer_map(args.lyp)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    status = 0
    for path in args.gds:
        try:
            figures = measure(path, layers, args.cell)
        except LayoutError as error:
            print(f"layout_rules: {path}: {error}", file=sys.stderr)
            status = 1
            continue
        for name, value in figures:
            print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
