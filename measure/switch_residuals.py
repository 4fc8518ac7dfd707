"""On-resistance and residual of each mid-rail switch at the end of its phase, from the switches bench's records."""

import re

import numpy as np

import codes

SWITCHES = ("cs1_short", "cs1_top", "dac_park", "cs2_bottom", "cs2_top", "q4_input", "q4_output", "sum_reset",
            "adder_input", "adder_first", "adder_second", "cmfb_charge", "cmfb_share", "ch1_reset", "ch2_reset")

# The resets are read as they end in period 23, the last one under reset; every other switch in period 25.
LAST_RESET_PERIOD = 24.7551e-6
STEP_PERIOD = 26.7081e-6
READ_FROM = {"ch1_reset": LAST_RESET_PERIOD, "ch2_reset": LAST_RESET_PERIOD}

# The shortest phase, p4 at ss, stays high for about 100 ns. The trapezoidal rule can ring a
# coupled gate line for a few time points (tens of ns) across a neighbour's edge, so only a fall
# after 60 ns high ends a phase.
MINIMUM_HIGH = 60e-9
HALF = 0.5
ON = 0.95
# Read before the edge injects any charge
LEAD = 1e-9


def gate_end(time, gate, start):
    """Time of the last fall through 95 % before the first fall through half of VDDA after start
    that ends at least MINIMUM_HIGH above half of VDDA."""
    rises = codes.crossings(time, gate, HALF, rising=True)
    falls = codes.crossings(time, gate, HALF, rising=False)
    for fall in falls[falls > start]:
        earlier = rises[rises < fall]
        high_since = earlier[-1] if earlier.size else (time[0] if gate[0] >= HALF else None)
        if high_since is not None and fall - high_since >= MINIMUM_HIGH:
            break
    else:
        raise codes.MeasureError(f"the gate has no fall through half of VDDA after {start * 1e6:.4f} us "
                                 f"that ends {MINIMUM_HIGH * 1e9:.0f} ns high")
    on_falls = codes.crossings(time, gate, ON, rising=False)
    on_falls = on_falls[(on_falls > fall - MINIMUM_HIGH) & (on_falls <= fall)]
    if not on_falls.size:
        raise codes.MeasureError(f"the gate never stood above {ON:.0%} of VDDA before its fall at "
                                 f"{fall * 1e6:.4f} us")
    return on_falls[-1]


def measure(path, name):
    text = codes.read_text(path)
    header = text.split("\n", 1)[0].split()
    residuals = sorted(column for column in header if re.fullmatch(rf"{name}_residual_\d+", column))
    conductances = sorted(column for column in header if re.fullmatch(rf"{name}_conductance_\d+", column))
    if not residuals or not conductances:
        raise codes.MeasureError(f"{path}: no {name}_residual_N or {name}_conductance_N columns")
    table = codes.read_table(path, ["time", f"{name}_gate"] + residuals + conductances)
    time = table["time"]
    try:
        end = gate_end(time, table[f"{name}_gate"], READ_FROM.get(name, STEP_PERIOD)) - LEAD
    except codes.MeasureError as error:
        raise codes.MeasureError(f"{name}: {error}") from None
    at = lambda column: float(np.interp(end, time, table[column]))
    conductance = min(at(column) for column in conductances)
    if conductance <= 0:
        raise codes.MeasureError(f"{name}: conductance {conductance:g} S at {end * 1e6:.4f} us")
    return {f"{name}_ron_kohm": 1 / conductance / 1000,
            f"{name}_residual_mv": max(at(column) for column in residuals) * 1000,
            f"{name}_end_us": end * 1e6}


def main(arguments):
    parser = codes.Parser(description=__doc__)
    parser.add_argument("--folder", default=".", help="run folder holding switch_NAME.txt (default: $SIGNOFF_DIR)")
    parser.add_argument("--switch", choices=SWITCHES, action="append", help="one switch only (default: all)")
    options = parser.parse_args(arguments)
    figures = {}
    for name in options.switch or SWITCHES:
        figures.update(measure(f"{options.folder}/switch_{name}.txt", name))
    return figures


if __name__ == "__main__":
    codes.run(main)
