import sys
from pathlib import Path

import numpy as np
import pytest

pytest.importorskip("matplotlib")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402
from measure import MeasureError  # noqa: E402


def well_run(runs, corner, temperature, forward, current, deck_temperature=None):
    folder = runs / "well_current" / f"{corner}_iload_0.01_temp_{temperature:.1f}"
    folder.mkdir(parents=True)
    deck = temperature if deck_temperature is None else deck_temperature
    (folder / "run.sp").write_text(f"* run\n.temp {deck:.1f}\n.param iload=0.01\n.end\n")
    (folder / "post.log").write_text(f"well_ua = {current}\nforward_v = {forward}\nreplica_na = 25\n")
    return folder


def stability_run(runs, corner, load, margin, gate_margin, crossover):
    folder = runs / "stability" / f"{corner}_iload_{load}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"pm_deg = {margin}\nugb_hz = {crossover}\n"
                                     f"gate_pm_deg = {gate_margin}\ngate_ugb_hz = 1e7\n")
    return folder


def temperature_sweep(runs):
    for corner, offset in zip(plots.CORNERS, (0.0, -0.01, 0.01)):
        for temperature in (85.0, -20.0, 27.0):
            well_run(runs, corner, temperature, 0.6 - 0.002 * temperature + offset, 0.15 + 0.001 * temperature)


def load_sweep(runs):
    for number, corner in enumerate(plots.CORNERS):
        for load in plots.LOADS:
            margin = 60 - number - 2 * np.log10(float(load) / 1e-4)
            stability_run(runs, corner, load, margin, margin + 3, 1e9 * float(load))


# post.log figures

def test_figures_are_read_by_name(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("pm_deg = 59.1787\n\nugb_hz = 1.7657e+07\n")
    assert plots.read_figures(path) == {"pm_deg": 59.1787, "ugb_hz": 1.7657e7}


@pytest.mark.parametrize("text", ["", "pm_deg = \n", "pm_deg 59\n", "measure.py stability: no vector v_x\n",
                                  "pm_deg = nan\n", " = 3\n"])
def test_garbled_figures_fail(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(MeasureError):
        plots.read_figures(path)


def test_missing_figures_fail(tmp_path):
    with pytest.raises(MeasureError):
        plots.read_figures(tmp_path / "post.log")


def test_deck_temperature_is_read(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt, 1.2 V, -20 C\n.temp -20.0\n.end\n")
    assert plots.run_temperature(tmp_path) == -20.0


@pytest.mark.parametrize("text", ["* run\n.end\n", ".temp 27\n.temp 85\n", ".temp hot\n"])
def test_deck_without_one_temperature_fails(tmp_path, text):
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(MeasureError):
        plots.run_temperature(tmp_path)


# temperature sweep of the well

def test_well_sweep_is_sorted_by_temperature(tmp_path):
    temperature_sweep(tmp_path)
    sweep = plots.well_sweep(tmp_path)
    assert list(sweep["tt"]["temp"]) == [-20.0, 27.0, 85.0]
    assert sweep["tt"]["forward_v"] == pytest.approx([0.64, 0.546, 0.43])
    assert sweep["fast"]["well_ua"][-1] == pytest.approx(0.235)
    assert plots.least(sweep, "forward_v", "temp") == pytest.approx((0.42, "slow", 85.0))


def test_well_sweep_without_a_corner_fails(tmp_path):
    for temperature in (-20.0, 85.0):
        well_run(tmp_path, "tt", temperature, 0.5, 0.2)
    with pytest.raises(MeasureError, match="slow"):
        plots.well_sweep(tmp_path)


def test_well_run_at_its_corner_temperature_fails(tmp_path):
    temperature_sweep(tmp_path)
    well_run(tmp_path, "slow", 45.0, 0.5, 0.2, deck_temperature=-20.0)
    with pytest.raises(MeasureError, match="ran at -20"):
        plots.well_sweep(tmp_path)


def test_well_run_without_a_figure_fails(tmp_path):
    temperature_sweep(tmp_path)
    folder = well_run(tmp_path, "fast", 45.0, 0.5, 0.2)
    (folder / "post.log").write_text("forward_v = 0.5\n")
    with pytest.raises(MeasureError, match="well_ua"):
        plots.well_sweep(tmp_path)


# margin against load

def test_least_margin_is_found(tmp_path):
    load_sweep(tmp_path)
    sweep = plots.margin_sweep(tmp_path)
    assert list(sweep["slow"]["load"]) == [float(load) for load in plots.LOADS]
    assert sweep["tt"]["ugb_hz"][-1] == pytest.approx(1e7)
    assert plots.least(sweep, "pm_deg", "load") == pytest.approx((54.0, "fast", 0.01))
    assert plots.least(sweep, "gate_pm_deg", "load") == pytest.approx((57.0, "fast", 0.01))


def test_margin_sweep_without_a_load_fails(tmp_path):
    load_sweep(tmp_path)
    (tmp_path / "stability" / "slow_iload_0.003" / "post.log").unlink()
    with pytest.raises(MeasureError, match="slow_iload_0.003"):
        plots.margin_sweep(tmp_path)


# drawings

def test_new_plots_are_written(tmp_path):
    runs = tmp_path / "runs"
    temperature_sweep(runs)
    load_sweep(runs)
    plots.well_temperature(runs, tmp_path)
    plots.margin_load(runs, tmp_path)
    assert (tmp_path / "well_temperature.png").stat().st_size > 0
    assert (tmp_path / "margin_load.png").stat().st_size > 0


def test_script_fails_on_missing_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["plots.py", "--runs", str(tmp_path / "none"), "--out", str(tmp_path),
                                      "margin_load", "well_temperature"])
    assert plots.main() == 1
    error = capsys.readouterr().err
    assert "margin_load" in error and "well_temperature" in error
    assert not list(tmp_path.glob("*.png"))


def test_script_refuses_an_unknown_plot(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["plots.py", "--out", str(tmp_path), "bode"])
    with pytest.raises(SystemExit):
        plots.main()
