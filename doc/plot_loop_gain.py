"""Loop gain of the shared OTA in each hold, from the files that an ota_ac run writes."""

from pathlib import Path

import numpy as np

from plotting import HEIGHT, WIDTH, MeasureError, Parser, pyplot, read_table, run, save

# File, magnitude and phase columns, and legend of each hold
HOLDS = (("int1", "loop_int1.txt", "mag1", "ph1", "first integrator (Q1, Q2)"),
         ("int2", "loop_int2.txt", "mag2", "ph2", "second integrator (Q3)"))


def read_loop(path, magnitude, phase):
    """Frequency, magnitude (V/V) and phase (degrees) of one loop-gain file."""
    table = read_table(path, ("frequency", magnitude, phase))
    frequency = table["frequency"]
    if frequency.size < 2:
        raise MeasureError(f"{path}: one frequency point, a crossing needs two")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not rise from line to line")
    if np.any(table[magnitude] <= 0):
        raise MeasureError(f"{path}: magnitude {magnitude} is zero or negative")
    return frequency, table[magnitude], table[phase]


def unity_point(frequency, magnitude, phase):
    """Unity-gain frequency and phase margin at the last fall through one.

    Both are interpolated linearly in frequency, as the bench's .meas lines do, so the plot reads
    the bench's own figures.
    """
    above = magnitude >= 1
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if not falls.size:
        raise MeasureError("the loop gain never falls through one")
    index = falls[-1]
    fraction = (1 - magnitude[index]) / (magnitude[index + 1] - magnitude[index])
    unity = frequency[index] + fraction * (frequency[index + 1] - frequency[index])
    at_unity = phase[index] + fraction * (phase[index + 1] - phase[index])
    return unity, 180 + at_unity


def plot(holds, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT * 1.25))
    for (name, label, frequency, magnitude, phase, unity, margin), color in zip(holds, ("C0", "C1")):
        top.semilogx(frequency, 20 * np.log10(magnitude), color=color, label=label)
        bottom.semilogx(frequency, phase, color=color, label=label)

        # Unity-gain point and the margin above -180 degrees
        left = name == "int1"
        top.plot(unity, 0, "o", color=color, markersize=4)
        top.annotate(f"{unity / 1e6:.2f} MHz", (unity, 0), textcoords="offset points",
                     xytext=(-8, -14) if left else (8, 4), ha="right" if left else "left",
                     color=color)
        for axes in (top, bottom):
            axes.axvline(unity, color=color, linestyle=":", linewidth=0.8)
        bottom.plot([unity, unity], [-180, margin - 180], color=color, linewidth=2.5, alpha=0.6)
        bottom.annotate(f"PM {margin:.1f} deg", (unity, -180), textcoords="offset points",
                        xytext=(-8, 6) if left else (-8, -14), ha="right",
                        color=color)

    top.axhline(0, color="0.4", linewidth=0.8)
    bottom.axhline(-180, color="0.4", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_yticks(range(-270, 46, 45))
    bottom.set_ylim(-270, 30)
    top.legend(loc="lower left")
    save(figure, path)


def main(arguments):
    parser = Parser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the tt run folder of ota_ac, for example "
                        "build/plots/ota_ac/spec/ota_ac/tt")
    parser.add_argument("--out", required=True, help="PNG to write")
    options = parser.parse_args(arguments)

    holds, figures = [], {}
    for name, file, magnitude, phase, label in HOLDS:
        path = Path(options.folder) / file
        frequency, gain, angle = read_loop(path, magnitude, phase)
        try:
            unity, margin = unity_point(frequency, gain, angle)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        holds.append((name, label, frequency, gain, angle, unity, margin))
        figures[f"ugf_{name}_mhz"] = unity / 1e6
        figures[f"pm_{name}_deg"] = margin

    plot(holds, options.out)
    return figures


if __name__ == "__main__":
    run(main)
