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


def main(arguments):
    parser = codes.Parser(description=__doc__)
    parser.add_argument("--codes", default="codes.txt", help="transistor code table")
    parser.add_argument("--loop", default="loop.txt", help="transistor loop table")
    parser.add_argument("--model-codes", default="model_codes.txt", help="model code table")
    parser.add_argument("--model-loop", default="model_loop.txt", help="model loop table")
    parser.add_argument("--start", type=int, default=codes.STARTUP_PERIODS, help="first period of the window")
    options = parser.parse_args(arguments)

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
