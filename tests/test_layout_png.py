import struct
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay
import pytest

from conftest import REPO

TOOL = f"{REPO}/tools/layout_png.py"
WHITE = 0xFFFFFF


def write_gds(path, width, height):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height))
    cell.shapes(layout.layer(1, 0)).insert(db.DBox(1, 1, 2, 2))
    layout.write(str(path))
    return str(path)


def png_size(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n" and header[12:16] == b"IHDR"
    return struct.unpack(">II", header[16:24])


def run(*args):
    return subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("width, height, pixels", [(20, 5, (800, 248)), (5, 20, (310, 800))])
def test_png_of_the_top_cell(tmp_path, width, height, pixels):
    png = tmp_path / "cell.png"
    result = run(write_gds(tmp_path / "cell.gds", width, height), str(png))
    assert result.returncode == 0, result.stderr
    assert png_size(png) == pixels
    assert png.stat().st_size < 200_000

    # the metal's hatch covers part of the cell, and the corners are margin
    image = lay.PixelBuffer.read_png(str(png))
    columns, rows = range(image.width() // 4, 3 * image.width() // 4), range(image.height() // 4, 3 * image.height() // 4)
    drawn = sum(image.pixel(x, y) & WHITE != WHITE for x in columns for y in rows)
    assert drawn > 0.05 * len(columns) * len(rows)
    assert image.pixel(2, 2) & WHITE == WHITE
    assert image.pixel(image.width() - 3, image.height() - 3) & WHITE == WHITE


def test_missing_gds_fails(tmp_path):
    png = tmp_path / "cell.png"
    result = run(str(tmp_path / "missing.gds"), str(png))
    assert result.returncode != 0
    assert not png.exists()
