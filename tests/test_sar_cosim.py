import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "tests", "cases", "sar_cosim", "sar_cosim.cir")
LIBRARY = os.path.join(ROOT, "build", "logic", "pontrim_sar_cosim.so")


@pytest.fixture(scope="module")
def listing(tmp_path_factory):
    assert os.path.exists(LIBRARY), "build/logic/pontrim_sar_cosim.so is missing: run make logic"
    work = tmp_path_factory.mktemp("sar_cosim")
    (work / ".spiceinit").write_text("set num_threads=1\n")
    (work / "deck.cir").write_text(open(DECK).read().replace("$ROOT", ROOT))
    result = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "deck.cir"], cwd=work,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return result.stdout


def test_vectors_match_the_library(listing):
    assert "mismatched XSPICE/co-simulator" not in listing


def values(listing, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)", listing, re.M)]


def test_every_window_settles_to_the_nearest_code(listing):
    finals = values(listing, "final_code")
    expected = values(listing, "expected_code")
    assert len(finals) == 8 and len(expected) == 8
    assert finals == expected


def test_done_after_91_edges(listing):
    assert values(listing, "cycles") == [91.0] * 8


def test_reset_holds_midscale(listing):
    assert values(listing, "reset_code") == [128.0] * 8


def test_trial_order(listing):
    assert values(listing, "trial2_short_on_edge") == [19.0]
    assert values(listing, "trial2_short_off_edge") == [20.0]
    assert values(listing, "trial2_strobe_on_edge") == [28.0]
    assert values(listing, "trial2_strobe_off_edge") == [29.0]
    assert values(listing, "trial2_bit7_off_edge") == [19.0]
    assert values(listing, "trial2_bit6_on_edge") == [19.0]
    assert values(listing, "done_edge") == [89.0]


def test_chop_phase_low_through_reset_and_calibration(listing):
    assert values(listing, "phase_in_calibration") == [0.0] * 8


def test_reset_clears_a_high_chop_phase(listing):
    assert values(listing, "phase_ahead_of_reset") == [0.0, 1.0, 1.0, 1.0, 0.0, 0.0, 0.0, 1.0]


def test_chop_phase_toggles_from_the_edge_after_done(listing):
    assert values(listing, "phase_rises") == [4.0, 4.0, 4.0, 2.0, 0.0, 0.0, 4.0, 4.0]
    assert values(listing, "phase_first_edge") == [1.0, 1.0, 1.0, 1.0, -1.0, -1.0, 1.0, 1.0]


def test_chop_phase_cleared_on_the_third_edge_after_chop_falls(listing):
    assert values(listing, "phase_high_before_clear") == [1.0]
    assert values(listing, "phase_high_after_clear") == [0.0]
