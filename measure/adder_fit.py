"""The adder's coefficient ratio c2/c1 that the transistors' sums show over the weighted window."""

import numpy as np

import codes
import decisions

LOOP_COLUMNS = decisions.LOOP_COLUMNS + ("integrator2",)
WINDOW = 128

# Below this spread of y2 against y1 the two columns cannot be told apart in a fit
SMALLEST_SPREAD = 1e-6


def fit(sums, first, second):
    """Least-squares sum = k0 + k1 y1 + k2 y2, returned as (k1, k2)."""
    columns = np.column_stack([np.ones_like(first), first, second])
    if columns.shape[0] < 4:
        raise codes.MeasureError(f"{columns.shape[0]} strobes, a fit of three terms needs at least four")
    # Both integrator columns must vary on their own, or the ratio is undefined
    centred = columns[:, 1:] - columns[:, 1:].mean(axis=0)
    singular = np.linalg.svd(centred, compute_uv=False)
    if singular[-1] < SMALLEST_SPREAD * max(singular[0], SMALLEST_SPREAD):
        raise codes.MeasureError("y1 and y2 do not vary apart over the window, so c2/c1 cannot be fitted")
    solution, *_ = np.linalg.lstsq(columns, sums, rcond=None)
    if solution[1] == 0:
        raise codes.MeasureError("the fitted y1 coefficient is zero")
    return float(solution[1]), float(solution[2])


def measure(codes_path, loop_path, start=codes.STARTUP_PERIODS):
    record = codes.read_codes(codes_path)
    record.span(start, WINDOW)
    table = codes.read_table(loop_path, LOOP_COLUMNS)
    strobes = decisions.strobe_times(table)

    instants = []
    for period in range(start, start + WINDOW):
        inside = strobes[(strobes >= record.edges[period]) & (strobes < record.edges[period + 1])]
        if inside.size != 1:
            raise codes.MeasureError(f"{inside.size} strobes in period {period}, one expected")
        instants.append(inside[0] - decisions.BEFORE_STROBE)
    instants = np.array(instants)
    if instants[0] < table["time"][0] or instants[-1] > table["time"][-1]:
        raise codes.MeasureError(f"{codes.resolve(loop_path)}: the table does not cover the window")

    sample = {name: np.interp(instants, table["time"], table[name])
              for name in ("sum", "integrator1", "integrator2")}
    first, second = fit(sample["sum"], sample["integrator1"], sample["integrator2"])
    return {"c2_c1_fit": second / first}


def main(arguments):
    parser = codes.Parser(description=__doc__)
    parser.add_argument("--codes", default="codes.txt", help="code table, relative to $SIGNOFF_DIR")
    parser.add_argument("--loop", default="loop.txt", help="loop node table, relative to $SIGNOFF_DIR")
    parser.add_argument("--start", type=int, default=codes.STARTUP_PERIODS, help="first period of the window")
    options = parser.parse_args(arguments)
    return measure(options.codes, options.loop, options.start)


if __name__ == "__main__":
    codes.run(main)
