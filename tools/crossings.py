#!/usr/bin/env python3
"""Short benches of every Budrail block at the crossings of the corner ranges, outside signoff."""
import argparse
import csv
import datetime
import itertools
import math
import os
import re
import shlex
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import ngrun  # noqa: E402

SIGNOFF = ROOT / "signoff" / "budrail.toml"
LIMITS = ROOT / "signoff" / "budrail.limits.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
MAX_JOBS = 3

# block benches, their parameter sets and the figures that show the block ran
BLOCKS = {
    "reference": ("benches/blocks/reference.sp", [{"ramp_us": 10}, {"ramp_us": 1000}],
                  ("iea_ua", "iwell_ua", "ivin_ua", "startup_ua", "ready_us")),
    "well_bias": ("benches/blocks/well_bias.sp", [{}],
                  ("vout_v", "vsg_v", "well_ua", "forward_v", "track_1k", "track_1meg")),
}



@dataclass
class Run:
    corner: str
    bench: str
    deck: str
    params: dict
    post: str | None = None
    rows: list = field(default_factory=list)
    required: tuple = ()
    minutes: float | None = None
    figures: list = field(default_factory=list)
    failure: str = ""

    @property
    def label(self):
        return "_".join([self.bench] + [f"{key}_{value}" for key, value in self.params.items()])

    @property
    def parameters(self):
        return " ".join(f"{key}={value}" for key, value in self.params.items())

    @property
    def block(self):
        return self.post is None


# rows and parameter sets

def as_list(value):
    return value if isinstance(value, list) else [value]


def expand(at):
    """Every parameter set that an `at` table asks for, a list meaning every value."""
    if not at:
        return [{}]
    keys = list(at)
    choices = itertools.product(*(as_list(at[key]) for key in keys))
    return [dict(zip(keys, values)) for values in choices]


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def parameter_sets(bench, rows):
    sets = []
    for row in rows:
        if bench_of(row) != bench or not row.get("at"):
            continue
        for params in expand(row["at"]):
            if params not in sets:
                sets.append(params)
    return sets or [{}]


def row_applies(row, params):
    return all(key in params and params[key] in as_list(values)
               for key, values in row.get("at", {}).items())


def plan(corners, benches, rows):
    runs = []
    for corner in corners:
        for bench in benches:
            name = bench["name"]
            own = [row for row in rows if bench_of(row) == name]
            for params in parameter_sets(name, own):
                applied = [row for row in own if row_applies(row, params)]
                required = tuple(dict.fromkeys(row["figure"].split(".", 1)[1] for row in applied))
                runs.append(Run(corner, name, bench["deck"], params, bench["post"], applied,
                                required, bench.get("minutes")))
        for name, (deck, sets, required) in BLOCKS.items():
            for params in sets:
                runs.append(Run(corner, name, deck, dict(params), required=required))
    return runs


# figures and judging

def read_figures(text, required):
    """Figure lines in order, repeats kept, and the reason a required figure is unusable."""
    figures = []
    garbled = []
    for line in text.splitlines():
        match = ngrun.FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if math.isfinite(number):
            figures.append((name, number))
        elif name in required:
            garbled.append(name)
    found = {name for name, _ in figures}
    problems = [f"{name} garbled" for name in dict.fromkeys(garbled)]
    problems += [f"{name} missing" for name in required
                 if name not in found and name not in garbled]
    return figures, "; ".join(problems)


def inside(value, row):
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def margin(value, row):
    sides = []
    if row.get("min") is not None:
        sides.append(value - row["min"])
    if row.get("max") is not None:
        sides.append(row["max"] - value)
    return min(sides) if sides else math.inf


def worst(values, row):
    return min(values, key=lambda value: margin(value, row))


def widen(row, locked):
    """A row given at every locked corner holds at the crossings as well."""
    if set(row.get("corners", ())) >= set(locked):
        return {key: value for key, value in row.items() if key != "corners"}
    return row


def scope(row, corner):
    if row.get("stretch"):
        return "stretch"
    if "corners" in row and corner not in row["corners"]:
        return "-".join(row["corners"]) + "-only"
    return ""


def verdict(value, row, corner):
    outcome = "pass" if inside(value, row) else "miss"
    return " ".join(part for part in (scope(row, corner), outcome) if part)


def judge(run):
    """CSV records of one finished run."""
    records = []
    base = {"corner": run.corner, "bench": run.bench, "parameters": run.parameters}
    for row in run.rows:
        name = row["figure"].split(".", 1)[1]
        values = [value for figure, value in run.figures if figure == name]
        for index, value in enumerate(values):
            note = f"value {index + 1} of {len(values)}" if len(values) > 1 else ""
            records.append(dict(base, row=row["name"], figure=row["figure"], value=value,
                                min=row.get("min"), max=row.get("max"),
                                verdict=verdict(value, row, run.corner), note=note))
    if run.block:
        for figure, value in run.figures:
            records.append(dict(base, row="", figure=f"{run.bench}.{figure}", value=value,
                                min=None, max=None, verdict="no limit", note=""))
    if run.failure:
        records.append(dict(base, row="", figure="", value=None, min=None, max=None,
                            verdict="failed", note=run.failure))
    return records


# running

def execute(run, out):
    folder = out / run.corner / run.label
    # a stale wrdata file would be measured as if this run had written it
    shutil.rmtree(folder, ignore_errors=True)
    timeout = 60 * run.minutes if run.minutes else 1800
    try:
        _, failed = ngrun.run(ROOT / run.deck, run.corner, run.params, folder, timeout=timeout,
                              leaves=not run.block, post=run.post)
        problem = "ngspice or the measurement exited with an error" if failed else ""
    except Exception as error:  # noqa: BLE001
        problem = f"{type(error).__name__}: {error}".splitlines()[0]
    source = folder / ("run.log" if run.block else "post.log")
    text = source.read_text() if source.is_file() else ""
    run.figures, unusable = read_figures(text, run.required)
    if problem and not text:
        unusable = ""
    elif run.block and not run.figures:
        unusable = unusable or "no figures printed"
    run.failure = "; ".join(part for part in (problem, unusable) if part)
    if run.failure:
        run.failure += f" (see {os.path.relpath(folder, ROOT)})"
    return run


# report

def fmt(value, digits=4):
    if value is None or value == "":
        return ""
    return f"{value:.{digits}g}" if isinstance(value, float) else str(value)


def limit_text(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f"at least {fmt(row['min'])}")
    if row.get("max") is not None:
        parts.append(f"at most {fmt(row['max'])}")
    unit = f" {row['unit']}" if row.get("unit") else ""
    return " and ".join(parts) + unit


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return text


def write_csv(records, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = ["corner", "bench", "parameters", "row", "figure", "value", "min", "max", "verdict",
               "note"]
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        for record in records:
            writer.writerow({key: fmt(record[key], 6) if key in ("value", "min", "max")
                             else record[key] for key in columns})


def misses(runs):
    lines = []
    for run in runs:
        for row in run.rows:
            name = row["figure"].split(".", 1)[1]
            values = [value for figure, value in run.figures if figure == name]
            if values and not all(inside(value, row) for value in values):
                value = worst(values, row)
                where = ""
                if len(values) > 1:
                    where = f" (value {values.index(value) + 1} of {len(values)})"
                lines.append((run, row, value, verdict(value, row, run.corner), where))
    return lines


def write_doc(runs, rows, corners, command, started, path):
    missed = misses(runs)
    failed = [run for run in runs if run.failure]
    benches = {run.bench for run in runs}
    unrun = [row for row in rows if bench_of(row) not in benches]

    text = [
        f"Generated by `{command}` on {started:%Y-%m-%d %H:%M} UTC; edits are overwritten by "
        "the next `make crossings`.",
        "",
        "# Corner crossings",
        "",
        "Signoff holds process, supply, temperature and passives together in its three corners "
        "(tt, slow and fast). The crossings below pair them in the other ways that the ranges "
        "allow (slow and hot, fast with a low supply, mixed NMOS and PMOS, passives against "
        "typical transistors), so a block that only stops working there is seen before the "
        "corners are closed. Every regulator bench of signoff/budrail.toml is run at each "
        "`at` value of its rows in signoff/budrail.limits.toml, and the two block benches are run "
        "as well.",
        "",
        "The figures are from the schematic netlists in spice/ with their estimated wiring "
        "capacitors, no extracted layout. Devices are nominal (seed 1), so the mismatch samples "
        "of the vout row are not repeated here. Stretch rows, and rows that the limits file "
        "gives for tt only, are judged for information and are not counted as misses. A run "
        "that fails to simulate or to measure is counted as failed and never as a pass.",
        "",
        "## Summary",
        "",
    ]
    summary = []
    for corner in corners:
        process, vdd, temp, passives = ngrun.CORNERS[corner]
        own = [run for run in runs if run.corner == corner]
        verdicts = [record["verdict"] for run in own for record in judge(run) if record["row"]]
        summary.append((corner, process, vdd, temp, passives, len(own),
                        sum(1 for run in own if run.failure), len(verdicts),
                        verdicts.count("miss"),
                        sum(1 for item in verdicts if item.endswith(" miss"))))
    text += table(["Corner", "Process", "VIN (V)", "Temperature (C)", "Passives", "Runs",
                   "Failed runs", "Values judged", "Misses", "Stretch or tt-only misses"], summary)

    text += ["", "## Misses", ""]
    if missed:
        text += ["Each line gives the worst value of a run against its row. Where a bench prints "
                 "a figure more than once (regulation at 0.1, 1 and 10 mA), the value is counted "
                 "in the order printed.", ""]
        text += table(["Corner", "Bench", "Parameters", "Row", "Worst value", "Limit", "Verdict"],
                      [(run.corner, run.bench, run.parameters or "-", row["name"],
                        fmt(value) + where, limit_text(row), result)
                       for run, row, value, result, where in missed])
    else:
        text.append("No row is missed at these corners.")

    text += ["", "## Failed runs", ""]
    if failed:
        text += table(["Corner", "Bench", "Parameters", "Reason"],
                      [(run.corner, run.bench, run.parameters or "-", run.failure)
                       for run in failed])
    else:
        text.append("Every run simulated and measured.")

    text += ["", "## Block figures", "",
             "The block benches have no rows in the limits file. Their figures are listed for "
             "comparison between corners (currents in uA, voltages in V, times in us).", ""]
    for name, (_, sets, _) in BLOCKS.items():
        for params in sets:
            own = {run.corner: run for run in runs
                   if run.bench == name and run.params == params}
            figures = list(dict.fromkeys(figure for run in own.values()
                                         for figure, _ in run.figures))
            label = " ".join([name] + [f"{key}={value}" for key, value in params.items()])
            text += [f"### {label}", ""]
            if not figures:
                text += ["No figures were printed at any corner.", ""]
                continue
            lines = []
            for figure in figures:
                cells = [figure]
                for corner in corners:
                    values = [value for key, value in own[corner].figures if key == figure]
                    cells.append(fmt(values[-1]) if values else "failed")
                lines.append(cells)
            text += table(["Figure"] + corners, lines) + [""]

    if unrun:
        text += ["## Rows without a bench", "",
                 "These rows name a bench that signoff/budrail.toml does not list, so they are "
                 "not run here.", ""]
        text += table(["Row", "Figure"], [(row["name"], row["figure"]) for row in unrun])
        text.append("")

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text).rstrip() + "\n")


# command line

def jobs_count(value):
    number = int(value)
    if not 1 <= number <= MAX_JOBS:
        raise argparse.ArgumentTypeError(f"between 1 and {MAX_JOBS}")
    return number


def crossing_corners(locked):
    return [name for name in ngrun.CORNERS if name not in locked]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    signoff = tomllib.loads(SIGNOFF.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    locked = [corner["name"] for corner in limits.get("corner", [])]
    crossings = crossing_corners(locked)

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="",
                        help="corners to run, comma or space separated "
                             f"(default {' '.join(crossings)})")
    parser.add_argument("--jobs", type=jobs_count, default=1,
                        help=f"ngspice runs at a time, at most {MAX_JOBS}")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)
    # the measurement runs from the project root, so SIGNOFF_DIR must not be relative
    args.out = args.out.resolve()

    corners = [name for name in re.split(r"[,\s]+", args.corners) if name] or crossings
    unknown = [name for name in corners if name not in ngrun.CORNERS]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}; ngrun knows {', '.join(ngrun.CORNERS)}")

    started = datetime.datetime.now(datetime.timezone.utc)
    command = " ".join(["python3", "tools/crossings.py"] + [shlex.quote(item) for item in argv])
    rows = [widen(row, locked) for row in limits.get("spec", [])]
    runs = plan(corners, signoff.get("bench", []), rows)

    # numpy in the measurement would otherwise start a thread per core
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ.setdefault(name, "1")

    print(f"crossings: {len(runs)} runs at {len(corners)} corners, {args.jobs} at a time")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for run in pool.map(lambda item: execute(item, args.out), runs):
            state = f"FAILED, {run.failure}" if run.failure else "ok"
            print(f"  {run.corner} {run.label}: {state}", flush=True)

    records = [record for run in runs for record in judge(run)]
    write_csv(records, args.out / "results.csv")
    write_doc(runs, rows, corners, command, started, args.doc)

    failed = sum(1 for run in runs if run.failure)
    missed = sum(1 for record in records if record["verdict"] == "miss")
    print(f"crossings: {missed} misses, {failed} failed runs; see {args.doc} and "
          f"{args.out / 'results.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
