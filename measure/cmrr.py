"""DC common-mode rejection from .op at shunt common modes of 0.8 and 1.0 V, choppers held."""

import math

from measure.waves import WaveError, figure, read, run, run_dir

GAIN = 20.0
LOW, HIGH = 0.8, 1.0


def cmrr_db(out_low, out_high, low=LOW, high=HIGH):
    common_gain = abs(out_high - out_low) / (high - low)
    if common_gain == 0:
        raise WaveError("the output did not move at all, so the common mode was not stepped")
    return 20 * math.log10(GAIN / common_gain)


def main():
    folder = run_dir()
    low = read(folder / "cmrr_low.txt", ["out_diff"], min_rows=1)["out_diff"][0]
    high = read(folder / "cmrr_high.txt", ["out_diff"], min_rows=1)["out_diff"][0]
    figure("cmrr_db", cmrr_db(low, high))


if __name__ == "__main__":
    run(main)
