import os
import subprocess
import sys

import pytest

from conftest import REPO

CASES = os.path.join(REPO, "tests", "cases", "merge_fingers")
TOOL = os.path.join(REPO, "tools", "merge_fingers.py")


def run(tmp_path, case):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, TOOL, os.path.join(CASES, case), str(target)],
                            capture_output=True, text=True)
    return result, target


def devices(target):
    found = []
    for line in target.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            parameters = dict(field.split("=") for field in fields[6:])
            found.append((tuple(fields[1:6]), {name: float(value) for name, value in parameters.items()}))
    return found


def one(merged, terminals, length=1e-6):
    matches = [parameters for key, parameters in merged if key == terminals and parameters["l"] == pytest.approx(length)]
    assert len(matches) == 1, merged
    return matches[0]


def test_fingers_merge_with_areas_on_their_nets(tmp_path):
    result, target = run(tmp_path, "fingers.spice")
    assert result.returncode == 0, result.stderr
    assert "7 fingers merged into 4 transistors" in result.stdout
    merged = devices(target)
    nmos = one(merged, ("a", "g", "b", "vss", "sg13_lv_nmos"))
    assert nmos["w"] == pytest.approx(6e-6)
    assert nmos["ng"] == 3
    # the reversed finger's drain area belongs to net b, the source side
    assert nmos["ad"] == pytest.approx((1 + 5 + 7) * 1e-12)
    assert nmos["as"] == pytest.approx((2 + 3 + 11) * 1e-12)
    assert nmos["pd"] == pytest.approx((4 + 20 + 28) * 1e-6)
    assert nmos["ps"] == pytest.approx((8 + 12 + 44) * 1e-6)
    assert one(merged, ("a", "g", "b", "d", "sg13_lv_pmos"))["w"] == pytest.approx(6e-6)


def test_other_gate_length_or_bulk_stays_apart(tmp_path):
    result, target = run(tmp_path, "fingers.spice")
    merged = devices(target)
    assert one(merged, ("a", "h", "b", "vss", "sg13_lv_nmos"))["ng"] == 1
    assert one(merged, ("a", "g", "b", "vss", "sg13_lv_nmos"), 0.5e-6)["ng"] == 1
    assert len([key for key, _ in merged if key[4] == "sg13_lv_nmos"]) == 3


def test_other_lines_kept_in_place(tmp_path):
    result, target = run(tmp_path, "fingers.spice")
    lines = target.read_text().splitlines()
    assert "X7 a b rhigh l=3.6u w=4u" in lines
    assert "Cw0 a b 1.5e-15" in lines
    assert lines.index(".subckt cell a b c d vss") < lines.index("X7 a b rhigh l=3.6u w=4u") < lines.index(".ends cell")


@pytest.mark.parametrize("case", ["garbled.spice", "no_transistor.spice", "missing.spice"])
def test_bad_input_fails(tmp_path, case):
    result, target = run(tmp_path, case)
    assert result.returncode != 0
    assert not target.exists()
