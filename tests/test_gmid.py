import math
import os

import numpy as np
import pytest

import gmid
from conftest import REPO

# square-law device with closed-form figures
BETA = 200e-6
LAMBDA_UM = 0.1
COX_F_UM2 = 10e-15
KV_V2_UM2 = 1e-10
LENGTHS_UM = [0.5, 1.0, 2.0]
WIDTH_UM = 10.0
VGS = np.linspace(0.0, 1.2, 241)
KEYS = ["lengths_um", "width_um", "vds", "vgs", "ids", "gm", "gds", "cgg", "sfl"]


def square_law():
    lengths = np.array(LENGTHS_UM)[:, None]
    ratio = WIDTH_UM / lengths
    ids = BETA * ratio * VGS ** 2
    gm = 2 * BETA * ratio * VGS
    return {
        "lengths_um": np.array(LENGTHS_UM),
        "width_um": WIDTH_UM,
        "vds": 0.6,
        "vgs": VGS,
        "ids": ids,
        "gm": gm,
        "gds": ids * LAMBDA_UM / lengths,
        "cgg": COX_F_UM2 * WIDTH_UM * lengths * np.ones_like(VGS),
        "sfl": KV_V2_UM2 * gm ** 2 / (WIDTH_UM * lengths),
    }


def expected(length_um, gm_id):
    vgs = 2 / gm_id
    id_per_w = BETA / length_um * vgs ** 2
    gm_per_w = 2 * BETA / length_um * vgs
    return {
        "vgs": vgs,
        "id_per_w_ua_um": id_per_w * 1e6,
        "gm_gds": gm_id * length_um / LAMBDA_UM,
        "ft_mhz": gm_per_w / (2 * math.pi * COX_F_UM2 * length_um) / 1e6,
        "cgg_per_w_ff_um": COX_F_UM2 * length_um * 1e15,
        "flicker_100k_nv_1um2": math.sqrt(KV_V2_UM2 / 1e5) * 1e9,
    }


def write(folder, table, device="test_nmos"):
    np.savez(os.path.join(folder, f"{device}_tt.npz"), **table)
    return gmid.Table(device, "tt", folder=str(folder))


@pytest.fixture
def table(tmp_path):
    return write(tmp_path, square_law())


# gm/ID 10, 8, 5 and 4 sit on sweep points, 7 lies between two
@pytest.mark.parametrize("length_um", LENGTHS_UM)
@pytest.mark.parametrize("gm_id", [10.0, 8.0, 5.0, 4.0])
def test_at_on_grid(table, length_um, gm_id):
    figures = table.at(length_um, gm_id)
    assert set(figures) == set(expected(length_um, gm_id))
    for name, value in expected(length_um, gm_id).items():
        assert figures[name] == pytest.approx(value, rel=1e-6), name


@pytest.mark.parametrize("length_um", LENGTHS_UM)
def test_at_between_points(table, length_um):
    for name, value in expected(length_um, 7.0).items():
        assert table.at(length_um, 7.0)[name] == pytest.approx(value, rel=0.02), name


def test_width_for(table):
    # 10 uA at gm/ID 10 and L 1 um: ID/W is 8 uA/um
    assert table.width_for(1.0, 10.0, 10e-6) == pytest.approx(1.25, rel=1e-6)
    assert table.width_for(2.0, 10.0, 10e-6) == pytest.approx(2.5, rel=1e-6)
    assert table.width_for(1.0, 5.0, 10e-6) == pytest.approx(0.3125, rel=1e-6)


def test_width_scales_with_current(table):
    assert table.width_for(0.5, 8.0, 40e-6) == pytest.approx(4 * table.width_for(0.5, 8.0, 10e-6), rel=1e-9)


@pytest.mark.parametrize("gm_id", [1.0, 1.6, 500.0])
def test_gm_id_out_of_range(table, gm_id):
    # the sweep covers 2/1.2 V = 1.67 up to 2/5 mV = 400
    with pytest.raises(ValueError, match="outside"):
        table.at(1.0, gm_id)


def test_range_edges(table):
    assert table.at(1.0, 2 / 1.2)["vgs"] == pytest.approx(1.2, rel=1e-6)
    assert table.at(1.0, 400.0)["vgs"] == pytest.approx(0.005, rel=1e-6)


@pytest.mark.parametrize("length_um", [0.13, 1.5, 4.0])
def test_length_not_in_table(table, length_um):
    with pytest.raises(ValueError, match="not in the table"):
        table.at(length_um, 10.0)
    with pytest.raises(ValueError):
        table.width_for(length_um, 10.0, 10e-6)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="make gmid"):
        gmid.Table("test_nmos", "tt", folder=str(tmp_path))


def test_truncated_file(tmp_path):
    write(tmp_path, square_law())
    path = tmp_path / "test_nmos_tt.npz"
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(Exception):
        gmid.Table("test_nmos", "tt", folder=str(tmp_path)).at(1.0, 10.0)


@pytest.mark.parametrize("key", KEYS)
def test_missing_key(tmp_path, key):
    data = square_law()
    del data[key]
    np.savez(tmp_path / "test_nmos_tt.npz", **data)
    with pytest.raises(Exception):
        gmid.Table("test_nmos", "tt", folder=str(tmp_path)).at(1.0, 10.0)


def test_short_sweep(tmp_path):
    data = square_law()
    data["vgs"] = data["vgs"][:120]
    np.savez(tmp_path / "test_nmos_tt.npz", **data)
    with pytest.raises(Exception):
        gmid.Table("test_nmos", "tt", folder=str(tmp_path)).at(1.0, 10.0)


def test_missing_length_row(tmp_path):
    data = square_law()
    for name in ["ids", "gm", "gds", "cgg", "sfl"]:
        data[name] = data[name][:2]
    np.savez(tmp_path / "test_nmos_tt.npz", **data)
    with pytest.raises(Exception):
        gmid.Table("test_nmos", "tt", folder=str(tmp_path)).at(2.0, 10.0)


def test_kit_table_plausible():
    folder = os.path.join(REPO, "build", "gmid")
    for device in ["sg13_lv_nmos", "sg13_lv_pmos"]:
        path = os.path.join(folder, f"{device}_tt.npz")
        assert os.path.exists(path), f"{path} is missing, run make gmid"
    nmos = gmid.Table("sg13_lv_nmos", "tt", folder=folder)
    pmos = gmid.Table("sg13_lv_pmos", "tt", folder=folder)

    figures = nmos.at(1.0, 12.0)
    assert 1.0 < figures["id_per_w_ua_um"] < 10.0
    assert 0.2 < figures["vgs"] < 0.7
    assert figures["gm_gds"] > 10

    # the pmos carries less current than the nmos at the same density
    assert pmos.at(1.0, 12.0)["id_per_w_ua_um"] < figures["id_per_w_ua_um"]

    # longer devices are slower and carry less current per width
    short, long = nmos.at(0.5, 12.0), nmos.at(4.0, 12.0)
    assert short["ft_mhz"] > long["ft_mhz"]
    assert short["id_per_w_ua_um"] > long["id_per_w_ua_um"]
