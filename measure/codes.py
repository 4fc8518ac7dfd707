"""Shared reading of simulation tables and modulator codes for the measurement scripts."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PERIOD = 976.5625e-9
FULL_SCALE_FILE = Path(__file__).resolve().parents[1] / "benches" / "full_scale.inc"
LOGIC_THRESHOLD = 0.5
STARTUP_PERIODS = 32
CODE_COLUMNS = ("time", "vdda", "q1", "valid", "code1", "code0", "vin")

# Two's complement (code1, code0)
CODE_VALUES = {(0, 1): 1, (0, 0): 0, (1, 1): -1}


class MeasureError(Exception):
    pass


def read_full_scale(path=FULL_SCALE_FILE):
    """Full scale over VDDA from the .param line that the benches include."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read full scale from {path}: {error.strerror}") from None
    found = re.findall(r"^\.param\s+full_scale\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path} must hold exactly one '.param full_scale = VALUE' line")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: full scale '{found[0]}' is not a number") from None
    if not 0 < value <= 1:
        raise MeasureError(f"{path}: full scale {value} is not a fraction of VDDA")
    return value


FULL_SCALE_PER_VDDA = read_full_scale()


class Parser(argparse.ArgumentParser):
    # argparse would print its usage over several lines, and a failure must be one line on stderr.
    def error(self, message):
        raise MeasureError(message)


def run(main):
    """Run a script's main, print its figures, or print one error line and exit non-zero."""
    script = Path(sys.argv[0]).name
    try:
        figures = main(sys.argv[1:])
    except MeasureError as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def resolve(path):
    path = Path(path)
    if path.is_absolute():
        return path
    return Path(os.environ.get("SIGNOFF_DIR") or ".") / path


def column_name(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1).strip() if match else name


# File reading

def read_text(path):
    """The text of a file, or one clear error for a missing or unreadable one."""
    path = resolve(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})")


# Table reading

def read_table(path, columns, optional=()):
    """Read a whitespace table with a header line and return the named columns as arrays.

    Optional columns are returned only where the header has them.
    """
    path = resolve(path)
    text = read_text(path)

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = [column_name(name) for name in lines[0][1]]
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name in header {' '.join(header)}")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (header has {' '.join(header)})")

    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header but no data")
    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: non-numeric field '{field}'")
        raise
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise MeasureError(f"{path}:{rows[bad[0]][0]}: non-finite value")

    wanted = list(columns) + [name for name in optional if name in header]
    table = {name: data[:, header.index(name)] for name in wanted}
    if "time" in table and np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def crossings(time, values, threshold, rising):
    """Times at which values cross threshold, linearly interpolated between samples."""
    above = values >= threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:]) + 1
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    before, after = values[index - 1], values[index]
    fraction = (threshold - before) / (after - before)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


# Codes and inputs per sample period

@dataclass
class Record:
    edges: np.ndarray   # q1 rising edges, period n from edges[n] to edges[n + 1]
    codes: np.ndarray   # code of period n, nan where no valid pulse shows it
    inputs: np.ndarray  # input at edges[n + 1], in FS

    def available(self, start):
        """Number of periods from start to the last period that has a code."""
        shown = np.flatnonzero(~np.isnan(self.codes))
        return max(shown[-1] + 1 - start, 0) if shown.size else 0

    def span(self, start, count):
        """Codes and inputs of periods start .. start + count - 1."""
        if start < 0:
            raise MeasureError(f"start period {start} is negative")
        available = self.available(start)
        if available < count:
            raise MeasureError(f"{available} periods with codes from period {start} on, {count} needed")
        codes = self.codes[start:start + count]
        missing = np.flatnonzero(np.isnan(codes))
        if missing.size:
            raise MeasureError(f"period {start + missing[0]} has no code "
                               f"(no valid pulse after its ending q1 edge)")
        return codes, self.inputs[start:start + count]


def read_codes(path):
    table = read_table(path, CODE_COLUMNS)
    time, vdda = table["time"], table["vdda"]

    # Supply ramp
    # Quarters that run while VDDA is still rising are not counted. Period 0 starts at the first q1
    # edge after VDDA reaches 99 % of its final value.
    if vdda[-1] <= 0:
        raise MeasureError(f"{resolve(path)}: vdda ends at {vdda[-1]:g} V")
    ramp_end = time[np.argmax(vdda >= 0.99 * vdda[-1])]
    edges = crossings(time, table["q1"], LOGIC_THRESHOLD, rising=True)
    edges = edges[edges >= ramp_end]
    if edges.size < 2:
        raise MeasureError(f"{resolve(path)}: {edges.size} q1 rising edges after the supply ramp, "
                           f"a period needs two")

    # Valid pulses and their codes
    rises = crossings(time, table["valid"], LOGIC_THRESHOLD, rising=True)
    falls = crossings(time, table["valid"], LOGIC_THRESHOLD, rising=False)
    following = np.searchsorted(falls, rises, side="right")
    complete = following < falls.size
    middles = 0.5 * (rises[complete] + falls[following[complete]])
    middles = middles[middles >= ramp_end]
    high = [np.interp(middles, time, table[name]) >= LOGIC_THRESHOLD for name in ("code1", "code0")]
    values = np.empty(middles.size)
    for index, bits in enumerate(zip(high[0].astype(int), high[1].astype(int))):
        if bits not in CODE_VALUES:
            raise MeasureError(f"{resolve(path)}: code {bits[0]}{bits[1]} "
                               f"in the valid pulse at {middles[index]:.6e} s")
        values[index] = CODE_VALUES[bits]

    # Pairing
    # The code of period n shows in the first valid pulse after edge n + 1, and the input is taken at
    # that edge, where Cs1 samples.
    ends = edges[1:]
    limits = np.append(edges[2:], ends[-1] + PERIOD)
    pulse = np.searchsorted(middles, ends, side="right")
    codes = np.full(ends.size, np.nan)
    inside = pulse < middles.size
    inside[inside] = middles[pulse[inside]] < limits[inside]
    codes[inside] = values[pulse[inside]]
    inputs = np.interp(ends, time, table["vin"]) / (FULL_SCALE_PER_VDDA * np.interp(ends, time, vdda))
    return Record(edges, codes, inputs)


# Decimation window

def sinc2_weights():
    """128-tap sinc2 window: a 64-code box convolved with a 65-code box, 1 .. 64, 64 .. 1, over 4160."""
    weights = np.convolve(np.ones(64), np.ones(65)) / 4160
    if weights.size != 128 or not math.isclose(weights.sum(), 1.0, abs_tol=1e-12):
        raise MeasureError("sinc2 window does not sum to one")
    return weights


def window_options(description, start_help, arguments):
    """Options shared by the scripts that read a code table through the sinc2 window."""
    parser = Parser(description=description)
    parser.add_argument("--file", default="codes.txt", help="code table, relative to $SIGNOFF_DIR")
    parser.add_argument("--start", type=int, default=STARTUP_PERIODS, help=start_help)
    return parser.parse_args(arguments)
