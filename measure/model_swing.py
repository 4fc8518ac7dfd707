"""Integrator swings of a model run in volts a side, and thresholds pulled in for the swing case."""

import codes
import model_parameters


def main(arguments):
    parser = codes.Parser(description=__doc__)
    parser.add_argument("--parameters", required=True, help="the model's parameter file")
    parser.add_argument("--log", help="a model run's output, with its integrator peaks in FS")
    parser.add_argument("--name", help="prefix of the printed figures")
    parser.add_argument("--pull-in-mv", type=float, help="move both thresholds inward by this much at the summing node")
    parser.add_argument("--write", help="parameter file to write with the pulled thresholds")
    options = parser.parse_args(arguments)

    values = model_parameters.figures([options.parameters])
    for name in ("vdda", "ca", "ca1", "ca2", "cp", "threshold_high", "threshold_low"):
        model_parameters.take(values, name, options.parameters)
    full_scale = codes.FULL_SCALE_PER_VDDA * values["vdda"]

    if options.pull_in_mv is not None:
        if options.write is None or options.log is not None:
            raise codes.MeasureError("--pull-in-mv needs --write and no --log")
        if options.pull_in_mv < 0:
            raise codes.MeasureError("--pull-in-mv must not be negative")
        node_gain = values["ca"] / (values["ca"] + values["ca1"] + values["ca2"] + values["cp"])
        shift = options.pull_in_mv * 1e-3 / (node_gain * full_scale)
        values["threshold_high"] -= shift
        values["threshold_low"] += shift
        if not values["threshold_low"] < 0 < values["threshold_high"]:
            raise codes.MeasureError(f"a pull of {shift:.3g} FS takes the thresholds past zero")
        model_parameters.write(options.write, values)
        return {"pulled_threshold_high_fs": values["threshold_high"],
                "pulled_threshold_low_fs": values["threshold_low"]}

    if options.log is None or options.name is None:
        raise codes.MeasureError("give --log and --name, or --pull-in-mv and --write")
    peaks = model_parameters.figures([options.log])
    return {f"{options.name}_integrator{stage}_peak_v":
            model_parameters.take(peaks, f"integrator{stage}_peak_fs", options.log) * full_scale / 2
            for stage in (1, 2)}


if __name__ == "__main__":
    codes.run(main)
