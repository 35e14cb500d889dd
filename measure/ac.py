"""Held closed-loop gain error and -3 dB bandwidth from the ac bench."""

import numpy as np

from measure.waves import WaveError, figure, read, run, run_dir

GAIN = 20.0
BIASES = ("rest", "high", "low")


def response(data):
    gain = (data["out_re"] + 1j * data["out_im"]) / (data["in_re"] + 1j * data["in_im"])
    return data["frequency"], gain


def bandwidth(frequency, gain):
    """First -3 dB crossing below the lowest-frequency gain, interpolated in log f."""
    magnitude = 20 * np.log10(np.abs(gain))
    target = magnitude[0] - 20 * np.log10(np.sqrt(2))
    below = np.nonzero(magnitude < target)[0]
    if len(below) == 0:
        raise WaveError(f"no -3 dB point below {frequency[-1]:g} Hz")
    k = below[0]
    if k == 0:
        raise WaveError("the response starts below its own -3 dB level")
    fraction = (magnitude[k - 1] - target) / (magnitude[k - 1] - magnitude[k])
    logs = np.log10(frequency[[k - 1, k]])
    return float(10 ** (logs[0] + fraction * (logs[1] - logs[0])))


def gain_error_pct(gain):
    return 100 * abs(abs(gain[0]) / GAIN - 1)


def worst(values, pick):
    if not values:
        raise WaveError("no values to judge")
    return pick(values)


def main():
    errors, widths = [], []
    for bias in BIASES:
        frequency, gain = response(read(run_dir() / f"ac_{bias}.txt",
                                        ["frequency", "out_re", "out_im", "in_re", "in_im"]))
        errors.append(gain_error_pct(gain))
        widths.append(bandwidth(frequency, gain))
    figure("gain_error_pct", worst(errors, max))
    figure("bw_mhz", worst(widths, min) / 1e6)


if __name__ == "__main__":
    run(main)
