#!/usr/bin/env python3
"""Run one ngspice deck at a named corner of the kit, outside signoff."""
import argparse
import os
import re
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
    "tt_res_wcs": ("tt", 1.2, 27, "wcs"),
    "tt_res_bcs": ("tt", 1.2, 27, "bcs"),
}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def header(corner, params, seed):
    process, vdd, temp, passive = CORNERS[corner]
    diode = process if process in ("tt", "ss", "ff") else "tt"
    models = KIT / "models"
    lines = [
        f"* run at {corner}: {process}, {vdd} V, {temp} C, passives {passive}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        f".option seed={seed}",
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
    cells = sorted((ROOT / "spice").glob("budrail_*.spice"))
    return [f".include {path}" for path in cells if path.name not in "\n".join(text)]


def run(deck, corner, params, out, seed=1, timeout=1800, leaves=False, post=None):
    text = Path(deck).read_text().splitlines()
    out.mkdir(parents=True, exist_ok=True)
    body = [text[0]] + header(corner, dict(params), seed)
    body += leaf_includes(text) if leaves else []
    body += text[1:]
    # repeated at the end, as signoff does, so they win over the deck's own defaults
    end = next((index for index in range(len(body) - 1, -1, -1)
                if body[index].strip().lower() == ".end"), len(body))
    body[end:end] = [line for line in header(corner, dict(params), seed) if line.startswith(".param")]
    (out / "run.sp").write_text("\n".join(body) + "\n")
    (out / ".spiceinit").write_text(spiceinit())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True,
                            text=True, timeout=timeout)
    (out / "run.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    failed = result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M)
    if post and not failed:
        environment = dict(os.environ, SIGNOFF_DIR=str(out), SIGNOFF_CORNER=corner)
        measured = subprocess.run(post, shell=True, cwd=ROOT, capture_output=True, text=True,
                                  env=environment, timeout=300)
        (out / "post.log").write_text(measured.stdout + measured.stderr)
        for line in measured.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        failed = measured.returncode != 0
    return figures, bool(failed)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--param", action="append", default=[], help="name=value")
    parser.add_argument("--out", help="run folder (default build/ngrun/DECK/CORNER)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--post", help="command run after the deck, with SIGNOFF_DIR set")
    parser.add_argument("--leaves", action="store_true",
                        help="include every spice/budrail_*.spice leaf, as signoff supplies them")
    args = parser.parse_args()
    params = dict(item.split("=", 1) for item in args.param)
    out = Path(args.out) if args.out else ROOT / "build" / "ngrun" / Path(args.deck).stem / args.corner
    figures, failed = run(args.deck, args.corner, params, out, args.seed, leaves=args.leaves,
                           post=args.post)
    for name, value in figures.items():
        print(f"{args.corner} {name} = {value:.6g}")
    for name in ("post.log",):
        if failed and (out / name).is_file():
            sys.stderr.write((out / name).read_text())
    if failed or not figures:
        print(f"ngrun: {args.deck} failed at {args.corner}, see {out}/run.log", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
