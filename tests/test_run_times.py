"""Run times of a sign-off folder."""

import os
import unittest

from scripts import DOC, FolderCase, run


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (when, when))


class RunTimesTest(FolderCase, unittest.TestCase):

    def tree(self):
        spec = self.folder / "spec"
        touch(spec / "model" / "tt" / "run.sp", 1000)
        touch(spec / "model" / "tt" / "run.log", 1300)
        touch(spec / "modulator_dc" / "tt" / "run.sp", 1010)
        touch(spec / "modulator_dc" / "tt" / "run.log", 1900)
        touch(spec / "modulator_dc" / "ss" / "run.sp", 1020)
        touch(spec / "modulator_dc" / "ss" / "run.log", 1420)
        touch(self.folder / "faults" / "ca2" / "run" / "report.json", 2000)
        touch(self.folder / "faults" / "ca2" / "patch.log", 1950)

    def test_runs_in_order_of_end(self):
        self.tree()
        result = run("run_times.py", self.folder, folder=DOC)
        self.assertEqual(result.returncode, 0, result.stderr)
        rows = [line for line in result.stdout.splitlines() if line.startswith("| ") and "---" not in line][1:]
        self.assertEqual([row.split(" | ")[0] for row in rows],
                         ["| model tt", "| modulator_dc ss", "| modulator_dc tt", "| fault ca2"])
        self.assertEqual(rows[2], "| modulator_dc tt | 10 | 900 | 890 |")
        self.assertEqual(rows[3], "| fault ca2 | 950 | 1000 | 50 |")

    def test_summary_sums_runs_of_a_bench(self):
        self.tree()
        result = run("run_times.py", self.folder, "--summary", folder=DOC)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("| modulator_dc | 2 | 1290 | 890 |", result.stdout)
        self.assertIn("| model | 1 | 300 | 300 |", result.stdout)
        self.assertIn("| all | 4 | 1640 | 1000 from the first start to the last end |", result.stdout)

    def test_link_counts_from_its_own_time(self):
        self.tree()
        target = self.folder / "rtl" / "carvox_ctrl.vvp"
        touch(target, 100)
        link = self.folder / "spec" / "modulator_cpu" / "tt" / "carvox_ctrl.vvp"
        touch(link.parent / "run.sp", 1500)
        touch(link.parent / "run.log", 1559)
        link.symlink_to(target)
        os.utime(link, (1530, 1530), follow_symlinks=False)
        linked_folder = self.folder / "spec" / "modulator_cpu" / "tt" / "rtl"
        linked_folder.symlink_to(target.parent, target_is_directory=True)
        os.utime(linked_folder, (1530, 1530), follow_symlinks=False)
        result = run("run_times.py", self.folder, folder=DOC)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("| modulator_cpu tt | 500 | 559 | 59 |", result.stdout)

    def test_missing_folder_fails(self):
        result = run("run_times.py", self.folder / "nothing", folder=DOC)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("error", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_empty_run_folder_fails(self):
        (self.folder / "spec" / "model" / "tt").mkdir(parents=True)
        result = run("run_times.py", self.folder, folder=DOC)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no files", result.stderr)


if __name__ == "__main__":
    unittest.main()
