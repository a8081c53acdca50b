import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_tables  # noqa: E402
from model_tables import TableError  # noqa: E402


def figures(scale=1.0):
    names = [name for _, values in model_tables.PARAMETERS for name, _ in values]
    names += [name for pair in model_tables.AGREEMENT for name in pair[:2]]
    return {name: scale for name in names}


def write_run(folder, name, values):
    (folder / name).mkdir()
    (folder / name / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in values.items()))


def test_known_runs_fill_both_tables(tmp_path):
    for corner in model_tables.CORNERS:
        values = figures(2.0)
        values["array_gm_us"] = 76080.0
        write_run(tmp_path, f"{corner}_iload_0.01", values)
    low = figures(1.0)
    low["model_vout_v"], low["transistor_vout_v"] = 0.8111, 0.8110
    write_run(tmp_path, "fast_iload_0.0001", low)
    runs = model_tables.read_runs(tmp_path)
    parameters = "\n".join(model_tables.parameter_table(runs))
    assert "     - 76.1, 0.002, 0.002" in parameters
    agreement = model_tables.agreement_table(runs)
    assert agreement.index("   * - tt, 10 mA") < agreement.index("   * - fast, 0.1 mA")
    assert "     - 0.8111 / 0.8110" in agreement


def test_a_pole_beyond_the_fit_reads_none():
    assert model_tables.cell({"amp_pole2_mhz": 1.3e19}, "amp_pole2_mhz", "pole") == "none"
    assert model_tables.cell({"amp_pole2_mhz": 1120.4}, "amp_pole2_mhz", "pole") == "1120"


def test_a_missing_corner_or_figure_fails(tmp_path):
    write_run(tmp_path, "tt_iload_0.01", figures())
    with pytest.raises(TableError):
        model_tables.parameter_table(model_tables.read_runs(tmp_path))
    values = figures()
    del values["model_psrr_1k_db"]
    write_run(tmp_path, "slow_iload_0.01", values)
    with pytest.raises(TableError):
        model_tables.agreement_table(model_tables.read_runs(tmp_path))


def test_garbled_or_missing_runs_fail(tmp_path):
    with pytest.raises(TableError):
        model_tables.read_runs(tmp_path / "none")
    with pytest.raises(TableError):
        model_tables.read_runs(tmp_path)
    (tmp_path / "tt_iload_0.01").mkdir()
    with pytest.raises(TableError):
        model_tables.read_runs(tmp_path)
    (tmp_path / "tt_iload_0.01" / "command.log").write_text("amp_gm_us = lots\n")
    with pytest.raises(TableError):
        model_tables.read_runs(tmp_path)


def test_a_datasheet_without_markers_fails(tmp_path):
    for corner in model_tables.CORNERS:
        write_run(tmp_path, f"{corner}_iload_0.01", figures())
    (tmp_path / "datasheet.rst").write_text("no markers\n")
    with pytest.raises(TableError):
        model_tables.update(tmp_path / "datasheet.rst", model_tables.read_runs(tmp_path), "now")
