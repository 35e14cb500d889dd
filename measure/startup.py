"""Start-up time after supply ramps of 1 us and 100 us, clock held low."""

import numpy as np

from measure.waves import WaveError, figure, read, run, run_dir

RAMPS = {"fast": 1e-6, "slow": 100e-6}
# settled: output common mode within 10 mV and supply current within 2% of their final values
CM_BAND = 0.01
CURRENT_BAND = 0.02
FINAL_SPAN = 2e-6


def final_value(time, value):
    window = time >= time[-1] - FINAL_SPAN
    if np.count_nonzero(window) < 3:
        raise WaveError("too few points at the end of the run for a final value")
    return float(np.mean(value[window]))


def last_outside(time, value, final, band, ramp_end):
    after = time >= ramp_end
    times = time[after]
    outside = np.abs(value[after] - final) > band
    if not np.any(after):
        raise WaveError("the run ends before the supply ramp does")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(times) - 1:
        raise WaveError("still outside the band at the end of the run")
    return float(times[last + 1] - ramp_end)


def settle_time(time, common_mode, current, ramp_end):
    """Time after the ramp until both the output common mode and the supply current stay settled."""
    final_cm = final_value(time, common_mode)
    final_current = final_value(time, current)
    if abs(final_current) < 1e-6:
        raise WaveError(f"final supply current is {final_current * 1e6:.3g} uA, so the macro did not start")
    return max(last_outside(time, common_mode, final_cm, CM_BAND, ramp_end),
               last_outside(time, current, final_current, CURRENT_BAND * abs(final_current), ramp_end))


def main():
    times = []
    for name, ramp in RAMPS.items():
        data = read(run_dir() / f"startup_{name}.txt", ["time", "v(outp)", "v(outn)", "i(vdd)"])
        common_mode = (data["v(outp)"] + data["v(outn)"]) / 2
        times.append(settle_time(data["time"], common_mode, data["i(vdd)"], ramp))
    figure("settle_us", max(times) * 1e6)


if __name__ == "__main__":
    run(main)
