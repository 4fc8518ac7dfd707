import unittest

import numpy as np

from scripts import FolderCase, run

import codes

PERIOD = 976.5625e-9
SUPPLY = 1.8
GAIN = 0.07
FULL_SCALE = codes.FULL_SCALE_PER_VDDA * SUPPLY
TO_NODE_MV = GAIN * FULL_SCALE * 1000
STEP = 2e-9
SETTLE = 2
GRID = np.arange(0.46, 0.545, 0.01)

# Sweep order of the bench: high then low threshold, input then Ca2 path, outward then inward
ORDER = [(sign, path, direction) for sign in (1, -1) for path in (0, 1) for direction in ("out", "in")]


def sweep_levels(sign, direction):
    levels = GRID if direction == "out" else GRID[::-1]
    return sign * np.concatenate([np.full(SETTLE, levels[0]), levels])


def write_table(file, trips, kicks=None, columns=None, chatter=None, startup=3, droop=0.0,
                double_strobes=(), signs=(1, -1), order=ORDER, ca2_gain=1.0, gain_levels=(), searches=None,
                passes=None):
    """A sweep record whose comparators trip at the given levels, one row every 2 ns.

    trips maps (sign, path, direction) to the trip level in FS. kicks maps a period to its
    differential kick in volts, which appears at the strobe. droop is a node drift in V/s that
    starts 100 ns after each strobe. chatter flips the decision of one period. Two kick-only periods
    at +-1.5 FS follow the sweeps, and then a gain-only period at each of gain_levels. The node
    follows the Ca2 path ca2_gain times as strongly as the input path. The periods in double_strobes get a second strobe early in the
    period, as the phase driver gives under reset. searches maps a sweep's key to its own levels, in place of the grid,
    and passes to the pass of each of those levels, which then fills a pass column.
    """
    periods = [(0.0, -1, 0, None)] * startup
    order = [key for key in order if key[0] in signs]
    pass_of = []
    for sweep, (sign, path, direction) in enumerate(order):
        key = (sign, path, direction)
        levels = searches[key] if searches else sweep_levels(sign, direction)
        pass_of += [0] * (len(periods) - len(pass_of))
        pass_of += list(passes[key]) if passes else [0] * len(levels)
        for level in levels:
            periods.append((level, sweep, path, key))
    periods += [(1.5, len(order), 2, None), (-1.5, len(order), 2, None)]
    periods += [(level, len(order) + 1, 3, None) for level in gain_levels]
    periods += [(0.0, len(order), 0, None)] * 2

    kicks = kicks or {}
    rows = []
    previous = (False, True)
    for index, (level, sweep, flag, key) in enumerate(periods):
        decision = (False, True)
        if key is not None:
            beyond = abs(level) > abs(trips[key])
            if chatter == index:
                beyond = not beyond
            decision = (beyond, True) if key[0] > 0 else (False, not beyond)
        for offset in np.arange(0, PERIOD, STEP):
            strobed = offset > 0.76 * PERIOD
            early = index in double_strobes and 0.3 * PERIOD < offset < 0.4 * PERIOD
            high, low = decision if strobed else previous
            kick = kicks.get(index, 0.0) if strobed else 0.0
            kick += droop * max(offset - 0.76 * PERIOD - 100e-9, 0.0)
            rows.append({
                "time": (index + 1) * PERIOD + offset,
                "vdda": SUPPLY,
                "q1": SUPPLY if offset < PERIOD / 4 else 0.0,
                "cclk": SUPPLY if (strobed and offset < 0.99 * PERIOD) or early else 0.0,
                "level": level,
                "sweep": sweep,
                "path": flag,
                "cmphi": SUPPLY if high else 0.0,
                "cmplo": SUPPLY if low else 0.0,
                "node": GAIN * FULL_SCALE * level * (ca2_gain if flag in (1, 3) else 1.0) + kick,
                "node_cm": 1.125 + 0.5 * kick,
                "ga": GAIN,
                "pass": pass_of[index] if index < len(pass_of) else 0,
            })
        previous = decision

    # Supply ramp over the first period
    ramp = [dict(rows[0], time=0.0, vdda=0.0, q1=0.0), dict(rows[0], time=0.9 * PERIOD, q1=0.0)]
    names = columns or [name for name in rows[0] if name != "pass" or passes]
    lines = [" ".join(names)]
    for row in ramp + rows:
        lines.append(" ".join(f"{row[name]:.9g}" for name in names))
    file.write_text("\n".join(lines) + "\n")


def nominal_trips(**changes):
    """Trips between grid levels: 0.505 outward and 0.495 inward, both thresholds and paths."""
    trips = {}
    for sign, path, direction in ORDER:
        trips[(sign, path, direction)] = sign * (0.503 if direction == "out" else 0.497)
    trips.update(changes)
    return trips


class RecordCase(FolderCase):
    """A temporary run folder with the sweep record's name in it."""

    def setUp(self):
        super().setUp()
        self.file = self.folder / "quantizer.txt"


class KnownAnswerTest(RecordCase, unittest.TestCase):
    def measure(self, *arguments):
        return self.assertFigures(run("quantizer.py", *arguments, signoff_dir=self.folder))

    def test_nominal(self):
        write_table(self.file, nominal_trips())
        values = self.measure()
        self.assertAlmostEqual(values["trip_high_input_out_fs"], 0.505, places=6)
        self.assertAlmostEqual(values["trip_high_input_in_fs"], 0.495, places=6)
        self.assertAlmostEqual(values["trip_low_ca2_out_fs"], -0.505, places=6)
        self.assertAlmostEqual(values["threshold_high_fs"], 0.5, places=6)
        self.assertAlmostEqual(values["threshold_low_fs"], -0.5, places=6)
        self.assertAlmostEqual(values["threshold_high_error_pct"], 1.0, places=4)
        self.assertAlmostEqual(values["threshold_low_error_pct"], 1.0, places=4)
        self.assertAlmostEqual(values["path_gap_mv"], 0.0, places=6)
        self.assertAlmostEqual(values["hysteresis_mv"], 0.01 * TO_NODE_MV, places=5)
        self.assertAlmostEqual(values["kick_mv"], 0.0, places=6)
        self.assertAlmostEqual(values["c2_effective"], 8.0, places=6)

    def test_effective_c2(self):
        # The Ca2 path 0.6 % stronger and then 0.6 % weaker than the input path
        for ca2_gain, expected in ((1.006, 8.048), (0.994, 7.952)):
            with self.subTest(ca2_gain=ca2_gain):
                write_table(self.file, nominal_trips(), ca2_gain=ca2_gain)
                self.assertAlmostEqual(self.measure()["c2_effective"], expected, places=6)
        write_table(self.file, nominal_trips(), ca2_gain=1.006)
        self.assertAlmostEqual(self.measure("--drive-c2", "4")["c2_effective"], 4.024, places=6)

    def test_reset_periods_strobe_twice(self):
        # Under reset the phase driver strobes in Q2 as well; those periods lie before the sweeps.
        write_table(self.file, nominal_trips(), double_strobes=(0, 1, 2))
        values = self.measure()
        self.assertAlmostEqual(values["threshold_high_fs"], 0.5, places=6)
        self.assertAlmostEqual(values["kick_mv"], 0.0, places=6)

    def test_swept_period_strobed_twice(self):
        write_table(self.file, nominal_trips(), double_strobes=(10,))
        self.assertFails(run("quantizer.py", signoff_dir=self.folder), "2 strobes")

    def test_one_threshold_a_record(self):
        # The high and the low threshold are swept in records of their own.
        trips = nominal_trips() | {(1, 1, "out"): 0.523, (-1, 0, "in"): -0.477}
        write_table(self.file, trips, signs=(1,))
        values = self.measure("--thresholds", "high")
        self.assertAlmostEqual(values["threshold_high_error_pct"], 5.0, places=4)
        self.assertAlmostEqual(values["path_gap_mv"], 0.02 * TO_NODE_MV, places=5)
        self.assertNotIn("threshold_low_fs", values)
        write_table(self.file, trips, signs=(-1,))
        values = self.measure("--thresholds", "low")
        self.assertAlmostEqual(values["threshold_low_error_pct"], 5.0, places=4)
        self.assertAlmostEqual(values["path_gap_mv"], 0.02 * TO_NODE_MV, places=5)
        self.assertNotIn("threshold_high_fs", values)

    def test_threshold_record_mismatch(self):
        write_table(self.file, nominal_trips(), signs=(-1,))
        self.assertFails(run("quantizer.py", "--thresholds", "high", signoff_dir=self.folder), "low threshold")
        write_table(self.file, nominal_trips(), signs=(1,))
        self.assertFails(run("quantizer.py", signoff_dir=self.folder), "no sweep for")

    def test_low_threshold_error(self):
        # Low threshold pulled in to -0.475 on both directions of the input path
        write_table(self.file, nominal_trips() | {(-1, 0, "out"): -0.473, (-1, 0, "in"): -0.473})
        values = self.measure()
        self.assertAlmostEqual(values["trip_low_input_out_fs"], -0.475, places=6)
        self.assertAlmostEqual(values["threshold_low_error_pct"], 5.0, places=4)
        self.assertAlmostEqual(values["threshold_high_error_pct"], 1.0, places=4)
        self.assertAlmostEqual(values["path_gap_mv"], 0.03 * TO_NODE_MV, places=5)

    def test_gap_either_path_higher(self):
        for trips, gap in (({(1, 1, "out"): 0.513}, 0.01), ({(1, 0, "out"): 0.513}, 0.01),
                           ({(-1, 1, "in"): -0.487, (1, 0, "in"): 0.487}, 0.01)):
            with self.subTest(trips=trips):
                write_table(self.file, nominal_trips() | trips)
                self.assertAlmostEqual(self.measure()["path_gap_mv"], gap * TO_NODE_MV, places=5)

    def test_largest_kick(self):
        # Period 91 is the kick-only period at +1.5 FS.
        for kicks in ({10: 0.3e-3, 91: -0.7e-3}, {10: -0.7e-3, 91: 0.3e-3}):
            with self.subTest(kicks=kicks):
                write_table(self.file, nominal_trips(), kicks=kicks)
                values = self.measure()
                self.assertAlmostEqual(values["kick_mv"], 0.7, places=6)
                self.assertAlmostEqual(values["kick_cm_mv"], 0.35, places=6)

    def test_droop_is_no_kick(self):
        # 0.1 mV every 10 ns from 100 ns after the strobe, beyond the 50 ns window
        write_table(self.file, nominal_trips(), kicks={10: 0.4e-3}, droop=1e4)
        self.assertAlmostEqual(self.measure()["kick_mv"], 0.4, places=6)
        self.assertGreater(self.measure("--kick-window", 200e-9)["kick_mv"], 1.0)

    def test_no_settling_periods(self):
        # The repeated first level of each sweep changes no decision, so it may be counted.
        write_table(self.file, nominal_trips())
        self.assertAlmostEqual(self.measure("--settle", 0)["threshold_high_fs"], 0.5, places=6)


class InputPathTest(RecordCase, unittest.TestCase):
    """The model's record: both thresholds through the input path, outward only, no settling periods."""

    ORDER = [(1, 0, "out"), (-1, 0, "out")]
    OPTIONS = ("--settle", "0", "--paths", "input", "--directions", "out")

    def test_trips(self):
        trips = {(1, 0, "out"): 0.513, (-1, 0, "out"): -0.487}
        write_table(self.file, trips, order=self.ORDER)
        values = self.assertFigures(run("quantizer.py", *self.OPTIONS, signoff_dir=self.folder))
        self.assertAlmostEqual(values["threshold_high_fs"], 0.515, places=9)
        self.assertAlmostEqual(values["threshold_low_fs"], -0.485, places=9)
        self.assertNotIn("path_gap_mv", values)
        self.assertNotIn("hysteresis_mv", values)
        self.assertNotIn("c2_effective", values)

    def test_gain_periods(self):
        # The model's record ends in periods through the Ca2 path that trip nothing
        levels = (0.2, -0.2, 0.4, -0.4, 0.6, -0.6, 0.8, -0.8)
        trips = {(1, 0, "out"): 0.513, (-1, 0, "out"): -0.487}
        write_table(self.file, trips, order=self.ORDER, ca2_gain=1.006, gain_levels=levels)
        values = self.assertFigures(run("quantizer.py", *self.OPTIONS, signoff_dir=self.folder))
        self.assertAlmostEqual(values["c2_effective"], 8.048, places=6)
        self.assertAlmostEqual(values["threshold_high_fs"], 0.515, places=9)

    def test_gain_periods_at_one_level(self):
        trips = {(1, 0, "out"): 0.513, (-1, 0, "out"): -0.487}
        write_table(self.file, trips, order=self.ORDER, gain_levels=(0.4, 0.4))
        self.assertFails(run("quantizer.py", *self.OPTIONS, signoff_dir=self.folder), "slope")

    def test_record_with_other_sweeps(self):
        # A whole bench record holds sweeps that the model's options leave out
        write_table(self.file, nominal_trips())
        self.assertFails(run("quantizer.py", *self.OPTIONS, signoff_dir=self.folder), "leave out")


def search_levels(trip, moves=(0.16, 0.08, 0.04, 0.02, 0.01)):
    """The levels of the model's binary search for a threshold at trip, from 0.50 FS."""
    sign, magnitude = np.sign(trip), 0.5
    levels = [sign * magnitude]
    for move in moves:
        magnitude += -move if magnitude > abs(trip) else move
        levels.append(sign * round(magnitude, 2))
    return levels


class SearchTest(RecordCase, unittest.TestCase):
    """The model's record: a binary search for each threshold through the input path."""

    ORDER = [(1, 0, "search"), (-1, 0, "search")]
    OPTIONS = ("--settle", "0", "--paths", "input", "--directions", "search")

    def write(self, high, low, **changes):
        trips = {(1, 0, "search"): high, (-1, 0, "search"): low}
        searches = {key: search_levels(trip) for key, trip in trips.items()}
        write_table(self.file, trips, order=self.ORDER, searches=searches, **changes)

    def test_trips(self):
        for high, low, found_high, found_low in ((0.513, -0.487, 0.515, -0.485), (0.4999, -0.5001, 0.495, -0.505),
                                                 (0.196, -0.8, 0.195, -0.805)):
            with self.subTest(high=high, low=low):
                self.write(high, low)
                values = self.assertFigures(run("quantizer.py", *self.OPTIONS, signoff_dir=self.folder))
                self.assertAlmostEqual(values["trip_high_input_search_fs"], found_high, places=9)
                self.assertAlmostEqual(values["threshold_high_fs"], found_high, places=9)
                self.assertAlmostEqual(values["threshold_low_fs"], found_low, places=9)
                self.assertNotIn("hysteresis_mv", values)

    def test_gain_periods(self):
        levels = (0.2, -0.2, 0.4, -0.4, 0.6, -0.6, 0.8, -0.8)
        self.write(0.513, -0.487, ca2_gain=1.006, gain_levels=levels)
        values = self.assertFigures(run("quantizer.py", *self.OPTIONS, signoff_dir=self.folder))
        self.assertAlmostEqual(values["c2_effective"], 8.048, places=6)

    def test_threshold_out_of_reach(self):
        self.write(0.83, -0.5)
        self.assertFails(run("quantizer.py", *self.OPTIONS, signoff_dir=self.folder), "same decision")

    def test_decisions_disagree(self):
        # The third level (0.42 FS) is read beyond a threshold that 0.45 FS is short of.
        self.write(0.45, -0.5, chatter=5)
        self.assertFails(run("quantizer.py", *self.OPTIONS, signoff_dir=self.folder), "short of the threshold")

    def test_sweep_record_is_no_search(self):
        write_table(self.file, nominal_trips())
        self.assertFails(run("quantizer.py", *self.OPTIONS, signoff_dir=self.folder), "second")


def refined_levels(trip, direction, periods=21):
    """Levels and passes of a bench sweep: settling, coarse pass, run-up, fine pass, done."""
    sign, inward = np.sign(trip), direction == "in"
    position, passes = 0, 0
    levels, passes_of = [], []
    for step in range(periods):
        magnitude = (0.55 - 0.0025 * position) if inward else (0.45 + 0.0025 * position)
        levels.append(sign * round(magnitude, 4))
        passes_of.append(passes)
        if step < 2 or step == periods - 1:
            continue
        change = (magnitude > abs(trip)) != inward
        if passes == 1 or (change and passes in (0, 2)):
            passes += 1
        position += {0: 4, 1: -6, 2: 1}.get(passes, 0)
    return levels, passes_of


class RefinedTest(RecordCase, unittest.TestCase):
    """The bench's record: each sweep a coarse and then a fine pass from its own side."""

    def write(self, trips, **changes):
        sweeps = {key: refined_levels(trip, key[2]) for key, trip in trips.items()}
        write_table(self.file, trips, searches={key: sweep[0] for key, sweep in sweeps.items()},
                    passes={key: sweep[1] for key, sweep in sweeps.items()}, **changes)

    def test_nominal(self):
        self.write(nominal_trips())
        values = self.assertFigures(run("quantizer.py", "--refined", signoff_dir=self.folder))
        self.assertAlmostEqual(values["trip_high_input_out_fs"], 0.50375, places=6)
        self.assertAlmostEqual(values["trip_high_input_in_fs"], 0.49625, places=6)
        self.assertAlmostEqual(values["trip_low_ca2_out_fs"], -0.50375, places=6)
        self.assertAlmostEqual(values["hysteresis_mv"], 0.0075 * TO_NODE_MV, places=5)
        self.assertAlmostEqual(values["path_gap_mv"], 0.0, places=6)

    def test_trips_across_the_range(self):
        for trip in (0.4501, 0.4549, 0.5, 0.5001, 0.5474, 0.5499):
            with self.subTest(trip=trip):
                trips = nominal_trips() | {(1, 0, "out"): trip, (1, 0, "in"): trip}
                self.write(trips)
                values = self.assertFigures(run("quantizer.py", "--refined", signoff_dir=self.folder))
                expected = 0.45 + 0.0025 * np.floor((trip - 0.45) / 0.0025 + 1e-9) + 0.00125
                self.assertAlmostEqual(values["trip_high_input_out_fs"], expected, places=6)
                self.assertAlmostEqual(values["trip_high_input_in_fs"], expected, places=6)

    def test_refined_record_is_no_grid_sweep(self):
        self.write(nominal_trips())
        self.assertFails(run("quantizer.py", signoff_dir=self.folder), "decisions change")

    def test_coarse_pass_is_not_read(self):
        # The coarse pass reads 0.49 FS (period 9) beyond a trip that the fine pass puts at 0.49875 FS.
        self.write(nominal_trips() | {(1, 0, "out"): 0.4999}, chatter=9)
        values = self.assertFigures(run("quantizer.py", "--refined", signoff_dir=self.folder))
        self.assertAlmostEqual(values["trip_high_input_out_fs"], 0.49875, places=6)

    def test_record_without_pass_column(self):
        write_table(self.file, nominal_trips())
        self.assertFails(run("quantizer.py", "--refined", signoff_dir=self.folder), "pass")


class BadInputTest(RecordCase, unittest.TestCase):
    def fails(self, *words, arguments=()):
        self.assertFails(run("quantizer.py", *arguments, signoff_dir=self.folder), *words)

    def test_missing_file(self):
        self.fails("no such file")

    def test_missing_column(self):
        write_table(self.file, nominal_trips(), columns=["time", "vdda", "q1", "cclk", "level"])
        self.fails("no column")

    def test_garbled_number(self):
        write_table(self.file, nominal_trips())
        lines = self.file.read_text().splitlines()
        lines[5] = lines[5].replace(" ", " x", 1)
        self.file.write_text("\n".join(lines) + "\n")
        self.fails("non-numeric")

    def test_no_trip(self):
        write_table(self.file, nominal_trips() | {(1, 1, "in"): 0.6})
        self.fails("no decision change", "sweep 3")

    def test_chatter(self):
        # The second level of the first sweep reads beyond the threshold
        write_table(self.file, nominal_trips(), chatter=3 + SETTLE + 1)
        self.fails("decisions change 3 times", "sweep 0")

    def test_bad_gain(self):
        write_table(self.file, nominal_trips())
        self.file.write_text(self.file.read_text().replace(f" {GAIN:.9g}\n", " 0\n"))
        self.fails("adder gain")


if __name__ == "__main__":
    unittest.main()
