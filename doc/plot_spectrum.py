"""Spectrum of a modulator code record, with the signal band marked."""

import numpy as np

from plotting import HEIGHT, WIDTH, MeasureError, Parser, pyplot, resolve, run, save

SAMPLES = 65536
SAMPLE_RATE = 1.024e6
BAND = 4e3
LEVELS = {"+1": 1, "1": 1, "0": 0, "-1": -1}


def read_codes(path):
    """One code a line, +1, 0 or -1, exactly SAMPLES lines."""
    path = resolve(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})")
    if not lines:
        raise MeasureError(f"{path}: empty file")
    if len(lines) != SAMPLES:
        raise MeasureError(f"{path}: {len(lines)} codes, the spectrum needs {SAMPLES}")
    codes = np.empty(SAMPLES)
    for number, line in enumerate(lines, 1):
        level = LEVELS.get(line.strip())
        if level is None:
            raise MeasureError(f"{path}:{number}: {line.strip()!r} is not a code (+1, 0 or -1)")
        codes[number - 1] = level
    return codes


def blackman_harris(count):
    """Four-term Blackman-Harris window, periodic, so a tone on a bin leaks into no other bin
    beyond the main lobe."""
    phase = 2 * np.pi * np.arange(count) / count
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


def spectrum(codes, sample_rate=SAMPLE_RATE):
    """Frequency of each bin and its level in dBFS, where a sine of amplitude 1 (the DAC level)
    reads 0 dBFS on its bin."""
    window = blackman_harris(codes.size)
    amplitude = 2 * np.abs(np.fft.rfft(codes * window)) / window.sum()
    frequency = np.arange(amplitude.size) * sample_rate / codes.size
    return frequency, 20 * np.log10(np.maximum(amplitude, 1e-12))


def plot(frequency, level, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    axes.semilogx(frequency[1:], level[1:], linewidth=0.5, color="C0")
    axes.axvspan(frequency[1], BAND, color="C2", alpha=0.12, label="signal band, 4 kHz")
    axes.axvline(BAND, color="C2", linewidth=0.8)
    axes.set_xlim(frequency[1], frequency[-1])
    axes.set_ylim(-160, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("level (dBFS)")
    axes.legend(loc="upper left")
    save(figure, path)


def main(arguments):
    parser = Parser(description=__doc__.splitlines()[0])
    parser.add_argument("codes", help="code record, one +1, 0 or -1 a line")
    parser.add_argument("--out", required=True, help="PNG to write")
    options = parser.parse_args(arguments)

    frequency, level = spectrum(read_codes(options.codes))
    peak = 1 + np.argmax(level[1:])
    plot(frequency, level, options.out)
    return {"tone_hz": frequency[peak], "tone_dbfs": level[peak]}


if __name__ == "__main__":
    run(main)
