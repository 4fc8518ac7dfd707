"""SNDR and in-band noise of a modulator code record, from a Blackman-Harris spectrum."""

import numpy as np

import codes

SAMPLE_RATE = 1.024e6
BAND = 4e3
DC_BINS = 4
SIGNAL_BINS = 4
MINIMUM_SAMPLES = 4096


def read_code_list(path):
    """Codes one a line, each +1, 0 or -1."""
    path = codes.resolve(path)
    text = codes.read_text(path)
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        field = line.strip()
        if field not in ("1", "0", "-1"):
            raise codes.MeasureError(f"{path}:{number}: '{field}' is not a code (+1, 0 or -1)")
        values.append(int(field))
    if len(values) < MINIMUM_SAMPLES:
        raise codes.MeasureError(f"{path}: {len(values)} codes, at least {MINIMUM_SAMPLES} needed")
    return np.array(values, dtype=float)


def window(size):
    """Four-term Blackman-Harris window."""
    phase = 2 * np.pi * np.arange(size) / size
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def power_spectrum(values):
    """One-sided power per bin in FS squared, scaled so that a bin sum gives the power it holds."""
    weights = window(values.size)
    spectrum = np.abs(np.fft.rfft(values * weights)) ** 2
    return 2 * spectrum / (values.size * np.sum(weights ** 2))


def band_power(values, band=BAND, sample_rate=SAMPLE_RATE):
    """Power of a noise record between the first bin after DC and the band edge, in its units squared."""
    size = values.size
    band_bin = int(np.floor(band / sample_rate * size))
    if band_bin <= DC_BINS:
        raise codes.MeasureError(f"{size} samples leave no bins in the {band:g} Hz band")
    spectrum = power_spectrum(values - values.mean())
    return {
        "power": float(spectrum[DC_BINS:band_bin + 1].sum()),
        "band_fraction": (band_bin + 1 - DC_BINS) / (size / 2),
        "first_bin_hz": DC_BINS * sample_rate / size,
    }


def analyse(values, frequency, band=BAND, sample_rate=SAMPLE_RATE):
    """Signal and in-band noise powers in FS squared, and SNDR in dB, for a tone at frequency."""
    size = values.size
    spectrum = power_spectrum(values - values.mean())
    band_bin = int(np.floor(band / sample_rate * size))
    if band_bin <= DC_BINS + 2 * SIGNAL_BINS:
        raise codes.MeasureError(f"{size} codes leave only {band_bin} bins in the {band:g} Hz band")
    signal_bin = int(round(frequency / sample_rate * size))
    if not DC_BINS + SIGNAL_BINS <= signal_bin <= band_bin - SIGNAL_BINS:
        raise codes.MeasureError(f"tone at {frequency:g} Hz (bin {signal_bin}) is not inside the band "
                                 f"(bins {DC_BINS + SIGNAL_BINS} to {band_bin - SIGNAL_BINS})")
    signal_bins = np.arange(signal_bin - SIGNAL_BINS, signal_bin + SIGNAL_BINS + 1)
    noise_bins = np.setdiff1d(np.arange(DC_BINS, band_bin + 1), signal_bins)
    signal = float(spectrum[signal_bins].sum())
    noise = float(spectrum[noise_bins].sum())
    if noise <= 0:
        raise codes.MeasureError("no noise in the band")
    return {
        "signal_fs2": signal,
        "noise_fs2": noise,
        "sndr_db": 10 * np.log10(signal / noise),
        "first_bin_hz": DC_BINS * sample_rate / size,
        "band_fraction": (noise_bins.size + signal_bins.size) / (size / 2),
    }


def main(arguments):
    parser = codes.Parser(description=__doc__)
    parser.add_argument("file", help="codes, one a line, relative to $SIGNOFF_DIR")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--full-scale", type=float, required=True, help="full scale in V, differential peak")
    options = parser.parse_args(arguments)
    if options.full_scale <= 0:
        raise codes.MeasureError("--full-scale must be above zero")
    result = analyse(read_code_list(options.file), options.frequency)
    return {
        "sndr_db": result["sndr_db"],
        "signal_dbfs": 10 * np.log10(2 * result["signal_fs2"]),
        "noise_v2": result["noise_fs2"] * options.full_scale ** 2,
    }


if __name__ == "__main__":
    codes.run(main)
