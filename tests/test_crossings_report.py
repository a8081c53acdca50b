import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import crossings_report  # noqa: E402
from crossings_report import ReportError  # noqa: E402

LOG = """signoff 1.6c: crossings (models, ihp-sg13g2); logs in build/signoff/crossings
PASS  lock         2 of 2 items passed, 0 s
FAIL  spec         40 of 41 items passed, 300 s
        fail psrr_1meg: 19.9 dB (at least 20) at ss_hot_high iload=0.01
        note: budrail_pass_array: simulated from the SPICE netlist
N/A   goals        no [[goal]] has a bound
SIGNOFF PARTIAL crossings (not signed off)
"""
VALUES = [("psrr_1meg", "tt iload=0.01", 25.0, "schematic"),
          ("psrr_1meg", "ss_hot_high iload=0.01", 19.9, "schematic"),
          ("quiescent_corners", "tt iload=0.0001", 57.3, "schematic"),
          ("quiescent_corners", "fast iload=0.0001", 360.0, "schematic")]
ROWS = [{"name": "psrr_1meg", "figure": "psrr.worst_to_1meg_db", "min": 20, "unit": "dB"},
        {"name": "quiescent_corners", "figure": "quiescent.iq_ua", "max": 120, "unit": "uA"}]
DRAWN = ["budrail_error_amp"]
ENTRIES = [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27},
           {"name": "slow", "process": "ss", "vdd": 1.08, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs"}]


def report(log, values=VALUES):
    return crossings_report.report(log, values, ROWS, DRAWN, ENTRIES, "2026-12-25 00:00 UTC")


def test_report_lists_each_miss_and_the_table():
    text = report(LOG)
    assert "- fail psrr_1meg: 19.9 dB (at least 20) at ss_hot_high iload=0.01" in text
    assert "note: budrail_pass_array" not in text
    assert "`SIGNOFF PARTIAL crossings (not signed off)`" in text
    assert "| slow | ss | 1.08 | -20 | wcs, wcs, wcs |" in text
    assert "| tt | tt | 1.2 | 27 | typ, typ, typ |" in text
    assert "| psrr_1meg | at least 20 dB | 25 | 19.9 at ss_hot_high iload=0.01 | missed | extracted core |" in text
    assert "on the schematic" not in text


def test_report_gives_the_quiescent_current_at_each_corner():
    text = report(LOG)
    assert "| tt | 57.3 |" in text
    assert "| fast | 360.0 |" in text
    with pytest.raises(ReportError):
        report(LOG, VALUES[:2])


def test_report_of_a_clean_run_says_so():
    clean = LOG.replace("FAIL  spec         40 of 41", "PASS  spec         41 of 41").replace(
        "        fail psrr_1meg: 19.9 dB (at least 20) at ss_hot_high iload=0.01\n", "")
    assert "Every binding row was met" in report(clean)


def test_items_of_other_checks_are_not_counted():
    log = LOG.replace("N/A   goals        no [[goal]] has a bound",
                      "FAIL  faults       0 of 1 items passed\n        fail compensation: not caught")
    text = report(log)
    assert "compensation" not in text


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("FAIL  spec ", "FAIL  lock "),
    LOG.replace("SIGNOFF PARTIAL crossings (not signed off)\n", ""),
])
def test_a_log_without_a_finished_spec_check_fails(log):
    with pytest.raises(ReportError):
        report(log)


def test_empty_values_fail():
    with pytest.raises(ReportError):
        report(LOG, [])


def test_a_garbled_values_file_fails(tmp_path, capsys):
    (tmp_path / "crossings.log").write_text(LOG)
    (tmp_path / "values.csv").write_text("row,where,value\npsrr_1meg,tt,25\n")
    status = crossings_report.main(["--log", str(tmp_path / "crossings.log"), "--values", str(tmp_path / "values.csv"),
                                    "--out", str(tmp_path / "out.md")])
    assert status == 1
    assert not (tmp_path / "out.md").exists()


def test_missing_files_fail(tmp_path, capsys):
    status = crossings_report.main(["--log", str(tmp_path / "none.log"), "--values", str(tmp_path / "none.csv"),
                                    "--out", str(tmp_path / "out.md")])
    assert status == 1
    assert not (tmp_path / "out.md").exists()
