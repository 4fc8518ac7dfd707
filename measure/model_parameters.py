"""Parameter file of the loop model, from the block simulations of one corner and sample."""

import math
import re

import codes

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
FLICKER_BAND = (10.0, 4e3)


def figures(paths):
    """Every "name = number" line of the given outputs; a later line of a name replaces an earlier one."""
    found = {}
    for path in paths:
        for line in codes.read_text(path).splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def take(found, name, source):
    if name not in found:
        raise codes.MeasureError(f"no figure {name} in {source}")
    value = found[name]
    if not math.isfinite(value):
        raise codes.MeasureError(f"figure {name} in {source} is not finite")
    return value


def parameters(thresholds, ota, step, vdda, temperature):
    """Model parameters from the figures of the threshold, OTA and step runs."""
    def positive(name, value):
        if value <= 0:
            raise codes.MeasureError(f"{name} = {value:g}, expected above zero")
        return value

    result = {"vdda": positive("vdda", vdda), "temperature": temperature}
    for name in ("cs1", "cd1", "cd2", "ch1", "cs2", "ch2", "ca", "ca1", "ca2", "cp"):
        result[name] = positive(name, take(thresholds, name, "the threshold run"))
    # Ca2's charge reaches the sum with a gain of its own (its switches, the node's loads), so the
    # model takes the effective c2 that the threshold run measures at the strobe, not the capacitors'.
    result["ca2"] = result["ca"] * positive("c2_effective", take(thresholds, "c2_effective", "the threshold run"))
    result["threshold_high"] = take(thresholds, "threshold_high_fs", "the threshold run")
    result["threshold_low"] = take(thresholds, "threshold_low_fs", "the threshold run")
    if not result["threshold_low"] < 0 < result["threshold_high"]:
        raise codes.MeasureError(f"thresholds {result['threshold_low']:g} and {result['threshold_high']:g} FS "
                                 f"do not straddle zero")

    # Each hold's virtual ground carries the OTA's input and the drawn wiring besides the capacitors,
    # which the feedback factor of its run over the drawn loads gives.
    beta1 = positive("beta_int1", take(ota, "beta_int1", "the OTA runs"))
    beta2 = positive("beta_int2", take(ota, "beta_int2", "the OTA runs"))
    result["cin"] = positive("cin", result["ch1"] / beta1 - result["ch1"] - result["cs1"] - result["cd1"] - result["cd2"])
    result["cin2"] = positive("cin2", result["ch2"] / beta2 - result["ch2"] - result["cs2"])
    gain = 10 ** (take(ota, "gain_db", "the OTA runs") / 20)
    result["gain"] = gain
    result["offset"] = take(ota, "vos_mv", "the OTA runs") * 1e-3

    # Settling: the step error holds the static part 1/(gain beta) too, which the model's charge
    # equations already give, so only the rest is taken as the unsettled fraction.
    for hold in (1, 2):
        beta = positive(f"beta_int{hold}", take(ota, f"beta_int{hold}", "the OTA runs"))
        error = take(step, f"error_int{hold}_pct", "the step run") / 100
        result[f"settled{hold}"] = 1 - max(error - 1 / (gain * beta), 0.0)

    white = take(ota, "noise_1meg_nv", "the OTA runs") * 1e-9
    result["white_density"] = white ** 2
    result["bandwidth1"] = positive("ugf_int1_mhz", take(ota, "ugf_int1_mhz", "the OTA runs")) * 1e6
    result["bandwidth2"] = positive("ugf_int2_mhz", take(ota, "ugf_int2_mhz", "the OTA runs")) * 1e6
    # ota_ac gives the in-band flicker power at the OTA input; K/f over the band integrates to K ln(4000/10)
    flicker = max(take(ota, "flicker_ota_v2", "the OTA runs"), 0.0)
    result["flicker_1k"] = flicker / math.log(FLICKER_BAND[1] / FLICKER_BAND[0]) / 1e3
    return result


def write(path, values):
    path = codes.resolve(path)
    lines = ["# Loop model parameters, written by measure/model_parameters.py from this run's block simulations"]
    lines += [f"{name} = {value:.9g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def main(arguments):
    parser = codes.Parser(description=__doc__)
    parser.add_argument("--thresholds", nargs="+", required=True,
                        help="outputs of the threshold run: its log (capacitors) and quantizer.py's figures")
    parser.add_argument("--ota", nargs="+", required=True, help="logs of the OTA loop-gain and offset runs")
    parser.add_argument("--step", nargs="+", required=True, help="step_error.py's figures")
    parser.add_argument("--vdda", type=float, required=True)
    parser.add_argument("--temperature", type=float, required=True)
    parser.add_argument("--output", required=True, help="parameter file to write")
    options = parser.parse_args(arguments)

    values = parameters(figures(options.thresholds), figures(options.ota), figures(options.step),
                        options.vdda, options.temperature)
    write(options.output, values)
    printed = {f"model_{name}": value for name, value in values.items()
               if name in ("threshold_high", "threshold_low", "offset", "gain", "cp", "settled1", "settled2")}
    printed["model_c2_effective"] = values["ca2"] / values["ca"]
    printed["full_scale_ratio"] = (values["cd1"] + values["cd2"]) / values["cs1"]
    return printed


if __name__ == "__main__":
    codes.run(main)
