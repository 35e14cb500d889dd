"""Settling of the 0.8 V differential output step, choppers running."""

import numpy as np

from measure.waves import WaveError, figure, mode_gain, period_mean, read, run, run_dir

PERIOD = 100e-9
STEP_AT = 1.0e-6
BAND = 0.01
# final value over the last 4 periods, 1.6 us after the step, initial over the 4 before it
# (CI's cost, section The benches' lengths)
FINAL_AT = 2.6e-6
INITIAL_AT = 0.6e-6
COUNT = 4
MIN_STEP = 0.1


def settling_time(time, value, step_at, initial, final, band=BAND, settled_by=FINAL_AT):
    """Time after step_at of the last sample outside final +- band x the step.

    The output must have settled before settled_by, where the final value is taken.
    """
    step = final - initial
    if abs(step) < MIN_STEP:
        raise WaveError(f"output step of {step:.3g} V is too small to judge settling")
    after = time >= step_at
    outside = np.abs(value[after] - final) > band * abs(step)
    if not np.any(outside):
        raise WaveError("the output never leaves its final band, so the step was not applied")
    last = np.nonzero(outside)[0][-1]
    times = time[after]
    if last == len(times) - 1 or times[last + 1] > settled_by:
        raise WaveError(f"the output is still outside its band at {settled_by * 1e6:g} us")
    return float(times[last + 1] - step_at)


def main():
    mode_gain()
    data = read(run_dir() / "step.txt", ["time", "v(outp)", "v(outn)"])
    time = data["time"]
    output = data["v(outp)"] - data["v(outn)"]
    initial = period_mean(time, output, INITIAL_AT, PERIOD, COUNT)
    final = period_mean(time, output, FINAL_AT, PERIOD, COUNT)
    figure("settle_us", settling_time(time, output, STEP_AT, initial, final) * 1e6)
    figure("step_v", final - initial)


if __name__ == "__main__":
    run(main)
