import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402
from report import ReportError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "flow"
RUN = Path("ihp-sg13g2") / "budrail_ctrl" / "base"
CHECKS = Path("reports") / RUN / "6_final_checks.rpt"
ROUTE = Path("logs") / RUN / "5_2_route.log"

SLOW_SETUP_GROUPS = """max_delay/setup group asynchronous

                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
CODE[0]$_DFFE_PN0P_/RESET_B (sg13g2_dfrbpq_1)  600.201  587.890   12.311 (MET)

max_delay/setup group clk

                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
DISCHARGE (output)                    479.800  472.300    7.500 (MET)
"""


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    return tmp_path


def edit(work, path, old, new):
    file = work / path
    text = file.read_text()
    assert old in text
    file.write_text(text.replace(old, new))


def test_known_report_gives_known_figures():
    assert report.figures(CASE) == {
        "setup_slack_slow_ns": 7.5,
        "setup_slack_fast_ns": 19.989,
        "hold_slack_slow_ns": 0.233,
        "hold_slack_fast_ns": 0.069,
        "violations": 7,
    }


def test_worst_group_is_found_in_either_order(work):
    groups = SLOW_SETUP_GROUPS.split("max_delay/setup group ")[1:]
    reordered = "".join("max_delay/setup group " + group.rstrip("\n") + "\n\n" for group in reversed(groups))
    assert reordered.index("group clk") < reordered.index("group asynchronous")
    edit(work, CHECKS, SLOW_SETUP_GROUPS, reordered)
    assert report.figures(work)["setup_slack_slow_ns"] == 7.5


def test_worst_row_is_found_in_either_order():
    rows = ["enable_sync[1]$_DFF_PN0_/D (sg13g2_dfrbpq_1)    0.294    0.500    0.206 (MET)",
            "READY$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)    0.294    0.330    0.036 (MET)"]
    for order in (rows, rows[::-1]):
        body = "min_delay/hold group clk\n\n" + "\n".join(order) + "\n"
        assert report.worst_slack(body, "min", "case") == 0.036


def test_negative_slack_stays_negative(work):
    edit(work, CHECKS, "472.300    7.500 (MET)", "481.050   -1.250 (VIOLATED)")
    assert report.figures(work)["setup_slack_slow_ns"] == -1.25


def test_hold_and_setup_are_read_from_their_own_sections(work):
    edit(work, CHECKS, "0.636    0.869    0.233 (MET)", "0.636    0.620   -0.016 (VIOLATED)")
    results = report.figures(work)
    assert results["hold_slack_slow_ns"] == -0.016
    assert results["setup_slack_slow_ns"] == 7.5


def test_clean_route_gives_no_violations(work):
    edit(work, ROUTE, "Number of violations = 2.", "Number of violations = 0.")
    edit(work, ROUTE, "Found 1 net violations.", "Found 0 net violations.")
    edit(work, CHECKS, "unrouted nets 4 of 160", "unrouted nets 0 of 160")
    assert report.figures(work)["violations"] == 0


def test_each_count_adds_to_the_violations(work):
    edit(work, CHECKS, "unrouted nets 4 of 160", "unrouted nets 0 of 160")
    assert report.figures(work)["violations"] == 3
    edit(work, ROUTE, "Found 1 net violations.", "Found 0 net violations.")
    assert report.figures(work)["violations"] == 2


@pytest.mark.parametrize("path", [CHECKS, ROUTE])
def test_missing_report_fails(work, path):
    (work / path).unlink()
    with pytest.raises(ReportError, match="missing"):
        report.figures(work)


@pytest.mark.parametrize("title", ["report_checks -path_delay min -scenes fast",
                                   "report_checks -path_delay max -scenes slow",
                                   "unrouted nets"])
def test_missing_section_fails(work, title):
    edit(work, CHECKS, f"finish {title}\n", "finish something else\n")
    with pytest.raises(ReportError, match="no section"):
        report.figures(work)


@pytest.mark.parametrize("old, new", [
    ("0.869    0.233 (MET)", "0.869    0.2x3 (MET)"),
    ("472.300    7.500 (MET)", "472.300    -7.500 (MET)"),
    ("479.800  472.300    7.500 (MET)", "479.800  472.300"),
    ("min_delay/hold group clk\n", "max_delay/setup group clk\n"),
    ("unrouted nets 4 of 160", "unrouted nets four of 160"),
])
def test_garbled_checks_report_fails(work, old, new):
    edit(work, CHECKS, old, new)
    with pytest.raises(ReportError):
        report.figures(work)


@pytest.mark.parametrize("old, new", [
    ("Number of violations = 2.", "Number of violations = many."),
    ("[INFO ANT-0002] Found 1 net violations.", "[INFO ANT-0002] Found 1 nets."),
])
def test_garbled_route_log_fails(work, old, new):
    edit(work, ROUTE, old, new)
    with pytest.raises(ReportError, match="cannot read"):
        report.figures(work)


def test_route_log_without_counts_fails(work):
    (work / ROUTE).write_text("[INFO ORD-0030] Using 3 thread(s).\n")
    with pytest.raises(ReportError, match="DRT-0199"):
        report.figures(work)


@pytest.mark.parametrize("body", ["No paths found.\n", "\n"])
def test_section_without_endpoints_fails(work, body):
    edit(work, CHECKS, SLOW_SETUP_GROUPS, body)
    with pytest.raises(ReportError, match="cannot read|no timed endpoint"):
        report.figures(work)


def test_command_prints_the_figures_and_fails_on_a_missing_folder(tmp_path):
    script = ROOT / "flow" / "report.py"
    done = subprocess.run([sys.executable, str(script), str(CASE)], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["setup_slack_slow_ns = 7.500", "setup_slack_fast_ns = 19.989",
                                        "hold_slack_slow_ns = 0.233", "hold_slack_fast_ns = 0.069",
                                        "violations = 7"]
    done = subprocess.run([sys.executable, str(script), str(tmp_path / "none")], capture_output=True, text=True)
    assert done.returncode != 0 and "missing" in done.stderr
