import struct
from pathlib import Path

import numpy as np
import pytest

import yield_sweep as sweep

CASES = Path(__file__).resolve().parent / "cases" / "yield_sweep"


def binary_die(offset, step=166e-6):
    return dict(offset=offset, step=step, weights=[1 << bit for bit in range(8)])


# spread

def test_spread_known_answer():
    spread = sweep.read_spread(CASES / "spread.csv")
    assert spread["samples"] == 3
    assert spread["offset_uv"] == pytest.approx((100, 400))
    assert spread["lsb_uv"] == pytest.approx((160, 10))
    assert spread["bit0_lsb"] == pytest.approx((1.0, 0.2))
    assert spread["bit7_lsb"] == pytest.approx((128, 1))
    assert spread["gm_us"] == pytest.approx((1200, 100))


@pytest.mark.parametrize("name", ["spread_garbled.csv", "spread_no_lsb.csv", "spread_one_sample.csv", "absent.csv"])
def test_spread_bad_input_fails(name):
    with pytest.raises(sweep.SweepError):
        sweep.read_spread(CASES / name)


def test_collect_spread_in_sample_order(tmp_path):
    rows = sweep.collect_spread(CASES / "runs")
    assert [row["sample"] for row in rows] == ["typ_sample_1", "typ_sample_2", "typ_sample_10"]
    assert [row["offset_uv"] for row in rows] == [-300, 500, 100]
    sweep.write_spread(rows, tmp_path / "spread.csv")
    assert sweep.read_spread(tmp_path / "spread.csv")["offset_uv"] == pytest.approx((100, 400))


def test_collect_spread_missing_figure_fails():
    with pytest.raises(sweep.SweepError):
        sweep.collect_spread(CASES / "runs_missing")


def test_draw_is_seeded_and_follows_spread():
    spread = sweep.read_spread(CASES / "spread.csv")
    first = sweep.draw_dies(spread, 4000, seed=1)
    assert first[:3] == sweep.draw_dies(spread, 3, seed=1)
    assert first[0] != sweep.draw_dies(spread, 1, seed=2)[0]
    offsets = np.array([die["offset"] for die in first])
    assert offsets.mean() == pytest.approx(100e-6, abs=20e-6)
    assert offsets.std() == pytest.approx(400e-6, rel=0.05)
    assert np.mean([die["weights"][7] for die in first]) == pytest.approx(128, abs=0.1)


# search

@pytest.mark.parametrize("offset, code", [(1e-3, 122), (-2.5e-3, 143), (0.4 * 166e-6, 128), (0.6 * 166e-6, 127),
                                          (-0.4 * 166e-6, 128), (-0.6 * 166e-6, 129)])
def test_reference_search_rounds(offset, code):
    assert sweep.reference_search(binary_die(offset)) == code


def test_reference_search_uses_weights():
    die = binary_die(0.3 * 166e-6)
    die["weights"][7] = 127
    # code 128 now sits a step low, so the search ends on 129
    assert sweep.reference_search(die) == 129
    assert sweep.trim_input(die, 129, round_cell=False) == pytest.approx(0.3 * 166e-6, rel=1e-9)


def test_search_ends_at_the_ends_of_the_range():
    assert sweep.reference_search(binary_die(30e-3)) == 0
    assert sweep.reference_search(binary_die(-30e-3)) == 255


# reading and summarising

def test_die_lines():
    results = sweep.read_dies((CASES / "dies.log").read_text(), [4, 5, 6])
    assert results == {4: (122, True), 5: (143, True), 6: (126, False)}


@pytest.mark.parametrize("name", ["dies_garbled.log", "dies_missing.log"])
def test_die_lines_bad_input_fails(name):
    with pytest.raises(sweep.SweepError):
        sweep.read_dies((CASES / name).read_text(), [4, 5, 6])


@pytest.mark.parametrize("residuals, worst, index", [([-200e-6, 150e-6], -200e-6, 0), ([150e-6, -200e-6], -200e-6, 1),
                                                     ([120e-6, -60e-6], 120e-6, 0), ([-60e-6, 120e-6], 120e-6, 1)])
def test_summary_worst_in_either_order(residuals, worst, index):
    summary = sweep.summarise(residuals)
    assert summary["worst"] == worst
    assert summary["worst_index"] == index
    assert summary["fraction"] == 1


def test_summary_fraction():
    assert sweep.summarise([300e-6, -100e-6, -251e-6, 250e-6])["fraction"] == 0.5
    assert sweep.summarise([10e-6, -20e-6], finished=[True, False])["fraction"] == 0.5
    with pytest.raises(sweep.SweepError):
        sweep.summarise([10e-6, -20e-6], finished=[True])
    with pytest.raises(sweep.SweepError):
        sweep.summarise([])
    with pytest.raises(sweep.SweepError):
        sweep.summarise([1e-6, float("nan")])


def test_histogram_png(tmp_path):
    path = tmp_path / "histogram.png"
    counts = sweep.histogram(path, np.array([-5, 5, 15, 295, -400, 7]))
    assert counts.sum() == 6
    assert (counts[0], counts[29], counts[30], counts[31], counts[59]) == (1, 1, 2, 1, 1)
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert width > 400 and height > 200


# the dies in ngspice with the search logic

def test_simulated_dies_reach_the_reference_code(tmp_path):
    spread = sweep.read_spread(CASES / "spread.csv")
    dies = [binary_die(1e-3), binary_die(-2.5e-3), binary_die(0.4 * 166e-6), binary_die(-0.6 * 166e-6)]
    results = [sweep.simulate(tmp_path, die, index, spread) for index, die in enumerate(dies)]
    assert results == [(122, True), (143, True), (128, True), (129, True)]


def test_simulated_die_with_the_comparator_reversed_fails_the_reference(tmp_path, monkeypatch):
    spread = sweep.read_spread(CASES / "spread.csv")
    monkeypatch.setattr(sweep, "DECK", sweep.DECK.replace("(v(outp) - v(outn))/1m", "(v(outn) - v(outp))/1m"))
    die = binary_die(1e-3)
    code, done = sweep.simulate(tmp_path, die, 0, spread)
    assert done and code != sweep.reference_search(die)
