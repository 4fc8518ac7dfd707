import sys
import unittest

import numpy as np

import ideal_loop
from scripts import DOC, FolderCase, run

sys.path.insert(0, str(DOC))

import plot_loop_gain  # noqa: E402
import plot_spectrum  # noqa: E402
import plot_sweep  # noqa: E402


def two_pole_loop(gain, first, second):
    """Loop gain with two real poles, 20 points a decade from 1 Hz to 1 GHz, and its exact
    unity-gain frequency and phase margin."""
    frequency = np.logspace(0, 9, 181)
    response = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    phase = -np.degrees(np.arctan(frequency / first) + np.arctan(frequency / second))

    # |T| = 1 solved for f squared
    a, b = 1 / first ** 2, 1 / second ** 2
    squared = (-(a + b) + np.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b)
    unity = np.sqrt(squared)
    margin = 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))
    return frequency, np.abs(response), phase, unity, margin


def write_loop(path, frequency, magnitude, phase, names=("mag1", "ph1")):
    table = np.column_stack([frequency, magnitude, phase])
    np.savetxt(path, table, fmt="%.10e", header=f"frequency {names[0]} {names[1]}", comments="")


class UnityPointTest(unittest.TestCase):
    def test_two_poles(self):
        frequency, magnitude, phase, unity, margin = two_pole_loop(2000, 2e3, 30e6)
        found, found_margin = plot_loop_gain.unity_point(frequency, magnitude, phase)
        self.assertAlmostEqual(found / unity, 1, delta=0.01)
        self.assertAlmostEqual(found_margin, margin, delta=0.2)
        self.assertAlmostEqual(margin, 82.4, delta=0.1)

    def test_low_margin(self):
        frequency, magnitude, phase, unity, margin = two_pole_loop(5000, 1e3, 3e6)
        found, found_margin = plot_loop_gain.unity_point(frequency, magnitude, phase)
        self.assertAlmostEqual(found / unity, 1, delta=0.01)
        self.assertAlmostEqual(found_margin, margin, delta=0.2)
        self.assertLess(margin, 45)

    def test_last_fall_is_taken(self):
        # A dip below one at 10 kHz that recovers, then the real crossing near 4 MHz
        frequency, magnitude, phase, unity, margin = two_pole_loop(2000, 2e3, 30e6)
        dip = (frequency > 5e3) & (frequency < 2e4)
        magnitude = np.where(dip, 0.5, magnitude)
        found, found_margin = plot_loop_gain.unity_point(frequency, magnitude, phase)
        self.assertAlmostEqual(found / unity, 1, delta=0.01)
        self.assertAlmostEqual(found_margin, margin, delta=0.2)

    def test_no_crossing(self):
        frequency = np.logspace(0, 9, 181)
        with self.assertRaises(plot_loop_gain.MeasureError):
            plot_loop_gain.unity_point(frequency, np.full(frequency.size, 10.0), -np.ones(181))


class LoopFilesTest(FolderCase, unittest.TestCase):
    def setUp(self):
        super().setUp()
        self.first = two_pole_loop(2000, 2e3, 30e6)
        self.second = two_pole_loop(2000, 5e3, 8e6)
        write_loop(self.folder / "loop_int1.txt", *self.first[:3], names=("mag1", "ph1"))
        write_loop(self.folder / "loop_int2.txt", *self.second[:3], names=("mag2", "ph2"))

    def test_holds_keep_their_files(self):
        for file, magnitude, phase, loop in (("loop_int1.txt", "mag1", "ph1", self.first),
                                             ("loop_int2.txt", "mag2", "ph2", self.second)):
            read = plot_loop_gain.read_loop(self.folder / file, magnitude, phase)
            unity, margin = plot_loop_gain.unity_point(*read)
            self.assertAlmostEqual(unity / loop[3], 1, delta=0.01)
            self.assertAlmostEqual(margin, loop[4], delta=0.2)
        self.assertGreater(self.first[4] - self.second[4], 20)

    def broken(self, *words):
        self.assertFails(run("plot_loop_gain.py", self.folder, "--out", self.folder / "loop.png",
                             folder=DOC), *words)
        self.assertFalse((self.folder / "loop.png").exists())

    def test_missing_file(self):
        (self.folder / "loop_int2.txt").unlink()
        self.broken("loop_int2.txt", "no such file")

    def test_missing_column(self):
        write_loop(self.folder / "loop_int1.txt", *self.first[:3], names=("mag2", "ph2"))
        self.broken("loop_int1.txt", "mag1")

    def test_garbled_value(self):
        path = self.folder / "loop_int1.txt"
        lines = path.read_text().splitlines()
        lines[50] = lines[50].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        self.broken("loop_int1.txt", "non-numeric")

    def test_falling_frequency(self):
        frequency, magnitude, phase = self.first[:3]
        write_loop(self.folder / "loop_int1.txt", frequency[::-1], magnitude, phase)
        self.broken("loop_int1.txt", "frequency")

    def test_no_crossing(self):
        frequency, _, phase = self.first[:3]
        write_loop(self.folder / "loop_int2.txt", frequency, np.full(frequency.size, 3.0), phase,
                   names=("mag2", "ph2"))
        self.broken("loop_int2.txt", "never falls")


class SpectrumTest(unittest.TestCase):
    def test_tone_on_a_bin(self):
        samples = np.arange(plot_spectrum.SAMPLES)
        tone = 0.5 * np.sin(2 * np.pi * 41 * samples / samples.size + 0.7)
        frequency, level = plot_spectrum.spectrum(tone)
        peak = np.argmax(level)
        self.assertEqual(peak, 41)
        self.assertAlmostEqual(frequency[peak], 41 * 1.024e6 / 65536, places=6)
        self.assertAlmostEqual(level[peak], 20 * np.log10(0.5), places=3)
        self.assertLess(level[41 + 5], -150)

    def test_window(self):
        window = plot_spectrum.blackman_harris(1024)
        self.assertAlmostEqual(window[0], 6e-5, places=8)
        self.assertAlmostEqual(window[512], 1.0, places=12)
        self.assertAlmostEqual(window.mean(), 0.35875, places=12)

    def test_ideal_loop_shapes_its_noise(self):
        samples = np.arange(plot_spectrum.SAMPLES)
        tone = 10 ** (-6 / 20) * np.sin(2 * np.pi * 64 * samples / samples.size)
        frequency, level = plot_spectrum.spectrum(ideal_loop.modulate(tone).astype(float))
        self.assertAlmostEqual(frequency[np.argmax(level)], 1000, places=6)
        self.assertAlmostEqual(level.max(), -6, delta=0.1)
        power = 10 ** (level / 10)
        band = power[80:256].mean()
        high = power[(frequency > 200e3) & (frequency < 300e3)].mean()
        self.assertGreater(10 * np.log10(high / band), 60)


class CodeFilesTest(FolderCase, unittest.TestCase):
    def setUp(self):
        super().setUp()
        self.path = self.folder / "codes_tone_tt.txt"
        generator = np.random.default_rng(3)
        self.codes = generator.integers(-1, 2, size=plot_spectrum.SAMPLES)
        self.lines = [f"{code:+d}" if code else "0" for code in self.codes]
        self.rewrite(self.lines)

    def rewrite(self, lines):
        self.path.write_text("\n".join(lines) + "\n")

    def broken(self, *words):
        self.assertFails(run("plot_spectrum.py", self.path, "--out", self.folder / "spectrum.png",
                             folder=DOC), *words)
        self.assertFalse((self.folder / "spectrum.png").exists())

    def test_reads_every_code(self):
        np.testing.assert_array_equal(plot_spectrum.read_codes(self.path), self.codes)
        self.rewrite([line.lstrip("+") for line in self.lines])
        np.testing.assert_array_equal(plot_spectrum.read_codes(self.path), self.codes)

    def test_missing_file(self):
        self.path.unlink()
        self.broken("no such file")

    def test_empty_file(self):
        self.path.write_text("")
        self.broken("empty")

    def test_short_record(self):
        self.rewrite(self.lines[:-1])
        self.broken("65535 codes", "65536")

    def test_codes_that_are_not_levels(self):
        for bad in ("2", "0.5", "one", ""):
            lines = list(self.lines)
            lines[1000] = bad
            self.rewrite(lines)
            self.broken(":1001:")


class SweepTest(FolderCase, unittest.TestCase):

    def broken(self, *arguments_and_words, words=()):
        self.assertFails(run("plot_sweep.py", *arguments_and_words, "--out",
                             self.folder / "sweep.png", folder=DOC), *words)
        self.assertFalse((self.folder / "sweep.png").exists())

    def test_points_in_rising_amplitude(self):
        rising = self.write("sweep_tt.csv", "amplitude_dbfs,sndr_db\n-60,30.5\n-6,80.25\n0,62\n")
        falling = self.write("sweep_ss.csv", "amplitude_dbfs,sndr_db\n0,62\n-6,80.25\n-60,30.5\n")
        for path in (rising, falling):
            amplitude, sndr = plot_sweep.read_sweep(path)
            np.testing.assert_array_equal(amplitude, [-60, -6, 0])
            np.testing.assert_array_equal(sndr, [30.5, 80.25, 62])

    def test_corner_from_name(self):
        self.assertEqual(plot_sweep.corner_of("build/model/sweep_ss.csv"), "ss")
        self.assertEqual(plot_sweep.corner_of("build/model/sweep_ff.csv"), "ff")
        self.assertEqual(plot_sweep.corner_of("other.csv"), "other")

    def test_missing_file(self):
        self.broken(self.folder / "sweep_tt.csv", words=("sweep_tt.csv", "no such file"))

    def test_wrong_header(self):
        path = self.write("sweep_tt.csv", "sndr_db,amplitude_dbfs\n80,-6\n30,-60\n")
        self.broken(path, words=("header",))

    def test_garbled_value(self):
        path = self.write("sweep_tt.csv", "amplitude_dbfs,sndr_db\n-60,30\n-6,eighty\n")
        self.broken(path, words=(":3:", "non-numeric"))

    def test_non_finite_value(self):
        path = self.write("sweep_tt.csv", "amplitude_dbfs,sndr_db\n-60,30\n-6,nan\n")
        self.broken(path, words=(":3:", "non-finite"))

    def test_missing_field(self):
        path = self.write("sweep_tt.csv", "amplitude_dbfs,sndr_db\n-60,30\n-6\n")
        self.broken(path, words=(":3:", "fields"))

    def test_one_point(self):
        path = self.write("sweep_tt.csv", "amplitude_dbfs,sndr_db\n-6,80\n")
        self.broken(path, words=("1 points",))

    def test_repeated_amplitude(self):
        path = self.write("sweep_tt.csv", "amplitude_dbfs,sndr_db\n-6,80\n-60,30\n-6,79\n")
        self.broken(path, words=("-6 dBFS", "twice"))

    def test_same_corner_twice(self):
        first = self.write("sweep_tt.csv", "amplitude_dbfs,sndr_db\n-60,30\n-6,80\n")
        other = self.folder / "again"
        other.mkdir()
        second = other / "sweep_tt.csv"
        second.write_text(first.read_text())
        self.broken(first, second, words=("corner tt",))


if __name__ == "__main__":
    unittest.main()
