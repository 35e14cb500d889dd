"""Input-referred noise at the chopping frequency, choppers held (an estimate from .noise)."""

import numpy as np

from measure.waves import WaveError, figure, mode_gain, read, run, run_dir

CHOP = 10e6


def at_frequency(frequency, density, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise WaveError(f"{target:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if np.any(density <= 0):
        raise WaveError("a noise density is zero or negative")
    return float(10 ** np.interp(np.log10(target), np.log10(frequency), np.log10(density)))


def main():
    mode_gain()
    data = read(run_dir() / "noise.txt", ["frequency", "inoise_spectrum"])
    figure("vn_nv", at_frequency(data["frequency"], data["inoise_spectrum"], CHOP) * 1e9)
    figure("vn_1mhz_nv", at_frequency(data["frequency"], data["inoise_spectrum"], 1e6) * 1e9)


if __name__ == "__main__":
    run(main)
