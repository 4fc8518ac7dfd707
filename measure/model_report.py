"""Figures of the loop model's runs: SNDR, each noise contribution apart, and the integrator peaks.

Noise figures are estimates: the model draws kT/C from the capacitors and temperature, and the OTA's
thermal and flicker noise from its .noise densities, as Gaussian samples from fixed seeds.
"""

import math

import numpy as np

import codes
import model_parameters
import sndr

BOLTZMANN = 1.380649e-23
SOURCES = ("ktc", "thermal", "flicker")


def formulas(values, analysis):
    """Expected in-band noise of each source at the input in V2, from the parameters alone."""
    kelvin = values["temperature"] + 273.15
    sampled = values["cs1"] + values["cd1"] + values["cd2"]
    noise_gain = (sampled + values["cin"]) / values["cs1"]
    fraction = analysis["band_fraction"]
    band_low, band_high = analysis["first_bin_hz"], sndr.BAND
    return {
        "ktc": 4 * BOLTZMANN * kelvin * sampled / values["cs1"] ** 2 * fraction,
        # First hold only: the second hold's noise reaches the input through the first integrator,
        # first-order shaped, and is left out of the formula.
        "thermal": noise_gain ** 2 * math.pi / 2 * values["white_density"] * values["bandwidth1"] * fraction,
        "flicker": noise_gain ** 2 * values["flicker_1k"] * 1e3 * math.log(band_high / band_low),
    }


def read_trace(path):
    """The injected noise of each source, a column each, referred to the input in FS."""
    table = codes.read_table(path, SOURCES)
    size = table[SOURCES[0]].size
    if size < sndr.MINIMUM_SAMPLES:
        raise codes.MeasureError(f"{codes.resolve(path)}: {size} samples, at least {sndr.MINIMUM_SAMPLES} needed")
    return table


def main(arguments):
    parser = codes.Parser(description=__doc__)
    parser.add_argument("--parameters", required=True, help="the model's parameter file")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--all", required=True, help="codes with every noise source")
    parser.add_argument("--none", required=True, help="codes without noise")
    parser.add_argument("--trace", required=True, help="the noise that the run with every source injected")
    options = parser.parse_args(arguments)

    values = model_parameters.figures([options.parameters])
    for name in ("vdda", "temperature", "cs1", "cd1", "cd2", "cin", "white_density", "bandwidth1", "flicker_1k"):
        model_parameters.take(values, name, options.parameters)
    full_scale = codes.FULL_SCALE_PER_VDDA * values["vdda"]

    noisy = sndr.analyse(sndr.read_code_list(options.all), options.frequency)
    noiseless = sndr.analyse(sndr.read_code_list(options.none), options.frequency)
    trace = read_trace(options.trace)
    if trace[SOURCES[0]].size != sndr.read_code_list(options.all).size:
        raise codes.MeasureError("the noise trace and the codes of the noisy run differ in length")

    figures = {
        "sndr_db": noisy["sndr_db"],
        "sndr_noiseless_db": noiseless["sndr_db"],
        "signal_dbfs": 10 * np.log10(2 * noisy["signal_fs2"]),
        "noise_total_v2": noisy["noise_fs2"] * full_scale ** 2,
        "noise_quantization_v2": noiseless["noise_fs2"] * full_scale ** 2,
    }

    # Each source as it was injected, through the same window and band
    parts = {source: sndr.band_power(trace[source]) for source in SOURCES}
    expected = formulas(values, parts[SOURCES[0]])
    for source in SOURCES:
        figures[f"noise_{source}_v2"] = parts[source]["power"] * full_scale ** 2
        figures[f"noise_{source}_formula_v2"] = expected[source]
    if figures["noise_thermal_v2"] <= 0 or expected["thermal"] <= 0:
        raise codes.MeasureError("no OTA thermal noise in the run or in the parameters")
    figures["noise_thermal_gap_db"] = abs(10 * np.log10(figures["noise_thermal_v2"] / expected["thermal"]))
    return figures


if __name__ == "__main__":
    codes.run(main)
