#!/usr/bin/env python3
"""Run one ngspice deck at a named corner of the kit, outside signoff."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

# process, VIN, temperature, passives: the three locked corners, then the crossings
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "slow": ("ss", 1.08, -20, "wcs"),
    "fast": ("ff", 1.32, 85, "bcs"),
    "ss_hot_low": ("ss", 1.08, 85, "wcs"),
    "ff_cold_low": ("ff", 1.08, -20, "bcs"),
    "ff_hot_low": ("ff", 1.08, 85, "bcs"),
    "ss_cold_high": ("ss", 1.32, -20, "wcs"),
    "sf_hot_low": ("sf", 1.08, 85, "typ"),
    "fs_hot_low": ("fs", 1.08, 85, "typ"),
    "sf_cold_low": ("sf", 1.08, -20, "typ"),
    "fs_cold_low": ("fs", 1.08, -20, "typ"),
    "ss_hot_high": ("ss", 1.32, 85, "wcs"),
    "sf_hot_high": ("sf", 1.32, 85, "typ"),
    "fs_hot_high": ("fs", 1.32, 85, "typ"),
    "ff_cold_high": ("ff", 1.32, -20, "bcs"),
    "tt_res_wcs": ("tt", 1.2, 27, "wcs"),
    "tt_res_bcs": ("tt", 1.2, 27, "bcs"),
}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FAILURE = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted", re.I | re.M)

# the same options as signoff/budrail.toml's [spice] section
OPTIONS = ".option reltol=1e-4"


class RunError(Exception):
    pass


def header(corner, params, seed):
    process, vdd, temp, passive = CORNERS[corner]
    diode = process if process in ("tt", "ss", "ff") else "tt"
    models = KIT / "models"
    lines = [
        f"* run at {corner}: {process}, {vdd} V, {temp} C, passives {passive}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".lib {models}/cornerHBT.lib hbt_{passive}",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed}",
        OPTIONS,
        f".temp {temp}",
        f".param vdd={params.pop('vdd', vdd)}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return lines


def spiceinit():
    osdi = KIT / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def leaf_includes(text):
    """The leaf cells that signoff would supply, less those the deck includes itself."""
    included = {Path(line.split()[1]).name for line in text
                if line.strip().lower().startswith(".include") and len(line.split()) > 1}
    cells = sorted((ROOT / "spice").glob("budrail_*.spice"))
    return [f".include {path}" for path in cells if path.name not in included]


def parse_figures(text):
    """Every `name = number` line, in order; a figure that is not a finite number raises."""
    figures = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise RunError(f"figure {name} is not a number: {value}")
        number = float(value)
        if not math.isfinite(number):
            raise RunError(f"figure {name} is not finite: {value}")
        figures.append((name, number))
    return figures


def run(deck, corner, params, out, seed=1, timeout=1800, leaves=False, post=None):
    """Simulate deck at corner in a fresh folder out; returns (figures, failed)."""
    text = Path(deck).read_text().splitlines()
    out = Path(out).resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    body = [text[0]] + header(corner, dict(params), seed)
    body += leaf_includes(text) if leaves else []
    body += text[1:]
    # repeated at the end, as signoff does, so they win over the deck's own defaults
    end = next((index for index in range(len(body) - 1, -1, -1)
                if body[index].strip().lower() == ".end"), len(body))
    body[end:end] = [line for line in header(corner, dict(params), seed) if line.startswith(".param")]
    (out / "run.sp").write_text("\n".join(body) + "\n")
    (out / ".spiceinit").write_text(spiceinit())
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        (out / "run.log").write_text(f"ngspice timed out after {timeout} s\n")
        return [], True
    log = result.stdout + result.stderr
    (out / "run.log").write_text(log)
    failed = result.returncode != 0 or bool(FAILURE.search(log))
    try:
        figures = parse_figures(result.stdout)
    except RunError as error:
        (out / "run.log").write_text(log + f"\nngrun: {error}\n")
        return [], True
    if post and not failed:
        environment = dict(os.environ, SIGNOFF_DIR=str(out), SIGNOFF_CORNER=corner)
        try:
            measured = subprocess.run(post, shell=True, cwd=ROOT, capture_output=True, text=True,
                                      env=environment, timeout=300)
        except subprocess.TimeoutExpired:
            (out / "post.log").write_text("post timed out after 300 s\n")
            return figures, True
        (out / "post.log").write_text(measured.stdout + measured.stderr)
        try:
            figures += parse_figures(measured.stdout)
        except RunError as error:
            (out / "post.log").write_text(measured.stdout + measured.stderr + f"\nngrun: {error}\n")
            return figures, True
        failed = measured.returncode != 0
    return figures, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--param", action="append", default=[], help="name=value")
    parser.add_argument("--out", help="run folder (default build/ngrun/DECK/CORNER), emptied first")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--post", help="command run after the deck, with SIGNOFF_DIR set")
    parser.add_argument("--leaves", action="store_true",
                        help="include every spice/budrail_*.spice leaf, as signoff supplies them")
    args = parser.parse_args()
    params = dict(item.split("=", 1) for item in args.param)
    out = Path(args.out) if args.out else ROOT / "build" / "ngrun" / Path(args.deck).stem / args.corner
    figures, failed = run(args.deck, args.corner, params, out, args.seed, leaves=args.leaves,
                          post=args.post)
    for name, value in figures:
        print(f"{args.corner} {name} = {value:.6g}")
    if failed or not figures:
        for name in ("run.log", "post.log"):
            if (out / name).is_file() and name == "post.log":
                sys.stderr.write((out / name).read_text())
        print(f"ngrun: {args.deck} failed at {args.corner}, see {out}/run.log", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
