"""The loop's inner nodes over a modulator_dc_negative run: the summing node at each strobe against the
decision, both integrator states and the common modes."""

import numpy as np

from plotting import HEIGHT, WIDTH, MeasureError, Parser, pyplot, read_table, run, save

import codes as code_records

LOOP_COLUMNS = ("time", "vdda", "strobe", "sum", "threshold", "integrator1", "integrator2", "input_cm",
                "output_cm", "sum_cm", "vcm", "cmc")
# The node is read this long before each strobe, as the decision bench reads it
BEFORE_STROBE = 2e-9


def strobes(table):
    """Times of the strobes after the supply ramp, one a period."""
    time, strobe, supply = table["time"], table["strobe"], table["vdda"][-1]
    high = strobe >= 0.5 * supply
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    if rises.size < 2:
        raise MeasureError(f"{rises.size} strobes in the record, the plot needs two")
    return time[rises]


def decisions(record, at):
    """The decision of the period that holds each strobe, nan where the record has none."""
    period = np.searchsorted(record.edges, at, side="right") - 1
    result = np.full(at.size, np.nan)
    inside = (period >= 0) & (period < record.codes.size)
    result[inside] = record.codes[period[inside]]
    return result


def plot(loop, record, path, title):
    plt = pyplot()
    at = strobes(loop) - BEFORE_STROBE
    time = loop["time"]
    sums = np.interp(at, time, loop["sum"])
    threshold = np.interp(at, time, loop["threshold"])
    code = decisions(record, at)
    period = np.arange(at.size)

    figure, (first, second, third) = plt.subplots(3, 1, sharex=False, figsize=(WIDTH, HEIGHT * 1.8))
    for value, color, label in ((1, "C3", "+1"), (0, "C7", "0"), (-1, "C0", "-1")):
        chosen = code == value
        first.plot(period[chosen], 1e3 * sums[chosen], "o", markersize=3, color=color, label=f"decision {label}")
    first.plot(period, 1e3 * threshold, "-", color="0.3", linewidth=0.8, label="threshold")
    first.plot(period, -1e3 * threshold, "-", color="0.3", linewidth=0.8)
    first.set_xlabel("period")
    first.set_ylabel("summing node at strobe (mV)")
    first.set_title(title)
    first.legend(loc="upper right", fontsize=7, ncol=2)

    for name, label in (("integrator1", "first integrator (Ch1)"), ("integrator2", "second integrator (Ch2)")):
        second.plot(period, np.interp(at, time, loop[name]), ".-", markersize=3, linewidth=0.6, label=label)
    second.set_xlabel("period")
    second.set_ylabel("state at strobe (V, differential)")
    second.legend(loc="upper right", fontsize=7)

    for name, label in (("input_cm", "OTA input CM"), ("output_cm", "OTA output CM"), ("sum_cm", "summing node CM"),
                        ("vcm", "VCM"), ("cmc", "CMFB control")):
        third.plot(period, np.interp(at, time, loop[name]), ".-", markersize=2, linewidth=0.6, label=label)
    third.set_xlabel("period")
    third.set_ylabel("level at strobe (V)")
    third.legend(loc="lower right", fontsize=7, ncol=3)
    save(figure, path)


def main(arguments):
    parser = Parser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="a run folder of modulator_dc_negative, holding loop.txt and codes.txt")
    parser.add_argument("--title", default="", help="title of the top panel")
    parser.add_argument("--out", required=True, help="PNG to write")
    options = parser.parse_args(arguments)
    loop = read_table(f"{options.folder}/loop.txt", LOOP_COLUMNS)
    record = code_records.read_codes(f"{options.folder}/codes.txt")
    plot(loop, record, options.out, options.title)
    return {}


if __name__ == "__main__":
    run(main)
