"""Shorter averaging windows judged on the waveforms of a signoff run made with the longer ones.

Each bench's figures are taken again from the same waveforms over the windows that the shorter
runs use, placed at the same time after the start or the step, and compared with the figures
over the longer windows. A run of the earlier lengths (trim runs of 2 us, function of 6.5 us,
step of 4 us, gain switch of 8 us, 1 MHz sine of 4 us) is needed; its folder is the signoff run's,
such as build/signoff/thumbtrim.

    python3 -m records.windows build/signoff/thumbtrim
"""

import sys
from pathlib import Path

import numpy as np

from measure import function as measure_function
from measure import gain_switch, step
from measure.sine import phasors
from measure.waves import WaveError, period_mean, read

PERIOD = 100e-9
OUTPUTS = ["time", "v(outp)", "v(outn)"]
SHUNT = OUTPUTS + ["v(sp)", "v(sn)"]
TRIM_RUNS = ("trim_middle", "trim_second", "final", "final_duty_high", "final_duty_low", "final_g50")


def waves(path, names):
    data = read(path, names)
    output = data["v(outp)"] - data["v(outn)"]
    shunt = data["v(sp)"] - data["v(sn)"] if "v(sp)" in names else None
    return data["time"], output, shunt


def files(folder, bench, name):
    found = sorted((Path(folder) / "spec" / bench).glob(f"*/{name}"))
    if not found:
        raise WaveError(f"{folder}: no {name} under the {bench} bench")
    return found


def trim(folder):
    """Offset at the shunt over 2 periods from 0.75 us against 10 periods from 1 us."""
    errors = []
    for run in TRIM_RUNS:
        for path in files(folder, "trim", f"trim/{run}.txt"):
            time, output, _ = waves(path, OUTPUTS)
            gain = 50 if run.endswith("g50") else 20
            long = period_mean(time, output, 1.0e-6, PERIOD, 10) / gain
            short = period_mean(time, output, 0.75e-6, PERIOD, 2) / gain
            errors.append((abs(short - long) * 1e6, f"{path.parent.parent.name} {run}"))
    worst = max(errors)
    return f"trim: {len(errors)} running transients, offset within {worst[0]:.2f} uV ({worst[1]})"


def worst(folder, bench, name, names, change):
    """The largest change(data) over a bench's runs, with the run it came from."""
    return max((change(read(path, names)), path.parent.name) for path in files(folder, bench, name))


def function(folder):
    """Gain over 4 periods 1 us after each level's start against 10 periods 1 us after it."""
    def change(data):
        long = measure_function.gain(measure_function.levels(
            data, {"negative": 1.5e-6, "zero": 3.5e-6, "positive": 5.5e-6}, 10))
        short = measure_function.gain(measure_function.levels(
            data, {"negative": 1.0e-6, "zero": 3.5e-6, "positive": 5.5e-6}, 4))
        return 100 * abs(short / long - 1)

    value, run = worst(folder, "function", "function.txt", SHUNT, change)
    return f"function: gain within {value:.4f}% ({run})"


def settling(folder):
    """Settling with the levels over 4 periods (initial from 0.6 us, final 1.6 us after the step)."""
    def change(data):
        time, output = data["time"], data["v(outp)"] - data["v(outn)"]
        long = step.settling_time(time, output, 1.5e-6, period_mean(time, output, 0.5e-6, PERIOD, 10),
                                  period_mean(time, output, 3.0e-6, PERIOD, 10), settled_by=3.0e-6)
        short = step.settling_time(time, output, 1.5e-6, period_mean(time, output, 0.6e-6, PERIOD, 4),
                                   period_mean(time, output, 3.1e-6, PERIOD, 4), settled_by=3.1e-6)
        return abs(short - long) * 1e9

    value, run = worst(folder, "step", "step.txt", OUTPUTS, change)
    return f"step: settling within {value:.1f} ns ({run})"


def switching(folder):
    """Gain error, settling and common-mode move with each level over 4 periods, 1.59 us after its edge."""
    lines = []
    for path in files(folder, "gain_switch", "gain_switch.txt"):
        data = read(path, SHUNT)
        time = data["time"]
        output = data["v(outp)"] - data["v(outn)"]
        shunt = data["v(sp)"] - data["v(sn)"]
        common = (data["v(outp)"] + data["v(outn)"]) / 2
        figures = []
        # the earlier run's edges at 2.01 and 5.01 us
        for windows, count in (({"before": 1.0e-6, "high": 4.0e-6, "after": 7.0e-6}, 10),
                               ({"before": 0.6e-6, "high": 3.6e-6, "after": 6.6e-6}, 4)):
            levels = gain_switch.levels(time, output, shunt, windows, count)
            settle = gain_switch.settling(time, output, levels, 2.01e-6, 5.01e-6, windows)[0]
            move = gain_switch.common_mode_excursion(time, common, 2.01e-6, windows, count)
            figures.append((gain_switch.gain_error_pct(levels), settle * 1e6, move * 1e3))
        (error0, settle0, move0), (error1, settle1, move1) = figures
        lines.append(f"gain switch {path.parent.name}: gain error {error0:.4f} and {error1:.4f}%, settling "
                     f"{settle0:.4f} and {settle1:.4f} us, common-mode move {move0:.3f} and {move1:.3f} mV")
    return "\n".join(lines)


def sine(folder):
    """Gain at 1 MHz over 2 periods from 0.6 us against 3 periods from 1 us."""
    changes = []
    for path in files(folder, "sine1", "sine1.txt"):
        time, output, shunt = waves(path, SHUNT)
        gains = [(phasors(time, output, [1e6], start, length) / phasors(time, shunt, [1e6], start, length))[0]
                 for start, length in ((1.0e-6, 3.0e-6), (0.6e-6, 2.0e-6))]
        changes.append((abs(20 * np.log10(abs(gains[1]) / abs(gains[0]))),
                        abs(np.degrees(np.angle(gains[1] / gains[0]))), path.parent.name))
    return (f"sine1: {len(changes)} runs, gain within {max(change[0] for change in changes):.4f} dB and "
            f"phase within {max(change[1] for change in changes):.3f} degrees")


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        for judge in (trim, function, settling, switching, sine):
            print(judge(argv[0]))
    except (WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
