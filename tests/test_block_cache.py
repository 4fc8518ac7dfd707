"""The block decks that the model bench, modulator_dc and ota_step share (benches/model_parts.sh).

A stand-in ngspice on PATH counts its runs and writes a log and each wrdata file, so these tests read
which decks were simulated and which were copied from build/block_cache.
"""

import os
import subprocess
import tempfile
import textwrap
import unittest
from pathlib import Path

from scripts import ROOT

STAND_IN = """#!/bin/bash
if [ "$1" = "-v" ]; then
  echo "** ngspice-45 : stand-in"
  exit 0
fi
deck=$2
echo "$PWD/$deck" >> "$RUNS"
if grep -q "^fail" "$deck"; then
  echo "Error: stand-in failure"
  exit 1
fi
echo "figure = $(grep -c '' "$deck")"
for output in $(sed -n 's/^wrdata \\([^ ]*\\).*/\\1/p' "$deck"); do
  echo "data of $deck" > "$output"
done
"""


class BlockCache(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.top = Path(self.directory.name)
        (self.top / "bin").mkdir()
        ngspice = self.top / "bin" / "ngspice"
        ngspice.write_text(STAND_IN)
        ngspice.chmod(0o755)
        self.kit_file = self.top / "pdk" / "sky130A" / "libs.tech" / "combined" / "models.spice"
        self.kit_file.parent.mkdir(parents=True)
        self.kit_file.write_text("* models\n")
        reference = self.top / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
        reference.mkdir(parents=True)
        (reference / "cards.spice").write_text("* cards\n")
        self.project = self.top / "project"
        self.project.mkdir()
        self.runs = self.top / "runs.txt"
        self.runs.write_text("")

    def tearDown(self):
        self.directory.cleanup()

    def folder(self, name, header="* tt\n.param vdd=1.8\n", netlist="* The cells of bench model\n.subckt a x\n.ends\n"):
        folder = self.top / name
        folder.mkdir()
        (folder / "header.spice").write_text(header)
        (folder / "cells.spice").write_text(netlist)
        return folder

    def simulate(self, folder, title="Carvox model parameters, OTA step error", body="wrdata step.txt vgd\n",
                 pdk=True):
        deck = (f"{title}\n.include {folder}/header.spice\n.include {folder}/cells.spice\n"
                f".control\n{body}.endc\n.end\n")
        (folder / "model_step.sp").write_text(deck)
        environment = dict(os.environ, PATH=f"{self.top / 'bin'}:{os.environ['PATH']}", RUNS=str(self.runs),
                           SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                           SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
                           PDK_ROOT=str(self.top / "pdk"), PDK="sky130A")
        if not pdk:
            environment.pop("PDK_ROOT")
        script = textwrap.dedent(f"""
            set -euo pipefail
            source {ROOT / 'benches' / 'model_parts.sh'}
            simulate_shared model_step
        """)
        return subprocess.run(["bash", "-c", script], cwd=self.project, env=environment,
                              capture_output=True, text=True, timeout=60)

    def simulated(self):
        return self.runs.read_text().splitlines()

    def test_the_same_deck_in_another_run_is_copied(self):
        first = self.folder("model_tt")
        second = self.folder("ota_step_tt", netlist="* The cells of bench ota_step\n.subckt a x\n.ends\n")
        self.assertEqual(self.simulate(first).returncode, 0)
        result = self.simulate(second, title="Carvox shared OTA, step error at the end of each hold")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.simulated(), [f"{first}/model_step.sp"])
        self.assertIn(f"as simulated in {first}/model_step.sp", result.stderr)
        self.assertEqual((second / "model_step.log").read_text(), (first / "model_step.log").read_text())
        self.assertEqual((second / "step.txt").read_text(), "data of model_step.sp\n")

    def test_a_changed_netlist_line_is_simulated_again(self):
        first = self.folder("model_tt")
        second = self.folder("patched", netlist="* The cells of bench model\n.subckt a y\n.ends\n")
        self.simulate(first)
        self.assertEqual(self.simulate(second).returncode, 0)
        self.assertEqual(len(self.simulated()), 2)

    def test_another_sample_is_simulated_again(self):
        first = self.folder("model_tt")
        second = self.folder("tt_sample_1", header="* tt sample 1\n.param vdd=1.8\n.option seed=2\n")
        self.simulate(first)
        self.simulate(second)
        self.assertEqual(len(self.simulated()), 2)

    def test_another_deck_body_is_simulated_again(self):
        first = self.folder("model_tt")
        second = self.folder("other")
        self.simulate(first)
        self.simulate(second, body="wrdata step.txt vgd\nwrdata step_negative.txt vgd\n")
        self.assertEqual(len(self.simulated()), 2)
        self.assertTrue((second / "step_negative.txt").exists())

    def test_a_changed_kit_file_is_simulated_again(self):
        first = self.folder("model_tt")
        second = self.folder("model_tt_again")
        self.simulate(first)
        self.kit_file.write_text("* models, a later release\n")
        self.simulate(second)
        self.assertEqual(len(self.simulated()), 2)

    def test_a_failed_run_is_not_kept(self):
        first = self.folder("model_tt")
        second = self.folder("model_tt_again")
        result = self.simulate(first, body="fail\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ngspice failed on model_step", result.stderr)
        self.assertNotEqual(self.simulate(second, body="fail\n").returncode, 0)
        self.assertEqual(len(self.simulated()), 2)
        cache = self.project / "build" / "block_cache"
        self.assertFalse(cache.exists() and any(cache.iterdir()))

    def test_no_kit_is_an_error(self):
        folder = self.folder("model_tt")
        result = self.simulate(folder, pdk=False)
        self.assertEqual(result.returncode, 2)
        self.assertIn("PDK_ROOT and PDK do not name a kit", result.stderr)
        self.assertEqual(self.simulated(), [])


if __name__ == "__main__":
    unittest.main()
