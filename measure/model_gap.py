"""The loop model against the transistors on one DC record: weighted means, zero codes and Ch1 peaks."""

import numpy as np

import codes
import dc_error
import decisions


def window_figures(codes_path, loop_path, start):
    """Weighted mean, share of zero codes in percent and first-integrator peak over the window."""
    weights = codes.sinc2_weights()
    values, _ = codes.read_codes(codes_path).span(start, weights.size)
    return {
        "mean": dc_error.measure(codes_path, start, weights)["mean_code"],
        "zero_share": 100 * float(np.count_nonzero(values == 0)) / values.size,
        "peak": decisions.measure(codes_path, loop_path, start)["integrator1_peak_fs"],
    }


def start_state(codes_path, loop_path, period):
    """Both integrator states in FS just before the strobe of a period, from a transistor record."""
    record = codes.read_codes(codes_path)
    table = codes.read_table(loop_path, decisions.LOOP_COLUMNS + ("integrator2",))
    if not 0 <= period < record.edges.size - 1:
        raise codes.MeasureError(f"period {period} is not in the record ({record.edges.size - 1} periods)")
    strobes = decisions.strobe_times(table)
    inside = strobes[(strobes >= record.edges[period]) & (strobes < record.edges[period + 1])]
    if inside.size != 1:
        raise codes.MeasureError(f"{inside.size} strobes in period {period}, one expected")
    instant = inside[0] - decisions.BEFORE_STROBE
    full_scale = codes.FULL_SCALE_PER_VDDA * np.interp(instant, table["time"], table["vdda"])
    return tuple(float(np.interp(instant, table["time"], table[name])) / full_scale
                 for name in ("integrator1", "integrator2"))


def main(arguments):
    parser = codes.Parser(description=__doc__)
    parser.add_argument("--codes", default="codes.txt", help="transistor code table")
    parser.add_argument("--loop", default="loop.txt", help="transistor loop table")
    parser.add_argument("--model-codes", default="model_codes.txt", help="model code table")
    parser.add_argument("--model-loop", default="model_loop.txt", help="model loop table")
    parser.add_argument("--start", type=int, default=codes.STARTUP_PERIODS, help="first period of the window")
    parser.add_argument("--start-state", action="store_true",
                        help="print the model's arguments that start it from the transistors' states "
                             "at the strobe before the window, and nothing else")
    options = parser.parse_args(arguments)

    if options.start_state:
        first, second = start_state(options.codes, options.loop, options.start - 1)
        print(f"+start_period={options.start - 1} +y1_start={first:.9g} +y2_start={second:.9g}")
        return {}

    transistors = window_figures(options.codes, options.loop, options.start)
    model = window_figures(options.model_codes, options.model_loop, options.start)
    return {
        "model_gap_pct_fs": abs(transistors["mean"] - model["mean"]) * 100,
        "model_mean_code": model["mean"],
        "zero_share_pct": transistors["zero_share"],
        "model_zero_share_pct": model["zero_share"],
        "zero_share_gap_pct": abs(transistors["zero_share"] - model["zero_share"]),
        "model_integrator1_peak_fs": model["peak"],
        "integrator1_peak_gap_fs": abs(transistors["peak"] - model["peak"]),
    }


if __name__ == "__main__":
    codes.run(main)
