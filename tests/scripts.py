"""Running the measurement scripts from tests."""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "measure"
DOC = ROOT / "doc"
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(MEASURE))


def run(script, *arguments, signoff_dir=None, cwd=ROOT, folder=MEASURE):
    """Run a script as signoff does, from the project root with SIGNOFF_DIR set where given."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(folder / script), *map(str, arguments)],
                          cwd=cwd, env=environment, capture_output=True, text=True, timeout=60)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


class ScriptCase:
    """Assertions on a finished script, mixed into unittest.TestCase."""

    def assertFigures(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")
        return figures(result)

    def assertFails(self, result, *words):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        lines = result.stderr.splitlines()
        self.assertEqual(len(lines), 1, result.stderr)
        self.assertIn("error", lines[0])
        for word in words:
            self.assertIn(word, lines[0])


class FolderCase(ScriptCase):
    """A temporary run folder for each test, with files written into it by name."""

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.folder = Path(self.directory.name)

    def tearDown(self):
        self.directory.cleanup()

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path
