#!/usr/bin/env python3
"""gm/ID tables of the kit devices: conversion of the sweep output, reading and lookups."""
import argparse
import bisect
import csv
import math
import sys
from pathlib import Path

# l and w in um, currents in A, conductances in S, capacitances in F. For the
# PMOS every voltage is sign-flipped (vgs is VSG, vds is VSD, vsb is VBS), so
# a negative vsb is a forward-biased well on both device types.
COLUMNS = ("l", "w", "vds", "vsb", "vgs", "id", "gm", "gds", "gmb",
           "cgg", "cgs", "cgd", "vth", "vdsat")

# column order of sweep.dat as written by design/gmid_*.sp, after the sweep scale
RAW_COLUMNS = ("l", "vds", "vsb", "vgs", "id", "gm", "gds", "gmb",
               "cgg", "cgs", "cgd", "vth", "vdsat")

SWEEP_WIDTH = 10.0
GRID_TOLERANCE = 1e-9


class Table:
    """Rows of one device type at one corner, grouped into VGS curves."""

    def __init__(self, path, rows):
        self.path = path
        self.curves = {}
        for row in rows:
            key = (row["l"], row["vds"], row["vsb"])
            self.curves.setdefault(key, []).append(row)
        for curve in self.curves.values():
            curve.sort(key=lambda row: row["vgs"])
        self.lengths = sorted({key[0] for key in self.curves})
        self.drain_voltages = sorted({key[1] for key in self.curves})
        self.body_voltages = sorted({key[2] for key in self.curves})

    def curve(self, l, vds, vsb):
        key = (nearest(self.lengths, l), nearest(self.drain_voltages, vds),
               nearest(self.body_voltages, vsb))
        if key not in self.curves:
            raise ValueError(f"{self.path}: no curve at L {key[0]}, VDS {key[1]}, VSB {key[2]}")
        return key, self.curves[key]


def nearest(grid, value):
    """Grid value closest to value. An exact midpoint goes to the smaller one."""
    best = grid[0]
    for point in grid[1:]:
        if abs(point - value) < abs(best - value) - GRID_TOLERANCE:
            best = point
    return best


def finite_number(text, where, name):
    """The float in text, or ValueError naming where and what."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {name} is not finite: {text!r}")
    return value


def read_table(path):
    path = Path(path)
    with open(path, newline="") as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise ValueError(f"{path}:1: empty file")

    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path}:1: missing column {', '.join(missing)}")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}:1: repeated column in header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        row = {}
        for name, field in zip(header, fields):
            row[name] = finite_number(field, f"{path}:{number}", name)
        if row["w"] <= 0:
            raise ValueError(f"{path}:{number}: width must be positive")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}:2: no data rows")
    return Table(path, rows)


def table_path(folder, kind, corner):
    return Path(folder) / f"{kind}_{corner}.csv"


def convert(raw_path, csv_path, width=SWEEP_WIDTH):
    raw_path = Path(raw_path)
    rows = []
    with open(raw_path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != len(RAW_COLUMNS) + 1:
                raise ValueError(f"{raw_path}:{number}: {len(fields)} fields, expected {len(RAW_COLUMNS) + 1}")
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise ValueError(f"{raw_path}:{number}: not a number") from None
            row = dict(zip(RAW_COLUMNS, values))
            row["w"] = width
            rows.append(row)
    if not rows:
        raise ValueError(f"{raw_path}:1: empty sweep output")

    Path(csv_path).parent.mkdir(parents=True, exist_ok=True)
    with open(csv_path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row[name]:.6g}" for name in COLUMNS])
    return len(rows)


def falling_branch(curve):
    """The part of a curve where gm/ID falls with VGS, from its peak upward."""
    ratios = [row["gm"] / row["id"] if row["id"] > 0 else 0.0 for row in curve]
    start = max(range(len(ratios)), key=lambda index: ratios[index])
    branch = [(ratios[start], curve[start])]
    for ratio, row in zip(ratios[start + 1:], curve[start + 1:]):
        if ratio >= branch[-1][0]:
            break
        branch.append((ratio, row))
    return branch


def at_gmid(table, l, vds, vsb, gmid):
    """Operating point at a gm/ID, with currents, conductances and cgg per um of width."""
    key, curve = table.curve(l, vds, vsb)
    branch = falling_branch(curve)
    if len(branch) < 2:
        raise ValueError(f"{table.path}: gm/ID does not fall with VGS at L {key[0]}, VDS {key[1]}, VSB {key[2]}")
    low, high = branch[-1][0], branch[0][0]
    if not low <= gmid <= high:
        raise ValueError(f"{table.path}: gm/ID {gmid} outside {low:.3g} to {high:.3g} "
                         f"at L {key[0]}, VDS {key[1]}, VSB {key[2]}")

    # the branch falls, so search it as a rising list
    ratios = [-ratio for ratio, _ in branch]
    index = min(max(bisect.bisect_left(ratios, -gmid), 1), len(branch) - 1)
    (ratio_a, row_a), (ratio_b, row_b) = branch[index - 1], branch[index]
    fraction = (gmid - ratio_a) / (ratio_b - ratio_a)

    def blend(name):
        return row_a[name] + fraction * (row_b[name] - row_a[name])

    width = row_a["w"]
    current = blend("id")
    return {
        "l": key[0], "vds": key[1], "vsb": key[2], "gmid": gmid,
        "vgs": blend("vgs"),
        "id_per_um": current / width,
        "gm_per_um": gmid * current / width,
        "gds_per_um": blend("gds") / width,
        "gmb_per_um": blend("gmb") / width,
        "cgg_per_um": blend("cgg") / width,
        "vth": blend("vth"),
        "vdsat": blend("vdsat"),
    }


def gmid_at_vgs(table, l, vds, vsb, vgs):
    key, curve = table.curve(l, vds, vsb)
    gates = [row["vgs"] for row in curve]
    if not gates[0] <= vgs <= gates[-1]:
        raise ValueError(f"{table.path}: VGS {vgs} outside {gates[0]} to {gates[-1]}")
    index = min(max(bisect.bisect_left(gates, vgs), 1), len(curve) - 1)
    row_a, row_b = curve[index - 1], curve[index]
    fraction = (vgs - row_a["vgs"]) / (row_b["vgs"] - row_a["vgs"])
    ratio_a = row_a["gm"] / row_a["id"]
    ratio_b = row_b["gm"] / row_b["id"]
    return ratio_a + fraction * (ratio_b - ratio_a)


def gmid_at_density(table, l, vds, vsb, id_per_um):
    """gm/ID on the falling branch at a current per um of width."""
    key, curve = table.curve(l, vds, vsb)
    branch = falling_branch(curve)
    densities = [row["id"] / row["w"] for _, row in branch]
    if len(branch) < 2 or not densities[0] <= id_per_um <= densities[-1]:
        raise ValueError(f"{table.path}: {id_per_um:.3g} A/um outside the falling branch "
                         f"at L {key[0]}, VDS {key[1]}, VSB {key[2]}")
    index = min(max(bisect.bisect_left(densities, id_per_um), 1), len(branch) - 1)
    fraction = (id_per_um - densities[index - 1]) / (densities[index] - densities[index - 1])
    return branch[index - 1][0] + fraction * (branch[index][0] - branch[index - 1][0])


def round_up(width, step=0.01):
    # Strip float noise first so an exact 20.00 is not rounded up to 20.01.
    return math.ceil(round(width / step, 6)) * step


def width_for(table, current, gmid, l, vds, vsb):
    point = at_gmid(table, l, vds, vsb, gmid)
    return round(round_up(current / point["id_per_um"]), 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("convert", help="sweep.dat to a CSV table")
    command.add_argument("raw")
    command.add_argument("csv")
    command.add_argument("--width", type=float, default=SWEEP_WIDTH, help="swept width in um")
    args = parser.parse_args()

    count = convert(args.raw, args.csv, args.width)
    read_table(args.csv)
    print(f"{args.csv}: {count} rows", file=sys.stderr)


if __name__ == "__main__":
    main()
