import tempfile
import unittest
from pathlib import Path

import numpy as np

import ideal_loop
from scripts import ScriptCase, run

PERIODS = 170
LEVEL = 0.25


def states(level, periods):
    """Codes, y1 and y2 of the ideal loop at a DC level, each period."""
    codes = ideal_loop.modulate(np.full(periods, level))
    first, second = np.zeros(periods), np.zeros(periods)
    y1 = y2 = 0.0
    for period in range(1, periods):
        y1 += ideal_loop.A1 * (level - codes[period - 1])
        y2 += ideal_loop.A2 * y1
        first[period], second[period] = y1, y2
    return codes, first, second


class AdderFitTest(ScriptCase, unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.folder = Path(self.directory.name)
        self.codes, self.first, self.second = states(LEVEL, PERIODS)

    def tearDown(self):
        self.directory.cleanup()

    def write(self, c1, c2, second=True):
        sums = LEVEL + c1 * self.first + c2 * self.second
        ideal_loop.write_codes(self.folder / "codes.txt", lambda time: LEVEL, self.codes)
        ideal_loop.write_loop(self.folder / "loop.txt", sums, self.first,
                              second=self.second if second else None)

    def measure(self):
        return run("adder_fit.py", signoff_dir=self.folder)

    def test_capacitor_ratio(self):
        self.write(ideal_loop.C1, ideal_loop.C2)
        self.assertAlmostEqual(self.assertFigures(self.measure())["c2_c1_fit"], 3.0, places=4)

    def test_larger_second_path(self):
        # The ratio that the ss run showed before the Ca2 release moved behind the strobe
        self.write(ideal_loop.C1, 3.048 * ideal_loop.C1)
        self.assertAlmostEqual(self.assertFigures(self.measure())["c2_c1_fit"], 3.048, places=4)

    def test_paths_swapped(self):
        self.write(ideal_loop.C2, ideal_loop.C1)
        self.assertAlmostEqual(self.assertFigures(self.measure())["c2_c1_fit"], 1 / 3, places=4)

    def test_sign_of_second_path(self):
        self.write(ideal_loop.C1, -ideal_loop.C2)
        self.assertAlmostEqual(self.assertFigures(self.measure())["c2_c1_fit"], -3.0, places=4)

    def test_second_integrator_missing(self):
        self.write(ideal_loop.C1, ideal_loop.C2, second=False)
        self.assertFails(self.measure(), "integrator2")

    def test_record_too_short(self):
        self.codes, self.first, self.second = states(LEVEL, 100)
        self.write(ideal_loop.C1, ideal_loop.C2)
        self.assertFails(self.measure())

    def test_states_that_do_not_vary_apart(self):
        self.second = self.first / 4
        self.write(ideal_loop.C1, ideal_loop.C2)
        self.assertFails(self.measure(), "c2/c1")


if __name__ == "__main__":
    unittest.main()
