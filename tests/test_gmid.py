"""Tests of the gm/ID table reader and lookups on a small hand-made table."""
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import gmid  # noqa: E402
import op_points  # noqa: E402
import size  # noqa: E402

SMALL = ROOT / "tests" / "cases" / "gmid_small.csv"

# Every curve of the small table is the base curve below times a scale of
# 1 or 0.5 for L 0.5 or 1, 1 or 1.25 for VDS 0.1 or 0.3, and 1 or 2 for VSB 0
# or -0.4. The base curve has id 1, 2, 4, 8 uA at VGS 0.3 to 0.6, gm/ID 20,
# 15, 10, 5, gds = 2 * id and W = 10 um.


def scale(l, vds, vsb):
    return {0.5: 1.0, 1.0: 0.5}[l] * {0.1: 1.0, 0.3: 1.25}[vds] * {0.0: 1.0, -0.4: 2.0}[vsb]


class TableCase(unittest.TestCase):
    def setUp(self):
        self.table = gmid.read_table(SMALL)
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        path = Path(self.folder.name) / "table.csv"
        path.write_text(text)
        return path


class ReaderTest(TableCase):
    def test_grid(self):
        self.assertEqual(len(self.table.curves), 8)
        self.assertEqual(self.table.lengths, [0.5, 1.0])
        self.assertEqual(self.table.drain_voltages, [0.1, 0.3])
        self.assertEqual(self.table.body_voltages, [-0.4, 0.0])

    def test_columns_by_name(self):
        _, curve = self.table.curve(0.5, 0.1, 0)
        row = curve[1]
        self.assertEqual(row["vgs"], 0.4)
        self.assertEqual(row["id"], 2e-6)
        self.assertEqual(row["gm"], 3e-5)
        self.assertEqual(row["gds"], 4e-6)
        self.assertEqual(row["cgg"], 1.1e-14)

    def test_missing_column(self):
        lines = SMALL.read_text().splitlines()
        header = lines[0].split(",")
        drop = header.index("gds")
        text = "\n".join(",".join(field for index, field in enumerate(line.split(",")) if index != drop)
                         for line in lines)
        with self.assertRaisesRegex(ValueError, r"table\.csv:1: missing column gds"):
            gmid.read_table(self.write(text + "\n"))

    def test_garbled_number(self):
        lines = SMALL.read_text().splitlines()
        lines[2] = lines[2].replace("2e-06", "2e-0x6", 1)
        with self.assertRaisesRegex(ValueError, r"table\.csv:3: id is not a number"):
            gmid.read_table(self.write("\n".join(lines) + "\n"))

    def test_short_row(self):
        lines = SMALL.read_text().splitlines()
        lines[4] = lines[4].rsplit(",", 1)[0]
        with self.assertRaisesRegex(ValueError, r"table\.csv:5: 13 fields"):
            gmid.read_table(self.write("\n".join(lines) + "\n"))

    def test_empty_file(self):
        with self.assertRaisesRegex(ValueError, r"table\.csv:1: empty file"):
            gmid.read_table(self.write(""))

    def test_header_only(self):
        with self.assertRaisesRegex(ValueError, r"no data rows"):
            gmid.read_table(self.write(SMALL.read_text().splitlines()[0] + "\n"))


class LookupTest(TableCase):
    def test_between_points(self):
        point = gmid.at_gmid(self.table, 0.5, 0.1, 0, 12.5)
        self.assertAlmostEqual(point["vgs"], 0.45, places=12)
        self.assertAlmostEqual(point["id_per_um"] * 1e6, 0.3, places=12)
        self.assertAlmostEqual(point["gm_per_um"] * 1e6, 3.75, places=12)
        self.assertAlmostEqual(point["gds_per_um"] * 1e6, 0.6, places=12)
        self.assertAlmostEqual(point["gmb_per_um"] * 1e6, 0.7, places=12)
        self.assertAlmostEqual(point["cgg_per_um"] * 1e15, 1.15, places=12)
        self.assertAlmostEqual(point["vdsat"], 0.10, places=12)
        self.assertAlmostEqual(point["vth"], 0.3, places=12)

    def test_on_a_point(self):
        point = gmid.at_gmid(self.table, 1.0, 0.3, -0.4, 10)
        self.assertEqual((point["l"], point["vds"], point["vsb"]), (1.0, 0.3, -0.4))
        self.assertAlmostEqual(point["vgs"], 0.5, places=12)
        self.assertAlmostEqual(point["id_per_um"] * 1e6, 0.4 * 1.25, places=12)
        self.assertAlmostEqual(point["vdsat"], 0.12, places=12)

    def test_outside_range(self):
        for value in (4.9, 20.1):
            with self.assertRaises(ValueError):
                gmid.at_gmid(self.table, 0.5, 0.1, 0, value)

    def test_gmid_at_vgs(self):
        self.assertAlmostEqual(gmid.gmid_at_vgs(self.table, 0.5, 0.1, 0, 0.45), 12.5, places=9)
        self.assertAlmostEqual(gmid.gmid_at_vgs(self.table, 0.5, 0.1, 0, 0.35), 17.5, places=9)
        self.assertAlmostEqual(gmid.gmid_at_vgs(self.table, 0.5, 0.1, 0, 0.6), 5.0, places=9)
        with self.assertRaises(ValueError):
            gmid.gmid_at_vgs(self.table, 0.5, 0.1, 0, 0.65)

    def test_gmid_at_density(self):
        self.assertAlmostEqual(gmid.gmid_at_density(self.table, 0.5, 0.1, 0, 0.3e-6), 12.5, places=9)
        self.assertAlmostEqual(gmid.gmid_at_density(self.table, 0.5, 0.1, 0, 0.8e-6), 5.0, places=9)
        with self.assertRaises(ValueError):
            gmid.gmid_at_density(self.table, 0.5, 0.1, 0, 0.9e-6)

    def test_width(self):
        self.assertEqual(gmid.width_for(self.table, 6e-6, 12.5, 0.5, 0.1, 0), 20.0)
        self.assertEqual(gmid.width_for(self.table, 5e-6, 12.5, 0.5, 0.1, 0), 16.67)
        self.assertEqual(gmid.width_for(self.table, 6e-6, 12.5, 1.0, 0.3, -0.4), 16.0)
        self.assertEqual(gmid.width_for(self.table, 1e-6, 20, 1.0, 0.1, 0), 20.0)


class NearestTest(TableCase):
    def base_current(self, l, vds, vsb):
        return gmid.at_gmid(self.table, l, vds, vsb, 20)["id_per_um"] * 10 * 1e6

    def test_length(self):
        self.assertAlmostEqual(self.base_current(0.74, 0.1, 0), scale(0.5, 0.1, 0.0), places=12)
        self.assertAlmostEqual(self.base_current(0.76, 0.1, 0), scale(1.0, 0.1, 0.0), places=12)

    def test_drain(self):
        self.assertAlmostEqual(self.base_current(0.5, 0.19, 0), scale(0.5, 0.1, 0.0), places=12)
        self.assertAlmostEqual(self.base_current(0.5, 0.21, 0), scale(0.5, 0.3, 0.0), places=12)

    def test_body(self):
        self.assertAlmostEqual(self.base_current(0.5, 0.1, -0.19), scale(0.5, 0.1, 0.0), places=12)
        self.assertAlmostEqual(self.base_current(0.5, 0.1, -0.21), scale(0.5, 0.1, -0.4), places=12)

    def test_midpoint_goes_low(self):
        self.assertEqual(gmid.nearest([0.1, 0.2], 0.15), 0.1)
        self.assertEqual(gmid.nearest([-0.4, 0.0], -0.2), -0.4)
        self.assertEqual(gmid.nearest([0.1, 0.2], 0.1500001), 0.2)


class BranchTest(unittest.TestCase):
    def test_peak_and_end(self):
        # gm/ID rises at the bottom of the sweep and flattens at the top
        ratios = [18, 21, 20, 12, 6, 6, 5]
        curve = [{"vgs": 0.1 * index, "id": 1e-6, "gm": ratio * 1e-6} for index, ratio in enumerate(ratios)]
        branch = gmid.falling_branch(curve)
        self.assertEqual([round(ratio, 9) for ratio, _ in branch], [21, 20, 12, 6])


class ConvertTest(TableCase):
    def test_round_trip(self):
        raw = Path(self.folder.name) / "sweep.dat"
        values = [0.13, 0.15, -0.58, 0.4, 2e-6, 3e-5, 1e-6, 5e-6, 1e-15, 6e-16, 2e-16, 0.32, 0.18]
        raw.write_text(" ".join(f"{value:.10e}" for value in [-0.4] + values) + "\n")
        out = Path(self.folder.name) / "pmos_tt.csv"
        self.assertEqual(gmid.convert(raw, out), 1)
        table = gmid.read_table(out)
        row = table.curves[0.13, 0.15, -0.58][0]
        self.assertEqual(row["w"], 10.0)
        self.assertEqual(row["vgs"], 0.4)
        self.assertEqual(row["gm"], 3e-5)
        self.assertEqual(row["gds"], 1e-6)
        self.assertEqual(row["vdsat"], 0.18)

    def test_bad_line(self):
        raw = Path(self.folder.name) / "sweep.dat"
        raw.write_text("0 1 2\n")
        with self.assertRaisesRegex(ValueError, r"sweep\.dat:1: 3 fields"):
            gmid.convert(raw, Path(self.folder.name) / "out.csv")


class NetlistTest(unittest.TestCase):
    def test_known_line(self):
        line = "XMP VOUT GATE VIN WELL sg13_lv_pmos w=4u l=0.13u ng=2 m=125 ; pass units"
        device = size.parse_transistor(line, "pass_array")
        self.assertEqual(device.block, "pass_array")
        self.assertEqual(device.name, "XMP")
        self.assertEqual(device.kind, "pmos")
        self.assertEqual((device.drain, device.gate, device.source, device.body), ("VOUT", "GATE", "VIN", "WELL"))
        self.assertEqual((device.width, device.length, device.fingers, device.multiplier), (4.0, 0.13, 2, 125))
        self.assertEqual(size.drawn_width(device), 500.0)

    def test_defaults(self):
        device = size.parse_transistor("xm1 d g s b sg13_lv_nmos w=0.5u l=8e-6")
        self.assertEqual((device.kind, device.width, device.length, device.fingers, device.multiplier),
                         ("nmos", 0.5, 8.0, 1, 1))

    def test_garbled_line(self):
        with self.assertRaisesRegex(ValueError, r"cannot read transistor line"):
            size.parse_transistor("XM1 FOLD1 FB TAIL sg13_lv_nmos w=10u l=0.5u")
        with self.assertRaisesRegex(ValueError, r"w is not a number"):
            size.parse_transistor("XM1 FOLD1 FB TAIL VSS sg13_lv_nmos w=1O0u l=0.5u")
        with self.assertRaisesRegex(ValueError, r"cannot read 'nf=2'"):
            size.parse_transistor("XM1 FOLD1 FB TAIL VSS sg13_lv_nmos w=10u l=0.5u nf=2")

    def test_missing_parameter(self):
        with self.assertRaisesRegex(ValueError, r"XM2: no l"):
            size.parse_transistor("XM2 FOLD2 VREF TAIL VSS sg13_lv_nmos w=10u")

    def test_file_fails_on_a_bad_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "budrail_test.spice"
            path.write_text(".subckt budrail_test A B\n"
                            "XM1 A B B B sg13_lv_nmos w=1u l=1u\n"
                            "XM2 A B B sg13_lv_pmos w=1u l=1u\n"
                            ".ends budrail_test\n")
            with self.assertRaisesRegex(ValueError, r"budrail_test\.spice:3: cannot read"):
                size.read_transistors(folder)


def op_lines(corner="tt", load=0.01):
    lines = [f"{corner} output = 0.803006", f"{corner} sink = {load:g}"]
    values = {"ids": 1.99056e-06, "vds": 0.488092, "vgs": 0.488092, "vsb": -0, "gm": 2.2766e-05, "vdss": 0.168062}
    for tag, instance in (("amp", "xmpb"), ("reference", "xmp_load")):
        lines += [f"{corner} {tag}_{instance}_{name} = {value:g}" for name, value in values.items()]
    return lines


class OpRunTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def read(self, lines, corner="tt", load=0.01):
        path = Path(self.folder.name) / "op_tt_10m.txt"
        path.write_text("".join(line + "\n" for line in lines))
        return size.read_op_run(path, corner, load)

    def test_known_lines(self):
        run = self.read(op_lines())
        self.assertEqual(run.output, 0.803006)
        self.assertEqual(sorted(run.devices), [("amp", "xmpb"), ("reference", "xmp_load")])
        self.assertEqual(run.devices["reference", "xmp_load"]["vdss"], 0.168062)
        transistor = size.parse_transistor("XMPB IBIAS IBIAS VIN VIN sg13_lv_pmos w=4u l=2u", "error_amp")
        point = size.operating_point(run, "amp", transistor)
        self.assertAlmostEqual(point.gmid, 2.2766e-05 / 1.99056e-06, places=9)
        self.assertEqual((point.vds, point.vdsat), (0.488092, 0.168062))

    def test_no_current(self):
        lines = [line.replace("1.99056e-06", "0") for line in op_lines()]
        transistor = size.parse_transistor("XMPB IBIAS IBIAS VIN VIN sg13_lv_pmos w=4u l=2u", "error_amp")
        self.assertIsNone(size.operating_point(self.read(lines), "amp", transistor).gmid)

    def test_garbled_line(self):
        lines = op_lines()
        lines[3] = "tt amp_xmpb_vds 0.488092"
        with self.assertRaisesRegex(ValueError, r"op_tt_10m\.txt:4: cannot read"):
            self.read(lines)
        lines[3] = "tt amp_xmpb_vds = 0.48x"
        with self.assertRaisesRegex(ValueError, r":4: amp_xmpb_vds is not a number"):
            self.read(lines)
        lines[3] = "tt amp_xmpb_vth = 0.35"
        with self.assertRaisesRegex(ValueError, r":4: unknown figure amp_xmpb_vth"):
            self.read(lines)
        with self.assertRaisesRegex(ValueError, r":1: empty file"):
            self.read([])

    def test_wrong_run(self):
        with self.assertRaisesRegex(ValueError, r":1: corner ss_hot_low, expected tt"):
            self.read(op_lines("ss_hot_low"))
        with self.assertRaisesRegex(ValueError, r"load 0\.0001 A, expected 0\.01 A"):
            self.read(op_lines(load=1e-4))
        with self.assertRaisesRegex(ValueError, r"op run missing"):
            size.read_op_run(Path(self.folder.name) / "op_tt_0.1m.txt", "tt", 1e-4)

    def test_repeated_and_short(self):
        with self.assertRaisesRegex(ValueError, r":15: amp_xmpb_ids given twice"):
            self.read(op_lines() + [op_lines()[2]])
        with self.assertRaisesRegex(ValueError, r"amp xmpb has no vdss"):
            self.read([line for line in op_lines() if "xmpb_vdss" not in line])
        with self.assertRaisesRegex(ValueError, r"no sink"):
            self.read([line for line in op_lines() if " sink " not in line])

    def test_missing_device(self):
        run = self.read(op_lines())
        tags = {"error_amp": "amp", "reference": "reference"}
        known = [size.parse_transistor("XMPB IBIAS IBIAS VIN VIN sg13_lv_pmos w=4u l=2u", "error_amp"),
                 size.parse_transistor("xmp_load pg pg VIN VIN sg13_lv_pmos w=2u l=2u m=2", "reference")]
        size.check_reported([run], known, tags)
        extra = size.parse_transistor("XMPN NBIAS IBIAS VIN VIN sg13_lv_pmos w=4u l=2u", "error_amp")
        with self.assertRaisesRegex(ValueError, r"no operating point for error_amp XMPN"):
            size.check_reported([run], known + [extra], tags)
        with self.assertRaisesRegex(ValueError, r"not in the netlist: reference xmp_load"):
            size.check_reported([run], known[:1], tags)


class NetlistCoverageTest(unittest.TestCase):
    def test_every_transistor_has_a_row(self):
        size.check_coverage(size.DEVICES, size.read_transistors(ROOT / "spice"))

    def test_deck_reports_every_transistor(self):
        transistors = size.read_transistors(ROOT / "spice")
        tags = size.top_instances(ROOT / "spice")
        self.assertEqual(tags["error_amp"], "amp")
        text = op_points.deck(transistors, tags)
        self.assertTrue(text.startswith("Budrail operating points"))
        self.assertIn("let reference_xmp_load_vdss = @n.xdut.xreference.xmp_load.nsg13_lv_pmos[vdss]", text)
        for transistor in transistors:
            for parameter in size.OP_PARAMETERS:
                self.assertIn(size.op_name(tags[transistor.block], transistor.name, parameter) + " = ", text)


if __name__ == "__main__":
    unittest.main()
