"""Loop gain and phase margin from Tian's double injection at a loop break.

The break has a driving side x and a loaded side y, with the series source v(y) - v(x)
and a current source into x. Voltage injection gives Tv = -v(x)/v(y), current injection
gives Ti = i_x/i_y (the injected current splitting into the driver and into the load),
and T = (Tv Ti - 1)/(Tv + Ti + 2) (Tian et al., Striving for small-signal stability,
IEEE Circuits and Devices Magazine, 2001).
"""


import os

import numpy as np

from measure.waves import WaveError, figure, mode_gain, read, run, run_dir

# a wrong-sign cmfb drives the outputs toward a rail
CM_BAND = 0.1
# differential output at +-0.4 V a side
SWING = 0.8
SWING_TOLERANCE = 0.05


def complex_column(data, name):
    return data[f"{name}_re"] + 1j * data[f"{name}_im"]


def loop_gain(voltage_x, voltage_y, current_y, injected=1.0):
    """T from the node voltages of the voltage run and the load current of the current run."""
    if np.any(voltage_y == 0) or np.any(current_y == 0):
        raise WaveError("a probe reading is exactly zero, so the loop was not excited")
    t_voltage = -voltage_x / voltage_y
    t_current = (injected - current_y) / current_y
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def phase_margin(frequency, gain, inverted_start=False):
    """Margin at the first unity crossing of |T|, with the phase unwrapped from the lowest frequency.

    T must start near 0 degrees, or near -180 with inverted_start. The common-mode break also
    opens a regenerative inner loop (feedback resistors, pair tail, second stage), so its
    return ratio starts at -180 and its Nyquist curve circles -1 once anticlockwise, which is
    the stable case for one right-half-plane pole of the opened circuit.
    """
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise WaveError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:g} Hz, so there is no crossover")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise WaveError(f"|T| stays above 1 up to {frequency[-1]:g} Hz")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if phase[0] > 90:
        phase -= 360
    expected = -180 if inverted_start else 0
    if abs(phase[0] - expected) > 45:
        raise WaveError(f"T has {phase[0]:.0f} degrees at {frequency[0]:g} Hz, {expected} expected")
    logs = np.log10(magnitude[[k - 1, k]])
    fraction = logs[0] / (logs[0] - logs[1])
    crossing = 10 ** (np.log10(frequency[k - 1]) + fraction * np.log10(frequency[k] / frequency[k - 1]))
    margin = 180 + phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return float(margin), float(crossing)


def differential(folder, stem="loop_dm"):
    voltage = read(folder / f"{stem}_voltage.txt",
                   ["frequency"] + [f"{n}_{p}" for n in ("vxp", "vxn", "vyp", "vyn") for p in ("re", "im")])
    current = read(folder / f"{stem}_current.txt",
                   ["frequency"] + [f"{n}_{p}" for n in ("ip", "in") for p in ("re", "im")])
    check_same_frequencies(voltage, current)
    voltage_x = complex_column(voltage, "vxp") - complex_column(voltage, "vxn")
    voltage_y = complex_column(voltage, "vyp") - complex_column(voltage, "vyn")
    # i(vzp) flows from y to x; vzn is reversed, so i(vzn) flows from x to y on the n side
    current_y = (-complex_column(current, "ip") - complex_column(current, "in")) / 2
    return voltage["frequency"], loop_gain(voltage_x, voltage_y, current_y)


def common_mode(folder, stem="loop_cm"):
    voltage = read(folder / f"{stem}_voltage.txt", ["frequency", "vx_re", "vx_im", "vy_re", "vy_im"])
    current = read(folder / f"{stem}_current.txt", ["frequency", "i_re", "i_im"])
    check_same_frequencies(voltage, current)
    current_y = -complex_column(current, "i")
    return voltage["frequency"], loop_gain(complex_column(voltage, "vx"), complex_column(voltage, "vy"), current_y)


def check_same_frequencies(first, second):
    if len(first["frequency"]) != len(second["frequency"]) or \
            not np.allclose(first["frequency"], second["frequency"], rtol=1e-9):
        raise WaveError("the voltage and current runs have different frequencies")


def check_common_mode(folder, band=CM_BAND):
    """The operating point's output common mode at vdd/2, which a CMFB of the wrong sign misses."""
    supply = os.environ.get("SIGNOFF_VDD")
    if not supply:
        raise WaveError("SIGNOFF_VDD is not set")
    common_mode = read(folder / "loop_op.txt", ["out_cm"], min_rows=1)["out_cm"][0]
    if abs(common_mode - float(supply) / 2) > band:
        raise WaveError(f"output common mode {common_mode:.3f} V is not within {band:g} V of vdd/2")
    return common_mode


def swing_gain(folder):
    """Least low-frequency differential loop gain with the outputs at +-0.4 V a side, in dB."""
    gains = []
    for side, sign in (("high", 1), ("low", -1)):
        swing = read(folder / f"loop_swing_{side}_op.txt", ["out_diff"], min_rows=1)["out_diff"][0]
        if abs(swing - sign * SWING) > SWING_TOLERANCE:
            raise WaveError(f"the {side} swing puts {swing:.3f} V across the outputs, "
                            f"not {sign * SWING:g} V")
        _, gain = differential(folder, f"loop_swing_{side}")
        gains.append(20 * np.log10(abs(gain[0])))
    return min(gains)


# the three operating points: outputs at rest, and at +0.4 and -0.4 V a side
POINTS = {"rest": ("loop_dm", "loop_cm"), "high": ("loop_swing_high", "loop_swing_high_cm"),
          "low": ("loop_swing_low", "loop_swing_low_cm")}


def margins(folder):
    """Each loop's phase margin and crossover at each point, and the point of the least margin."""
    found = {}
    for point, (dm_stem, cm_stem) in POINTS.items():
        frequency, gain = differential(folder, dm_stem)
        dm = phase_margin(frequency, gain)
        frequency, gain = common_mode(folder, cm_stem)
        cm = phase_margin(frequency, gain, inverted_start=True)
        found[point] = (dm, cm)
    return found


def least(found, index):
    """The point whose margin (index 0 differential, 1 common mode) is least, with it."""
    point = min(found, key=lambda name: found[name][index][0])
    return point, found[point][index]


def main():
    folder = run_dir()
    mode_gain(folder)
    check_common_mode(folder)
    found = margins(folder)
    for index, loop in ((0, "dm"), (1, "cm")):
        point, (margin, crossing) = least(found, index)
        figure(f"pm_{loop}_deg", margin)
        figure(f"fc_{loop}_mhz", crossing / 1e6)
        figure(f"pm_{loop}_rest_deg", found["rest"][index][0])
    frequency, gain = differential(folder)
    figure("loop_gain_dm_db", 20 * np.log10(abs(gain[0])))
    figure("loop_gain_dm_swing_db", swing_gain(folder))
    frequency, gain = common_mode(folder)
    figure("loop_gain_cm_db", 20 * np.log10(abs(gain[0])))
    figure("phase_dc_cm_deg", float(np.degrees(np.angle(gain[0]))))


if __name__ == "__main__":
    run(main)
