import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402

BAND = {"name": "vout", "min": 0.775, "max": 0.825, "unit": "V"}
FLOOR = {"name": "psrr_1k", "min": 40, "unit": "dB"}
CEILING = {"name": "noise", "max": 60, "unit": "uVrms"}


@pytest.mark.parametrize("entries", [[("tt", 0.80), ("fast", 0.822)], [("fast", 0.822), ("tt", 0.80)]])
def test_worst_of_a_band_is_nearest_an_edge(entries):
    assert results_table.worst(BAND, entries) == (0.822, "fast")


@pytest.mark.parametrize("entries", [[("tt", 0.777), ("fast", 0.822)], [("fast", 0.822), ("tt", 0.777)]])
def test_worst_of_a_band_looks_at_both_edges(entries):
    assert results_table.worst(BAND, entries) == (0.777, "tt")


@pytest.mark.parametrize("entries", [[("slow", 41.0), ("fast", 45.0)], [("fast", 45.0), ("slow", 41.0)]])
def test_worst_of_a_floor_is_the_smallest(entries):
    assert results_table.worst(FLOOR, entries) == (41.0, "slow")


@pytest.mark.parametrize("entries", [[("slow", 41.0), ("fast", 45.0)], [("fast", 45.0), ("slow", 41.0)]])
def test_worst_of_a_ceiling_is_the_largest(entries):
    assert results_table.worst(CEILING, entries) == (45.0, "fast")


def test_table_marks_misses_and_unmeasured_rows():
    values = [("psrr_1k", "tt iload=0.01", 45.0, "schematic"), ("psrr_1k", "slow iload=0.01", 38.0, "schematic"),
              ("noise", "tt iload=0.01", 50.0, "schematic")]
    lines = results_table.table([FLOOR, CEILING, BAND], values)
    assert "| psrr_1k | at least 40 dB | 45 | 38 at slow iload=0.01 | missed | schematic |" in lines
    assert "| noise | at most 60 uVrms | 50 | 50 at tt iload=0.01 | met | schematic |" in lines
    assert "| vout | 0.775 to 0.825 V | | | not measured | |" in lines


def test_table_names_the_source_of_the_controller_rows():
    rows = [{"name": "logic_bench", "figure": "logic.failures", "max": 0, "unit": "count"},
            {"name": "flow_hold_fast", "figure": "flow.hold_slack_fast_ns", "min": 0, "unit": "ns"}]
    values = [("logic_bench", "tt", 0.0, "configured"), ("flow_hold_fast", "tt", 0.069, "configured")]
    lines = results_table.table(rows, values)
    assert "| logic_bench | at most 0 count | 0 | 0 at tt | met | controller RTL in Icarus |" in lines
    assert ("| flow_hold_fast | at least 0 ns | 0.069 | 0.069 at tt | met | routed controller, slow and fast Liberty |"
            in lines)


def test_values_reader_refuses_garbled_input(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nvout,tt,0.8x,V,schematic\n")
    with pytest.raises(ValueError):
        results_table.read_values(path)
    path.write_text("row,where,value\nvout,tt,0.8\n")
    with pytest.raises(ValueError):
        results_table.read_values(path)
    path.write_text("")
    with pytest.raises(ValueError):
        results_table.read_values(path)


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# no table here\n")
    with pytest.raises(ValueError):
        results_table.update(readme, ["| a |"], "stamp")


def test_three_sigma_rows_count_at_their_corner_and_a_drawn_core_is_named():
    values = [("vout", "tt, 3sigma of 30 samples", 0.797, "schematic"),
              ("vout", "tt, 3sigma of 30 samples", 0.807, "schematic"),
              ("vout", "fast, 3sigma of 30 samples", 0.8125, "schematic")]
    lines = results_table.table([BAND], values, drawn=["budrail_error_amp"])
    assert "| vout | 0.775 to 0.825 V | 0.807 | 0.8125 at fast, 3sigma of 30 samples | met | extracted core |" in lines


def test_drawn_cells_of_the_project_configuration():
    assert set(results_table.drawn_cells(ROOT / "signoff" / "budrail.toml")) == {
        "budrail_reference", "budrail_error_amp", "budrail_well_bias"}


def test_model_rows_name_the_model_and_the_datasheet_gets_a_list_table(tmp_path):
    row = {"name": "model_noise", "figure": "model.noise_error_pct", "max": 20, "unit": "%"}
    lines = results_table.table([row], [("model_noise", "tt iload=0.01", 0.5, "schematic")],
                                drawn=["budrail_error_amp"])
    assert lines[-1] == "| model_noise | at most 20 % | 0.5 | 0.5 at tt iload=0.01 | met | model against the extracted core |"
    rst = results_table.rst_table(lines)
    assert rst[:5] == [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    assert "   * - model_noise" in rst and "     - model against the extracted core" in rst
    datasheet = tmp_path / "datasheet.rst"
    datasheet.write_text(f"Results\n\n{results_table.RST_BEGIN}\n{results_table.RST_END}\n\nmore\n")
    results_table.update(datasheet, rst, "stamp", results_table.RST_BEGIN, results_table.RST_END)
    text = datasheet.read_text()
    assert "stamp" in text and text.endswith("\nmore\n") and "   * - model_noise" in text
