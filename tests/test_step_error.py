import tempfile
import unittest
from pathlib import Path

import numpy as np

from scripts import CASES, ScriptCase, run

VDDA = 1.8
NANO = 1e-9


def hold_table(path, pulses):
    """Table of one logic column 'hold' with a pulse per (rise, fall, vod step, vgd at the end).

    Each pulse moves vod by its step while the column is high, and vgd sits at a large value
    just after the rising edge, so a measurement taken at the wrong edge stands out.
    """
    rows = [(0.0, 0.0, 0.0, 0.0)]
    vod = 0.0
    for rise, fall, step, residual in pulses:
        rows += [(rise - 1, 0.0, vod, 0.0), (rise + 1, 8e-3, vod, VDDA)]
        vod += step
        rows += [(fall - 1, residual, vod, VDDA), (fall + 1, residual, vod, 0.0)]
    rows.append((rows[-1][0] + 100, 0.0, vod, 0.0))
    table = np.array(rows)
    table[:, 0] *= NANO
    np.savetxt(path, table, header="time vgd vod hold", comments="")


class StepErrorTest(ScriptCase, unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.folder = Path(self.directory.name)
        self.path = self.folder / "step.txt"

    def tearDown(self):
        self.directory.cleanup()

    def test_two_holds(self):
        case = CASES / "step_two_holds.txt"
        values = self.assertFigures(run("step_error.py", case, "--hold", "int1:phi1:1.75",
                                        "--hold", "int2:v(phi2):1.7"))
        self.assertEqual(list(values), ["error_int1_pct", "error_int2_pct"])
        self.assertAlmostEqual(values["error_int1_pct"], 0.175, places=6)
        self.assertAlmostEqual(values["error_int2_pct"], 0.17, places=6)

        values = self.assertFigures(run("step_error.py", case, "--hold", "int2:phi1:1.75",
                                        "--hold", "int1:phi2:1.7"))
        self.assertAlmostEqual(values["error_int1_pct"], 0.17, places=6)
        self.assertAlmostEqual(values["error_int2_pct"], 0.175, places=6)

    def test_worse_of_two_records(self):
        # Errors of 0.2 % and 0.5 %, in both orders of the files
        hold_table(self.path, [(100, 400, 0.4, 0.4e-3)])
        hold_table(self.folder / "negative.txt", [(100, 400, -0.4, 1e-3)])
        for files in (("step.txt", "negative.txt"), ("negative.txt", "step.txt")):
            with self.subTest(files=files):
                values = self.assertFigures(run("step_error.py", *files, "--hold", "one:hold:2",
                                                signoff_dir=self.folder))
                self.assertAlmostEqual(values["error_one_pct"], 0.5, places=6)

    def test_second_record_missing(self):
        hold_table(self.path, [(100, 400, 0.4, 0.4e-3)])
        self.assertFails(run("step_error.py", "step.txt", "negative.txt", "--hold", "one:hold:2",
                             signoff_dir=self.folder), "no such file")

    def test_overshoot_on_an_earlier_edge(self):
        # One sample at 2.02 V on the first hold's rising edge, as trapezoidal ringing gives
        hold_table(self.path, [(100, 400, -0.1, -1e-3), (1100, 1400, 0.4, 1e-3)])
        table = np.loadtxt(self.path, skiprows=1)
        glitch = np.array([[101.5 * NANO, 8e-3, 0.0, 2.02]])
        table = np.vstack([table[:3], glitch, table[3:]])
        np.savetxt(self.path, table, header="time vgd vod hold", comments="")
        values = self.assertFigures(run("step_error.py", "step.txt", "--hold", "one:hold:2",
                                        signoff_dir=self.folder))
        self.assertAlmostEqual(values["error_one_pct"], 0.5, places=6)

    def test_last_hold_counts_in_either_order(self):
        # 100 * 1e-3 * 2 / 0.4 = 0.5 % and 100 * 1e-3 * 2 / -0.1 = 2 %
        small = (0.4, 1e-3)
        large = (-0.1, -1e-3)
        for first, last, expected in ((small, large, 2.0), (large, small, 0.5)):
            with self.subTest(expected=expected):
                hold_table(self.path, [(100, 400, *first), (1100, 1400, *last)])
                values = self.assertFigures(run("step_error.py", "step.txt", "--hold", "one:hold:2",
                                                signoff_dir=self.folder))
                self.assertAlmostEqual(values["error_one_pct"], expected, places=6)

    def test_hold_without_rising_edge_fails(self):
        hold_table(self.path, [(100, 400, 0.4, 1e-3)])
        table = np.loadtxt(self.path, skiprows=1)
        table[:2, 3] = VDDA
        np.savetxt(self.path, table, header="time vgd vod hold", comments="")
        self.assertFails(run("step_error.py", self.path, "--hold", "one:hold:2"), "no rising edge")

    def test_hold_without_falling_edge_fails(self):
        hold_table(self.path, [(100, 400, 0.4, 1e-3)])
        table = np.loadtxt(self.path, skiprows=1)
        table[-2:, 3] = VDDA
        np.savetxt(self.path, table, header="time vgd vod hold", comments="")
        self.assertFails(run("step_error.py", self.path, "--hold", "one:hold:2"), "no falling edge")

    def test_column_never_high_fails(self):
        hold_table(self.path, [(100, 400, 0.4, 1e-3)])
        table = np.loadtxt(self.path, skiprows=1)
        table[:, 3] = 0
        np.savetxt(self.path, table, header="time vgd vod hold", comments="")
        self.assertFails(run("step_error.py", self.path, "--hold", "one:hold:2"), "never goes high")

    def test_zero_step_fails(self):
        hold_table(self.path, [(100, 400, 0.0, 1e-3)])
        self.assertFails(run("step_error.py", self.path, "--hold", "one:hold:2"), "output step")

    def test_bad_hold_options_fail(self):
        hold_table(self.path, [(100, 400, 0.4, 1e-3)])
        for hold in ("one:hold", "one:hold:-2", "one:hold:x", "one two:hold:2"):
            with self.subTest(hold=hold):
                self.assertFails(run("step_error.py", self.path, "--hold", hold), "--hold")
        self.assertFails(run("step_error.py", self.path, "--hold", "one:hold:2",
                             "--hold", "one:hold:3"), "repeat")
        self.assertFails(run("step_error.py", self.path), "--hold")

    def test_beta_from_log(self):
        hold_table(self.path, [(100, 400, 0.4, 1e-3)])
        log = self.path.parent / "ota_ac.log"
        log.write_text("beta_int1 = 0.5\ninverse_beta_int1 = 2.0\n")
        by_number = self.assertFigures(run("step_error.py", self.path, "--hold", "one:hold:2"))
        by_log = self.assertFigures(run("step_error.py", self.path, "--hold", "one:hold:inverse_beta_int1",
                                        "--beta-log", log))
        self.assertAlmostEqual(by_log["error_one_pct"], by_number["error_one_pct"], places=9)
        self.assertFails(run("step_error.py", self.path, "--hold", "one:hold:inverse_beta_int2",
                             "--beta-log", log), "no figure inverse_beta_int2")
        log.write_text("inverse_beta_int1 = -2.0\n")
        self.assertFails(run("step_error.py", self.path, "--hold", "one:hold:inverse_beta_int1",
                             "--beta-log", log), "--hold")
        self.assertFails(run("step_error.py", self.path, "--hold", "one:hold:inverse_beta_int1"), "--hold")

    def test_missing_file_and_columns(self):
        self.assertFails(run("step_error.py", self.path, "--hold", "one:hold:2"), "no such file")
        hold_table(self.path, [(100, 400, 0.4, 1e-3)])
        self.assertFails(run("step_error.py", self.path, "--hold", "one:phi3:2"), "no column phi3")
        self.path.write_text(self.path.read_text().replace("vod", "vout"))
        self.assertFails(run("step_error.py", self.path, "--hold", "one:hold:2"), "no column vod")

    def test_garbled_and_empty_fail(self):
        hold_table(self.path, [(100, 400, 0.4, 1e-3)])
        self.path.write_text(self.path.read_text().replace("1.8", "1,8", 1))
        self.assertFails(run("step_error.py", self.path, "--hold", "one:hold:2"), "non-numeric")
        self.path.write_text("")
        self.assertFails(run("step_error.py", self.path, "--hold", "one:hold:2"), "empty")


if __name__ == "__main__":
    unittest.main()
