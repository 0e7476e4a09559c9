#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_report.py         short tests of the flow's report reader
# ---------------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402

MARKER = """violation type: Short
    srcs: net1 net2
    bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1) on Layer M2
"""


SIZE = """cells           1500
cell_area_um2   200.00
core_area_um2   500.00
die_area_um2    600.00
utilisation_pct 40.00
"""


def corner_lines(setup_slow, hold_slow, setup_fast, hold_fast):
    return (f"slow   setup_slack_ps {setup_slow}\nslow   hold_slack_ps {hold_slow}\n"
            f"fast   setup_slack_ps {setup_fast}\nfast   hold_slack_ps {hold_fast}\n")


class FlowReport(unittest.TestCase):

    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        self.logs = self.work / "logs" / report.STAGE
        self.reports = self.work / "reports" / report.STAGE
        self.logs.mkdir(parents=True)
        self.reports.mkdir(parents=True)
        self.write_run(corner_lines(12.5, 30.0, 40.0, 5.25), violations=0, power_w=0.00123)

    def tearDown(self):
        shutil.rmtree(self.work)

    def write_run(self, corners, violations, power_w):
        (self.reports / "6_corners.rpt").write_text(corners)
        (self.logs / "5_2_route.json").write_text(
            json.dumps({"detailedroute__route__drc_errors": violations}))
        (self.reports / "5_route_drc.rpt").write_text(MARKER * violations)
        (self.reports / "6_power_slow.json").write_text(
            json.dumps({"Total": {"internal": 1e-4, "total": power_w}}))
        (self.reports / "6_block.rpt").write_text(SIZE)

    def run_script(self):
        return subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"), str(self.work)],
                              capture_output=True, text=True)

    # Known answers

    def test_worst_of_two_corners(self):
        result = report.figures(self.work)
        self.assertEqual(result["setup_slack_ps"], 12.5)
        self.assertEqual(result["hold_slack_ps"], 5.25)
        self.assertEqual(result["route_violations"], 0)

    def test_worst_in_the_other_order(self):
        self.write_run(corner_lines(40.0, 5.25, 12.5, 30.0), violations=0, power_w=0.00123)
        result = report.figures(self.work)
        self.assertEqual(result["setup_slack_ps"], 12.5)
        self.assertEqual(result["hold_slack_ps"], 5.25)

    def test_negative_slack_is_kept(self):
        self.write_run(corner_lines(-7.5, 30.0, 40.0, -0.5), violations=0, power_w=0.00123)
        result = report.figures(self.work)
        self.assertEqual(result["setup_slack_ps"], -7.5)
        self.assertEqual(result["hold_slack_ps"], -0.5)

    def test_power_in_microwatts(self):
        self.assertAlmostEqual(report.figures(self.work)["logic_power_uw"], 1230.0)

    def test_violations_counted(self):
        self.write_run(corner_lines(12.5, 30.0, 40.0, 5.25), violations=3, power_w=0.00123)
        self.assertEqual(report.figures(self.work)["route_violations"], 3)

    def test_printed_figures(self):
        done = self.run_script()
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("setup_slack_ps = 12.5\n", done.stdout)
        self.assertIn("hold_slack_ps = 5.25\n", done.stdout)
        self.assertIn("route_violations = 0\n", done.stdout)
        self.assertIn("utilisation_pct = 40\n", done.stdout)

    # Missing and garbled reports

    def assert_fails(self):
        with self.assertRaises(report.ReportError):
            report.figures(self.work)
        done = self.run_script()
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("setup_slack_ps =", done.stdout)

    def test_missing_corner_report(self):
        (self.reports / "6_corners.rpt").unlink()
        self.assert_fails()

    def test_missing_corner(self):
        lines = corner_lines(12.5, 30.0, 40.0, 5.25).splitlines()
        (self.reports / "6_corners.rpt").write_text("\n".join(lines[:3]) + "\n")
        self.assert_fails()

    def test_garbled_slack(self):
        (self.reports / "6_corners.rpt").write_text(corner_lines(12.5, "3O.0", 40.0, 5.25))
        self.assert_fails()

    def test_untimed_slack(self):
        (self.reports / "6_corners.rpt").write_text(corner_lines(12.5, 30.0, "inf", 5.25))
        self.assert_fails()

    def test_unknown_line(self):
        text = corner_lines(12.5, 30.0, 40.0, 5.25) + "typical setup_slack_ps 1.0\n"
        (self.reports / "6_corners.rpt").write_text(text)
        self.assert_fails()

    def test_missing_route_metric(self):
        (self.logs / "5_2_route.json").write_text(json.dumps({"other": 0}))
        self.assert_fails()

    def test_missing_route_markers(self):
        (self.reports / "5_route_drc.rpt").unlink()
        self.assert_fails()

    def test_route_counts_disagree(self):
        (self.reports / "5_route_drc.rpt").write_text(MARKER)
        self.assert_fails()

    def test_garbled_power(self):
        (self.reports / "6_power_slow.json").write_text("{\"Total\": ")
        self.assert_fails()

    def test_missing_power(self):
        (self.reports / "6_power_slow.json").unlink()
        self.assert_fails()

    def test_missing_size(self):
        (self.reports / "6_block.rpt").write_text(SIZE.replace("cells           1500\n", ""))
        self.assert_fails()

    def test_garbled_size(self):
        (self.reports / "6_block.rpt").write_text(SIZE.replace("200.00", "200,00"))
        self.assert_fails()


if __name__ == "__main__":
    unittest.main()
