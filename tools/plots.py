#!/usr/bin/env python3
"""Draw the datasheet curves (doc/plots/*.png) from the run folders of signoff."""
import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

sys.path.insert(0, str(ROOT / "tools"))
from model_records import read_record  # noqa: E402

CORNERS = ("tt", "slow", "fast")
LOADS = ("0.0001", "0.0003", "0.001", "0.003", "0.01")
STYLE = {"tt": "k-", "slow": "b--", "fast": "r-."}
NOTE = "extracted core, signoff run"


def figure():
    fig, axis = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    axis.grid(True, which="both", alpha=0.3)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"plots: wrote {path}")


def panels(count=2, width=6.0, **options):
    fig, axes = plt.subplots(1, count, figsize=(width, 3.4), dpi=100, **options)
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    return fig, axes


# figures that a post script printed

def read_figures(path):
    """The name = value lines of a post.log, as a dict."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not equals or not name.strip() or not math.isfinite(number):
            raise measure.MeasureError(f"{path}: cannot read {line.strip()!r}")
        figures[name.strip()] = number
    if not figures:
        raise measure.MeasureError(f"{path}: no figures")
    return figures


def figure_of(figures, name, path):
    if name not in figures:
        raise measure.MeasureError(f"{path}: no figure {name}")
    return figures[name]


def run_temperature(folder):
    """The .temp of a run's deck, which is what the simulator used."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise measure.MeasureError(f"{deck}: missing")
    found = re.findall(r"^\.temp\s+(\S+)", deck.read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise measure.MeasureError(f"{deck}: {len(found)} .temp lines, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise measure.MeasureError(f"{deck}: cannot read .temp {found[0]}") from None


def well_sweep(runs, corners=CORNERS):
    """Temperature, forward_v and well_ua of each corner, from runs/well_current/CORNER_iload_0.01_temp_T."""
    sweep = {}
    for corner in corners:
        prefix = f"{corner}_iload_0.01_temp_"
        folders = [folder for folder in (runs / "well_current").glob(prefix + "*")
                   if "_sample_" not in folder.name]
        if len(folders) < 2:
            raise measure.MeasureError(f"{runs / 'well_current'}: {len(folders)} runs of {prefix}*, "
                                       "a temperature sweep needs two or more")
        points = []
        for folder in folders:
            temperature = run_temperature(folder)
            named = folder.name[len(prefix):]
            try:
                same = math.isclose(float(named), temperature, abs_tol=1e-6)
            except ValueError:
                same = False
            if not same:
                raise measure.MeasureError(f"{folder}: ran at {temperature:g} C, not at the {named} of its name")
            log = folder / "post.log"
            figures = read_figures(log)
            points.append((temperature, figure_of(figures, "forward_v", log), figure_of(figures, "well_ua", log)))
        points.sort()
        sweep[corner] = {name: np.array(column) for name, column in zip(("temp", "forward_v", "well_ua"), zip(*points))}
    return sweep


def margin_sweep(runs, corners=CORNERS, loads=LOADS):
    """Load (A), pm_deg, gate_pm_deg and ugb_hz of each corner, from runs/stability/CORNER_iload_LOAD."""
    sweep = {}
    for corner in corners:
        columns = {"load": [], "pm_deg": [], "gate_pm_deg": [], "ugb_hz": []}
        for load in loads:
            log = runs / "stability" / f"{corner}_iload_{load}" / "post.log"
            figures = read_figures(log)
            columns["load"].append(float(load))
            for name in ("pm_deg", "gate_pm_deg", "ugb_hz"):
                columns[name].append(figure_of(figures, name, log))
        sweep[corner] = {name: np.array(values) for name, values in columns.items()}
    return sweep


def least(sweep, name, along):
    """(value, corner, point) of the smallest figure name over every corner, with its value of along."""
    found = None
    for corner, columns in sweep.items():
        index = int(np.argmin(columns[name]))
        value = float(columns[name][index])
        if found is None or value < found[0]:
            found = (value, corner, float(columns[along][index]))
    if found is None:
        raise measure.MeasureError(f"no {name} to compare")
    return found


def psrr(runs, out):
    fig, axis = figure()
    for corner in CORNERS:
        freq, vectors = measure.read_wrdata(runs / "psrr" / f"{corner}_iload_0.01" / "psrr.txt")
        axis.semilogx(freq, measure.rejection_db(vectors["v(vout)"], vectors["v(vin)"]),
                      STYLE[corner], label=corner)
    axis.axhline(20, color="grey", linewidth=0.8)
    axis.axvline(1e6, color="grey", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title(f"Supply rejection at 10 mA ({NOTE})", fontsize=9)
    axis.legend(fontsize=8)
    save(fig, out / "psrr.png")


def load_step(runs, out):
    fig, axis = figure()
    for corner in CORNERS:
        time, vectors = measure.read_wrdata(runs / "load_step" / corner / "load_step.txt")
        axis.plot(1e6 * time, vectors["v(vout)"], STYLE[corner], label=corner)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title(f"Load step 0.5 to 10 mA and back, 1 us edges ({NOTE})", fontsize=9)
    axis.legend(fontsize=8)
    save(fig, out / "load_step.png")


def startup(runs, out):
    fig, axis = figure()
    for corner in CORNERS:
        time, vectors = measure.read_wrdata(runs / "startup" / f"{corner}_ramp_us_10" / "startup.txt")
        axis.plot(1e6 * time, vectors["v(vout)"], STYLE[corner], label=f"VOUT {corner}")
        axis.plot(1e6 * time, vectors["v(vin)"], STYLE[corner], alpha=0.35)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(f"Start-up from a 10 us VIN ramp, 800 ohm load ({NOTE})", fontsize=9)
    axis.legend(fontsize=8)
    save(fig, out / "startup.png")


def loop_gain(runs, out):
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.0, 4.4), dpi=100, sharex=True)
    for load, style in (("0.0001", "k-"), ("0.01", "r-.")):
        folder = runs / "stability" / f"tt_iload_{load}"
        freq, run_a = measure.read_wrdata(folder / "outer_voltage.txt")
        _, run_b = measure.read_wrdata(folder / "outer_current.txt")
        gain = measure.tian_loop_gain(run_a["v_x"], run_a["i_x"], run_b["v_x"], run_b["i_x"])
        label = f"{1e3 * float(load):g} mA"
        magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), style, label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), style, label=label)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"Loop gain at FB, tt ({NOTE})", fontsize=9)
    magnitude.legend(fontsize=8)
    save(fig, out / "loop_gain.png")


def well_temperature(runs, out):
    sweep = well_sweep(runs)
    fig, (forward, current) = panels()
    for corner in CORNERS:
        forward.plot(sweep[corner]["temp"], sweep[corner]["forward_v"], STYLE[corner], marker=".", label=corner)
        current.plot(sweep[corner]["temp"], sweep[corner]["well_ua"], STYLE[corner], marker=".", label=corner)
    for level in (0.35, 0.75):
        forward.axhline(level, color="grey", linewidth=0.8)
    current.axhline(0.05, color="grey", linewidth=0.8)
    current.set_ylim(bottom=0)
    forward.set_ylabel("VIN - WELL (V)")
    current.set_ylabel("pass-well current (uA)")
    for axis in (forward, current):
        axis.set_xlabel("temperature (C)")
    forward.legend(fontsize=8)
    fig.suptitle("Well forward bias and current at 10 mA (extracted core, signoff sim over temperature)",
                 fontsize=9)
    save(fig, out / "well_temperature.png")


def margin_load(runs, out):
    sweep = margin_sweep(runs)
    fig, (margin, crossover) = panels()
    for corner in CORNERS:
        load_ma = 1e3 * sweep[corner]["load"]
        margin.semilogx(load_ma, sweep[corner]["pm_deg"], STYLE[corner], marker=".", label=corner)
        margin.semilogx(load_ma, sweep[corner]["gate_pm_deg"], STYLE[corner], alpha=0.35)
        crossover.loglog(load_ma, 1e-6 * sweep[corner]["ugb_hz"], STYLE[corner], marker=".", label=corner)
    margin.plot([], [], color="grey", alpha=0.35, label="at GATE")
    margin.axhline(45, color="grey", linewidth=0.8)
    value, corner, load = least(sweep, "pm_deg", "load")
    margin.annotate(f"{value:.1f} deg, {corner}", (1e3 * load, value), xytext=(8, -12),
                    textcoords="offset points", fontsize=8)
    margin.set_ylabel("phase margin (deg)")
    crossover.set_ylabel("crossover (MHz)")
    crossover.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
    crossover.yaxis.set_minor_formatter(ticker.NullFormatter())
    crossover.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    for axis in (margin, crossover):
        axis.set_xlabel("load (mA)")
        axis.xaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    margin.legend(fontsize=7, loc="lower right")
    fig.suptitle(f"Phase margin at FB and crossover against load ({NOTE})", fontsize=9)
    save(fig, out / "margin_load.png")


def model_records(runs, corner="tt", loads=("0.0001", "0.01")):
    return {load: read_record(runs / f"{corner}_iload_{load}" / "record.txt") for load in loads}


def psrr_model(runs, out):
    fig, axes = panels(3, 9.0, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        records = model_records(runs, corner, ("0.0001", "0.001", "0.01"))
        for (load, record), color in zip(records.items(), ("k", "b", "r")):
            band = record["frequency"] >= 10
            label = f"{1e3 * float(load):g} mA"
            axis.semilogx(record["frequency"][band], record["transistor_psrr_db"][band], color + "-",
                          label=f"transistors, {label}")
            axis.semilogx(record["frequency"][band], record["model_psrr_db"][band], color + ":", linewidth=2.0,
                          label=f"model, {label}")
        axis.axhline(0, color="grey", linewidth=0.8)
        axis.axhline(20, color="grey", linewidth=0.8)
        axis.axvline(1e6, color="grey", linewidth=0.8)
        axis.set_xlabel("frequency (Hz)")
        axis.set_title(corner, fontsize=9)
    axes[0].set_ylabel("PSRR (dB)")
    axes[0].legend(fontsize=6)
    fig.suptitle("Supply rejection, transistors against the model (extracted core, make model)", fontsize=9)
    save(fig, out / "psrr_model.png")


def noise_model(runs, out):
    fig, axis = figure()
    for (load, record), color in zip(model_records(runs).items(), ("k", "r")):
        band = record["frequency"] <= 10e6
        label = f"{1e3 * float(load):g} mA"
        axis.loglog(record["frequency"][band], 1e9 * record["transistor_noise"][band], color + "-",
                    label=f"transistors, {label}")
        axis.loglog(record["frequency"][band], 1e9 * record["model_noise"][band], color + ":", linewidth=2.5,
                    label=f"model, {label}")
    axis.axvline(10e3, color="grey", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("Output noise at tt, transistors against the model (extracted core, make model)",
                   fontsize=9)
    axis.legend(fontsize=7)
    save(fig, out / "noise_model.png")


DRAWINGS = {
    "psrr": psrr,
    "load_step": load_step,
    "startup": startup,
    "loop_gain": loop_gain,
    "margin_load": margin_load,
    "well_temperature": well_temperature,
    "psrr_model": psrr_model,
    "noise_model": noise_model,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "budrail" / "spec")
    parser.add_argument("--well-runs", type=Path,
                        help="run folder with the well_current sweep over temperature (default: --runs)")
    parser.add_argument("--records", type=Path, default=ROOT / "build" / "model_records" / "spec" / "model_records",
                        help="run folder of the model records (make model)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(DRAWINGS)} (default: all)")
    args = parser.parse_args()
    unknown = [name for name in args.plots if name not in DRAWINGS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")
    args.out.mkdir(parents=True, exist_ok=True)
    failed = False
    for name in args.plots or DRAWINGS:
        runs = args.runs
        if name == "well_temperature" and args.well_runs:
            runs = args.well_runs
        if name in ("psrr_model", "noise_model"):
            runs = args.records
        try:
            DRAWINGS[name](runs, args.out)
        except (measure.MeasureError, KeyError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
