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
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| psrr_1meg | at least 20 | 19.9 | dB | ss_hot_high iload=0.01 | 19.9 | 26 | missed on the schematic |
"""
ENTRIES = [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27},
           {"name": "slow", "process": "ss", "vdd": 1.08, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs"}]


def test_report_lists_each_miss_and_the_table():
    text = crossings_report.report(LOG, TABLE, ENTRIES, "2026-12-25 00:00 UTC")
    assert "- fail psrr_1meg: 19.9 dB (at least 20) at ss_hot_high iload=0.01" in text
    assert "note: budrail_pass_array" not in text
    assert "`SIGNOFF PARTIAL crossings (not signed off)`" in text
    assert "| slow | ss | 1.08 | -20 | wcs, wcs, wcs |" in text
    assert "| tt | tt | 1.2 | 27 | typ, typ, typ |" in text
    assert TABLE.strip() in text


def test_report_of_a_clean_run_says_so():
    clean = LOG.replace("FAIL  spec         40 of 41", "PASS  spec         41 of 41").replace(
        "        fail psrr_1meg: 19.9 dB (at least 20) at ss_hot_high iload=0.01\n", "")
    assert "Every binding row was met" in crossings_report.report(clean, TABLE, ENTRIES, "now")


def test_items_of_other_checks_are_not_counted():
    log = LOG.replace("N/A   goals        no [[goal]] has a bound",
                      "FAIL  faults       0 of 1 items passed\n        fail compensation: not caught")
    text = crossings_report.report(log, TABLE, ENTRIES, "now")
    assert "compensation" not in text


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("FAIL  spec ", "FAIL  lock "),
    LOG.replace("SIGNOFF PARTIAL crossings (not signed off)\n", ""),
])
def test_a_log_without_a_finished_spec_check_fails(log):
    with pytest.raises(ReportError):
        crossings_report.report(log, TABLE, ENTRIES, "now")


def test_a_garbled_table_fails():
    with pytest.raises(ReportError):
        crossings_report.report(LOG, "no table here", ENTRIES, "now")


def test_missing_files_fail(tmp_path, capsys):
    status = crossings_report.main(["--log", str(tmp_path / "none.log"), "--table", str(tmp_path / "none.md"),
                                    "--out", str(tmp_path / "out.md")])
    assert status == 1
    assert not (tmp_path / "out.md").exists()
