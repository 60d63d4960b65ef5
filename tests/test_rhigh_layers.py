import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import REPO
import rhigh_layers

CASES = os.path.join(REPO, "tests", "cases", "rhigh_layers")
TOOL = os.path.join(REPO, "tools", "rhigh_layers.py")


def run(*args):
    return subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True)


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def magic_rhigh(folder):
    """A resistor as the OTA's script draws it, written by Magic into folder."""
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, os.path.join(CASES, "rhigh.tcl")],
                   cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, timeout=120)
    source = folder / "rtest.gds"
    assert source.exists(), "magic wrote no rtest.gds"
    return source


def test_layers_enclose_the_resistor(tmp_path):
    target = tmp_path / "out.gds"
    result = run(str(magic_rhigh(tmp_path)), str(target))
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(target))
    resistor = next(cell for cell in layout.each_cell() if cell.name.startswith("rhigh"))
    poly = (region(layout, resistor, rhigh_layers.GATPOLY) + region(layout, resistor, rhigh_layers.POLYRES)).bbox()
    for layer, enclosure in ((rhigh_layers.EXTBLOCK, 0.18), (rhigh_layers.NSD, 0.30)):
        drawn = region(layout, resistor, layer)
        assert drawn.count() == 1
        grown = round(enclosure / layout.dbu)
        assert drawn.bbox() == poly.enlarged(grown, grown)
    top = layout.cell("rtest")
    assert top.shapes(layout.layer(*rhigh_layers.EXTBLOCK)).is_empty()


def test_cell_without_resistor_is_copied(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("plain")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 160))
    source, target = tmp_path / "plain.gds", tmp_path / "out.gds"
    layout.write(str(source))
    result = run(str(source), str(target))
    assert result.returncode == 0, result.stderr
    copied = db.Layout()
    copied.read(str(target))
    plain = copied.cell("plain")
    assert region(copied, plain, (8, 0)).bbox() == db.Box(0, 0, 1000, 160)
    assert region(copied, plain, rhigh_layers.EXTBLOCK).is_empty()
    assert region(copied, plain, rhigh_layers.NSD).is_empty()


@pytest.mark.parametrize("name, heads, message", [
    ("rppd_unit", True, "is no rhigh"),
    ("rhigh_bare", False, "no poly heads"),
])
def test_unknown_resistor_fails(tmp_path, name, heads, message):
    layout = db.Layout()
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*rhigh_layers.POLYRES)).insert(db.Box(0, 0, 4000, 3600))
    if heads:
        cell.shapes(layout.layer(*rhigh_layers.GATPOLY)).insert(db.Box(0, -430, 4000, 150))
    with pytest.raises(ValueError, match=message):
        rhigh_layers.add_layers(layout)


@pytest.mark.parametrize("source", [os.path.join(CASES, "garbled.bin"), os.path.join(CASES, "missing.gds")])
def test_bad_input_fails(tmp_path, source):
    target = tmp_path / "out.gds"
    result = run(source, str(target))
    assert result.returncode != 0
    assert not target.exists()
