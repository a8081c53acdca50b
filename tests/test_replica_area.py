import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "replica_area.py"

spec = importlib.util.spec_from_file_location("replica_area", SCRIPT)
replica_area = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = replica_area
spec.loader.exec_module(replica_area)

CELL = "replica_case"

# One replica unit drawn as the PCell draws w=4u l=0.13u ng=2, with strips of 0.34, 0.38 and 0.34 um.
# That is 2.12 um2 and 14.12 um of p+ on VIN, in a well of its own.
UNIT = [
    ((1, 0), (0, 0, 1.32, 2)),
    ((5, 0), (0.34, -0.2, 0.47, 2.2)),
    ((5, 0), (0.85, -0.2, 0.98, 2.2)),
    ((14, 0), (-0.2, -0.3, 1.52, 2.3)),
    ((31, 0), (-1, -1, 2.32, 3)),
    ((6, 0), (0.09, 0.92, 0.25, 1.08)),
    ((6, 0), (0.58, 0.92, 0.74, 1.08)),
    ((6, 0), (1.07, 0.92, 1.23, 1.08)),
    ((8, 0), (0.02, 0.85, 1.3, 1.15)),
]

FINGER = "sg13_lv_pmos w=2u l=0.13u"


def write_gds(path, label="VIN"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    for layer, (x1, y1, x2, y2) in UNIT:
        cell.shapes(layout.layer(*layer)).insert(db.Box(*(round(value * 1000) for value in (x1, y1, x2, y2))))
    cell.shapes(layout.layer(8, 25)).insert(db.Text(label, db.Trans(660, 1000)))
    layout.write(str(path))
    return path


def write_netlist(path, *devices):
    body = "\n".join(f"X{index} VIN VIN VIN WELL {FINGER} {params}" for index, params in enumerate(devices, 1))
    path.write_text(f"* {CELL}\n.subckt {CELL} VIN WELL\n{body}\n.ends {CELL}\n")
    return path


@pytest.fixture
def gds(tmp_path):
    return write_gds(tmp_path / f"{CELL}.gds")


def test_drawn_unit(gds):
    name, area, perimeter, fingers = replica_area.drawn(gds, "VIN")
    assert name == CELL
    assert area == pytest.approx(2.12)
    assert perimeter == pytest.approx(14.12)
    assert [finger.sides for finger in fingers] == [[(0.68, 4.68), (0.38, 2.38)]] * 2


def test_drawn_areas_pass(gds, tmp_path):
    netlist = write_netlist(tmp_path / "good.spice", *["as=0.68p ps=4.68u ad=0.38p pd=2.38u"] * 2)
    failed, lines = replica_area.check(gds, netlist, "VIN", tmp_path / "run")
    assert not failed
    assert "2.120 um2" in lines[2]


def test_twice_the_area_fails(gds, tmp_path):
    netlist = write_netlist(tmp_path / "double.spice", *["as=1.36p ps=4.68u ad=0.76p pd=2.38u"] * 2)
    failed, lines = replica_area.check(gds, netlist, "VIN", tmp_path / "run")
    assert failed
    assert "simulated/drawn 2.000" in lines[3]


def test_magic_areas_fail_until_declared(gds, tmp_path):
    # Magic's output for a finger with source and drain on one net. The kit's model then takes 1.36 um2 a finger.
    magic = write_netlist(tmp_path / "magic.spice", "ad=0.38p pd=2.38u as=0 ps=0", "ad=0.68p pd=4.68u as=0 ps=0")
    failed, _ = replica_area.check(gds, magic, "VIN", tmp_path / "magic")
    assert failed

    declared = tmp_path / "declared.spice"
    assert replica_area.declare(gds, magic, declared, "VIN") == 2
    failed, _ = replica_area.check(gds, declared, "VIN", tmp_path / "declared")
    assert not failed


def test_missing_netlist(gds, tmp_path):
    assert replica_area.main(["check", str(gds), str(tmp_path / "none.spice"), "--out", str(tmp_path / "run")]) == 2


def test_garbled_line(gds, tmp_path):
    netlist = write_netlist(tmp_path / "garbled.spice", "as=0.68p ps=4.68u ad=0.38p pd 2.38u")
    with pytest.raises(replica_area.CheckError, match="unparsed"):
        replica_area.check(gds, netlist, "VIN", tmp_path / "run")


def test_no_replica_in_gds(tmp_path):
    gds = write_gds(tmp_path / f"{CELL}.gds", label="VSS")
    with pytest.raises(replica_area.CheckError, match="no net labelled VIN"):
        replica_area.drawn(gds, "VIN")
