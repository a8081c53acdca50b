import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import budrail_model as model  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQ = np.logspace(1, 8, 71)
BETA = 0.75


def loop(freq, amp_gm, amp_go, amp_c, pass_gm=0.1, pass_gds=5e-3, load=1 / 80):
    """A regulator of ideal parts: one-pole amplifier, pass transconductance, ideal divider."""
    count = freq.size
    full = lambda value: np.full(count, value, complex)  # noqa: E731
    amplifier = model.Block("amp", {("gate", "fb"): full(-amp_gm), ("gate", "vref"): full(amp_gm),
                                    ("gate", "gate"): amp_go + 2j * np.pi * freq * amp_c})
    array = model.Block("pass_array", {("vout", "gate"): full(pass_gm), ("vout", "vout"): full(pass_gds),
                                       ("vout", "well"): full(0.02),
                                 ("vout", "vin"): full(-(pass_gm + pass_gds))})
    divider = model.Block("divider", {("fb", "fb"): full(1.0), ("fb", "vout"): full(-BETA)})
    return [amplifier, array, divider, model.shunt("load", "vout", full(load)),
            model.shunt("vref_source", "vref", full(1e-4)), model.shunt("well", "well", full(1.0))]


def test_one_pole_loop_rejection():
    gm, go, c, pass_gm, pass_gds, load = 1e-3, 1e-6, 5e-12, 0.1, 5e-3, 1 / 80
    gain, _ = model.solve(loop(FREQ, gm, go, c), FREQ.size)
    amplifier = gm / (go + 2j * np.pi * FREQ * c)
    expected = (pass_gm + pass_gds) / (pass_gds + load + pass_gm * BETA * amplifier)
    assert np.allclose(gain, expected, rtol=1e-9)
    rejection = model.psrr_db(gain)
    assert rejection[0] == pytest.approx(-20 * np.log10(abs(expected[0])), abs=1e-6)
    assert rejection[0] > rejection[-1]


def test_amplifier_noise_sees_the_divider_noise_gain():
    _, to_vout = model.solve(loop(FREQ, 1e3, 1e-6, 0), FREQ.size)
    density = np.full(FREQ.size, 50e-9)
    output = model.noise_density(to_vout, [("gate", 1e3 * density)])
    assert output == pytest.approx(density / BETA, rel=1e-3)


def test_reference_resistor_noise_is_4ktr():
    assert model.resistor_noise(10e3, 26.85) == pytest.approx(np.sqrt(4 * 1.380649e-23 * 300 / 10e3))
    _, to_vout = model.solve(loop(FREQ, 1e3, 1e-6, 0), FREQ.size)
    output = model.noise_density(to_vout, [("vref", np.full(FREQ.size, model.resistor_noise(10e3, 26.85)))])
    assert output[0] == pytest.approx(12.871e-9 / BETA, rel=1e-3)


def test_uncorrelated_sources_add_in_power():
    _, to_vout = model.solve(loop(FREQ, 1e3, 1e-6, 0), FREQ.size)
    one = model.noise_density(to_vout, [("gate", np.full(FREQ.size, 3e-6))])
    two = model.noise_density(to_vout, [("gate", np.full(FREQ.size, 3e-6)), ("gate", np.full(FREQ.size, 4e-6))])
    assert two == pytest.approx(one * 5 / 3)


def test_output_resistance_of_the_loop():
    gm, go, pass_gm, pass_gds, load = 1e-3, 1e-6, 0.1, 5e-3, 1 / 80
    _, to_vout = model.solve(loop(FREQ, gm, go, 0, pass_gm, pass_gds, load), FREQ.size)
    expected = 1 / (pass_gds + load + pass_gm * BETA * gm / go)
    assert model.output_resistance(to_vout) == pytest.approx(expected, rel=1e-6)


def test_vout_falls_when_the_amplifier_pushes_the_gate_up():
    assert model.vout_dc(0.6, BETA, 0.0, 1e-3) == pytest.approx(0.8)
    assert model.vout_dc(0.6, BETA, 1e-6, 1e-3) == pytest.approx(0.599 / BETA)
    assert model.vout_dc(0.6, BETA, -1e-6, 1e-3) == pytest.approx(0.601 / BETA)


def simulator(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return bench.Simulator(tmp_path / "run", header, netlist, dict(bench.BENCH_GRID, vdd=1.2))


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        simulator(tmp_path).read("amp_op.txt")


def test_garbled_output_fails(tmp_path):
    sim = simulator(tmp_path)
    (sim.folder / "amp_op.txt").write_text(" Index   gate_a\n 0 not-a-number\n")
    with pytest.raises(MeasureError):
        sim.value("amp_op.txt", "gate_a")
    (sim.folder / "amp_op.txt").write_text(" Index   gate_a\n 0 1e-6\n")
    with pytest.raises(MeasureError):
        sim.value("amp_op.txt", "sense_v")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.Simulator(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", {})


def test_deck_value_must_be_given(tmp_path):
    with pytest.raises(bench.BenchError):
        simulator(tmp_path).run("pass_array", gate=0.6)


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_figures_pick_10khz_and_refuse_a_silent_regulator():
    result = {"freq": FREQ, "noise": np.full(FREQ.size, 90e-9), "supply_gain": np.full(FREQ.size, 0.1),
              "blocks": loop(FREQ, 1e-3, 1e-6, 5e-12), "vout": 0.8, "amp_gm": 1e-3, "output_resistance": 0.01}
    transistors = {"noise": np.where(FREQ < 9e3, 1e-6, 100e-9), "supply_gain": np.full(FREQ.size, 0.01),
                   "vout": 0.8}
    values = bench.figures(result, transistors)
    assert values["noise_error_pct"] == pytest.approx(10.0)
    assert values["model_psrr_1k_db"] == pytest.approx(20.0)
    assert values["transistor_psrr_1meg_db"] == pytest.approx(40.0)
    assert values["pass_gmb_ms"] == pytest.approx(20.0)
    transistors["noise"] = np.zeros(FREQ.size)
    with pytest.raises(bench.BenchError):
        bench.figures(result, transistors)


def instance(text, name):
    match = re.search(rf"^{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert match, name
    return match.group(1).split(";")[0].split()[-4:] if "sg13_lv" in match.group(1) else match.group(1).split()[-2:]


def test_stand_ins_have_the_sizes_of_the_devices_they_copy():
    decks = ROOT / "model" / "decks"
    amp = (ROOT / "spice" / "budrail_error_amp.spice").read_text()
    well = (ROOT / "spice" / "budrail_well_bias.spice").read_text()
    top = (ROOT / "spice" / "budrail.spice").read_text()
    reference = (decks / "reference.sp").read_text()
    assert instance(reference, "xmp_amp") == instance(amp, "XMPB")
    assert instance(reference, "xmp_well") == instance(well, "XMP_BIAS")
    assert instance((decks / "output.sp").read_text(), "xcout") == instance(top, "XCOUT")


def test_a_sweep_off_the_grid_fails(tmp_path):
    sim = simulator(tmp_path)
    grid = np.logspace(1, 8, 71)
    header = " frequency v(well) v(well)\n"
    (sim.folder / "well_noise.txt").write_text(header + "".join(f" {f:.8e} 1 0\n" for f in grid))
    freq, _ = sim.sweep("well_noise.txt")
    assert freq.size == 71
    (sim.folder / "well_noise.txt").write_text(header + "".join(f" {f:.8e} 1 0\n" for f in grid[:-1]))
    with pytest.raises(bench.BenchError):
        sim.sweep("well_noise.txt")
