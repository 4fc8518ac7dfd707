"""Settling error at the end of each OTA hold, referred to the output step of that hold."""

import re

import numpy as np

import codes
import model_parameters

SMALLEST_STEP = 1e-6


def parse_hold(text, betas=None):
    """NAME:COLUMN:INV_BETA, where INV_BETA is a number or, with --beta-log, a figure of that log."""
    parts = text.split(":")
    if len(parts) != 3 or not re.fullmatch(r"\w+", parts[0]) or not parts[1].strip():
        raise codes.MeasureError(f"--hold {text}: expected NAME:COLUMN:INV_BETA")
    try:
        inverse_beta = float(parts[2])
    except ValueError:
        if betas is None or not re.fullmatch(r"\w+", parts[2]):
            inverse_beta = float("nan")
        else:
            inverse_beta = model_parameters.take(betas, parts[2], "the --beta-log")
    if not np.isfinite(inverse_beta) or inverse_beta <= 0:
        raise codes.MeasureError(f"--hold {text}: INV_BETA must be a positive number or a figure of --beta-log")
    return parts[0], codes.column_name(parts[1]), inverse_beta


def hold_error(table, name, column, inverse_beta):
    time, level = table["time"], table[column]
    if level.max() <= 0:
        raise codes.MeasureError(f"hold {name}: column {column} never goes high")

    # High level of the gate
    # The median of the upper half of the swing, so that one overshooting edge does not lift it.
    high = float(np.median(level[level >= 0.5 * level.max()]))

    # Last hold in the record
    # The hold ends where its gate has fallen to 90 % of its high level. On p12t that edge already
    # couples into the virtual ground and moves it through zero, so the figure leaves out most of
    # the static error 1/(A beta), which ota_ac's gain and feedback factor give.
    falls = codes.crossings(time, level, 0.9 * high, rising=False)
    if not falls.size:
        raise codes.MeasureError(f"hold {name}: column {column} has no falling edge")
    end = falls[-1]
    # The step starts where the gate begins to rise (10 %), before any charge sharing moves vod.
    rises = codes.crossings(time, level, 0.1 * high, rising=True)
    rises = rises[rises < end]
    if not rises.size:
        raise codes.MeasureError(f"hold {name}: column {column} has no rising edge before "
                                 f"its last falling edge")
    start = rises[-1]

    # Virtual-ground residual over the feedback factor, against the output step
    residual = abs(np.interp(end, time, table["vgd"])) * inverse_beta
    step = abs(np.interp(end, time, table["vod"]) - np.interp(start, time, table["vod"]))
    if step < SMALLEST_STEP:
        raise codes.MeasureError(f"hold {name}: output step of {step:.3g} V, too small to refer "
                                 f"the error to")
    return 100 * residual / step


def main(arguments):
    parser = codes.Parser(description=__doc__)
    parser.add_argument("file", nargs="+", help="tables with time, vgd, vod and the hold columns, "
                                                "relative to $SIGNOFF_DIR; each figure is the worst of them")
    parser.add_argument("--hold", action="append", required=True, metavar="NAME:COLUMN:INV_BETA",
                        help="one hold: figure name, logic column high during the hold, 1/beta")
    parser.add_argument("--beta-log", help="log whose figures may stand for INV_BETA (ota_ac prints "
                                           "inverse_beta_int1 and inverse_beta_int2 over the drawn loads)")
    options = parser.parse_args(arguments)

    betas = model_parameters.figures([options.beta_log]) if options.beta_log else None
    holds = [parse_hold(text, betas) for text in options.hold]
    names = [hold[0] for hold in holds]
    if len(set(names)) != len(names):
        raise codes.MeasureError(f"hold names repeat: {' '.join(names)}")
    columns = ["time", "vgd", "vod"] + sorted({hold[1] for hold in holds})
    tables = [codes.read_table(file, columns) for file in options.file]
    return {f"error_{name}_pct": max(hold_error(table, name, column, inverse_beta) for table in tables)
            for name, column, inverse_beta in holds}


if __name__ == "__main__":
    codes.run(main)
