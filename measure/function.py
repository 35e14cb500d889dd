"""Gain error and supply current from the function bench's running transient."""

import os

import numpy as np

from measure.waves import WaveError, figure, mode_gain, period_mean, read, run, run_dir

PERIOD = 100e-9

# averaging windows of the shunt levels, the last 4 periods of each, 1 us after its step
LEVELS = {"negative": 1.0e-6, "zero": 2.4e-6, "positive": 3.8e-6}
COUNT = 4


def levels(data, starts=LEVELS, count=COUNT):
    time = data["time"]
    output = data["v(outp)"] - data["v(outn)"]
    shunt = data["v(sp)"] - data["v(sn)"]
    return {name: (period_mean(time, output, start, PERIOD, count), period_mean(time, shunt, start, PERIOD, count))
            for name, start in starts.items()}


def gain(result):
    (out_neg, in_neg), (out_pos, in_pos) = result["negative"], result["positive"]
    step = in_pos - in_neg
    if abs(step) < 1e-3:
        raise WaveError(f"shunt step of {step * 1e3:.3g} mV is too small to judge gain")
    return (out_pos - out_neg) / step


def gain_error_pct(measured, nominal):
    return 100 * abs(measured / nominal - 1)


def supply_current(data):
    return -period_mean(data["time"], data["i(vdd)"], LEVELS["zero"], PERIOD, COUNT)


def folding(data, supply):
    """Least source-drain voltage of the folding sources and the folding nodes' swing at the zero level."""
    start = LEVELS["zero"]
    stop = start + COUNT * PERIOD
    window = (data["time"] >= start) & (data["time"] <= stop)
    if np.count_nonzero(window) < 4:
        raise WaveError("too few points in the zero-level window")
    nodes = [data[f"v(xdut.xcore.fold{side})"][window] for side in "ab"]
    least = min(supply - float(np.max(node)) for node in nodes)
    swing = max(float(np.max(node) - np.min(node)) for node in nodes)
    return least, swing


def main():
    names = ["time", "v(outp)", "v(outn)", "v(sp)", "v(sn)", "i(vdd)",
             "v(xdut.xcore.folda)", "v(xdut.xcore.foldb)"]
    nominal = mode_gain()
    data = read(run_dir() / "function.txt", names)
    result = levels(data)
    measured = gain(result)
    figure("gain_error_pct", gain_error_pct(measured, nominal))
    figure("gain_vv", measured)
    figure("idd_ma", supply_current(data) * 1e3)
    out_zero, in_zero = result["zero"]
    figure("output_offset_mv", (out_zero - nominal * in_zero) * 1e3)
    least, swing = folding(data, supply_voltage())
    figure("fold_vsd_min_v", least)
    figure("fold_swing_mv", swing * 1e3)


def supply_voltage():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise WaveError("SIGNOFF_VDD is not set")
    return float(value)


if __name__ == "__main__":
    run(main)
