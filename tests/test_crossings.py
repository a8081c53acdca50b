"""Tests of the crossing-corner runner on made-up figures, without ngspice."""
import csv
import io
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402

WINDOW = {"name": "function", "figure": "startup.vout_v", "min": 0.775, "max": 0.825}
FLOOR = {"name": "phase_margin", "figure": "stability.pm_deg", "min": 45,
         "at": {"iload": [0.0001, 0.001, 0.01]}}
CEILING = {"name": "noise", "figure": "noise.noise_uvrms", "max": 60,
           "at": {"iload": [0.0001, 0.01]}}
STRETCH = {"name": "psrr_1meg_stretch", "figure": "psrr.worst_to_1meg_db", "min": 30,
           "at": {"iload": 0.01}, "stretch": True}
TYPICAL = {"name": "quiescent", "figure": "quiescent.iq_ua", "max": 120,
           "at": {"iload": 0.0001}, "corners": ["tt"]}
LOCKED = ["tt", "slow", "fast"]


def bench(name):
    return {"name": name, "deck": f"benches/{name}.sp",
            "post": f"python3 benches/measure.py {name}"}


class JudgeCase(unittest.TestCase):
    def test_window_edges(self):
        self.assertEqual(crossings.verdict(0.7751, WINDOW, "ss_hot_low"), "pass")
        self.assertEqual(crossings.verdict(0.7749, WINDOW, "ss_hot_low"), "miss")
        self.assertEqual(crossings.verdict(0.8249, WINDOW, "ss_hot_low"), "pass")
        self.assertEqual(crossings.verdict(0.8251, WINDOW, "ss_hot_low"), "miss")

    def test_limit_itself_passes(self):
        self.assertEqual(crossings.verdict(45.0, FLOOR, "ff_hot_low"), "pass")
        self.assertEqual(crossings.verdict(60.0, CEILING, "ff_hot_low"), "pass")

    def test_one_sided_rows(self):
        self.assertEqual(crossings.verdict(45.01, FLOOR, "ff_hot_low"), "pass")
        self.assertEqual(crossings.verdict(44.99, FLOOR, "ff_hot_low"), "miss")
        self.assertEqual(crossings.verdict(59.99, CEILING, "ff_hot_low"), "pass")
        self.assertEqual(crossings.verdict(60.01, CEILING, "ff_hot_low"), "miss")

    def test_stretch_and_typical_rows_are_marked(self):
        self.assertEqual(crossings.verdict(29.9, STRETCH, "sf_cold_low"), "stretch miss")
        self.assertEqual(crossings.verdict(30.1, STRETCH, "sf_cold_low"), "stretch pass")
        self.assertEqual(crossings.verdict(121, TYPICAL, "sf_cold_low"), "tt-only miss")
        self.assertEqual(crossings.verdict(121, TYPICAL, "tt"), "miss")

    def test_row_at_every_locked_corner_holds_at_crossings(self):
        vout = dict(WINDOW, name="vout", corners=["tt", "slow", "fast"])
        widened = crossings.widen(vout, LOCKED)
        self.assertEqual(crossings.verdict(0.77, widened, "fs_cold_low"), "miss")
        self.assertEqual(crossings.widen(TYPICAL, LOCKED), TYPICAL)

    def test_worst_in_both_orders(self):
        self.assertEqual(crossings.worst([0.800, 0.778, 0.823], WINDOW), 0.823)
        self.assertEqual(crossings.worst([0.823, 0.778, 0.800], WINDOW), 0.823)
        self.assertEqual(crossings.worst([0.777, 0.800, 0.822], WINDOW), 0.777)
        self.assertEqual(crossings.worst([0.822, 0.800, 0.777], WINDOW), 0.777)
        self.assertEqual(crossings.worst([50.0, 44.0, 90.0], FLOOR), 44.0)
        self.assertEqual(crossings.worst([90.0, 44.0, 50.0], FLOOR), 44.0)
        self.assertEqual(crossings.worst([61.0, 20.0], CEILING), 61.0)
        self.assertEqual(crossings.worst([20.0, 61.0], CEILING), 61.0)

    def test_miss_list_takes_worst_of_repeats(self):
        vout = {"name": "vout", "figure": "regulation.vout_v", "min": 0.775, "max": 0.825}
        for order in ([0.80, 0.77, 0.79], [0.79, 0.77, 0.80]):
            run = crossings.Run("fs_hot_low", "regulation", "benches/regulation.sp", {},
                                "post", [vout], ("vout_v",))
            run.figures = [("vout_v", value) for value in order]
            [(_, row, value, result, where)] = crossings.misses([run])
            self.assertEqual((row["name"], value, result), ("vout", 0.77, "miss"))
            self.assertEqual(where, " (value 2 of 3)")
            verdicts = [record["verdict"] for record in crossings.judge(run)]
            self.assertEqual(sorted(verdicts), ["miss", "pass", "pass"])


class PlanCase(unittest.TestCase):
    def test_expand(self):
        self.assertEqual(crossings.expand({}), [{}])
        self.assertEqual(crossings.expand({"iload": 0.01}), [{"iload": 0.01}])
        self.assertEqual(crossings.expand({"iload": [1, 2], "ramp_us": [10, 1000]}),
                         [{"iload": 1, "ramp_us": 10}, {"iload": 1, "ramp_us": 1000},
                          {"iload": 2, "ramp_us": 10}, {"iload": 2, "ramp_us": 1000}])

    def test_parameter_sets_join_rows(self):
        rows = [FLOOR, dict(FLOOR, name="again", at={"iload": [0.01, 0.003]})]
        self.assertEqual(crossings.parameter_sets("stability", rows),
                         [{"iload": 0.0001}, {"iload": 0.001}, {"iload": 0.01}, {"iload": 0.003}])
        self.assertEqual(crossings.parameter_sets("load_step", rows), [{}])

    def test_row_applies(self):
        self.assertTrue(crossings.row_applies(STRETCH, {"iload": 0.01}))
        self.assertFalse(crossings.row_applies(STRETCH, {"iload": 0.001}))
        self.assertTrue(crossings.row_applies(WINDOW, {"ramp_us": 1000}))

    def test_plan_reads_at_lists(self):
        rows = [FLOOR, CEILING, STRETCH, {"name": "undershoot", "figure": "load_step.undershoot_mv",
                                          "max": 60},
                {"name": "model_noise", "figure": "model.noise_error_pct", "max": 20}]
        benches = [bench(name) for name in ("stability", "noise", "psrr", "load_step", "newbench")]
        runs = crossings.plan(["ss_hot_low", "tt_res_bcs"], benches, rows)
        labels = [run.label for run in runs if run.corner == "ss_hot_low"]
        self.assertEqual(labels, [
            "stability_iload_0.0001", "stability_iload_0.001", "stability_iload_0.01",
            "noise_iload_0.0001", "noise_iload_0.01", "psrr_iload_0.01", "load_step",
            "newbench", "reference_ramp_us_10", "reference_ramp_us_1000", "well_bias"])
        self.assertEqual(len(runs), 2 * len(labels))
        psrr = next(run for run in runs if run.bench == "psrr")
        self.assertEqual(psrr.required, ("worst_to_1meg_db",))
        self.assertEqual(next(run for run in runs if run.bench == "newbench").rows, [])

    def test_project_files_plan(self):
        import tomllib
        signoff = tomllib.loads(crossings.SIGNOFF.read_text())
        limits = tomllib.loads(crossings.LIMITS.read_text())
        runs = crossings.plan(["ff_hot_low"], signoff["bench"], limits["spec"])
        benches = {run.bench for run in runs}
        self.assertTrue({item["name"] for item in signoff["bench"]} <= benches)
        self.assertEqual(sum(1 for run in runs if run.bench == "reference"), 2)

    def test_jobs_are_capped(self):
        self.assertEqual(crossings.jobs_count("3"), 3)
        for value in ("0", "4"):
            with self.assertRaises(Exception):
                crossings.jobs_count(value)


class FigureCase(unittest.TestCase):
    def test_repeats_kept(self):
        figures, problem = crossings.read_figures("vout_v = 0.8\nvout_v = 0.79\nload_reg_mv = 10\n",
                                                  ("vout_v", "load_reg_mv"))
        self.assertEqual(figures, [("vout_v", 0.8), ("vout_v", 0.79), ("load_reg_mv", 10.0)])
        self.assertEqual(problem, "")

    def test_missing_and_garbled(self):
        text = "pm_deg = 4.5.1\nugb_hz = 1e6\nmeasure.py stability: loop gain never falls\n"
        _, problem = crossings.read_figures(text, ("pm_deg", "inner_pm_deg"))
        self.assertEqual(problem, "pm_deg garbled; inner_pm_deg missing")
        _, problem = crossings.read_figures("pm_deg = nan\n", ("pm_deg",))
        self.assertEqual(problem, "pm_deg garbled")


class ExecuteCase(unittest.TestCase):
    """ngrun.run is replaced by a stand-in that writes the logs a real run would leave."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.out = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def fake(self, post_text, failed=False, error=None):
        def run(deck, corner, params, out, timeout=0, leaves=False, post=None):
            if error:
                raise error
            out.mkdir(parents=True, exist_ok=True)
            (out / "run.log").write_text("No. of Data Rows : 1401\n")
            if post_text is not None:
                (out / "post.log").write_text(post_text)
            return {}, failed
        return mock.patch.object(crossings.ngrun, "run", side_effect=run)

    def stability(self):
        return crossings.Run("sf_hot_low", "stability", "benches/stability.sp", {"iload": 0.01},
                             "python3 benches/measure.py stability", [FLOOR], ("pm_deg",))

    def test_good_run(self):
        with self.fake("pm_deg = 50\n"):
            run = crossings.execute(self.stability(), self.out)
        self.assertEqual(run.failure, "")
        self.assertEqual([record["verdict"] for record in crossings.judge(run)], ["pass"])

    def test_garbled_line_fails(self):
        with self.fake("pm_deg = 5O.2\n"):
            run = crossings.execute(self.stability(), self.out)
        self.assertIn("pm_deg garbled", run.failure)
        self.assertEqual([record["verdict"] for record in crossings.judge(run)], ["failed"])

    def test_missing_line_fails(self):
        with self.fake("ugb_hz = 1e6\n"):
            run = crossings.execute(self.stability(), self.out)
        self.assertIn("pm_deg missing", run.failure)

    def test_stale_folder_is_cleared(self):
        stale = self.out / "sf_hot_low" / "stability_iload_0.01"
        stale.mkdir(parents=True)
        (stale / "post.log").write_text("pm_deg = 80\n")
        with self.fake(None, failed=True):
            run = crossings.execute(self.stability(), self.out)
        self.assertTrue(run.failure)
        self.assertEqual(run.figures, [])

    def test_runner_error_fails(self):
        with self.fake(None, error=ValueError("could not convert string to float: '0.8.1'")):
            run = crossings.execute(self.stability(), self.out)
        self.assertIn("ValueError", run.failure)

    def test_measure_exit_fails_even_with_figures(self):
        with self.fake("pm_deg = 50\n", failed=True):
            run = crossings.execute(self.stability(), self.out)
        self.assertTrue(run.failure)
        self.assertIn("failed", [record["verdict"] for record in crossings.judge(run)])

    def test_block_without_figures_fails(self):
        run = crossings.Run("ff_cold_low", "reference", "benches/blocks/reference.sp",
                            {"ramp_us": 10}, required=("iea_ua",))
        with self.fake(None):
            crossings.execute(run, self.out)
        self.assertIn("iea_ua missing", run.failure)


class MainCase(unittest.TestCase):
    """The whole command at one corner, with every bench answered by a stand-in."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.out = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def main(self, broken=()):
        def run(deck, corner, params, out, timeout=0, leaves=False, post=None):
            out.mkdir(parents=True, exist_ok=True)
            name = Path(deck).stem
            lines = {"reference": "iea_ua = 2\niwell_ua = 1\nivin_ua = 5\nstartup_ua = 0.04\n"
                                  "ready_us = 6\n",
                     "well_bias": "vout_v = 0.8\nvsg_v = 0.5\nwell_ua = 0.5\nforward_v = 0.4\n"
                                  "track_1k = 0.97\ntrack_1meg = 0.9\n"}
            (out / "run.log").write_text(lines.get(name, ""))
            if post:
                figures = {"startup": "vout_v = 0.8", "regulation": "vout_v = 0.8\nvout_v = 0.7\n"
                           "load_reg_mv = 1", "psrr": "psrr_1k_db = 50\nworst_to_1meg_db = 25",
                           "stability": "pm_deg = 60", "load_step": "undershoot_mv = 40\n"
                           "overshoot_mv = 40", "well_current": "well_ua = 1",
                           "noise": "noise_uvrms = 40", "quiescent": "iq_ua = 30"}
                text = "" if name in broken else figures.get(name, "")
                (out / "post.log").write_text(text + "\n")
            return {}, name in broken
        doc = self.out / "crossings.md"
        with mock.patch.object(crossings.ngrun, "run", side_effect=run), \
                redirect_stdout(io.StringIO()):
            status = crossings.main(["--corners", "ff_hot_low", "--out", str(self.out),
                                     "--doc", str(doc)])
        with (self.out / "results.csv").open() as handle:
            records = list(csv.DictReader(handle))
        return status, records, doc.read_text()

    def test_miss_is_a_result(self):
        status, records, doc = self.main()
        self.assertEqual(status, 0)
        self.assertIn("miss", [record["verdict"] for record in records])
        self.assertIn("python3 tools/crossings.py --corners ff_hot_low", doc.splitlines()[0])
        self.assertIn("schematic", doc)

    def test_failed_run_sets_status_after_report(self):
        status, records, doc = self.main(broken=("noise",))
        self.assertEqual(status, 1)
        failed = [record for record in records if record["verdict"] == "failed"]
        self.assertEqual([record["bench"] for record in failed], ["noise", "noise"])
        self.assertIn("## Failed runs", doc)


if __name__ == "__main__":
    unittest.main()
