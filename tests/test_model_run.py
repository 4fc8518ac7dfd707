import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from scripts import ROOT

import codes
import dc_error
import sndr

SOURCES = [ROOT / "rtl/carvox_ctrl.sv", ROOT / "model/carvox_model.sv", ROOT / "model/carvox_run.sv"]
BINARY = ROOT / "build/model/carvox_run"


class ModelRunTest(unittest.TestCase):
    """The model built by make model, against the same sources in Icarus."""

    @classmethod
    def setUpClass(cls):
        if not BINARY.exists():
            raise FileNotFoundError(f"{BINARY} is missing; make model builds it")
        cls.directory = tempfile.TemporaryDirectory()
        cls.folder = Path(cls.directory.name)
        icarus = cls.folder / "run.vvp"
        subprocess.run(["iverilog", "-g2012", f"-DCARVOX_FULL_SCALE={codes.FULL_SCALE_PER_VDDA}", "-o", icarus, *SOURCES], check=True, capture_output=True)
        cls.icarus = icarus

    @classmethod
    def tearDownClass(cls):
        cls.directory.cleanup()

    def run_model(self, *arguments, icarus=False):
        command = ["vvp", "-n", str(self.icarus)] if icarus else [str(BINARY)]
        result = subprocess.run(command + list(arguments), capture_output=True, text=True, cwd=self.folder)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return result.stdout

    def test_same_codes_in_both_simulators(self):
        # Every noise source on, so that the draw order counts too
        for name, icarus in (("verilator.txt", False), ("icarus.txt", True)):
            self.run_model("+samples=4096", "+amplitude=0.5", "+frequency=1046.875", "+noise=all",
                           f"+codes={name}", icarus=icarus)
        self.assertEqual((self.folder / "verilator.txt").read_text(), (self.folder / "icarus.txt").read_text())

    def test_dc_mean(self):
        # The nominal loop at +0.25 FS, read by the transistor benches' own script
        self.run_model("+samples=160", "+dc=0.25", "+table=codes.txt")
        result = dc_error.measure(self.folder / "codes.txt")
        self.assertLess(result["error_pct_fs"], 0.05)
        self.assertAlmostEqual(result["input_fs"], 0.25, places=6)

    def test_dc_sign(self):
        self.run_model("+samples=160", "+dc=-0.5", "+table=codes.txt")
        self.assertAlmostEqual(dc_error.measure(self.folder / "codes.txt")["mean_code"], -0.5, delta=5e-4)

    def test_offset_moves_the_mean(self):
        # An OTA offset, v(vgp) - v(vgn) at balance as ota_offset prints it, enters the input as
        # (Cs1 + CD1 + CD2 + Cin)/Cs1 times itself, with its own sign
        (self.folder / "offset.params").write_text("offset = 2e-3\n")
        self.run_model("+samples=160", "+dc=0.25", "+table=codes.txt", "+parameters=offset.params")
        shift = dc_error.measure(self.folder / "codes.txt")["mean_code"] - 0.25
        expected = (1 + 2 * 0.333 + 0.3) * 2e-3 / (codes.FULL_SCALE_PER_VDDA * 1.8)
        self.assertAlmostEqual(shift / expected, 1, delta=0.15)

    def test_kt_over_c_scales_with_temperature(self):
        records = {}
        for temperature in (27, 627):
            name = f"ktc_{temperature}.txt"
            (self.folder / "hot.params").write_text(f"temperature = {temperature}\n")
            self.run_model("+samples=16384", "+amplitude=0.5", "+frequency=1046.875", "+noise=ktc",
                           "+parameters=hot.params", f"+noise_trace={name}", "+codes=codes.txt")
            records[temperature] = codes.read_table(self.folder / name, ("ktc",))["ktc"]
        ratio = sndr.band_power(records[627])["power"] / sndr.band_power(records[27])["power"]
        self.assertAlmostEqual(ratio, 900.15 / 300.15, delta=0.01)

    def test_start_state(self):
        # States set at the strobe of period 31 decide that period's code: +1 above, -1 below
        for value, expected in ((0.4, 1), (-0.4, -1)):
            self.run_model("+samples=40", "+dc=0.25", "+table=codes.txt", "+start_period=31",
                           f"+y1_start={value}", "+y2_start=0")
            self.assertEqual(codes.read_codes(self.folder / "codes.txt").codes[31], expected)

    def test_start_state_incomplete(self):
        result = subprocess.run([str(BINARY), "+samples=10", "+codes=x.txt", "+start_period=31", "+y1_start=0.1"],
                                capture_output=True, text=True, cwd=self.folder)
        self.assertIn("+y2_start", result.stdout + result.stderr)
        self.assertNotEqual(result.returncode, 0)

    def test_unknown_parameter(self):
        (self.folder / "bad.params").write_text("cs3 = 1e-12\n")
        result = subprocess.run([str(BINARY), "+samples=10", "+codes=x.txt", "+parameters=bad.params"],
                                capture_output=True, text=True, cwd=self.folder)
        self.assertIn("unknown parameter 'cs3'", result.stdout + result.stderr)
        self.assertNotEqual(result.returncode, 0)

    def test_unknown_noise(self):
        result = subprocess.run([str(BINARY), "+samples=10", "+codes=x.txt", "+noise=shot"],
                                capture_output=True, text=True, cwd=self.folder)
        self.assertIn("+noise=shot", result.stdout + result.stderr)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
