"""Held closed-loop gain error and -3 dB bandwidth from the ac bench."""

import numpy as np

from measure.waves import WaveError, falling_crossing, figure, mode_gain, read, run, run_dir

BIASES = ("rest", "high", "low")


def response(data):
    gain = (data["out_re"] + 1j * data["out_im"]) / (data["in_re"] + 1j * data["in_im"])
    return data["frequency"], gain


def bandwidth(frequency, gain):
    """First -3 dB crossing below the lowest-frequency gain, interpolated in log f."""
    magnitude = 20 * np.log10(np.abs(gain))
    return falling_crossing(frequency, magnitude, magnitude[0] - 20 * np.log10(np.sqrt(2)))


def gain_error_pct(gain, nominal):
    return 100 * abs(abs(gain[0]) / nominal - 1)


def worst(values, pick):
    if not values:
        raise WaveError("no values to judge")
    return pick(values)


def main():
    nominal = mode_gain()
    errors, widths = [], []
    for bias in BIASES:
        frequency, gain = response(read(run_dir() / f"ac_{bias}.txt",
                                        ["frequency", "out_re", "out_im", "in_re", "in_im"]))
        errors.append(gain_error_pct(gain, nominal))
        widths.append(bandwidth(frequency, gain))
    figure("gain_error_pct", worst(errors, max))
    figure("bw_mhz", worst(widths, min) / 1e6)


if __name__ == "__main__":
    run(main)
