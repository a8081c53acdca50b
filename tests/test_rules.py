import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = rules
spec.loader.exec_module(rules)

ACTIV, CONT, NSD_BLOCK, PSD, NWELL = (1, 0), (6, 0), (7, 21), (14, 0), (31, 0)
M1, M2, M3, TM2, IND = (8, 0), (10, 0), (30, 0), (134, 0), (27, 0)


def contacted_tie(x, y, size=1.0):
    box = (x, y, x + size, y + size)
    middle = (x + size / 2 - 0.08, y + size / 2 - 0.08, x + size / 2 + 0.08, y + size / 2 + 0.08)
    return [(ACTIV, box), (PSD, box), (CONT, middle)]


# Far from every test structure: one tie with its N+ close by, and the Metal1
# every cell must have.
BASE = contacted_tie(-100, -100) + [(ACTIV, (-97, -100, -96, -99)), (M1, (-100, -100, -99.8, -99.8))]


def write_gds(path, shapes, base=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(path.stem)
    for layer, (x1, y1, x2, y2) in (BASE if base else []) + shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.Box(*(round(value * 1000) for value in (x1, y1, x2, y2))))
    layout.write(str(path))
    return path


def check(tmp_path, shapes, name="case"):
    results = rules.check_file(write_gds(tmp_path / f"{name}.gds", shapes))
    return {result.rule: result for result in results}


def run_script(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, check=False)


# LU.b

@pytest.mark.parametrize("gap, status", [(19.0, "pass"), (21.0, "FAIL")])
def test_nplus_distance_to_tie(tmp_path, gap, status):
    nplus = (ACTIV, (gap, 0, gap + 1, 1))
    result = check(tmp_path, contacted_tie(0, 0) + [nplus])["LU.b"]
    assert result.status == status
    assert result.value == pytest.approx(gap, abs=0.005)
    assert result.where[0] == pytest.approx(gap + 1, abs=0.05)


def test_butted_tie(tmp_path):
    # one Activ, pSD over its left end only
    shapes = [(ACTIV, (0, 0, 4, 1)), (PSD, (0, 0, 1, 1)), (CONT, (0.42, 0.42, 0.58, 0.58))]
    result = check(tmp_path, shapes)["LU.b"]
    assert result.status == "pass"
    assert result.value == pytest.approx(3.0, abs=0.005)


def test_farthest_point_between_two_ties(tmp_path):
    # the farthest point is the middle of the bar, not one of its corners
    bar = (ACTIV, (1, 0, 40, 1))
    result = check(tmp_path, contacted_tie(0, 0) + contacted_tie(40, 0) + [bar])["LU.b"]
    assert result.status == "pass"
    assert result.value == pytest.approx(19.5, abs=0.005)
    assert result.where[0] == pytest.approx(20.5, abs=0.05)


def test_tie_ring_around_nplus(tmp_path):
    # a guard ring is one polygon with a hole, and the centre is farthest from it
    ring = [(-25, -25, 25, -24), (-25, 24, 25, 25), (-25, -24, -24, 24), (24, -24, 25, 24)]
    shapes = [(ACTIV, box) for box in ring] + [(PSD, box) for box in ring]
    shapes += [(CONT, (-0.08, 24.42, 0.08, 24.58)), (ACTIV, (-1, -1, 1, 1))]
    result = check(tmp_path, shapes)["LU.b"]
    assert result.status == "FAIL"
    assert result.value == pytest.approx(24.0, abs=0.005)
    assert result.where == pytest.approx((0, 0), abs=0.05)


@pytest.mark.parametrize("near_side", ["left", "right"])
def test_worst_nplus_in_both_orders(tmp_path, near_side):
    # N+ 15 um from the tie on one side and 21 um on the other
    near, far = 15.0, 21.0
    right_gap, left_gap = (near, far) if near_side == "right" else (far, near)
    shapes = contacted_tie(0, 0)
    shapes.append((ACTIV, (1 + right_gap - 1, 0, 1 + right_gap, 1)))
    shapes.append((ACTIV, (-left_gap, 0, -left_gap + 1, 1)))
    result = check(tmp_path, shapes)["LU.b"]
    assert result.status == "FAIL"
    assert result.value == pytest.approx(21.0, abs=0.005)
    assert (result.where[0] < 0) == (near_side == "right")


def test_uncontacted_tie_does_not_count(tmp_path):
    uncontacted = [(ACTIV, (3, 0, 4, 1)), (PSD, (3, 0, 4, 1))]
    nplus = (ACTIV, (5, 0, 6, 1))
    result = check(tmp_path, contacted_tie(-30, 0) + uncontacted + [nplus])["LU.b"]
    assert result.status == "FAIL"
    assert result.value == pytest.approx(35.0, abs=0.005)


def test_tie_in_nwell_does_not_count(tmp_path):
    well_tap = contacted_tie(3, 0) + [(NWELL, (2, -1, 5, 2))]
    nplus = (ACTIV, (7, 0, 8, 1))
    result = check(tmp_path, contacted_tie(-30, 0) + well_tap + [nplus])["LU.b"]
    assert result.status == "FAIL"
    assert result.value == pytest.approx(37.0, abs=0.005)


def test_activ_in_nwell_and_under_nsd_block_is_not_nplus(tmp_path):
    in_well = [(ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2))]
    blocked = [(ACTIV, (0, 40, 1, 41)), (NSD_BLOCK, (-1, 39, 2, 42))]
    nplus = (ACTIV, (5, 0, 6, 1))
    result = check(tmp_path, contacted_tie(0, 0) + in_well + blocked + [nplus])["LU.b"]
    assert result.status == "pass"
    assert result.value == pytest.approx(5.0, abs=0.005)


def test_nplus_without_any_tie_fails(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (M1, (0, 0, 1, 1))]
    results = rules.check_file(write_gds(tmp_path / "lonely.gds", shapes, base=False))
    latchup = {result.rule: result for result in results}["LU.b"]
    assert latchup.status == "FAIL"
    assert math.isinf(latchup.value)


# Wide-metal spacing

# A wide line along x and a neighbour above it that overhangs its right end,
# so the two run side by side for exactly `run`.
def wide_pair(layer, width, length, space, run=None, neighbour_width=0.2):
    run = length if run is None else run
    line = (layer, (0, 0, length, width))
    neighbour = (layer, (length - run, width + space, length + 5, width + space + neighbour_width))
    return [line, neighbour]


@pytest.mark.parametrize("space, status", [(0.23, "pass"), (0.21, "FAIL")])
def test_metal1_wide_line(tmp_path, space, status):
    result = check(tmp_path, wide_pair(M1, 0.5, 10, space))["M1.e"]
    assert result.status == status
    assert result.value == pytest.approx(space, abs=1e-6)
    assert result.where[1] == pytest.approx(0.5 + space / 2, abs=1e-3)


@pytest.mark.parametrize("width, status", [(0.30, "none"), (0.31, "FAIL")])
def test_narrow_line_needs_no_extra_space(tmp_path, width, status):
    results = check(tmp_path, wide_pair(M1, width, 10, 0.20))
    assert results["M1.e"].status == status
    assert results["M1.f"].status == "none"


@pytest.mark.parametrize("run, status", [(0.99, "pass"), (1.01, "FAIL")])
def test_parallel_run_around_one_micron(tmp_path, run, status):
    result = check(tmp_path, wide_pair(M1, 0.5, 10, 0.21, run=run))["M1.e"]
    assert result.status == status


def test_metal1_run_of_exactly_one_micron_passes(tmp_path):
    assert check(tmp_path, wide_pair(M1, 0.5, 10, 0.21, run=1.0))["M1.e"].status == "pass"


@pytest.mark.parametrize("space, status", [(0.24, "pass"), (0.23, "FAIL")])
def test_metal2_wide_line(tmp_path, space, status):
    result = check(tmp_path, wide_pair(M2, 0.4, 10, space))["M2.e"]
    assert result.status == status
    assert result.value == pytest.approx(space, abs=1e-6)


def test_metal2_width_threshold_is_not_metal1s(tmp_path):
    assert check(tmp_path, wide_pair(M2, 0.39, 10, 0.22))["M2.e"].status == "none"


@pytest.mark.parametrize("width, run, space, status", [
    (12.0, 20.0, 0.5, "FAIL"),
    (12.0, 20.0, 0.6, "pass"),
    (9.9, 20.0, 0.5, "none"),
    (12.0, 9.9, 0.5, "pass"),
    (12.0, 10.1, 0.5, "FAIL"),
])
def test_metal3_ten_micron_rule(tmp_path, width, run, space, status):
    results = check(tmp_path, wide_pair(M3, width, 30, space, run=run))
    assert results["M3.f"].status == status
    assert results["M3.e"].status == "pass"
    if status == "FAIL":
        assert results["M3.f"].value == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("width, run, space, status", [
    (6.0, 55.0, 4.5, "FAIL"),
    (6.0, 55.0, 5.0, "pass"),
    (6.0, 49.0, 4.5, "pass"),
    (4.9, 55.0, 4.5, "none"),
])
def test_topmetal2(tmp_path, width, run, space, status):
    result = check(tmp_path, wide_pair(TM2, width, 60, space, run=run, neighbour_width=2.0))["TM2.bR"]
    assert result.status == status


def test_topmetal2_inductor_is_not_a_wide_line(tmp_path):
    shapes = wide_pair(TM2, 6.0, 60, 4.5, neighbour_width=2.0) + [(IND, (-1, -1, 61, 6.1))]
    assert check(tmp_path, shapes)["TM2.bR"].status == "none"


@pytest.mark.parametrize("near_side", ["above", "below"])
@pytest.mark.parametrize("near, far, status", [(0.23, 0.25, "pass"), (0.20, 0.21, "FAIL")])
def test_smallest_space_in_both_orders(tmp_path, near_side, near, far, status):
    above, below = (near, far) if near_side == "above" else (far, near)
    shapes = [(M1, (0, 0, 10, 0.5)), (M1, (0, 0.5 + above, 10, 0.7 + above)), (M1, (0, -below - 0.2, 10, -below))]
    result = check(tmp_path, shapes)["M1.e"]
    assert result.status == status
    assert result.value == pytest.approx(near, abs=1e-6)
    assert (result.where[1] > 0.25) == (near_side == "above")
    if status == "FAIL":
        assert result.text.endswith("narrow gaps: 2")


def test_two_wide_lines_share_one_gap(tmp_path):
    shapes = [(M1, (0, 0, 10, 0.5)), (M1, (0, 0.71, 10, 1.21))]
    result = check(tmp_path, shapes)["M1.e"]
    assert result.status == "FAIL"
    assert result.value == pytest.approx(0.21, abs=1e-6)
    assert result.text.endswith("narrow gaps: 1")


# Inputs that cannot be checked

def test_missing_file(tmp_path):
    completed = run_script(tmp_path / "absent.gds")
    assert completed.returncode == 2
    assert "no such file" in completed.stderr


@pytest.mark.parametrize("content", [b"", b"not a GDS stream at all\n" * 20, bytes(range(256)) * 8])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    completed = run_script(path)
    assert completed.returncode == 2
    assert "error" in completed.stderr
    assert "pass" not in completed.stdout


def test_truncated_file(tmp_path):
    good = write_gds(tmp_path / "good.gds", wide_pair(M1, 0.5, 10, 0.23))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good.read_bytes()[:200])
    assert run_script(cut).returncode == 2


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    completed = run_script(path)
    assert completed.returncode == 2
    assert "no top cell" in completed.stderr


def two_top_cells(path, names):
    layout = db.Layout()
    for name in names:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*M1)).insert(db.Box(0, 0, 200, 200))
        cell.shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


def test_several_top_cells_take_the_file_name(tmp_path):
    path = two_top_cells(tmp_path / "core.gds", ["core", "spare"])
    layout, top = rules.load_cell(path)
    assert top.name == "core"

    completed = run_script(two_top_cells(tmp_path / "other.gds", ["core", "spare"]))
    assert completed.returncode == 2
    assert "several top cells" in completed.stderr


@pytest.mark.parametrize("missing", ["Activ", "Metal1"])
def test_cell_without_a_needed_layer(tmp_path, missing):
    shapes = [(M1, (0, 0, 1, 1))] if missing == "Activ" else contacted_tie(0, 0)
    completed = run_script(write_gds(tmp_path / "thin.gds", shapes, base=False))
    assert completed.returncode == 2
    assert f"no {missing}" in completed.stderr


def test_exit_status_and_lines(tmp_path):
    good = write_gds(tmp_path / "good.gds", wide_pair(M1, 0.5, 10, 0.23))
    bad = write_gds(tmp_path / "bad.gds", wide_pair(M1, 0.5, 10, 0.21))

    completed = run_script(good)
    assert completed.returncode == 0
    lines = completed.stdout.splitlines()
    assert len(lines) == 1 + len(rules.WIDE_RULES)
    assert all(line.startswith("good ") for line in lines)

    assert run_script(good, bad).returncode == 1
    assert run_script(bad, tmp_path / "absent.gds").returncode == 2
