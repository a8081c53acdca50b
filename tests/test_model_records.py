import datetime
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import model_records  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQ = np.logspace(0, 8, 161)


def write(path, model_psrr, transistor_psrr, model_noise, transistor_noise):
    np.savetxt(path, np.column_stack([FREQ, model_psrr, transistor_psrr, model_noise, transistor_noise]),
               header=" ".join(model_records.COLUMNS), comments="")


def test_summary_of_a_known_record(tmp_path):
    # a dip of 3 dB at 1 MHz in the model and 5 dB at 2 MHz in the transistors, flat 100 nV/rtHz
    model_psrr = np.where(np.isclose(FREQ, 1e6), 3.0, 40.0)
    transistor_psrr = np.where(np.abs(FREQ - 2e6) < 0.1e6, 5.0, 40.0)
    write(tmp_path / "record.txt", model_psrr, transistor_psrr, np.full(FREQ.size, 100e-9), np.full(FREQ.size, 50e-9))
    row = model_records.summary(model_records.read_record(tmp_path / "record.txt"))
    assert row["least_model"] == pytest.approx(3.0)
    assert row["least_at"] == pytest.approx(1e6)
    assert row["least_transistors"] == pytest.approx(5.0)
    assert row["model_10k"] == pytest.approx(100e-9)
    assert row["model_rms"] == pytest.approx(100e-9 * np.sqrt(10e6 - 1), rel=1e-3)
    assert row["transistor_rms"] == pytest.approx(row["model_rms"] / 2, rel=1e-6)


def test_least_ignores_frequencies_below_10_hz(tmp_path):
    model_psrr = np.where(FREQ < 5, -10.0, 30.0)
    write(tmp_path / "record.txt", model_psrr, model_psrr, np.full(FREQ.size, 1e-9), np.full(FREQ.size, 1e-9))
    assert model_records.summary(model_records.read_record(tmp_path / "record.txt"))["least_model"] == 30.0


def test_garbled_or_missing_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        model_records.read_record(tmp_path / "record.txt")
    (tmp_path / "record.txt").write_text("frequency model_psrr_db\n1 2\n")
    with pytest.raises(MeasureError):
        model_records.read_record(tmp_path / "record.txt")
    (tmp_path / "record.txt").write_text(" ".join(model_records.COLUMNS) + "\n1 2 3 x 5\n2 2 3 4 5\n")
    with pytest.raises(MeasureError):
        model_records.read_record(tmp_path / "record.txt")


def test_a_failed_run_is_listed(tmp_path):
    good, bad = tmp_path / "tt_iload_0.01", tmp_path / "fast_iload_0.0001"
    good.mkdir()
    bad.mkdir()
    write(good / "record.txt", np.full(FREQ.size, 30.0), np.full(FREQ.size, 30.0),
          np.full(FREQ.size, 1e-9), np.full(FREQ.size, 1e-9))
    (good / "command.log").write_text("model_vout_v = 0.8012\ntransistor_vout_v = 0.8009\n")
    (bad / "command.log").write_text("model bench: the block operating point did not settle\n")
    text = model_records.report([tmp_path], "signoff sim", datetime.datetime(2026, 1, 1))
    assert "| tt | corner | 10 mA | 30.00 |" in text
    assert "| 0.8012 / 0.8009 |" in text
    assert "| fast | corner | 0.1 mA | failed: model bench: the block operating point did not settle |" in text
    with pytest.raises(MeasureError):
        model_records.report([tmp_path / "none"], "signoff sim", datetime.datetime(2026, 1, 1))


def test_temperature_runs_and_a_run_without_its_dc_figures(tmp_path):
    hot, silent = tmp_path / "tt_iload_0.001_temp_85", tmp_path / "tt_iload_0.001_temp_-20"
    for folder in (hot, silent):
        folder.mkdir()
        write(folder / "record.txt", np.full(FREQ.size, 30.0), np.full(FREQ.size, 30.0),
              np.full(FREQ.size, 1e-9), np.full(FREQ.size, 1e-9))
    (hot / "command.log").write_text("model_vout_v = 0.8040\ntransistor_vout_v = 0.8031\n")
    (silent / "command.log").write_text("model_vout_v = 0.8040\n")
    text = model_records.report([tmp_path], "signoff sim", datetime.datetime(2026, 1, 1))
    assert "| tt | 85 | 1 mA | 30.00 |" in text
    assert "| 0.8040 / 0.8031 |" in text
    assert "| tt | -20 | 1 mA | failed:" in text
