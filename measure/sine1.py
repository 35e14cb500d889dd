"""Running gain at 1 MHz from one sine, over two whole periods from 0.6 us.

From the start at rest, the gain over these periods is within 0.0005 dB and 0.04 degrees of the
gain over three periods from 1 us at every corner (CI's cost, section The benches' lengths)."""

import numpy as np

from measure.sine import phasors
from measure.waves import figure, read, run, run_dir

TONE = 1e6
WINDOW_START = 0.6e-6
WINDOW = 2.0e-6
GAIN = 20.0


def main():
    data = read(run_dir() / "sine1.txt", ["time", "v(outp)", "v(outn)", "v(sp)", "v(sn)"])
    output = data["v(outp)"] - data["v(outn)"]
    shunt = data["v(sp)"] - data["v(sn)"]
    gain = (phasors(data["time"], output, [TONE], WINDOW_START, WINDOW) /
            phasors(data["time"], shunt, [TONE], WINDOW_START, WINDOW))[0]
    figure("gain_vv", abs(gain))
    figure("gain_db", 20 * np.log10(abs(gain) / GAIN))
    figure("phase_deg", float(np.degrees(np.angle(gain))))


if __name__ == "__main__":
    run(main)
