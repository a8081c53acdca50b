#!/usr/bin/env python3
"""Draw the datasheet curves (doc/plots/*.png) from the runs of the last signoff run."""
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")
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
        keep = time > 30e-6
        axis.plot(1e6 * time[keep], vectors["v(vout)"][keep], STYLE[corner], label=corner)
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "budrail" / "spec")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        for draw in (psrr, load_step, startup, loop_gain):
            draw(args.runs, args.out)
    except (measure.MeasureError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
