"""Difference-equation model of the Carvox loop, and code tables written as the modulator decks write them."""

import numpy as np

import scripts  # noqa: F401
import codes

A1, A2 = 3 / 8, 1 / 3
C1, C2 = 8 / 3, 8

PERIOD = 976.5625e-9
FULL_SCALE_PER_VDDA = codes.FULL_SCALE_PER_VDDA
VDDA = 1.8
RAMP = 2e-6
POINTS_PER_PERIOD = 8
HEADER = "time v(vdda) v(q1) v(valid) v(code1) v(code0) v(vin)"
CODE_BITS = {1: (0, 1), 0: (0, 0), -1: (1, 1)}


def trajectory(inputs, y1=0.0, y2=0.0):
    """Codes, first integrator and quantizer input of the ideal loop, each period, all in FS."""
    codes = np.empty(len(inputs), dtype=int)
    first = np.empty(len(inputs))
    sums = np.empty(len(inputs))
    previous_input = previous_code = 0.0
    for period, value in enumerate(inputs):
        if period:
            y1 += A1 * (previous_input - previous_code)
            y2 += A2 * y1
        x = value + C1 * y1 + C2 * y2
        codes[period] = 1 if x > 0.5 else -1 if x < -0.5 else 0
        first[period], sums[period] = y1, x
        previous_input, previous_code = value, codes[period]
    return codes, first, sums


def modulate(inputs, y1=0.0, y2=0.0):
    """Codes of the ideal loop for inputs in FS, from the integrator states of period 0."""
    return trajectory(inputs, y1, y2)[0]


def edge_time(period):
    """Rising q1 edge that starts a period; edge 0 comes a little after the supply ramp."""
    return RAMP + PERIOD / 4 + period * PERIOD


def sampled(signal, periods):
    """Input of each period, taken at the q1 edge that ends it."""
    return np.array([signal(edge_time(period + 1)) for period in range(periods)])


def write_codes(path, signal, codes, hidden=8, bits=None):
    """Write a code table for a signal in FS (a function of time) and the codes of periods 0 .. P-1.

    The code of period n shows in the valid pulse after edge n + 1, as the controller registers it,
    and periods below hidden show none, as under reset. bits, where given, overrides the code bits
    shown for some periods.
    """
    rows = []

    # Supply ramp, with the quarters stopped
    for time in np.linspace(0, RAMP, 9):
        rows.append((time, VDDA * time / RAMP, 0, 0, 0, 0, 0))

    # Eight rows per period, edges on rows at the threshold
    q1_levels = (0.5, 1, 0.5, 0, 0, 0, 0, 0)
    valid_levels = (0.5, 1, 1, 1, 0.5, 0, 0, 0)
    bits = dict(bits or {})
    for period in range(len(codes) + 1):
        shown = period - 1
        visible = shown >= hidden
        code1, code0 = bits.get(shown, CODE_BITS[codes[shown]] if visible else (0, 0))
        for point in range(POINTS_PER_PERIOD):
            time = edge_time(period) + point * PERIOD / POINTS_PER_PERIOD
            vin = signal(time) * FULL_SCALE_PER_VDDA * VDDA
            valid = valid_levels[point] if visible else 0
            rows.append((time, VDDA, q1_levels[point], valid, code1, code0, vin))

    np.savetxt(path, np.array(rows, dtype=float), fmt="%.12e", header=HEADER, comments="")


# Loop node table

GA = 0.076
STROBE_DELAY = 3 * PERIOD / 4 + 10e-9
LOOP_HEADER = "time vdda strobe sum threshold integrator1"


def write_loop(path, sums, first, kick=0.0, second=None):
    """Write the loop node table that the modulator decks write, for the sums and y1 of periods 0 .. P-1.

    sums and first are in FS and become volts at the summing node (Ga FS) and across Ch1 (FS). Each
    period holds its values up to its strobe and then jumps by kick (in FS), as a latch kicks the node.
    """
    full_scale = FULL_SCALE_PER_VDDA * VDDA
    threshold = GA * full_scale / 2
    extra = () if second is None else (0,)
    rows = [(time, VDDA * time / RAMP, 0, 0, threshold, 0) + extra for time in np.linspace(0, RAMP, 9)]
    for period, (value, state) in enumerate(zip(sums, first)):
        strobe = edge_time(period) + STROBE_DELAY
        node, charge = GA * full_scale * value, full_scale * state
        extra = () if second is None else (full_scale * second[period],)
        points = ((-PERIOD / 2, 0, 0), (-0.1e-9, 0, 0), (0.1e-9, VDDA, kick), (PERIOD / 5, VDDA, kick))
        for offset, level, shift in points:
            rows.append((strobe + offset, VDDA, level, node + GA * full_scale * shift, threshold, charge) + extra)
    header = LOOP_HEADER + ("" if second is None else " integrator2")
    np.savetxt(path, np.array(rows, dtype=float), fmt="%.12e", header=header, comments="")
