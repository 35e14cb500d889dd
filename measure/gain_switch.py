"""Settling and the output common mode when g50 switches with the clock running."""

import numpy as np

from measure.step import settling_time
from measure.waves import GAINS, WaveError, figure, period_mean, read, run, run_dir

PERIOD = 100e-9
COUNT = 4
RISE_AT = 1.01e-6
FALL_AT = 3.01e-6
# each level over the last 4 periods before the next edge, or before the end, 1.59 us after its
# edge (CI's cost, section The benches' lengths)
WINDOWS = {"before": 0.6e-6, "high": 2.6e-6, "after": 4.6e-6}
GAIN_OF = {"before": GAINS[0], "high": GAINS[1], "after": GAINS[0]}


def levels(time, output, shunt, windows=WINDOWS, count=COUNT):
    result = {}
    for name, start in windows.items():
        result[name] = (period_mean(time, output, start, PERIOD, count),
                        period_mean(time, shunt, start, PERIOD, count))
    return result


def gain_error_pct(result):
    errors = []
    for name, (out, shunt) in result.items():
        if abs(shunt) < 1e-3:
            raise WaveError(f"the shunt carries {shunt * 1e3:.3g} mV in the {name} window, too little to judge gain")
        errors.append(100 * abs(out / shunt / GAIN_OF[name] - 1))
    return max(errors)


def settling(time, output, result, rise_at=RISE_AT, fall_at=FALL_AT, windows=WINDOWS):
    """Worse settling of the two edges, each to 1% of its own step."""
    first = time < fall_at
    rise = settling_time(time[first], output[first], rise_at, result["before"][0], result["high"][0],
                         settled_by=windows["high"])
    fall = settling_time(time, output, fall_at, result["high"][0], result["after"][0], settled_by=windows["after"])
    return max(rise, fall), rise, fall


def common_mode_excursion(time, common, start=RISE_AT, windows=WINDOWS, count=COUNT):
    """Largest distance of the output common mode from its settled value after the first edge."""
    settled = period_mean(time, common, windows["after"], PERIOD, count)
    after = time >= start
    if np.count_nonzero(after) < 4:
        raise WaveError("too few points after the first edge")
    return float(np.max(np.abs(common[after] - settled)))


def main():
    data = read(run_dir() / "gain_switch.txt", ["time", "v(outp)", "v(outn)", "v(sp)", "v(sn)"])
    time = data["time"]
    output = data["v(outp)"] - data["v(outn)"]
    shunt = data["v(sp)"] - data["v(sn)"]
    common = (data["v(outp)"] + data["v(outn)"]) / 2
    result = levels(time, output, shunt)
    worst, rise, fall = settling(time, output, result)
    excursion = common_mode_excursion(time, common)
    figure("settle_us", worst * 1e6)
    figure("settle_rise_us", rise * 1e6)
    figure("settle_fall_us", fall * 1e6)
    figure("gain_error_pct", gain_error_pct(result))
    figure("cm_excursion_mv", excursion * 1e3)


if __name__ == "__main__":
    run(main)
