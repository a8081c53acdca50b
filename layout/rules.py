#!/usr/bin/env python3
"""LU.b and wide-metal spacing of IHP SG13G2, measured on the flattened top cell of each GDS file."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Layers of libs.tech/klayout/tech/sg13g2.lyp (layer/datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# A drawn cell without these is not a cell we can judge
REQUIRED_LAYERS = {"Activ": ACTIV, "Metal1": METALS["Metal1"]}

# LU.b, rule_decks/feol/7_2_latchup.drc and sg13g2_tech_default.json (LU_b)
TIE_DISTANCE = 20.0

# The circle is an inscribed polygon with its corners rounded inwards, so a
# reported distance is an upper bound, at most 3 nm high at 20 um.
CIRCLE_SIDES = 256

SEARCH_STEPS = 40


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


# Wide-metal spacing from the kit's DRC deck, values from sg13g2_tech_default.json.
# M1.e and M1.f: rule_decks/beol/5_16_metal1.drc (M1_e, M1_e_w, M1_e_cr, M1_f...)
# Mn.e and Mn.f: rule_decks/beol/5_17_metaln.drc (Mn_e, Mn_e_w, Mn_e_cr, Mn_f...)
# TM2.bR: rule_decks/beol/5_25_topmetal2.drc (TM2_bR, TM2_bR_w, TM2_bR_cr)
WIDE_RULES = [WideRule("M1.e", "Metal1", 0.30, 1.0, 0.22), WideRule("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    WIDE_RULES.append(WideRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
    WIDE_RULES.append(WideRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60))
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# Neighbours up to this far beyond the required space are reported as figures
SEARCH_MARGIN = 5.0


class CheckError(Exception):
    pass


@dataclass
class Result:
    cell: str
    rule: str
    status: str  # pass, FAIL or none (nothing to measure)
    value: float | None
    limit: float
    where: tuple[float, float] | None
    text: str

    def line(self):
        return f"{self.cell:<22} {self.rule:<7} {self.status:<5} {self.text}"


# Reading

def load_cell(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError("no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"cannot read GDS ({error})") from error

    tops = layout.top_cells()
    if not tops:
        raise CheckError("no top cell")
    if len(tops) > 1:
        named = [cell for cell in tops if cell.name == path.stem]
        if len(named) != 1:
            names = ", ".join(cell.name for cell in tops)
            raise CheckError(f"several top cells ({names}) and none named {path.stem}")
        tops = named
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def um(value, dbu):
    return round(value * dbu, 4)


def place(box, dbu):
    center = box.center()
    return (um(center.x, dbu), um(center.y, dbu))


# LU.b

def latchup_regions(layout, top):
    activ = flat_region(layout, top, ACTIV)
    outside_wells = flat_region(layout, top, NWELL) + flat_region(layout, top, PWELL_BLOCK)

    # N+ is every Activ without pSD or nSD:block (nactiv in ihp-sg13g2.drc).
    # The n+ implant needs no drawn nSD on this kit.
    nplus = activ - flat_region(layout, top, PSD) - flat_region(layout, top, NSD_BLOCK)
    nplus = nplus - outside_wells

    # The deck takes any p+ Activ in the p-well as a tie. We also want a contact on it.
    ties = (activ & flat_region(layout, top, PSD)) - outside_wells
    ties = ties.overlapping(flat_region(layout, top, CONT))
    return nplus, ties


def circle(radius):
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


# Same as ties.minkowski_sum(circle), which takes seconds on a guard ring with
# holes. The tie itself plus one rounded stadium per edge takes milliseconds.
def grow(ties, radius):
    disk = circle(radius)
    grown = db.Region()
    for polygon in ties.each():
        grown.insert(polygon)
        for edge in polygon.each_edge():
            grown.insert(disk.minkowski_sum(edge, False))
    grown.merge()
    return grown


def uncovered(nplus, ties, radius):
    return nplus - grow(ties, radius)


# Grows the ties by a bisected radius until they cover every N+ point. Returns
# that radius in dbu and the N+ left over just below it. N+ and the ties never
# overlap (one lacks pSD, the other has it), so nothing is covered at zero.
def farthest_from_ties(nplus, ties, limit):
    bbox = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(bbox.width(), bbox.height())) + 2
    worst = nplus

    # Trying the limit first makes the verdict the coverage at exactly 20 um
    trial = limit if low < limit < high else (low + high) // 2
    for _ in range(SEARCH_STEPS):
        if high - low <= 1:
            break
        left = uncovered(nplus, ties, trial)
        if left.is_empty():
            high = trial
        else:
            low, worst = trial, left
        trial = (low + high) // 2
    else:
        raise CheckError(f"tie distance search did not settle between {low} and {high} dbu")
    return high, worst


def check_latchup(cell, layout, top):
    dbu = layout.dbu
    nplus, ties = latchup_regions(layout, top)
    if nplus.is_empty():
        return Result(cell, "LU.b", "none", None, TIE_DISTANCE, None, "no N+ Activ outside NWell")
    if ties.is_empty():
        where = place(nplus.bbox(), dbu)
        return Result(cell, "LU.b", "FAIL", math.inf, TIE_DISTANCE, where,
                      f"N+ Activ but no contacted substrate tie, N+ around {where}")

    limit = round(TIE_DISTANCE / dbu)
    distance, worst = farthest_from_ties(nplus, ties, limit)
    value = um(distance, dbu)
    piece = max(worst.each(), key=lambda polygon: polygon.area())
    where = place(piece.bbox(), dbu)
    status = "FAIL" if distance > limit else "pass"
    text = (f"farthest N+ point {value:.3f} um from a substrate tie (at most {TIE_DISTANCE:g} um) "
            f"at {where}")
    return Result(cell, "LU.b", status, value, TIE_DISTANCE, where, text)


# Wide-metal spacing

def check_wide(cell, layout, top, rule):
    dbu = layout.dbu
    metal = flat_region(layout, top, METALS[rule.layer])
    if metal.is_empty():
        return Result(cell, rule.name, "none", None, rule.space, None, f"no {rule.layer}")

    # TM2.bR leaves inductors out of the wide lines, as the deck does
    lines = metal - flat_region(layout, top, IND) if rule.layer == "TopMetal2" else metal

    # Shrinking and regrowing by half the width keeps the parts wider than the threshold
    half = round(rule.width / 2 / dbu)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return Result(cell, rule.name, "none", None, rule.space, None,
                      f"no {rule.layer} line wider than {rule.width:g} um")

    required = round(rule.space / dbu)
    window = round((rule.space + SEARCH_MARGIN) / dbu)
    # Shielding stays off. With it on, the gap between two lines that are both
    # wide is lost, because each wide edge hides behind its own metal edge. The
    # kit's deck has the same blind spot (M1.e, Mn.e, Mn.f, TM2.bR use this sep).
    pairs = metal.separation_check(wide, window, metrics=db.Metrics.Projection,
                                   min_projection=round(rule.run / dbu) + 1, shielded=False)
    if pairs.is_empty():
        return Result(cell, rule.name, "pass", None, rule.space, None,
                      f"no space under {rule.space + SEARCH_MARGIN:g} um beside a wide {rule.layer} line "
                      f"over a run above {rule.run:g} um")

    # Two facing wide lines give the same gap twice, once from each side
    found = {}
    for pair in pairs.each():
        key = tuple(sorted(tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))
                           for edge in (pair.first, pair.second)))
        found[key] = pair
    distances = [(pair.distance(), pair) for pair in found.values()]
    nearest, pair = min(distances, key=lambda item: item[0])
    violations = sum(1 for distance, _ in distances if distance < required)
    where = place(pair.bbox(), dbu)
    status = "FAIL" if violations else "pass"
    text = (f"smallest space {um(nearest, dbu):.3f} um beside a wide {rule.layer} line "
            f"(at least {rule.space:g} um) at {where}")
    if violations:
        text += f", narrow gaps: {violations}"
    return Result(cell, rule.name, status, um(nearest, dbu), rule.space, where, text)


def check_file(path):
    layout, top = load_cell(path)
    for name, layer in REQUIRED_LAYERS.items():
        if flat_region(layout, top, layer).is_empty():
            raise CheckError(f"cell {top.name} has no {name} ({layer[0]}/{layer[1]})")

    results = [check_latchup(top.name, layout, top)]
    results += [check_wide(top.name, layout, top, rule) for rule in WIDE_RULES]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check LU.b and the wide-metal spacing rules of SG13G2.",
        epilog="Exit status 0 when every rule holds, 1 on a violation, 2 when a file cannot be checked.")
    parser.add_argument("gds", nargs="+", help="GDS files, top cell of each checked flat")
    args = parser.parse_args(argv)

    failed = errors = 0
    for path in args.gds:
        try:
            results = check_file(path)
        except CheckError as error:
            print(f"error: {path}: {error}", file=sys.stderr)
            errors += 1
            continue
        except Exception as error:
            print(f"error: {path}: check failed ({type(error).__name__}: {error})", file=sys.stderr)
            errors += 1
            continue
        for result in results:
            print(result.line())
        failed += sum(result.status == "FAIL" for result in results)

    if errors:
        print(f"{errors} of {len(args.gds)} files could not be checked", file=sys.stderr)
        return 2
    if failed:
        print(f"{failed} rule violations", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
