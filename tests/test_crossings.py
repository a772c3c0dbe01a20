"""Tests of the crossing table"""

import pytest

from meas import crossings
from meas.errors import MeasError

OUTPUT = """\
q tt_bcs code=0.0: lp_dc_mv=-13.455, q=1.0256, f0_mhz=2.5046, gain_db=-0.6142
q tt_bcs code=31.0: lp_dc_mv=-15.683, q=0.8146, f0_mhz=14.049, gain_db=-0.11448
row q_ends, missed on the schematic: 0.8146 (at least 0.85, at most 1.15) at tt_bcs code=31.0
row main_corners, met on the schematic: -0.41 dB (at least -1.5, at most 1) at tt_bcs
"""


def test_summary_by_code():
    print("reading a two-code summary")
    figures = crossings.parse_summary(OUTPUT, "q")
    assert figures[0]["q"] == pytest.approx(1.0256)
    assert figures[31]["q"] == pytest.approx(0.8146)
    assert figures[31]["f0_mhz"] == pytest.approx(14.049)


def test_summary_without_code():
    figures = crossings.parse_summary("tune tt: err_3mhz_pct=0.74, step_max_pct=9.6\n", "tune")
    assert figures[None] == {"err_3mhz_pct": 0.74, "step_max_pct": 9.6}


def test_summary_of_other_bench_fails():
    with pytest.raises(MeasError):
        crossings.parse_summary(OUTPUT, "wake")


def test_garbled_figure_fails():
    with pytest.raises(MeasError):
        crossings.parse_summary("q tt code=0: q=1.02, f0_mhz=abc\n", "q")


def test_missed_rows_only():
    assert crossings.parse_verdicts(OUTPUT) == ["q_ends"]


def test_table_marks_failed_and_missing():
    results = {"a": {"figures": {"q": crossings.parse_summary(OUTPUT, "q")}, "missed": {"q_ends"},
                     "failed": ["wake"]}}
    text = crossings.table(results, ["a"])
    assert "     - 0.8146" in text
    assert "     - failed" in text
    assert "     - none" in text
    assert "     - q_ends" in text


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasError):
        crossings.run(["nokit_corner"], tmp_path, 1, tmp_path / "table.rst")


def test_missing_config_fails(tmp_path):
    with pytest.raises(MeasError):
        crossings.crossing_corners(tmp_path / "none.toml")


def test_missed_row_exit_is_a_result(tmp_path):
    print("a run that misses a row still gives its figures")
    assert crossings.checked(OUTPUT, 1, "q", "a", tmp_path) == OUTPUT


def test_crash_exit_fails(tmp_path):
    with pytest.raises(MeasError):
        crossings.checked("q a code=0: ngspice: Error: singular matrix\n", 1, "q", "a", tmp_path)
    with pytest.raises(MeasError):
        crossings.checked(OUTPUT, 2, "q", "a", tmp_path)


def test_reuse_without_runs_fails(tmp_path):
    with pytest.raises(MeasError):
        crossings.earlier("tt_wcs", "tune", tmp_path)


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(MeasError):
        crossings.run([], tmp_path, 1, tmp_path / "table.rst", benches=["noise"])


def test_benches_not_rerun_come_from_their_last_run(tmp_path):
    print("a bench left out of --benches is read from its log, and a missing log fails")
    results, failures = crossings.collect(["tt_wcs"], tmp_path, 1, benches=[])
    assert set(results["tt_wcs"]["failed"]) == {"tune", "func", "start", "wake", "q"}
    assert len(failures) == 5
