"""Open-loop figures of the ota alone, choppers held: DC gain, unity-gain frequency,
and the phase margin at the macro's feedback factor."""

import os

import numpy as np

from measure.waves import WaveError, figure, read, run, run_dir

# feedback factor of the macro: Rin plus the 100 ohm line against Rf
BETA = 20.1 / (20.1 + 402.0)
# the servo must hold the inputs at the corner's common mode
CM_TOLERANCE = 0.02


def crossing(frequency, magnitude_db, level_db):
    """First downward crossing of level_db, interpolated in log f."""
    below = np.nonzero(magnitude_db < level_db)[0]
    if len(below) == 0:
        raise WaveError(f"the gain never falls below {level_db:.1f} dB up to {frequency[-1]:g} Hz")
    k = below[0]
    if k == 0:
        raise WaveError(f"the gain starts below {level_db:.1f} dB")
    fraction = (magnitude_db[k - 1] - level_db) / (magnitude_db[k - 1] - magnitude_db[k])
    logs = np.log10(frequency[[k - 1, k]])
    return float(10 ** (logs[0] + fraction * (logs[1] - logs[0]))), k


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
    unity, _ = crossing(frequency, magnitude, 0.0)
    loop, k = crossing(frequency, magnitude, -20 * np.log10(BETA))
    phase = np.unwrap(np.angle(gain))
    phase_at = np.interp(np.log10(loop), np.log10(frequency), phase)
    figure("dc_gain_db", float(magnitude[0]))
    figure("ugf_mhz", unity / 1e6)
    figure("loop_crossover_mhz", loop / 1e6)
    figure("pm_deg", float(180 + np.degrees(phase_at)))
    figure("supply_ua", float(point["supply_ua"][0]))
    figure("out_cm_v", float(point["out_cm"][0]))


if __name__ == "__main__":
    run(main)
