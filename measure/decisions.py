"""Quantizer decisions against the sampled sum, and the first integrator's peak, in a modulator run."""

import numpy as np

import codes

LOOP_COLUMNS = ("time", "vdda", "strobe", "sum", "threshold", "integrator1")
BEFORE_STROBE = 2e-9
BAND = 10e-3
WINDOW = 128


def strobe_times(table):
    """Rising strobe edges at half the final supply."""
    return codes.crossings(table["time"], table["strobe"], 0.5 * table["vdda"][-1], rising=True)


def measure(codes_path, loop_path, start=codes.STARTUP_PERIODS, band=BAND):
    record = codes.read_codes(codes_path)
    table = codes.read_table(loop_path, LOOP_COLUMNS)
    source = codes.resolve(loop_path)
    time = table["time"]

    # Periods with a code, from the end of reset to the last code shown
    shown = np.flatnonzero(~np.isnan(record.codes))
    if shown.size == 0:
        raise codes.MeasureError(f"{codes.resolve(codes_path)}: no period has a code")
    periods = np.arange(shown[0], shown[-1] + 1)
    gaps = periods[np.isnan(record.codes[periods])]
    if gaps.size:
        raise codes.MeasureError(f"period {gaps[0]} has no code between coded periods")
    record.span(start, WINDOW)

    # One strobe in each period
    strobes = strobe_times(table)
    instants = np.empty(periods.size)
    for index, period in enumerate(periods):
        inside = strobes[(strobes >= record.edges[period]) & (strobes < record.edges[period + 1])]
        if inside.size != 1:
            raise codes.MeasureError(f"{source}: {inside.size} strobes in period {period}, one expected")
        instants[index] = inside[0] - BEFORE_STROBE
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise codes.MeasureError(f"{source}: the table does not cover every strobe")

    # Decisions against the sum, with a band around each threshold
    total = np.interp(instants, time, table["sum"])
    threshold = np.interp(instants, time, table["threshold"])
    if np.any(threshold <= 0):
        raise codes.MeasureError(f"{source}: threshold not positive at a strobe")
    decided = record.codes[periods]
    wrong_side = np.select(
        [decided > 0, decided < 0],
        [threshold - total, total + threshold],
        np.maximum(total - threshold, -threshold - total))
    wrong_side = np.maximum(wrong_side, 0.0)

    # Weighted window, and the coded periods of start-up before it
    window = (periods >= start) & (periods < start + WINDOW)
    early = periods < start
    supply = np.interp(instants[window], time, table["vdda"])
    integrator1 = np.interp(instants[window], time, table["integrator1"])
    peak = np.max(np.abs(integrator1) / (codes.FULL_SCALE_PER_VDDA * supply))

    return {
        "decision_errors": int(np.count_nonzero(wrong_side[window] > band)),
        "decisions_checked": int(np.count_nonzero(window)),
        "decision_worst_mv": float(np.max(wrong_side[window])) * 1e3,
        "startup_decision_errors": int(np.count_nonzero(wrong_side[early] > band)),
        "integrator1_peak_fs": float(peak),
    }


def main(arguments):
    parser = codes.Parser(description=__doc__)
    parser.add_argument("--codes", default="codes.txt", help="code table, relative to $SIGNOFF_DIR")
    parser.add_argument("--loop", default="loop.txt", help="loop node table, relative to $SIGNOFF_DIR")
    parser.add_argument("--start", type=int, default=codes.STARTUP_PERIODS, help="first period of the window")
    options = parser.parse_args(arguments)
    return measure(options.codes, options.loop, options.start)


if __name__ == "__main__":
    codes.run(main)
