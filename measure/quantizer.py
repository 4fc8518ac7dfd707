"""Effective quantizer thresholds from level sweeps, and the kick at the summing node at the strobe."""

import numpy as np

import codes

COLUMNS = ("time", "vdda", "q1", "cclk", "level", "sweep", "path", "cmphi", "cmplo", "node", "node_cm", "ga")
PATHS = {0: "input", 1: "ca2"}
KICK_ONLY = 2
FINE_PASS = 2
GAIN_ONLY = 3
BEFORE_STROBE = 2e-9
BEFORE_PERIOD_END = 5e-9


def periods(table, kick_window):
    """Per period: level, sweep, path, both decisions and the kick in the window after the strobe."""
    time, vdda = table["time"], table["vdda"]
    supply = vdda[-1]
    if supply <= 0:
        raise codes.MeasureError(f"vdda ends at {supply:g} V")
    ramp_end = time[np.argmax(vdda >= 0.99 * supply)]
    edges = codes.crossings(time, table["q1"], 0.5 * supply, rising=True)
    edges = edges[edges >= ramp_end]
    strobes = codes.crossings(time, table["cclk"], 0.5 * supply, rising=True)
    if edges.size < 2:
        raise codes.MeasureError(f"{edges.size} q1 rising edges after the supply ramp, a period needs two")

    rows = []
    for start, end in zip(edges[:-1], edges[1:]):
        middle_q1 = start + (end - start) / 8
        level = np.interp(middle_q1, time, table["level"])
        # Periods outside the sweeps hold level zero and are not read. Under reset the phase driver
        # strobes twice a period, so the one-strobe rule applies to the swept periods alone.
        if level == 0:
            continue
        inside = strobes[(strobes > start) & (strobes < end)]
        if inside.size != 1:
            raise codes.MeasureError(f"period at {start:.6e} s has {inside.size} strobes, expected one")
        strobe = inside[0]
        read = end - BEFORE_PERIOD_END

        # Kick: the largest move of the node while the latch decides, against its value just before
        # the strobe. Later in Q4 the floating node droops through the switch leakage, which is no
        # kick and is reset in the next Q1.
        window_end = min(strobe + kick_window, read)
        window = (time >= strobe - BEFORE_STROBE) & (time <= window_end)
        kicks = []
        for name in ("node", "node_cm"):
            before = np.interp(strobe - BEFORE_STROBE, time, table[name])
            after = np.append(table[name][window], np.interp(window_end, time, table[name]))
            kicks.append(np.max(np.abs(after - before)))

        rows.append({
            "level": level,
            "pass": np.interp(middle_q1, time, table["pass"]) if "pass" in table else None,
            "sum": np.interp(strobe - BEFORE_STROBE, time, table["node"]),
            "sweep": int(round(np.interp(middle_q1, time, table["sweep"]))),
            "path": int(round(np.interp(middle_q1, time, table["path"]))),
            "high": np.interp(read, time, table["cmphi"]) >= 0.5 * supply,
            "low": np.interp(read, time, table["cmplo"]) >= 0.5 * supply,
            "kick": kicks[0],
            "kick_cm": kicks[1],
        })
    return rows, supply


def slope(rows):
    """Summing-node volts per FS of level over the given periods, a straight-line fit."""
    levels = np.array([row["level"] for row in rows])
    if np.unique(levels).size < 2:
        raise codes.MeasureError(f"{levels.size} periods at {np.unique(levels).size} level, a slope needs two")
    return float(np.polyfit(levels, [row["sum"] for row in rows], 1)[0])


def path_gain(rows):
    """Gain of the Ca2 path against the input path at the strobe, or None without both paths.

    Both are read from the node just before each strobe, so a charge that lands on the node before
    the decision is in the figure and one that lands after it is not.
    """
    through_input = [row for row in rows if row["path"] == 0]
    through_ca2 = [row for row in rows if row["path"] in (1, GAIN_ONLY)]
    if not through_input or not through_ca2:
        return None
    reference = slope(through_input)
    if reference == 0:
        raise codes.MeasureError("the summing node does not follow the input path")
    return slope(through_ca2) / reference


def trip(sweep, rows):
    """Level at which the decision changes in one sweep, halfway between the two levels around it."""
    levels = np.array([row["level"] for row in rows])
    sign = np.sign(levels.mean())
    if sign == 0:
        raise codes.MeasureError(f"sweep {sweep}: levels average to zero, cannot tell the threshold")
    # Beyond the threshold: the high comparator says 1, the low one 0
    beyond = np.array([row["high"] if sign > 0 else not row["low"] for row in rows])
    changes = np.flatnonzero(beyond[1:] != beyond[:-1])
    if changes.size == 0:
        raise codes.MeasureError(f"sweep {sweep}: no decision change between levels "
                                 f"{levels[0]:.4f} and {levels[-1]:.4f} FS")
    if changes.size > 1:
        raise codes.MeasureError(f"sweep {sweep}: decisions change {changes.size} times")
    index = changes[0]
    direction = "out" if abs(levels[-1]) > abs(levels[0]) else "in"
    return sign, direction, 0.5 * (levels[index] + levels[index + 1])


def bracket(sweep, rows):
    """Sign, and the midpoint between the largest level short of the threshold and the smallest beyond it."""
    levels = np.array([row["level"] for row in rows])
    sign = np.sign(levels.mean())
    if sign == 0 or np.any(np.sign(levels) != sign):
        raise codes.MeasureError(f"sweep {sweep}: levels of both signs, cannot tell the threshold")
    beyond = np.array([row["high"] if sign > 0 else not row["low"] for row in rows])
    magnitudes = np.abs(levels)
    if beyond.all() or not beyond.any():
        raise codes.MeasureError(f"sweep {sweep}: every level from {magnitudes.min():.4f} to "
                                 f"{magnitudes.max():.4f} FS gives the same decision")
    short, past = magnitudes[~beyond].max(), magnitudes[beyond].min()
    if short > past:
        raise codes.MeasureError(f"sweep {sweep}: {short:.4f} FS is short of the threshold but "
                                 f"{past:.4f} FS is beyond it")
    return sign, sign * 0.5 * (short + past)


def search(sweep, rows):
    """Threshold of a binary search, halfway between the closest levels on either side of it."""
    sign, level = bracket(sweep, rows)
    return sign, "search", level


def refined(sweep, rows):
    """Threshold of a coarse and a fine pass from one side, from the fine pass alone."""
    direction = "out" if abs(rows[-1]["level"]) > abs(rows[0]["level"]) else "in"
    fine = [row for row in rows if row["pass"] > FINE_PASS - 0.5]
    if not fine:
        raise codes.MeasureError(f"sweep {sweep}: no fine pass")
    sign, level = bracket(sweep, fine)
    return sign, direction, level


def main(arguments):
    parser = codes.Parser(description=__doc__)
    parser.add_argument("--file", default="quantizer.txt", help="sweep table, relative to $SIGNOFF_DIR")
    parser.add_argument("--settle", type=int, default=2, help="periods left out at the start of each sweep")
    parser.add_argument("--nominal", type=float, default=0.5, help="design threshold in FS")
    parser.add_argument("--thresholds", choices=("high", "low", "both"), default="both",
                        help="the thresholds that the record sweeps")
    parser.add_argument("--paths", choices=("input", "ca2", "both"), default="both",
                        help="the paths that the record sweeps")
    parser.add_argument("--directions", choices=("out", "in", "both", "search"), default="both",
                        help="the directions in which the record sweeps, or a binary search in each sweep")
    parser.add_argument("--refined", action="store_true",
                        help="each sweep is a coarse and then a fine pass from its side, not a row of even steps")
    parser.add_argument("--kick-window", type=float, default=50e-9,
                        help="time after the strobe in which the kick is taken, in s")
    parser.add_argument("--drive-c2", type=float, default=8.0,
                        help="c2 by which the bench divides a Ca2-path level to drive y2")
    options = parser.parse_args(arguments)
    if options.settle < 0 or options.nominal <= 0 or options.kick_window <= 0 or options.drive_c2 <= 0:
        raise codes.MeasureError("--settle must be at least 0, --nominal, --kick-window and --drive-c2 above 0")

    thresholds = ("high", "low") if options.thresholds == "both" else (options.thresholds,)
    swept_paths = tuple(PATHS.values()) if options.paths == "both" else (options.paths,)
    directions = ("out", "in") if options.directions == "both" else (options.directions,)
    find = search if options.directions == "search" else (refined if options.refined else trip)
    table = codes.read_table(options.file, COLUMNS + ("pass",) if options.refined else COLUMNS)
    rows, supply = periods(table, options.kick_window)
    gain = table["ga"][-1]
    if not 0 < gain < 1:
        raise codes.MeasureError(f"adder gain ga = {gain:g}, expected between 0 and 1")
    full_scale = codes.FULL_SCALE_PER_VDDA * supply

    # Trips per threshold, path and direction
    # Kick-only and gain-only periods trip nothing.
    swept = [row for row in rows if row["path"] in PATHS]
    trips = {}
    for sweep in sorted({row["sweep"] for row in swept}):
        members = [row for row in swept if row["sweep"] == sweep][options.settle:]
        if len(members) < 2:
            raise codes.MeasureError(f"sweep {sweep}: {len(members)} periods after settling")
        paths = {row["path"] for row in members}
        if len(paths) != 1 or paths.pop() not in PATHS:
            raise codes.MeasureError(f"sweep {sweep}: path flag is not one of {sorted(PATHS)} throughout")
        sign, direction, level = find(sweep, members)
        key = ("high" if sign > 0 else "low", PATHS[members[0]["path"]], direction)
        if key[0] not in thresholds or key[1] not in swept_paths or key[2] not in directions:
            raise codes.MeasureError(f"sweep {sweep}: a sweep of the {key[0]} threshold through the "
                                     f"{key[1]} path {key[2]}ward, which the options leave out")
        if key in trips:
            raise codes.MeasureError(f"sweep {sweep}: a second {' '.join(key)} sweep")
        trips[key] = level

    expected = [(threshold, path, direction) for threshold in thresholds
                for path in swept_paths for direction in directions]
    missing = [" ".join(key) for key in expected if key not in trips]
    if missing:
        raise codes.MeasureError(f"no sweep for {', '.join(missing)}")

    figures = {}
    for threshold, sign in (("high", 1), ("low", -1)):
        if threshold not in thresholds:
            continue
        values = [trips[(threshold, path, direction)] for path in swept_paths for direction in directions]
        figures[f"threshold_{threshold}_fs"] = float(np.mean(values))
        figures[f"threshold_{threshold}_error_pct"] = 100 * max(abs(value / (sign * options.nominal) - 1)
                                                                for value in values)

    # Path gap and hysteresis at the summing node, where the record has both paths or directions
    to_node_mv = gain * full_scale * 1000
    gaps, hysteresis = [], []
    for threshold in thresholds:
        if len(swept_paths) == 2:
            for direction in directions:
                gaps.append(abs(trips[(threshold, "input", direction)] - trips[(threshold, "ca2", direction)]))
        if len(directions) == 2:
            for path in swept_paths:
                hysteresis.append(abs(trips[(threshold, path, "out")] - trips[(threshold, path, "in")]))
    if gaps:
        figures["path_gap_mv"] = max(gaps) * to_node_mv
    if hysteresis:
        figures["hysteresis_mv"] = max(hysteresis) * to_node_mv

    # Effective c2, the Ca2 path's gain in units of the input path's
    gain_ratio = path_gain(rows)
    if gain_ratio is not None:
        figures["c2_effective"] = options.drive_c2 * gain_ratio

    figures["kick_mv"] = 1000 * max(row["kick"] for row in rows)
    figures["kick_cm_mv"] = 1000 * max(row["kick_cm"] for row in rows)

    for (threshold, path, direction), level in sorted(trips.items()):
        figures[f"trip_{threshold}_{path}_{direction}_fs"] = level
    return figures


if __name__ == "__main__":
    codes.run(main)
