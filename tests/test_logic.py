import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from logic import LogicError  # noqa: E402

MAIN_LINE = "budrail_ctrl_tb finished: 20000 cycles, {checks} checks, {failures} failures"
RESET_LINE = "budrail_ctrl_reset_tb finished: {samples} samples, {unknown} unknown output bits"


def run_logic(cwd, **env_changes):
    env = dict(os.environ)
    env.update(env_changes)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], cwd=cwd, env=env,
                          capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    return values


def tree_with(tmp_path, replacements):
    """A copy of the controller and its benches, with some files replaced."""
    for relative in ("rtl/budrail_ctrl.sv", "benches/logic/budrail_ctrl_tb.sv",
                     "benches/logic/budrail_ctrl_reset_tb.sv"):
        target = tmp_path / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(replacements.get(relative, ROOT / relative), target)
    return tmp_path


# reading the bench output

def test_main_counts_from_a_log():
    counts = logic.read_main((CASES / "main_failing.log").read_text())
    assert counts == {"cycles": 20000, "checks": 224815, "failures": 7}


@pytest.mark.parametrize("checks, failures", [(500, 3), (3, 500)])
def test_checks_and_failures_are_not_swapped(checks, failures):
    counts = logic.read_main(MAIN_LINE.format(checks=checks, failures=failures))
    assert (counts["checks"], counts["failures"]) == (checks, failures)


def test_reset_counts_from_a_log():
    counts = logic.read_reset((CASES / "reset_unknown.log").read_text())
    assert counts == {"samples": 160, "unknown": 3}


@pytest.mark.parametrize("text", [
    MAIN_LINE.format(checks="22x15", failures=0),
    MAIN_LINE.format(checks=100, failures=-1),
    "budrail_ctrl_tb finished: 20000 cycles, 100 checks",
    "budrail_ctrl_tb finished:",
])
def test_garbled_main_line_fails(text):
    with pytest.raises(LogicError, match="garbled"):
        logic.read_main(text)


def test_unexpected_line_fails():
    text = "VCD warning: dumping nothing\n" + MAIN_LINE.format(checks=100, failures=0)
    with pytest.raises(LogicError, match="unexpected line"):
        logic.read_main(text)


def test_missing_main_line_fails():
    text = "\n".join((CASES / "main_failing.log").read_text().splitlines()[:3])
    with pytest.raises(LogicError, match="final line"):
        logic.read_main(text)


def test_zero_checks_fail():
    with pytest.raises(LogicError, match="no checks"):
        logic.read_main(MAIN_LINE.format(checks=0, failures=0))


@pytest.mark.parametrize("text, message", [
    ("", "final line"),
    (RESET_LINE.format(samples=0, unknown=0), "no samples"),
    (RESET_LINE.format(samples=160, unknown="x"), "garbled"),
    (MAIN_LINE.format(checks=100, failures=0), "unexpected line"),
])
def test_bad_reset_output_fails(text, message):
    with pytest.raises(LogicError, match=message):
        logic.read_reset(text)


# the command

def test_missing_iverilog_fails(tmp_path):
    result = run_logic(ROOT, PATH="", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert "failures" not in result.stdout


def test_compile_failure_fails(tmp_path):
    tree = tree_with(tmp_path / "tree", {"rtl/budrail_ctrl.sv": CASES / "broken_ctrl.sv"})
    result = run_logic(tree, SIGNOFF_DIR=str(tmp_path / "work"))
    assert result.returncode != 0
    assert "compile" in result.stderr
    assert "failures" not in result.stdout


def test_bench_without_final_line_fails(tmp_path):
    replacement = {"benches/logic/budrail_ctrl_tb.sv": CASES / "early_finish_tb.sv"}
    tree = tree_with(tmp_path / "tree", replacement)
    result = run_logic(tree, SIGNOFF_DIR=str(tmp_path / "work"))
    assert result.returncode != 0
    assert "did not reach its final line" in result.stderr
    assert "failures" not in result.stdout


def test_real_benches_pass_on_the_rtl(tmp_path):
    result = run_logic(ROOT, SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["failures", "checks", "unknown_outputs"]
    assert values["failures"] == 0
    assert values["unknown_outputs"] == 0
    assert values["checks"] > 100000
