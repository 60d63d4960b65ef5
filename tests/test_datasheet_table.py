import os
import shutil
import subprocess
import sys

from conftest import REPO

CASES = os.path.join(REPO, "tests", "cases", "datasheet_table")
TOOL = os.path.join(REPO, "tools", "datasheet_table.py")


def run(tmp_path, table="table.md"):
    run_folder = tmp_path / "spec"
    run_folder.mkdir()
    shutil.copy(os.path.join(CASES, table), run_folder / "table.md")
    shutil.copy(os.path.join(CASES, "values.csv"), run_folder / "values.csv")
    shutil.copy(os.path.join(CASES, "limits.toml"), tmp_path / "limits.toml")
    config = open(os.path.join(CASES, "config.toml.in")).read().replace("LIMITS", str(tmp_path / "limits.toml"))
    (tmp_path / "config.toml").write_text(config)
    out = tmp_path / "table.rst"
    result = subprocess.run([sys.executable, TOOL, "--run", str(tmp_path / "config.toml"), str(run_folder),
                             "--label", "a case", "--out", str(out)], capture_output=True, text=True)
    return result, out


def test_rows_with_typical_worst_and_source(tmp_path):
    result, out = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = out.read_text().split("\n")
    gain = text.index("   * - gain: Gain")
    assert text[gain + 1:gain + 7] == ["     - at least 60 dB", "     - 64.4", "     - 61.5", "     - slow_hot",
                                       "     - transistors, OTA and CMFB extracted", "     - met"]
    model = text.index("   * - model_error: Model error")
    assert text[model + 2] == "     - 1.1" and text[model + 6 - 1] == "     - model, parameters from the transistors"


def test_garbled_or_missing_table_fails(tmp_path):
    result, out = run(tmp_path, "garbled.md")
    assert result.returncode != 0 and not out.exists()
    missing = subprocess.run([sys.executable, TOOL, "--run", "nowhere.toml", str(tmp_path), "--label", "x",
                              "--out", str(tmp_path / "x.rst")], capture_output=True, text=True)
    assert missing.returncode != 0
