"""SNDR against input amplitude, one line a corner, from the model's sweep files."""

import csv
import math
from pathlib import Path

import numpy as np

from plotting import HEIGHT, WIDTH, MeasureError, Parser, pyplot, resolve, run, save

HEADER = ["amplitude_dbfs", "sndr_db"]

# The specification's SNDR row, at least 78 dB for a -6 dBFS tone
ROW_AMPLITUDE, ROW_SNDR = -6, 78


def corner_of(path):
    """Corner named by the file, sweep_ss.csv giving ss."""
    stem = Path(path).stem
    return stem[len("sweep_"):] if stem.startswith("sweep_") and stem != "sweep_" else stem


def read_sweep(path):
    """Amplitudes and SNDR of one file, in rising amplitude."""
    path = resolve(path)
    try:
        with path.open(newline="") as file:
            rows = list(csv.reader(file))
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise MeasureError(f"{path}: cannot read ({error})")
    if not rows:
        raise MeasureError(f"{path}: empty file")
    if [name.strip() for name in rows[0]] != HEADER:
        raise MeasureError(f"{path}: header is {','.join(rows[0])!r}, expected {','.join(HEADER)}")

    points = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 2:
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected 2")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {','.join(row)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value")
        points.append(values)
    if len(points) < 2:
        raise MeasureError(f"{path}: {len(points)} points, a sweep needs two")

    points = np.array(sorted(points))
    repeated = points[1:, 0][np.diff(points[:, 0]) == 0]
    if repeated.size:
        raise MeasureError(f"{path}: amplitude {repeated[0]:g} dBFS appears twice")
    return points[:, 0], points[:, 1]


def plot(sweeps, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    for corner, (amplitude, sndr) in sweeps.items():
        axes.plot(amplitude, sndr, marker=".", markersize=4, linewidth=1, label=f"corner {corner}")
    axes.plot(ROW_AMPLITUDE, ROW_SNDR, "kv", markersize=6,
              label=f"SNDR row, at least {ROW_SNDR} dB at {ROW_AMPLITUDE} dBFS")
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 4 kHz (dB)")
    axes.legend(loc="upper left")
    save(figure, path)


def main(arguments):
    parser = Parser(description=__doc__.splitlines()[0])
    parser.add_argument("sweeps", nargs="+", help="sweep files, one a corner, named sweep_CORNER.csv")
    parser.add_argument("--out", required=True, help="PNG to write")
    options = parser.parse_args(arguments)

    sweeps = {}
    for path in options.sweeps:
        corner = corner_of(path)
        if corner in sweeps:
            raise MeasureError(f"{path}: a second sweep of corner {corner}")
        sweeps[corner] = read_sweep(path)

    plot(sweeps, options.out)
    return {f"points_{corner}": amplitude.size for corner, (amplitude, _) in sweeps.items()}


if __name__ == "__main__":
    run(main)
