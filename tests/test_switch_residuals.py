import unittest

import numpy as np

from scripts import FolderCase, figures, run

import switch_residuals


def gate_record(glitch=True):
    """p34e as the ss run gave it: high from 26.71 us through Q3 and Q4, with the trapezoidal rule's
    alternation on the line just after it rises, and a 2 ns fall at 27.443 us."""
    time = np.arange(26.60e-6, 27.60e-6, 1e-9)
    gate = np.interp(time, [26.60e-6, 26.712e-6, 26.714e-6, 27.442e-6, 27.444e-6, 27.6e-6],
                     [0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    if glitch:
        # Three time points 10 ns apart: 1.504, 1.708 and 1.534 V of 1.62 V
        for instant, level in ((26.724e-6, 0.928), (26.734e-6, 1.054), (26.744e-6, 0.947)):
            gate[np.argmin(abs(time - instant))] = level
        gate[np.argmin(abs(time - 26.729e-6))] = 0.40
    return time, gate


class GateEndTest(unittest.TestCase):
    def test_glitch_after_rise_is_not_the_end(self):
        time, gate = gate_record()
        end = switch_residuals.gate_end(time, gate, 26.7081e-6)
        self.assertAlmostEqual(end * 1e6, 27.4421, places=4)

    def test_clean_record(self):
        time, gate = gate_record(glitch=False)
        end = switch_residuals.gate_end(time, gate, 26.7081e-6)
        self.assertAlmostEqual(end * 1e6, 27.4421, places=4)

    def test_short_phase(self):
        # p4 at ss: high for 100 ns at the end of Q4
        time = np.arange(26.60e-6, 27.60e-6, 1e-9)
        gate = np.interp(time, [26.60e-6, 27.341e-6, 27.343e-6, 27.441e-6, 27.443e-6, 27.6e-6],
                         [0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
        end = switch_residuals.gate_end(time, gate, 26.7081e-6)
        self.assertAlmostEqual(end * 1e6, 27.4411, places=4)

    def test_no_fall_fails(self):
        time, gate = gate_record()
        with self.assertRaisesRegex(Exception, "no fall through half of VDDA"):
            switch_residuals.gate_end(time, np.maximum(gate, 0.6), 26.7081e-6)


class SwitchRecordTest(FolderCase, unittest.TestCase):
    def write_record(self, name="switch_dac_park.txt"):
        time, gate = gate_record()
        # The plates meet VCM during the park phase, 437 mV apart just after p34e rises
        residual = np.where(time < 26.8e-6, 0.4376, 1.5e-5)
        rows = ["time dac_park_gate dac_park_residual_0 dac_park_residual_1 dac_park_conductance_0 "
                "dac_park_conductance_1"]
        for values in zip(time, gate, residual, residual / 2, np.full(time.size, 2e-4), np.full(time.size, 1e-4)):
            rows.append(" ".join(f"{value:.9e}" for value in values))
        self.write(name, "\n".join(rows) + "\n")

    def test_read_at_the_real_end(self):
        self.write_record()
        result = run("switch_residuals.py", "--folder", self.folder, "--switch", "dac_park")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertAlmostEqual(values["dac_park_residual_mv"], 0.015, places=6)
        self.assertAlmostEqual(values["dac_park_ron_kohm"], 10.0, places=6)
        self.assertAlmostEqual(values["dac_park_end_us"], 27.4411, places=4)

    def test_missing_record_fails(self):
        result = run("switch_residuals.py", "--folder", self.folder, "--switch", "cs1_top")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("switch_cs1_top.txt: no such file", result.stderr)


if __name__ == "__main__":
    unittest.main()
