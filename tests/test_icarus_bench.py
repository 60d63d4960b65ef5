import os
import shutil
import subprocess

import pytest

import icarus_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
RESET_TB = os.path.join(ROOT, "logic", "pontrim_sar_reset_tb.sv")
RTL = os.path.join(ROOT, "logic", "pontrim_sar.sv")


def case(*parts):
    return os.path.join(CASES, *parts)


def log(name):
    return open(case("icarus_bench", name)).read()


def test_figures_known_answer():
    assert icarus_bench.figures(log("known.log"), ["failures"]) == {"searches": 12, "failures": 3}


@pytest.mark.parametrize("name", ["twice.log", "garbled.log", "unfinished.log"])
def test_figures_rejects_a_bad_log(name):
    with pytest.raises(icarus_bench.BenchError):
        icarus_bench.figures(log(name), ["failures"])


def test_figures_rejects_a_missing_figure():
    with pytest.raises(icarus_bench.BenchError, match="no figure unknown_outputs"):
        icarus_bench.figures(log("known.log"), ["failures", "unknown_outputs"])


def reset_count(rtl, folder):
    status = icarus_bench.main([RESET_TB, "--rtl", rtl, "--figure", "unknown_outputs", "--out", str(folder)])
    assert status == 0
    return icarus_bench.figures(open(folder / "pontrim_sar_reset_tb.log").read(), ["unknown_outputs"])


def test_reset_clean(tmp_path):
    figures = reset_count(RTL, tmp_path)
    assert figures["unknown_outputs"] == 0
    assert figures["search_done"] == 1


def patched_rtl(patch, folder):
    """A copy of the search logic with a deliberate test bug applied."""
    copy = folder / "logic"
    copy.mkdir()
    shutil.copy(RTL, copy / "pontrim_sar.sv")
    result = subprocess.run(["patch", "-p1", "-i", patch], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return str(copy / "pontrim_sar.sv")


def test_reset_finds_an_unreset_output(tmp_path):
    figures = reset_count(patched_rtl(case("reset", "strobe_unreset.patch"), tmp_path), tmp_path)
    assert figures["unknown_outputs"] == 1
    assert figures["power_up_unknown"] == 1


@pytest.mark.parametrize("rtl", ["truncated", case("reset", "no_such_file.sv")])
def test_reset_fails_without_a_design(rtl, tmp_path, capsys):
    if rtl == "truncated":
        rtl = str(tmp_path / "pontrim_sar.sv")
        with open(RTL) as source, open(rtl, "w") as copy:
            copy.writelines(source.readlines()[:60])
    status = icarus_bench.main([RESET_TB, "--rtl", rtl, "--figure", "unknown_outputs", "--out", str(tmp_path)])
    assert status != 0
    assert "unknown_outputs =" not in capsys.readouterr().out


def test_bench_fails_without_its_figure(tmp_path):
    status = icarus_bench.main([case("icarus_bench", "silent_tb.sv"), "--rtl", RTL,
                                "--figure", "failures", "--out", str(tmp_path)])
    assert status != 0
