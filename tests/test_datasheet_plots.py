import os
import shutil
import sys

import pytest

from conftest import REPO

sys.path.insert(0, os.path.join(REPO, "tools"))
import datasheet_plots  # noqa: E402

CASES = os.path.join(REPO, "tests", "cases", "datasheet_plots")


def test_samples_of_one_row_at_one_corner():
    found = datasheet_plots.samples(os.path.join(CASES, "values.csv"), "trim_mismatch")
    assert found == {1: 60.0, 2: 20.0}


def test_a_row_without_samples_fails():
    with pytest.raises(SystemExit):
        datasheet_plots.samples(os.path.join(CASES, "values.csv"), "cmrr")


def noise_runs(tmp_path, case, name):
    """A run folder whose typ noise run holds the case file under the given name."""
    runs = tmp_path / "runs"
    (runs / "noise" / "typ").mkdir(parents=True)
    shutil.copy(os.path.join(CASES, case), runs / "noise" / "typ" / name)
    return str(runs)


def test_noise_curve_is_drawn(tmp_path):
    datasheet_plots.noise(noise_runs(tmp_path, "noise.dat", "noise.dat"), str(tmp_path), "case")
    assert (tmp_path / "datasheet_noise.png").stat().st_size > 1000


def test_chopped_noise_curves_are_drawn(tmp_path):
    datasheet_plots.chopped_noise(noise_runs(tmp_path, "chop_noise.dat", "chop_noise.dat"), str(tmp_path), "case")
    assert (tmp_path / "datasheet_chop_noise.png").stat().st_size > 1000


def test_chopped_noise_with_two_columns_fails(tmp_path):
    runs = noise_runs(tmp_path, "noise.dat", "chop_noise.dat")
    with pytest.raises(SystemExit):
        datasheet_plots.chopped_noise(runs, str(tmp_path), "case")


def test_missing_or_garbled_data_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_plots.noise(str(tmp_path), str(tmp_path), "case")
    with pytest.raises(SystemExit):
        datasheet_plots.table(os.path.join(CASES, "garbled.dat"), 2)
