import tempfile
import unittest
from pathlib import Path

import numpy as np

import ideal_loop
from scripts import CASES, FolderCase, ScriptCase, run

import codes


def tone(time):
    return 0.4 * np.sin(2 * np.pi * 4000 * time)


class ReadCodesTest(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.path = Path(self.directory.name) / "codes.txt"

    def tearDown(self):
        self.directory.cleanup()

    def test_short_case(self):
        record = codes.read_codes(CASES / "codes_short.txt")
        np.testing.assert_allclose(record.edges, 1e-6 + np.arange(5) * codes.PERIOD, rtol=1e-12)
        np.testing.assert_array_equal(record.codes, [1, 0, -1, 1])
        np.testing.assert_allclose(record.inputs, [0.25, -0.5, 0.1, 0.05], atol=1e-6)

    def test_generated_record(self):
        generator = np.random.default_rng(7)
        values = generator.integers(-1, 2, size=60)
        ideal_loop.write_codes(self.path, tone, values, hidden=8)
        record = codes.read_codes(self.path)

        self.assertEqual(record.codes.size, 60)
        self.assertTrue(np.isnan(record.codes[:8]).all())
        np.testing.assert_array_equal(record.codes[8:], values[8:])
        np.testing.assert_allclose(record.inputs, ideal_loop.sampled(tone, 60), atol=1e-12)
        np.testing.assert_allclose(record.edges, [ideal_loop.edge_time(n) for n in range(61)],
                                   rtol=1e-12)

    def test_edges_during_ramp_are_not_periods(self):
        ideal_loop.write_codes(self.path, tone, np.ones(40, dtype=int))
        table = np.loadtxt(self.path, skiprows=1)
        table[[2, 4, 6], 2] = 1.0
        np.savetxt(self.path, table, header=ideal_loop.HEADER, comments="")
        record = codes.read_codes(self.path)
        self.assertAlmostEqual(record.edges[0], ideal_loop.edge_time(0), delta=1e-15)
        self.assertEqual(record.codes.size, 40)

    def test_sinc2_weights(self):
        weights = codes.sinc2_weights()
        self.assertEqual(weights.size, 128)
        self.assertAlmostEqual(weights.sum(), 1.0, places=14)
        np.testing.assert_allclose(weights * 4160, np.r_[1:65, 64:0:-1])


class GarbledCodesTest(ScriptCase, unittest.TestCase):
    """Every broken code table must stop dc_error with one error line and no figure."""

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.folder = Path(self.directory.name)
        self.path = self.folder / "codes.txt"
        ideal_loop.write_codes(self.path, lambda time: 0.25, np.ones(170, dtype=int))
        self.lines = self.path.read_text().splitlines()

    def tearDown(self):
        self.directory.cleanup()

    def rewrite(self, lines):
        self.path.write_text("\n".join(lines) + "\n")

    def test_intact_table_passes(self):
        self.assertFigures(run("dc_error.py", signoff_dir=self.folder))

    def test_missing_file(self):
        self.path.unlink()
        self.assertFails(run("dc_error.py", signoff_dir=self.folder), "no such file")

    def test_missing_column(self):
        header = self.lines[0].replace("v(valid)", "v(ready)")
        self.rewrite([header] + self.lines[1:])
        self.assertFails(run("dc_error.py", signoff_dir=self.folder), "valid")

    def test_non_numeric_field(self):
        fields = self.lines[500].split()
        fields[6] = "1.2e-0x"
        self.lines[500] = " ".join(fields)
        self.rewrite(self.lines)
        self.assertFails(run("dc_error.py", signoff_dir=self.folder), "non-numeric")

    def test_short_row(self):
        self.lines[300] = " ".join(self.lines[300].split()[:-1])
        self.rewrite(self.lines)
        self.assertFails(run("dc_error.py", signoff_dir=self.folder), "fields")

    def test_not_a_number(self):
        fields = self.lines[700].split()
        fields[1] = "nan"
        self.lines[700] = " ".join(fields)
        self.rewrite(self.lines)
        self.assertFails(run("dc_error.py", signoff_dir=self.folder), "non-finite")

    def test_code_10(self):
        ideal_loop.write_codes(self.path, lambda time: 0.25, np.ones(170, dtype=int), bits={90: (1, 0)})
        self.assertFails(run("dc_error.py", signoff_dir=self.folder), "code 10")

    def test_empty_file(self):
        self.path.write_text("")
        self.assertFails(run("dc_error.py", signoff_dir=self.folder), "empty")

    def test_header_only(self):
        self.rewrite(self.lines[:1])
        self.assertFails(run("dc_error.py", signoff_dir=self.folder), "no data")

    def test_missing_code_inside_window(self):
        ideal_loop.write_codes(self.path, lambda time: 0.25, np.ones(170, dtype=int), hidden=40)
        self.assertFails(run("dc_error.py", signoff_dir=self.folder), "period 32")

    def test_unknown_option(self):
        self.assertFails(run("dc_error.py", "--window", "box", signoff_dir=self.folder))


class FileLocationTest(ScriptCase, unittest.TestCase):
    def test_relative_file_in_signoff_dir_and_current_folder(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            ideal_loop.write_codes(folder / "run.txt", lambda time: 0.25,
                                   ideal_loop.modulate(np.full(170, 0.25)))
            inside = self.assertFigures(run("dc_error.py", "--file", "run.txt", signoff_dir=folder))
            here = self.assertFigures(run("dc_error.py", "--file", "run.txt", cwd=folder))
            absolute = self.assertFigures(run("dc_error.py", "--file", folder / "run.txt",
                                              signoff_dir=CASES))
            self.assertEqual(inside, here)
            self.assertEqual(inside, absolute)
            self.assertFails(run("dc_error.py", "--file", "run.txt"), "no such file")


if __name__ == "__main__":
    unittest.main()


class FullScaleTest(FolderCase, unittest.TestCase):
    def test_project_value(self):
        # 2CD/Cs1 with one unit against three
        self.assertAlmostEqual(codes.FULL_SCALE_PER_VDDA, 2 / 3, places=6)

    def test_reads_the_param_line(self):
        self.write("full_scale.inc", "* comment\n.param full_scale = 0.5\n")
        self.assertEqual(codes.read_full_scale(self.folder / "full_scale.inc"), 0.5)

    def test_missing_file(self):
        with self.assertRaisesRegex(codes.MeasureError, "cannot read"):
            codes.read_full_scale(self.folder / "absent.inc")

    def test_garbled_value(self):
        self.write("full_scale.inc", ".param full_scale = two_thirds\n")
        with self.assertRaisesRegex(codes.MeasureError, "not a number"):
            codes.read_full_scale(self.folder / "full_scale.inc")

    def test_two_lines(self):
        self.write("full_scale.inc", ".param full_scale = 0.5\n.param full_scale = 0.6\n")
        with self.assertRaisesRegex(codes.MeasureError, "exactly one"):
            codes.read_full_scale(self.folder / "full_scale.inc")
