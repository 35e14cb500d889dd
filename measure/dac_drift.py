"""Drift of the trim DAC's full-scale weight at the shunt over temperature, choppers held."""

from measure.waves import WaveError, figure, read, run, run_dir

GAIN = 20.0
TEMPERATURES = {"cold": -20, "room": 27, "hot": 110}


def weight(folder, label):
    """Output change from code 0 to code 63, referred to the shunt."""
    values = [read(folder / f"dac_{label}_{code}.txt", ["out_diff"], min_rows=1)["out_diff"][0]
              for code in (0, 63)]
    return (values[1] - values[0]) / GAIN


def drift_pct(weights):
    """Largest change of the weight from its 27 C value, in percent."""
    room = weights["room"]
    if room == 0:
        raise WaveError("the DAC has no weight at 27 C")
    others = [abs(weights[label] / room - 1) * 100 for label in weights if label != "room"]
    if not others:
        raise WaveError("no temperature besides 27 C to compare")
    return max(others)


def main():
    folder = run_dir()
    weights = {label: weight(folder, label) for label in TEMPERATURES}
    for label, temperature in TEMPERATURES.items():
        figure(f"weight_{label}_uv", abs(weights[label]) * 1e6)
    figure("drift_pct", drift_pct(weights))


if __name__ == "__main__":
    run(main)
