import math
import subprocess
import sys

import klayout.db as db
import pytest

import layout_rules
from conftest import REPO

TOOL = f"{REPO}/tools/layout_rules.py"

# layer numbers of the kit's drawing layers, typed here so that a wrong map in the tool shows
LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0), "GatPoly": (5, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}


def write_gds(path, shapes, cells=("case",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def tie(left, bottom, right, top):
    """Contacted p+ active with one contact in its middle."""
    x, y = (left + right) / 2, (bottom + top) / 2
    return [("Activ", (left, bottom, right, top)), ("pSD", (left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)),
            ("Cont", (x - 0.08, y - 0.08, x + 0.08, y + 0.08))]


def nplus(left, bottom, right, top):
    return [("Activ", (left, bottom, right, top))]


def figures(path, cell="case"):
    found = dict(layout_rules.measure(path, layout_rules.read_layer_map(layout_rules.LAYER_PROPERTIES)))
    return {name.removeprefix(f"{cell}."): value for name, value in found.items()}


def run(*args):
    return subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True, timeout=60)


def test_layer_map_of_the_kit():
    layers = layout_rules.read_layer_map(layout_rules.LAYER_PROPERTIES)
    for name, number in layers.items():
        assert number == LAYERS[name]


def test_tie_distance_is_euclidean(tmp_path):
    gds = write_gds(tmp_path / "corner.gds", tie(0, 0, 1, 1) + nplus(10, 10, 12, 12))
    assert float(figures(gds)["nplus_tie_distance_max_um"]) == pytest.approx(math.hypot(11, 11), abs=0.02)


def test_farthest_point_inside_an_edge(tmp_path):
    # every vertex of the strip is 0.5 um from a tie, its middle is 10.5 um from both
    shapes = tie(-1, 0, -0.5, 1) + tie(20.5, 0, 21, 1) + nplus(0, 0, 20, 1)
    gds = write_gds(tmp_path / "strip.gds", shapes)
    assert float(figures(gds)["nplus_tie_distance_max_um"]) == pytest.approx(10.5, abs=0.02)


@pytest.mark.parametrize("right, above", [(5, 8), (8, 5)])
@pytest.mark.parametrize("far_first", [True, False])
def test_worst_of_two_areas(tmp_path, right, above, far_first):
    areas = [nplus(right, 0, right + 1, 1), nplus(0, above, 1, above + 1)]
    if (right > above) != far_first:
        areas.reverse()
    gds = write_gds(tmp_path / "two.gds", tie(0, 0, 1, 1) + areas[0] + areas[1])
    assert float(figures(gds)["nplus_tie_distance_max_um"]) == pytest.approx(8, abs=0.02)


def test_ring_tie_around_the_area(tmp_path):
    sides = [(0, 0, 20, 1), (0, 19, 20, 20), (0, 0, 1, 20), (19, 0, 20, 20)]
    ring = [("Activ", side) for side in sides] + [("Cont", (0.42, 0.42, 0.58, 0.58))]
    ring += [("pSD", (left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)) for left, bottom, right, top in sides]
    inside = [("Activ", (4, 4, 16, 16))]
    gds = write_gds(tmp_path / "ring.gds", ring + inside)
    assert float(figures(gds)["nplus_tie_distance_max_um"]) == pytest.approx(9, abs=0.02)


def test_well_and_uncontacted_active_are_not_counted(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(3, 0, 4, 1)
    shapes += [("Activ", (4.5, 0, 5, 1)), ("pSD", (4.4, -0.1, 5.1, 1.1))]
    shapes += tie(4.5, 1.5, 5, 2.5) + [("NWell", (4.3, 1.3, 5.2, 2.7))]
    shapes += nplus(20, 0, 21, 1) + [("NWell", (19, -1, 22, 2))]
    gds = write_gds(tmp_path / "distractors.gds", shapes)
    assert float(figures(gds)["nplus_tie_distance_max_um"]) == pytest.approx(3, abs=0.02)


def test_no_nplus_area_is_named(tmp_path):
    gds = write_gds(tmp_path / "metal.gds", [("Metal1", (0, 0, 1, 0.2))])
    assert figures(gds)["nplus_tie_distance_max_um"].startswith("none (no n+ active")


def test_nplus_without_tie_fails(tmp_path):
    uncontacted = [("Activ", (0, 0, 1, 1)), ("pSD", (-0.2, -0.2, 1.2, 1.2))]
    gds = write_gds(tmp_path / "untied.gds", uncontacted + nplus(3, 0, 4, 1))
    result = run(gds)
    assert result.returncode != 0
    assert "no contacted p+ substrate tie" in result.stderr
    assert "nplus_tie_distance_max_um" not in result.stdout


def wide_case(layer, width):
    """A line of width beside narrow ones, of which only the one 0.25 um away runs beside it over more than 1 um."""
    return [
        (layer, (0, 0, 10, width)),
        (layer, (2, width + 0.25, 5, width + 0.45)),
        (layer, (6, width + 0.2, 6.8, width + 0.4)),
        (layer, (7.5, -0.41, 8.5, -0.21)),
    ]


def test_wide_line_beside_a_narrow_one(tmp_path):
    gds = write_gds(tmp_path / "wide.gds", wide_case("Metal1", 0.5))
    found = figures(gds)
    assert float(found["metal1.wide_space_min_um"]) == pytest.approx(0.25, abs=0.001)
    assert found["metal1.wide10_space_min_um"] == "none (no line wider than 10 um)"


def test_run_just_above_one_um_counts(tmp_path):
    shapes = wide_case("Metal1", 0.5) + [("Metal1", (3, -0.43, 4.002, -0.23))]
    gds = write_gds(tmp_path / "run.gds", shapes)
    assert float(figures(gds)["metal1.wide_space_min_um"]) == pytest.approx(0.23, abs=0.001)


@pytest.mark.parametrize("above, below", [(0.25, 0.22), (0.22, 0.25)])
@pytest.mark.parametrize("order", [1, -1])
def test_nearest_of_two_neighbours(tmp_path, above, below, order):
    neighbours = [("Metal2", (1, 0.5 + above, 9, 0.7 + above)), ("Metal2", (1, -below - 0.2, 9, -below))][::order]
    gds = write_gds(tmp_path / "two.gds", [("Metal2", (0, 0, 10, 0.5))] + neighbours)
    assert float(figures(gds)["metal2.wide_space_min_um"]) == pytest.approx(0.22, abs=0.001)


@pytest.mark.parametrize("spaces", [(0.25, 0.3), (0.3, 0.25)])
def test_nearest_of_two_neighbours_on_one_side(tmp_path, spaces):
    neighbours = [("Metal2", (1 + 4 * step, 0.5 + space, 4 + 4 * step, 0.7 + space)) for step, space in enumerate(spaces)]
    gds = write_gds(tmp_path / "side.gds", [("Metal2", (0, 0, 10, 0.5))] + neighbours)
    assert float(figures(gds)["metal2.wide_space_min_um"]) == pytest.approx(0.25, abs=0.001)


def test_only_facing_edges_count(tmp_path):
    # every edge of the comb that faces the line is 0.4 um long, while its back runs 8 um
    teeth = [("Metal1", (1 + 0.8 * step, 0.75, 1.4 + 0.8 * step, 1.2)) for step in range(10)]
    shapes = [("Metal1", (0, 0, 10, 0.5)), ("Metal1", (1, 1.2, 9, 1.5))] + teeth
    found = figures(write_gds(tmp_path / "comb.gds", shapes))
    assert found["metal1.wide_space_min_um"] == "none (no shape beside a line wider than 0.3 um over a run above 1 um)"


@pytest.mark.parametrize("layer, width, wide", [
    ("Metal1", 0.30, False), ("Metal1", 0.31, True), ("Metal1", 0.35, True),
    ("Metal2", 0.35, False), ("Metal3", 0.39, False), ("Metal5", 0.40, True),
])
def test_wide_threshold_of_each_layer(tmp_path, layer, width, wide):
    gds = write_gds(tmp_path / "threshold.gds", wide_case(layer, width))
    value = figures(gds)[f"{layer.lower()}.wide_space_min_um"]
    if wide:
        assert float(value) == pytest.approx(0.25, abs=0.001)
    else:
        assert value.startswith("none (no line wider than")


def test_layer_without_a_wide_line_is_named(tmp_path):
    gds = write_gds(tmp_path / "narrow.gds", [("Metal3", (0, 0, 10, 0.2)), ("Metal3", (0, 0.4, 10, 0.6))])
    found = figures(gds)
    assert found["metal3.wide_space_min_um"] == "none (no line wider than 0.39 um)"
    assert found["metal4.wide_space_min_um"] == "none (no line wider than 0.39 um)"
    assert "topmetal1.wide_space_min_um" not in found
    assert "topmetal2.wide5_space_min_um" not in found


def test_each_metal_is_read_from_its_own_layer(tmp_path):
    shapes = wide_case("Metal4", 0.5) + [("Metal1.pin", (0, 0, 10, 0.5)), ("Metal1.pin", (0, 0.7, 10, 0.9))]
    found = figures(write_gds(tmp_path / "layers.gds", shapes))
    assert float(found["metal4.wide_space_min_um"]) == pytest.approx(0.25, abs=0.001)
    for layer in ("metal1", "metal2", "metal3", "metal5"):
        assert found[f"{layer}.wide_space_min_um"].startswith("none")


def test_wide_wide_class(tmp_path):
    shapes = [("Metal3", (0, 0, 12, 15)), ("Metal3", (12.7, 0.5, 13, 14.5)), ("Metal3", (-0.5 - 0.2, 2, -0.5, 7))]
    found = figures(write_gds(tmp_path / "plate.gds", shapes))
    assert float(found["metal3.wide10_space_min_um"]) == pytest.approx(0.7, abs=0.001)
    assert float(found["metal3.wide_space_min_um"]) == pytest.approx(0.5, abs=0.001)


def test_top_metals(tmp_path):
    shapes = [("TopMetal2", (0, 0, 60, 6)), ("TopMetal2", (2, 11.5, 57, 13.5)), ("TopMetal2", (0, -4, 30, -2)),
              ("TopMetal1", (0, 0, 10, 2))]
    found = figures(write_gds(tmp_path / "top.gds", shapes))
    assert float(found["topmetal2.wide5_space_min_um"]) == pytest.approx(5.5, abs=0.001)
    assert found["topmetal1.wide_space_min_um"].startswith("none")


def test_prints_every_file_with_its_cell(tmp_path):
    first = write_gds(tmp_path / "first.gds", tie(0, 0, 1, 1) + nplus(3, 0, 4, 1), cells=("first",))
    second = write_gds(tmp_path / "second.gds", wide_case("Metal1", 0.5), cells=("second",))
    result = run(first, second)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ", 1) for line in result.stdout.splitlines())
    assert float(lines["first.nplus_tie_distance_max_um"]) == pytest.approx(3, abs=0.02)
    assert float(lines["second.metal1.wide_space_min_um"]) == pytest.approx(0.25, abs=0.001)


def test_missing_or_garbled_file_fails(tmp_path):
    good = write_gds(tmp_path / "good.gds", wide_case("Metal1", 0.5))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout")
    for bad in (str(tmp_path / "missing.gds"), str(garbled)):
        result = run(good, bad)
        assert result.returncode != 0
        assert bad in result.stderr
        assert "case.metal1.wide_space_min_um = 0.250" in result.stdout


def test_top_cell_must_be_single_or_named(tmp_path):
    two = write_gds(tmp_path / "two.gds", wide_case("Metal1", 0.5), cells=("left", "right"))
    assert run(two).returncode != 0
    assert run(two, "--cell", "absent").returncode != 0
    named = run(two, "--cell", "right")
    assert named.returncode == 0
    assert "right.metal1.wide_space_min_um = 0.250" in named.stdout
    empty = write_gds(tmp_path / "empty.gds", [], cells=())
    assert run(empty).returncode != 0


def test_unreadable_layer_map_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", wide_case("Metal1", 0.5))
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties>")
    partial = tmp_path / "partial.lyp"
    partial.write_text("<layer-properties><properties><name>Metal1.drawing</name><source>8/0</source>"
                       "</properties></layer-properties>")
    for lyp in (tmp_path / "missing.lyp", garbled, partial):
        result = run(gds, "--lyp", str(lyp))
        assert result.returncode != 0
        assert result.stdout == ""
