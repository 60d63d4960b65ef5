import csv
import shutil
from pathlib import Path

import pytest

import mismatch
from conftest import REPO

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"
BENCHES = ["ac", "dac", "startup"]

# least, greatest and samples outside, from values.csv, where 60, 250 and 10 are met exactly and
# startup sample 30001 prints two values above 10
EXPECTED = {
    "gain": (59.25, 61.5, 1),
    "reported": (36.1, 38.4, 0),
    "step": (119.5, 250, 1),
    "settling": (-3, 12.5, 1),
}


def rows():
    return mismatch.read_rows("tests/cases/mismatch/config.toml", BENCHES, "typ", root=REPO)


def values(changes=(), dropped=()):
    """values.csv with some records changed or left out, keyed by bench, sample and figure."""
    table = mismatch.read_values(CASES / "values.csv")
    for (bench, sample, figure), value in changes:
        table[(bench, sample)][figure] = [value]
    for bench, sample, figure in dropped:
        if figure:
            del table[(bench, sample)][figure]
        else:
            del table[(bench, sample)]
    return table


def test_rows_of_config_and_include():
    found = {row.name: row for row in rows()}
    assert set(found) == set(EXPECTED)
    assert (found["step"].low, found["step"].high) == (120, 250)
    assert (found["gain"].low, found["gain"].high) == (60, None)
    assert found["reported"].limit() == "none"
    assert [row.bench for row in rows()] == ["ac", "ac", "dac", "startup"]


def test_least_greatest_and_outside():
    results, failures = mismatch.summarise(rows(), values(), BENCHES, 3)
    assert failures == []
    for result in results:
        least, greatest, outside = EXPECTED[result["row"].name]
        assert (result["least"], result["greatest"], result["outside"]) == (least, greatest, outside)


def test_limit_met_exactly_is_inside():
    changes = [(("ac", "30003", "gain_db"), "60"), (("dac", "30002", "lsb_uv"), "120"),
               (("startup", "30001", "cm_error_mv"), "10")]
    results, failures = mismatch.summarise(rows(), values(changes), BENCHES, 3)
    assert failures == []
    assert {result["row"].name: result["outside"] for result in results} == dict.fromkeys(EXPECTED, 0)


def test_just_outside_counts():
    changes = [(("ac", "30002", "gain_db"), "59.999"), (("dac", "30001", "lsb_uv"), "250.001")]
    results, _ = mismatch.summarise(rows(), values(changes), BENCHES, 3)
    outside = {result["row"].name: result["outside"] for result in results}
    assert (outside["gain"], outside["step"]) == (2, 2)


def test_missing_figure_fails():
    results, failures = mismatch.summarise(rows(), values(dropped=[("dac", "30003", "lsb_uv")]), BENCHES, 3)
    assert failures == ["dac sample 30003: no figure lsb_uv"]


@pytest.mark.parametrize("value", ["nan", "1.2.3", "inf"])
def test_garbled_figure_fails(value):
    _, failures = mismatch.summarise(rows(), values([(("startup", "30002", "cm_error_mv"), value)]), BENCHES, 3)
    assert failures == [f"startup sample 30002: cm_error_mv = {value}"]


def test_missing_sample_fails():
    _, failures = mismatch.summarise(rows(), values(dropped=[("startup", "30002", "")]), BENCHES, 3)
    assert "startup: 2 samples, expected 3" in failures
    assert "startup: samples differ from those of ac" in failures


def test_fewer_samples_than_asked_fails():
    _, failures = mismatch.summarise(rows(), values(), BENCHES, 32)
    assert failures == [f"{bench}: 3 samples, expected 32" for bench in BENCHES]


def test_failed_run_reported():
    assert mismatch.failed_runs((CASES / "sim.log").read_text(), BENCHES, "typ") == ([], set())
    failures, named = mismatch.failed_runs((CASES / "sim_failed.log").read_text(), BENCHES, "typ")
    assert len(failures) == 1 and failures[0].startswith("startup typ mismatch: 1 of 3 runs failed")
    assert named == {("startup", "30002")}


def test_failed_sample_left_out():
    _, named = mismatch.failed_runs((CASES / "sim_failed.log").read_text(), BENCHES, "typ")
    results, failures = mismatch.summarise(rows(), values(), BENCHES, 3, named)
    settling = next(result for result in results if result["row"].name == "settling")
    assert (settling["least"], settling["greatest"], settling["outside"], settling["used"]) == (-3, 12.5, 1, 2)
    assert failures == []

    # without the sample that printed 11 and 12.5, none is outside
    results, _ = mismatch.summarise(rows(), values(), BENCHES, 3, {("startup", "30001")})
    settling = next(result for result in results if result["row"].name == "settling")
    assert (settling["least"], settling["greatest"], settling["outside"], settling["used"]) == (-3, 10, 0, 2)


def test_bench_without_summary_fails():
    failures, _ = mismatch.failed_runs((CASES / "sim.log").read_text(), BENCHES + ["loop"], "typ")
    assert failures == ["loop: signoff printed no mismatch summary"]


def test_collect_reads_every_sample_log(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(CASES / "spec", spec)
    mismatch.collect(spec, ["ac"], "typ", tmp_path / "samples.csv")
    table = mismatch.read_values(tmp_path / "samples.csv")
    assert set(table) == {("ac", "30001"), ("ac", "30002")}
    assert table[("ac", "30001")] == {"gain_db": ["6.410626e+01"], "ugf": ["3.734480e+07"], "gain_max": ["6.412000e+01"],
                                     "ugf_mhz": ["37.3448"]}

    # the second sample stopped before ugf_mhz
    found = [row for row in rows() if row.bench == "ac"]
    results, failures = mismatch.summarise(found, table, ["ac"], 2)
    assert failures == ["ac sample 30002: no figure ugf_mhz"]
    assert (results[0]["least"], results[0]["greatest"]) == (63.89, 64.10626)


def test_collect_keeps_sample_without_log(tmp_path):
    (tmp_path / "spec" / "ac" / "typ_sample_7").mkdir(parents=True)
    mismatch.collect(tmp_path / "spec", ["ac"], "typ", tmp_path / "samples.csv")
    with open(tmp_path / "samples.csv", newline="") as handle:
        assert list(csv.reader(handle)) == [["bench", "sample", "figure", "value"], ["ac", "7", "", ""]]
    _, failures = mismatch.summarise(rows()[:1], mismatch.read_values(tmp_path / "samples.csv"), ["ac"], 1)
    assert failures == ["ac sample 7: no figure gain_db"]


def test_report_lines():
    results, failures = mismatch.summarise(rows(), values(dropped=[("dac", "30003", "lsb_uv")]), BENCHES, 3)
    text = mismatch.report(results, failures)
    assert "gain                   ac.gain_db" in text
    assert "1 of 3    at least 60" in text
    assert mismatch.report(results, []).splitlines()[-1] == "failed: none"
    assert "at least 120, at most 250" in text
    assert text.splitlines()[-2:] == ["failed:", "  dac sample 30003: no figure lsb_uv"]
