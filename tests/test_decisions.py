import tempfile
import unittest
from pathlib import Path

import numpy as np

import ideal_loop
from scripts import ScriptCase, run

PERIODS = 170
LEVEL = 0.25
NODE_PER_FS = ideal_loop.GA * ideal_loop.FULL_SCALE_PER_VDDA * ideal_loop.VDDA


class DecisionTest(ScriptCase, unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.folder = Path(self.directory.name)
        self.codes, self.first, self.sums = ideal_loop.trajectory(np.full(PERIODS, LEVEL))

    def tearDown(self):
        self.directory.cleanup()

    def write(self, codes=None, sums=None, first=None, kick=0.0):
        codes = self.codes if codes is None else codes
        ideal_loop.write_codes(self.folder / "codes.txt", lambda time: LEVEL, codes)
        ideal_loop.write_loop(self.folder / "loop.txt", self.sums if sums is None else sums,
                              self.first if first is None else first, kick)

    def measure(self, *arguments):
        return self.assertFigures(run("decisions.py", *arguments, signoff_dir=self.folder))

    def test_ideal_loop_agrees(self):
        self.write()
        values = self.measure()
        self.assertEqual(values["decision_errors"], 0)
        self.assertEqual(values["decisions_checked"], 128)
        self.assertEqual(values["decision_worst_mv"], 0)
        self.assertEqual(values["startup_decision_errors"], 0)
        self.assertAlmostEqual(values["integrator1_peak_fs"], np.max(np.abs(self.first[32:160])), places=6)

    def test_sums_against_codes(self):
        # Three decisions with the sum a whole threshold on the other side
        sums = self.sums.copy()
        for period in (40, 41, 90):
            sums[period] = -self.sums[period]
            if self.codes[period] == 0:
                sums[period] = 1.5
        self.write(sums=sums)
        self.assertEqual(self.measure()["decision_errors"], 3)

    def test_startup_apart_from_window(self):
        # Two wrong decisions before period 32 and one after the window
        sums = self.sums.copy()
        for period in (12, 20, 165):
            sums[period] = 1.5 if self.codes[period] <= 0 else -1.5
        self.write(sums=sums)
        values = self.measure()
        self.assertEqual(values["decision_errors"], 0)
        self.assertEqual(values["startup_decision_errors"], 2)
        values = self.measure("--start", 8)
        self.assertEqual(values["decision_errors"], 2)
        self.assertEqual(values["startup_decision_errors"], 0)

    def test_swapped_sign_fails_most(self):
        # Every +1 decision then sees a sum below the lower threshold
        self.write(sums=-self.sums)
        positive = np.count_nonzero(self.codes[32:160] == 1)
        self.assertGreater(positive, 20)
        self.assertEqual(self.measure()["decision_errors"], positive)

    def test_band(self):
        # A zero code whose sum lies 5 mV and then 15 mV above the upper threshold
        period = int(np.flatnonzero(self.codes[32:] == 0)[0]) + 32
        for beyond_mv, errors in ((5, 0), (15, 1)):
            with self.subTest(beyond_mv=beyond_mv):
                sums = self.sums.copy()
                sums[period] = 0.5 + beyond_mv * 1e-3 / NODE_PER_FS
                self.write(sums=sums)
                values = self.measure()
                self.assertEqual(values["decision_errors"], errors)
                self.assertAlmostEqual(values["decision_worst_mv"], beyond_mv, places=6)

    def test_lower_threshold(self):
        # A +1 code 15 mV below the upper threshold, and a -1 code 15 mV above the lower one
        sums, codes = self.sums.copy(), self.codes.copy()
        positive = int(np.flatnonzero(codes[32:] == 1)[0]) + 32
        negative = int(np.flatnonzero(codes[32:] == 0)[0]) + 32
        codes[negative] = -1
        sums[positive] = 0.5 - 15e-3 / NODE_PER_FS
        sums[negative] = -0.5 + 15e-3 / NODE_PER_FS
        self.write(codes=codes, sums=sums)
        self.assertEqual(self.measure()["decision_errors"], 2)

    def test_kick_after_strobe_is_not_read(self):
        self.write(kick=-2.0)
        self.assertEqual(self.measure()["decision_errors"], 0)

    def test_peak_in_both_orders(self):
        for high, low in ((0.3, -0.4), (0.4, -0.3)):
            with self.subTest(high=high, low=low):
                first = np.full(PERIODS, 0.1)
                first[10] = 0.9
                first[50], first[120] = high, low
                self.write(first=first)
                self.assertAlmostEqual(self.measure()["integrator1_peak_fs"], 0.4, places=6)

    def test_later_start(self):
        first = np.full(PERIODS, 0.1)
        first[35] = -0.35
        self.write(first=first)
        self.assertAlmostEqual(self.measure()["integrator1_peak_fs"], 0.35, places=6)
        self.assertAlmostEqual(self.measure("--start", 40)["integrator1_peak_fs"], 0.1, places=6)


class BadInputTest(ScriptCase, unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.folder = Path(self.directory.name)
        codes, first, sums = ideal_loop.trajectory(np.full(PERIODS, LEVEL))
        ideal_loop.write_codes(self.folder / "codes.txt", lambda time: LEVEL, codes)
        ideal_loop.write_loop(self.folder / "loop.txt", sums, first)

    def tearDown(self):
        self.directory.cleanup()

    def edit_loop(self, change):
        path = self.folder / "loop.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(change(lines)) + "\n")

    def test_missing_file(self):
        (self.folder / "loop.txt").unlink()
        self.assertFails(run("decisions.py", signoff_dir=self.folder), "no such file")

    def test_missing_column(self):
        self.edit_loop(lambda lines: [" ".join(line.split()[:-1]) for line in lines])
        self.assertFails(run("decisions.py", signoff_dir=self.folder), "integrator1")

    def test_garbled_value(self):
        def garble(lines):
            fields = lines[50].split()
            fields[3] = "nan?"
            return lines[:50] + [" ".join(fields)] + lines[51:]
        self.edit_loop(garble)
        self.assertFails(run("decisions.py", signoff_dir=self.folder), "non-numeric")

    def test_missing_strobe(self):
        # Hold the strobe low through period 60
        def flatten(lines):
            rows = [line.split() for line in lines]
            start = ideal_loop.edge_time(60)
            for row in rows[1:]:
                if start <= float(row[0]) < start + ideal_loop.PERIOD:
                    row[2] = "0"
            return [" ".join(row) for row in rows]
        self.edit_loop(flatten)
        self.assertFails(run("decisions.py", signoff_dir=self.folder), "0 strobes in period 60")

    def test_short_record(self):
        codes, first, sums = ideal_loop.trajectory(np.full(150, LEVEL))
        ideal_loop.write_codes(self.folder / "codes.txt", lambda time: LEVEL, codes)
        ideal_loop.write_loop(self.folder / "loop.txt", sums, first)
        self.assertFails(run("decisions.py", signoff_dir=self.folder), "128 needed")


if __name__ == "__main__":
    unittest.main()
