import os
import shutil
import tempfile
import unittest

from post_script import ROOT, figures, run as run_script

SCRIPT = os.path.join(ROOT, "flow", "figures.py")
CASE = os.path.join(ROOT, "tests", "cases", "flow")
RUN_FOLDER = os.path.join("sky130hd", "sar_logic", "base")
REPORTS = os.path.join("reports", RUN_FOLDER)
LOGS = os.path.join("logs", RUN_FOLDER)


class FlowFigures(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="flow_figures_")
        self.work = os.path.join(self.folder, "work")
        shutil.copytree(CASE, self.work)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def path(self, folder, name):
        return os.path.join(self.work, folder, name)

    def edit(self, folder, name, old, new):
        path = self.path(folder, name)
        with open(path) as text_file:
            text = text_file.read()
        self.assertIn(old, text)
        with open(path, "w") as text_file:
            text_file.write(text.replace(old, new))

    def assert_fails(self, message):
        result = run_script(SCRIPT, self.work)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(message, result.stderr)

    def test_known_figures(self):
        result = run_script(SCRIPT, self.work)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertEqual(values["setup_slack_slow_ns"], 0.3087)
        self.assertEqual(values["hold_slack_slow_ns"], 0.5857)
        self.assertEqual(values["setup_slack_fast_ns"], 1.5725)
        self.assertEqual(values["hold_slack_fast_ns"], -0.0421)
        self.assertEqual(values["route_violations"], 2)
        self.assertEqual(values["flow_power_slow_uw"], 45.0)
        self.assertEqual(values["flow_power_fast_uw"], 62.0)
        self.assertEqual(values["flow_power_uw"], 62.0)
        self.assertAlmostEqual(values["logic_area_um2"], 4504.3)
        self.assertEqual(values["cell_count"], 249)

    def test_missing_reports_fail(self):
        for folder, name in ((REPORTS, "6_finish_corners.rpt"), (REPORTS, "5_route_drc.rpt"),
                             (REPORTS, "6_finish.rpt"), (LOGS, "5_2_route.log"),
                             (LOGS, "6_report.json")):
            with self.subTest(name=name):
                os.rename(self.path(folder, name), self.path(folder, name + ".away"))
                self.assert_fails("cannot read")
                os.rename(self.path(folder, name + ".away"), self.path(folder, name))

    def test_missing_corner_fails(self):
        self.edit(REPORTS, "6_finish_corners.rpt", "worst_slack fast hold -0.0421\n", "")
        self.assert_fails("no hold slack for corner fast")

    def test_garbled_slack_fails(self):
        self.edit(REPORTS, "6_finish_corners.rpt", "slow setup 0.3087", "slow setup 0.30.87")
        self.assert_fails("not a number")

    def test_unconstrained_slack_fails(self):
        self.edit(REPORTS, "6_finish_corners.rpt", "slow setup 0.3087", "slow setup 1e+30")
        self.assert_fails("no constrained path")

    def test_route_report_disagreement_fails(self):
        self.edit(REPORTS, "5_route_drc.rpt", "violation type: Short\n", "")
        self.assert_fails("the log counts 2 violations and the DRC report lists 1")

    def test_unfinished_route_fails(self):
        self.edit(LOGS, "5_2_route.log", "[INFO DRT-0198] Complete detail routing.\n", "")
        self.assert_fails("did not complete")

    def test_missing_power_corner_fails(self):
        self.edit(REPORTS, "6_finish.rpt", "Corner: fast", "Corner: typical")
        self.assert_fails("no power for corner fast")

    def test_garbled_metrics_fail(self):
        self.edit(LOGS, "6_report.json", '"finish__design__core__area": 4504.32,', "")
        self.assert_fails("no finish__design__core__area")


if __name__ == "__main__":
    unittest.main()
