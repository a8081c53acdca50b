#!/usr/bin/env python3
"""Write the results tables of README.md and the datasheet from the values of a signoff run."""
import argparse
import csv
import datetime
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results: written by tools/results_table.py, do not edit by hand -->"
END = "<!-- end of results -->"
RST_BEGIN = ".. results: written by tools/results_table.py, do not edit by hand"
RST_END = ".. end of results"
COLUMNS = ("row", "where", "value", "unit", "netlist")


def entries(configuration, key):
    """[[key]] tables of a configuration and the files it includes, in order."""
    data = tomllib.loads(Path(configuration).read_text())
    include = data.get("include")
    found = []
    for path in [include] if isinstance(include, str) else include or []:
        found += entries(ROOT / path, key)
    return found + data.get(key, [])


def drawn_cells(configuration):
    """Cells that a configuration simulates from their layout."""
    return [cell["name"] for cell in entries(configuration, "cell") if cell.get("layout")]


def corner_of(where):
    """Corner name at the start of a where field ("tt iload=0.01", "fast, 3sigma of 30 samples")."""
    return where.replace(",", " ").split()[0]


def source(netlist, drawn):
    """signoff calls a run "schematic" while any block is; with a drawn core that run has the core extracted."""
    return "extracted core" if drawn and netlist == "schematic" else netlist


# command benches that judge no netlist of the regulator, and what their figures come from
COMMAND_SOURCES = {"logic": "controller RTL in Icarus", "flow": "routed controller, slow and fast Liberty"}


def read_values(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
            raise ValueError(f"{path}: expected columns {', '.join(COLUMNS)}")
        values = []
        for number, record in enumerate(reader, start=2):
            try:
                values.append((record["row"], record["where"], float(record["value"]),
                               record["netlist"]))
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: cannot read {record}") from None
    return values


def margin(row, value):
    """Distance to the nearer limit, negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def worst(row, entries):
    """(value, where) with the least margin."""
    return min(((value, where) for where, value in entries), key=lambda item: margin(row, item[0]))


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']} {unit}".strip()
    return f"at most {row['max']} {unit}".strip()


def table(rows, values, drawn=()):
    lines = ["| Row | Limit | Typical | Worst corner | Status | Source |", "|---|---|---|---|---|---|"]
    for row in rows:
        entries = [(where, value) for name, where, value, _ in values if name == row["name"]]
        sources = sorted({source(netlist, drawn) for name, _, _, netlist in values if name == row["name"]})
        bench = row.get("figure", "").split(".")[0]
        if bench == "model":
            sources = [f"model against the {', '.join(sources)}"]
        elif bench in COMMAND_SOURCES:
            sources = [COMMAND_SOURCES[bench]]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if not entries:
            lines.append(f"| {name} | {limit_text(row)} | | | not measured | |")
            continue
        typical = [(where, value) for where, value in entries if corner_of(where) == "tt"]
        typical_text = f"{worst(row, typical)[0]:.4g}" if typical else ""
        value, where = worst(row, entries)
        met = all(margin(row, value) >= 0 for _, value in entries)
        lines.append(f"| {name} | {limit_text(row)} | {typical_text} | {value:.4g} at {where} | "
                     f"{'met' if met else 'missed'} | {', '.join(sources)} |")
    return lines


def rst_table(lines):
    """The same table as an reStructuredText list-table."""
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines if not line.startswith("|---")]
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        out += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return out


def update(document, lines, stamp, begin=BEGIN, end=END):
    text = Path(document).read_text()
    if begin not in text or end not in text:
        raise ValueError(f"{document}: no results markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    block = [begin, "", stamp, ""] + lines + ["", end]
    Path(document).write_text(head + "\n".join(block) + tail)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default="build/signoff/budrail/spec/values.csv")
    parser.add_argument("--config", default="signoff/budrail.toml")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    args = parser.parse_args()
    try:
        values = read_values(args.values)
        rows = entries(args.config, "spec")
        drawn = drawn_cells(args.config)
        when = datetime.datetime.fromtimestamp(Path(args.values).stat().st_mtime, datetime.timezone.utc)
        netlists = (f"with {', '.join(drawn)} simulated from their extracted layout and the other blocks "
                    "from their schematics" if drawn else "on the schematic netlists")
        stamp = (f"Figures from `signoff run {args.config}` on {when:%Y-%m-%d %H:%M} UTC, {netlists}. "
                 "Typical is the worst value at tt, and the worst corner is the value nearest to or "
                 "furthest past a limit (for a three-sigma row, mean plus or minus three sigma).")
        lines = table(rows, values, drawn)
        update(args.readme, lines, stamp)
        update(args.datasheet, rst_table(lines), stamp.replace("`", "``"), RST_BEGIN, RST_END)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
