import json
import tempfile
import unittest
from pathlib import Path

from scripts import ScriptCase, run

BASE = ("sky130hd", "carvox_ctrl", "base")

FINAL_SDC = """create_clock -name clk -period 488.2812 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

FINISH_REPORT = """Startpoint: rst_n (input port clocked by clk)
Path Type: min
Corner: fast
Startpoint: cmphi (input port clocked by clk)
Path Type: max
Corner: slow
"""


class FlowReportsTest(ScriptCase, unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.work = Path(self.directory.name)
        self.logs = self.work.joinpath("logs", *BASE)
        self.reports = self.work.joinpath("reports", *BASE)
        self.results = self.work.joinpath("results", *BASE)
        for folder in (self.logs, self.reports, self.results):
            folder.mkdir(parents=True)
        self.final = {
            "finish__timing__setup__ws": 121.827,
            "finish__timing__hold__ws": 0.0931033,
            "finish__timing__setup__tns": 0,
        }
        self.route = {
            "detailedroute__route__drc_errors__iter:0": 4,
            "detailedroute__route__drc_errors": 3,
            "detailedroute__antenna__violating__nets": 2,
            "detailedroute__antenna__violating__pins": 5,
        }
        self.write()
        (self.results / "6_final.sdc").write_text(FINAL_SDC)
        (self.reports / "6_finish.rpt").write_text(FINISH_REPORT)

    def tearDown(self):
        self.directory.cleanup()

    def write(self):
        (self.logs / "6_report.json").write_text(json.dumps(self.final))
        (self.logs / "5_2_route.json").write_text(json.dumps(self.route))

    def measure(self):
        return run("flow_reports.py", self.work)

    def test_known_answer(self):
        figures = self.assertFigures(self.measure())
        self.assertEqual(figures, {
            "setup_slack_ns": 121.827,
            "hold_slack_ns": 0.0931033,
            "drc_violations": 3,
            "antenna_violations": 2,
        })

    def test_negative_slacks_keep_their_sign(self):
        self.final["finish__timing__setup__ws"] = -0.25
        self.final["finish__timing__hold__ws"] = -1.5
        self.write()
        figures = self.assertFigures(self.measure())
        self.assertEqual(figures["setup_slack_ns"], -0.25)
        self.assertEqual(figures["hold_slack_ns"], -1.5)

    def test_missing_final_metrics(self):
        (self.logs / "6_report.json").unlink()
        self.assertFails(self.measure(), "6_report.json", "no such file")

    def test_missing_route_metrics(self):
        (self.logs / "5_2_route.json").unlink()
        self.assertFails(self.measure(), "5_2_route.json", "no such file")

    def test_garbled_metrics(self):
        (self.logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0,')
        self.assertFails(self.measure(), "5_2_route.json", "not JSON")

    def test_metrics_not_a_table(self):
        (self.logs / "6_report.json").write_text("[1, 2]")
        self.assertFails(self.measure(), "6_report.json", "not a table")

    def test_missing_metric(self):
        del self.final["finish__timing__hold__ws"]
        self.write()
        self.assertFails(self.measure(), "finish__timing__hold__ws")

    def test_metric_not_a_number(self):
        self.final["finish__timing__setup__ws"] = "N/A"
        self.write()
        self.assertFails(self.measure(), "finish__timing__setup__ws", "not a number")

    def test_count_not_whole(self):
        self.route["detailedroute__antenna__violating__nets"] = -1
        self.write()
        self.assertFails(self.measure(), "detailedroute__antenna__violating__nets", "not a count")

    def test_missing_sdc(self):
        (self.results / "6_final.sdc").unlink()
        self.assertFails(self.measure(), "6_final.sdc", "no such file")

    def test_missing_derate(self):
        (self.results / "6_final.sdc").write_text(FINAL_SDC.replace("set_timing_derate -late 1.0500\n", ""))
        self.assertFails(self.measure(), "-late")

    def test_wrong_derate(self):
        (self.results / "6_final.sdc").write_text(FINAL_SDC.replace("0.9500", "1.0000"))
        self.assertFails(self.measure(), "-early", "0.95 expected")

    def test_one_corner_only(self):
        (self.reports / "6_finish.rpt").write_text(FINISH_REPORT.replace("Corner: fast", "Corner: slow"))
        self.assertFails(self.measure(), "6_finish.rpt", "fast")

    def test_missing_final_report(self):
        (self.reports / "6_finish.rpt").unlink()
        self.assertFails(self.measure(), "6_finish.rpt", "no such file")

    def test_no_work_folder_given(self):
        self.assertFails(run("flow_reports.py"), "work")


if __name__ == "__main__":
    unittest.main()
