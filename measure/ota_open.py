"""Open-loop figures of the ota alone, choppers held: DC gain, unity-gain frequency,
and the phase margin at the macro's feedback factor."""

import os

import numpy as np

from measure.loop import phase_margin
from measure.waves import WaveError, falling_crossing, figure, read, run, run_dir

# feedback factor of the macro: Rin plus the 100 ohm line against Rf
BETA = 20.1 / (20.1 + 402.0)
# the servo must hold the inputs at the corner's common mode
CM_TOLERANCE = 0.02


def main():
    folder = run_dir()
    point = read(folder / "ota_op.txt", ["in_cm", "out_cm", "supply_ua"], min_rows=1)
    vcm = os.environ.get("SIGNOFF_VCM")
    if vcm is None:
        raise WaveError("SIGNOFF_VCM is not set")
    in_cm = float(point["in_cm"][0])
    if abs(in_cm - float(vcm)) > CM_TOLERANCE:
        raise WaveError(f"inputs at {in_cm:.3f} V, not at the common mode {vcm} V")
    data = read(folder / "ota_ac.txt", ["frequency", "a_re", "a_im"])
    frequency = data["frequency"]
    gain = data["a_re"] + 1j * data["a_im"]
    magnitude = 20 * np.log10(np.abs(gain))
    if np.real(gain[0]) <= 0:
        raise WaveError("the ota's low-frequency gain is not positive from sump to oap")
    unity = falling_crossing(frequency, magnitude, 0.0)
    # the loop gain of the macro held, with the ota's own loads
    margin, loop = phase_margin(frequency, BETA * gain)
    figure("dc_gain_db", float(magnitude[0]))
    figure("ugf_mhz", unity / 1e6)
    figure("loop_crossover_mhz", loop / 1e6)
    figure("pm_deg", margin)
    figure("supply_ua", float(point["supply_ua"][0]))
    figure("out_cm_v", float(point["out_cm"][0]))


if __name__ == "__main__":
    run(main)
