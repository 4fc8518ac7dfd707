import math
import unittest

import numpy as np

import ideal_loop
from scripts import FolderCase, run

import codes
import model_parameters
import model_report
import sndr

SAMPLES = 65536
TONE = 1046.875
FULL_SCALE = codes.FULL_SCALE_PER_VDDA * 1.8


def ideal_codes(amplitude, samples=SAMPLES):
    time = np.arange(samples) / sndr.SAMPLE_RATE
    return ideal_loop.modulate(amplitude * np.sin(2 * np.pi * TONE * time))


class SpectrumTest(FolderCase, unittest.TestCase):
    def write_codes(self, values, name="codes.txt"):
        return self.write(name, "".join(f"{int(value)}\n" for value in values))

    def measure(self, values, frequency=TONE):
        self.write_codes(values)
        return self.assertFigures(run("sndr.py", "codes.txt", "--frequency", frequency,
                                      "--full-scale", FULL_SCALE, signoff_dir=self.folder))

    def test_ideal_loop(self):
        # The ideal second-order loop at -6 dBFS: its tone and its quantization-limited SNDR
        values = self.measure(ideal_codes(0.5))
        self.assertAlmostEqual(values["signal_dbfs"], -6.02, delta=0.05)
        self.assertGreater(values["sndr_db"], 85)
        self.assertLess(values["sndr_db"], 95)

    def test_half_amplitude(self):
        values = self.measure(ideal_codes(0.25))
        self.assertAlmostEqual(values["signal_dbfs"], -12.04, delta=0.05)

    def test_white_noise_power(self):
        # Known in-band power of white noise: its variance times the band's share of the bins
        generator = np.random.default_rng(7)
        time = np.arange(SAMPLES) / sndr.SAMPLE_RATE
        sigma = 1e-3
        values = 0.5 * np.sin(2 * np.pi * TONE * time) + generator.normal(0, sigma, SAMPLES)
        result = sndr.analyse(values, TONE)
        expected = sigma ** 2 * result["band_fraction"]
        self.assertAlmostEqual(result["noise_fs2"] / expected, 1, delta=0.12)
        self.assertAlmostEqual(result["signal_fs2"], 0.125, delta=0.002)

    def test_tone_outside_band(self):
        self.write_codes(ideal_codes(0.5))
        self.assertFails(run("sndr.py", "codes.txt", "--frequency", 20e3, "--full-scale", FULL_SCALE,
                             signoff_dir=self.folder), "not inside the band")

    def test_garbled_code(self):
        values = list(ideal_codes(0.5, 8192))
        path = self.write_codes(values)
        lines = path.read_text().splitlines()
        lines[100] = "2"
        path.write_text("\n".join(lines) + "\n")
        self.assertFails(run("sndr.py", "codes.txt", "--frequency", TONE, "--full-scale", FULL_SCALE,
                             signoff_dir=self.folder), ":101:", "not a code")

    def test_short_record(self):
        self.write_codes(ideal_codes(0.5, 1000))
        self.assertFails(run("sndr.py", "codes.txt", "--frequency", TONE, "--full-scale", FULL_SCALE,
                             signoff_dir=self.folder), "1000 codes")

    def test_missing_file(self):
        self.assertFails(run("sndr.py", "codes.txt", "--frequency", TONE, "--full-scale", FULL_SCALE,
                             signoff_dir=self.folder), "no such file")


THRESHOLD_LOG = """Circuit: thresholds
cs1 = 9.96e-13
ch1 = 2.66e-12
cd1 = 3.25e-13
cd2 = 3.26e-13
cs2 = 3.28e-13
ch2 = 9.96e-13
ca = 1.0e-13
ca1 = 2.67e-13
ca2 = 8.0e-13
cp = 2.5e-13
ga = 7.0e-02
"""
THRESHOLDS = "threshold_high_fs = 0.515\nthreshold_low_fs = -0.485\nc2_effective = 8.04\n"
OTA_LOG = """gain_db             =  7.2e+01
gain_db = 7.2000000000e+01
beta_int1 = 0.5
beta_int2 = 0.6
ugf_int1_mhz = 3.8
ugf_int2_mhz = 9.3
noise_1meg_nv = 25.0
flicker_ota_v2 = 2.4e-11
"""
OFFSET_LOG = "vos_mv = -1.25\n"
STEP = "error_int1_pct = 0.1\nerror_int2_pct = 0.01\n"


class ParameterTest(FolderCase, unittest.TestCase):
    def arguments(self, thresholds=THRESHOLDS, ota=OTA_LOG, step=STEP):
        self.write("model_thresholds.log", THRESHOLD_LOG)
        self.write("thresholds.txt", thresholds)
        self.write("model_ac.log", ota)
        self.write("model_offset.log", OFFSET_LOG)
        self.write("step.txt", step)
        return ("--vdda", 1.8, "--temperature", 85, "--thresholds", "model_thresholds.log", "thresholds.txt",
                "--ota", "model_ac.log", "model_offset.log", "--step", "step.txt", "--output", "model.params")

    def test_known_answer(self):
        self.assertFigures(run("model_parameters.py", *self.arguments(), signoff_dir=self.folder))
        values = model_parameters.figures([self.folder / "model.params"])
        gain = 10 ** (72 / 20)
        self.assertAlmostEqual(values["gain"], gain, places=2)
        self.assertAlmostEqual(values["offset"], -1.25e-3, places=12)
        # The virtual grounds' other capacitance from each hold's feedback factor and its capacitors
        self.assertAlmostEqual(values["cin"], 2.66e-12 / 0.5 - 2.66e-12 - 9.96e-13 - 3.25e-13 - 3.26e-13, places=20)
        self.assertAlmostEqual(values["cin2"], 9.96e-13 / 0.6 - 9.96e-13 - 3.28e-13, places=20)
        self.assertAlmostEqual(values["threshold_high"], 0.515)
        self.assertAlmostEqual(values["threshold_low"], -0.485)
        # Ca2 from the Ca2 path's measured gain, not from its capacitor (8.0e-13)
        self.assertAlmostEqual(values["ca2"], 8.04e-13, places=22)
        # The step error less its static part 1/(gain beta)
        self.assertAlmostEqual(values["settled1"], 1 - (1e-3 - 1 / (gain * 0.5)), places=9)
        self.assertEqual(values["settled2"], 1.0)
        self.assertAlmostEqual(values["white_density"], (25e-9) ** 2, places=25)
        self.assertAlmostEqual(values["bandwidth2"], 9.3e6)
        self.assertAlmostEqual(values["flicker_1k"] * 1e3 * math.log(400) / 2.4e-11, 1, places=6)
        self.assertAlmostEqual(values["temperature"], 85)

    def test_missing_figure(self):
        arguments = self.arguments(ota=OTA_LOG.replace("beta_int2", "beta_second"))
        self.assertFails(run("model_parameters.py", *arguments, signoff_dir=self.folder), "beta_int2")
        self.assertFalse((self.folder / "model.params").exists())

    def test_effective_c2_missing(self):
        arguments = self.arguments(thresholds=THRESHOLDS.replace("c2_effective", "c2_ratio"))
        self.assertFails(run("model_parameters.py", *arguments, signoff_dir=self.folder), "c2_effective")

    def test_thresholds_on_one_side(self):
        arguments = self.arguments(thresholds="threshold_high_fs = 0.5\nthreshold_low_fs = 0.1\nc2_effective = 8\n")
        self.assertFails(run("model_parameters.py", *arguments, signoff_dir=self.folder), "straddle")

    def test_missing_file(self):
        arguments = self.arguments()
        (self.folder / "step.txt").unlink()
        self.assertFails(run("model_parameters.py", *arguments, signoff_dir=self.folder), "no such file")


class FormulaTest(unittest.TestCase):
    VALUES = {"temperature": 85, "cs1": 1e-12, "cd1": 0.327e-12, "cd2": 0.327e-12, "cin": 0.3e-12,
              "white_density": 6.5e-16, "bandwidth1": 3.8e6, "flicker_1k": 5e-15}
    ANALYSIS = {"band_fraction": 1 / 128, "first_bin_hz": 62.5}

    def test_ktc_budget(self):
        # The architecture's budget: 2.6e-10 V2 at 85 C for 1 pF and two 0.327 pF elements
        noise = model_report.formulas(self.VALUES, self.ANALYSIS)["ktc"]
        self.assertAlmostEqual(noise, 2.55e-10, delta=0.02e-10)

    def test_thermal_scales_with_bandwidth(self):
        first = model_report.formulas(self.VALUES, self.ANALYSIS)["thermal"]
        second = model_report.formulas(self.VALUES | {"bandwidth1": 7.6e6}, self.ANALYSIS)["thermal"]
        self.assertAlmostEqual(second / first, 2, places=9)
        gain = (1.654 + 0.3) / 1.0
        self.assertAlmostEqual(first, gain ** 2 * math.pi / 2 * 6.5e-16 * 3.8e6 / 128, places=20)


class ReportTest(FolderCase, unittest.TestCase):
    PARAMETERS = "vdda = 1.8\ntemperature = 27\ncs1 = 1e-12\ncd1 = 3.27e-13\ncd2 = 3.27e-13\ncin = 3e-13\n" \
                 "white_density = 6.5e-16\nbandwidth1 = 3.8e6\nflicker_1k = 5e-15\n"

    def write_run(self, thermal_scale=1.0):
        self.write("model.params", self.PARAMETERS)
        values = ideal_codes(0.5)
        for name in ("all.txt", "none.txt"):
            self.write(name, "".join(f"{int(value)}\n" for value in values))
        # White thermal noise whose in-band power is the formula's, times thermal_scale
        gain = (1 + 2 * 0.327 + 0.3) / 1.0
        sigma = gain * np.sqrt(np.pi / 2 * 6.5e-16 * 3.8e6) / FULL_SCALE * np.sqrt(thermal_scale)
        generator = np.random.default_rng(3)
        trace = np.column_stack([generator.normal(0, 1e-5, SAMPLES), generator.normal(0, sigma, SAMPLES),
                                 np.zeros(SAMPLES)])
        np.savetxt(self.folder / "trace.txt", trace, header="ktc thermal flicker", comments="")

    def measure(self):
        return self.assertFigures(run("model_report.py", "--parameters", "model.params", "--frequency", TONE,
                                      "--all", "all.txt", "--none", "none.txt", "--trace", "trace.txt",
                                      signoff_dir=self.folder))

    def test_thermal_against_formula(self):
        self.write_run()
        values = self.measure()
        self.assertLess(values["noise_thermal_gap_db"], 0.5)
        self.assertAlmostEqual(values["noise_ktc_v2"] / (1e-10 * FULL_SCALE ** 2 * 253 / 32768), 1, delta=0.15)
        self.assertEqual(values["noise_flicker_v2"], 0)

    def test_thermal_twice_the_formula(self):
        self.write_run(thermal_scale=2.0)
        self.assertAlmostEqual(self.measure()["noise_thermal_gap_db"], 3.0, delta=0.5)

    def test_missing_trace(self):
        self.write_run()
        (self.folder / "trace.txt").unlink()
        self.assertFails(run("model_report.py", "--parameters", "model.params", "--frequency", TONE,
                             "--all", "all.txt", "--none", "none.txt", "--trace", "trace.txt",
                             signoff_dir=self.folder), "no such file")


class SwingTest(FolderCase, unittest.TestCase):
    PARAMETERS = "vdda = 1.8\nca = 1e-13\nca1 = 2.667e-13\nca2 = 8e-13\ncp = 1.5e-13\n" \
                 "threshold_high = 0.51\nthreshold_low = -0.49\n"

    def test_pull_in(self):
        self.write("model.params", self.PARAMETERS)
        values = self.assertFigures(run("model_swing.py", "--parameters", "model.params", "--pull-in-mv", 6,
                                        "--write", "pulled.params", signoff_dir=self.folder))
        shift = 6e-3 / (1e-13 / 1.3167e-12 * FULL_SCALE)
        self.assertAlmostEqual(values["pulled_threshold_high_fs"], 0.51 - shift, places=4)
        self.assertAlmostEqual(values["pulled_threshold_low_fs"], -0.49 + shift, places=4)
        pulled = model_parameters.figures([self.folder / "pulled.params"])
        self.assertAlmostEqual(pulled["threshold_high"], 0.51 - shift, places=4)
        self.assertEqual(pulled["ca2"], 8e-13)

    def test_peaks_in_volts(self):
        self.write("model.params", self.PARAMETERS)
        self.write("run.log", "integrator1_peak_fs = 0.4\nintegrator2_peak_fs = 0.2\n")
        values = self.assertFigures(run("model_swing.py", "--parameters", "model.params", "--log", "run.log",
                                        "--name", "case", signoff_dir=self.folder))
        self.assertAlmostEqual(values["case_integrator1_peak_v"], 0.4 * FULL_SCALE / 2, places=6)
        self.assertAlmostEqual(values["case_integrator2_peak_v"], 0.2 * FULL_SCALE / 2, places=6)

    def test_pull_past_zero(self):
        self.write("model.params", self.PARAMETERS)
        self.assertFails(run("model_swing.py", "--parameters", "model.params", "--pull-in-mv", 60,
                             "--write", "pulled.params", signoff_dir=self.folder), "past zero")

    def test_missing_peak(self):
        self.write("model.params", self.PARAMETERS)
        self.write("run.log", "integrator1_peak_fs = 0.4\n")
        self.assertFails(run("model_swing.py", "--parameters", "model.params", "--log", "run.log",
                             "--name", "case", signoff_dir=self.folder), "integrator2_peak_fs")


class GapTest(FolderCase, unittest.TestCase):
    LEVEL = 0.25

    def write_run(self, prefix, codes, first):
        ideal_loop.write_codes(self.folder / f"{prefix}codes.txt", lambda time: self.LEVEL, codes)
        ideal_loop.write_loop(self.folder / f"{prefix}loop.txt", np.zeros(codes.size), first)

    def measure(self):
        return self.assertFigures(run("model_gap.py", signoff_dir=self.folder))

    def test_same_record(self):
        codes, first, _ = ideal_loop.trajectory(np.full(170, self.LEVEL))
        self.write_run("", codes, first)
        self.write_run("model_", codes, first)
        values = self.measure()
        self.assertEqual(values["model_gap_pct_fs"], 0)
        self.assertEqual(values["zero_share_gap_pct"], 0)
        self.assertEqual(values["integrator1_peak_gap_fs"], 0)
        self.assertAlmostEqual(values["zero_share_pct"], 75, delta=2)

    def test_differences_both_ways(self):
        # The model with every zero of the window's first half turned to +1, and a larger y1 peak;
        # then the same with the records swapped
        codes, first, _ = ideal_loop.trajectory(np.full(170, self.LEVEL))
        changed = codes.copy()
        half = np.arange(32, 96)
        turned = half[changed[half] == 0]
        changed[turned] = 1
        larger = first.copy()
        larger[100] = 0.6
        weights = np.convolve(np.ones(64), np.ones(65)) / 4160
        expected_gap = 100 * weights[turned - 32].sum()
        for model_first in (True, False):
            self.write_run("model_" if model_first else "", changed, larger)
            self.write_run("" if model_first else "model_", codes, first)
            values = self.measure()
            self.assertAlmostEqual(values["model_gap_pct_fs"], expected_gap, places=6)
            self.assertAlmostEqual(values["zero_share_gap_pct"], 100 * turned.size / 128, places=6)
            self.assertAlmostEqual(values["integrator1_peak_gap_fs"],
                                   0.6 - np.max(np.abs(first[32:160])), places=6)

    def test_start_state(self):
        # The states of period 31, the strobe before the window, for the model's arguments
        codes, first, _ = ideal_loop.trajectory(np.full(170, self.LEVEL))
        second = np.linspace(-0.2, 0.3, 170)
        ideal_loop.write_codes(self.folder / "codes.txt", lambda time: self.LEVEL, codes)
        ideal_loop.write_loop(self.folder / "loop.txt", np.zeros(170), first, second=second)
        result = run("model_gap.py", "--start-state", signoff_dir=self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        fields = dict(field.lstrip("+").split("=") for field in result.stdout.split())
        self.assertEqual(fields["start_period"], "31")
        self.assertAlmostEqual(float(fields["y1_start"]), first[31], places=6)
        self.assertAlmostEqual(float(fields["y2_start"]), second[31], places=6)

    def test_start_state_needs_second_integrator(self):
        codes, first, _ = ideal_loop.trajectory(np.full(170, self.LEVEL))
        self.write_run("", codes, first)
        self.assertFails(run("model_gap.py", "--start-state", signoff_dir=self.folder), "integrator2")

    def test_missing_model_record(self):
        codes, first, _ = ideal_loop.trajectory(np.full(170, self.LEVEL))
        self.write_run("", codes, first)
        self.assertFails(run("model_gap.py", signoff_dir=self.folder), "model_codes.txt", "no such file")


if __name__ == "__main__":
    unittest.main()
