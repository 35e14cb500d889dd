"""The model's parameters from the block runs' files, read strictly.

Every file is an ngspice wrdata table (wr_vecnames, wr_singlescale). A missing file, column or
row, or a value that is not a finite number, is a ModelError that names the file.
"""

import math
import re
from pathlib import Path

import numpy as np

from measure.waves import WaveError, period_mean, read
from model.loop import Macro, ModelError, Network, fit_ota
from model.offset import CODES

# frequency at which the summing node's and the capacitors' admittances are read
SPOT = 1e6
# an outer section below this share of the inner string is the on gain switch
ON_SWITCH = 0.01


def table(path, names, min_rows=1):
    try:
        return read(path, names, min_rows=min_rows)
    except WaveError as error:
        raise ModelError(f"block run: {error}") from None


def value(path, name):
    return float(table(path, [name])[name][0])


def bounded(name, number, low, high):
    if not low < number < high:
        raise ModelError(f"{name} = {number:.4g} lies outside {low:g} to {high:g}, so its block run is suspect")
    return number


def wire(cell_text, name):
    """A wire estimate of the top cell, such as 'cw_sump sump vss 15f', in F."""
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+([0-9.]+)f\b", cell_text, re.M | re.I)
    if not match:
        raise ModelError(f"the top cell has no wire estimate {name}")
    return float(match.group(1)) * 1e-15


def ota_run(folder):
    """The ota's differential gain and one summing node's input admittance, against frequency."""
    data = table(Path(folder) / "ota_ac.txt", ["frequency", "a_re", "a_im", "y_re", "y_im"], min_rows=10)
    return data["frequency"], data["a_re"] + 1j * data["a_im"], data["y_re"] + 1j * data["y_im"]


def network(folder, cell_text, r_line, c_pin, temp, frequency, admittance):
    """The passives from their block run, and the summing node with the ota's admittance there."""
    folder = Path(folder)
    y_spot = np.interp(SPOT, frequency, admittance.real) + 1j * np.interp(SPOT, frequency, admittance.imag)
    c_ota = bounded("the ota's input capacitance", y_spot.imag / (2 * math.pi * SPOT), 1e-15, 10e-12)
    op = folder / "passives_op.txt"
    low = folder / "passives_low.txt"
    ac = folder / "passives_ac.txt"
    reverse = folder / "passives_reverse.txt"
    c_it = value(ac, "c_it")
    # the input array's end at the summing node: its own admittance there less the transfer part
    c_in_end = bounded("the input array's end", value(ac, "c_in_sum") + c_it, 0, 1e-12)
    c_f_end = bounded("the feedback string's end", value(reverse, "c_f_end"), 0, 1e-12)
    r_f = bounded("Rf", value(low, "r_f"), 1e4, 1e7)
    r_o = value(low, "r_o")
    if abs(r_o) < ON_SWITCH * r_f:
        # 20 V/V: the on switch shorts the outer section and the tap is the ota output. Its few
        # hundred ohm read from the split of one drop between two resistors with a voltage
        # coefficient, which at ss and -20 C came out at -58 ohm, so the sum alone is kept, as
        # one string with no tap
        r_f, r_o, c_o, c_t = r_f + r_o, 0.0, 0.0, 0.0
    else:
        r_o = bounded("Ro", r_o, ON_SWITCH * r_f, 1e7)
        c_o_limit = 1 / (2 * math.pi * SPOT * r_o)
        c_o = bounded("Co", value(reverse, "c_o"), -c_o_limit, c_o_limit)
        c_t = bounded("Ct", value(reverse, "c_t") + wire(cell_text, "cw_tapp"), 0, 1e-12)
    return Network(
        r_line=r_line,
        r_in=bounded("Rin", value(op, "r_in"), 1e3, 1e6),
        c_it=bounded("Cit", c_it, -1e-12, 1e-12),
        r_f=r_f,
        c_f=bounded("Cf", value(ac, "c_f"), 1e-16, 1e-12),
        c_s=c_ota + wire(cell_text, "cw_sump") + c_in_end + c_f_end,
        r_1=bounded("R1", value(op, "r_1"), 10, 1e6),
        c_1=bounded("C1", value(ac, "c_1"), 1e-14, 1e-10),
        r_2=bounded("R2", value(op, "r_2"), 10, 1e6),
        c_l=c_pin + wire(cell_text, "cw_outp"),
        temp=temp,
        r_o=r_o,
        c_o=c_o,
        c_t=c_t,
    )


def check_gain(net, gain, tolerance=0.02):
    """The feedback network's resistive gain against the mode's, which catches a passives run in
    the other mode."""
    ratio = net.r_feedback / net.z_in
    if abs(ratio / gain - 1) > tolerance:
        raise ModelError(f"the feedback network gives {ratio:.4g} V/V at DC, and the gain mode is {gain:g} V/V")
    return ratio


def macro(folder, cell_text, r_line, c_pin, temp):
    """The held model: the ota's two poles fitted at the loop's crossover with this network."""
    frequency, gain, admittance = ota_run(folder)
    net = network(folder, cell_text, r_line, c_pin, temp, frequency, admittance)
    # the feedback factor needs no ota
    ota, crossover = fit_ota(frequency, gain, Macro(ota=None, network=net).beta)
    return Macro(ota=ota, network=net), crossover


def ota_noise(folder, frequency):
    """The ota's differential input-referred density at a frequency: output noise over |A|."""
    folder = Path(folder)
    noise = table(folder / "ota_noise.txt", ["frequency", "onoise_spectrum"], min_rows=2)
    f_ac, gain, _ = ota_run(folder)
    if not noise["frequency"][0] <= frequency <= noise["frequency"][-1]:
        raise ModelError(f"the ota's noise run does not reach {frequency:g} Hz")
    if np.any(noise["onoise_spectrum"] <= 0):
        raise ModelError("the ota's noise run has a density of zero or less")
    out = 10 ** np.interp(math.log10(frequency), np.log10(noise["frequency"]), np.log10(noise["onoise_spectrum"]))
    a = 10 ** np.interp(math.log10(frequency), np.log10(f_ac), np.log10(np.abs(gain)))
    return float(out / a)


def held_dac_step(folder):
    """Held output change between the two codes of the running run, V."""
    low = value(Path(folder) / "held_code_low.txt", "out_diff")
    high = value(Path(folder) / "held_code_high.txt", "out_diff")
    if high == low:
        raise ModelError("the held output does not move between the two codes")
    return high - low


def running_step(folder, windows, period, count):
    """Running output change between the two codes, from whole clock periods in two windows."""
    data = table(Path(folder) / "running.txt", ["time", "v(outp)", "v(outn)"], min_rows=100)
    output = data["v(outp)"] - data["v(outn)"]
    try:
        means = [period_mean(data["time"], output, start, period, count) for start in windows]
    except WaveError as error:
        raise ModelError(f"running block run: {error}") from None
    return means[1] - means[0]


def running_noise_gain(folder, net, windows, period, count):
    """NGrun: the held noise gain times the trim DAC's running effect over its held effect."""
    scale = running_step(folder, windows, period, count) / held_dac_step(folder)
    if not 0.5 < scale < 10:
        raise ModelError(f"the DAC's running over held effect is {scale:.3g}, outside 0.5 to 10, "
                         f"so a run is suspect")
    return net.noise_gain_held() * scale, scale


def chopped_offset(folder, net):
    """The chopped part of the first stage's offset, referred to the ota input: half the held
    output's change between the two chopper phases, over the held noise gain."""
    phase_1 = value(Path(folder) / "held_phase1.txt", "out_diff")
    phase_2 = value(Path(folder) / "held_phase2.txt", "out_diff")
    return (phase_1 - phase_2) / (2 * net.noise_gain_held())


def ripple_trim_step(folder, net):
    """The ripple trim's held step with the clock low, from its codes 0 and 63, referred to the
    ota input as the chopped offset is."""
    low = value(Path(folder) / "held_ripple0.txt", "out_diff")
    high = value(Path(folder) / "held_ripple63.txt", "out_diff")
    if high == low:
        raise ModelError("the ripple trim moves the held output by nothing")
    return (high - low) / ((CODES - 1) * net.noise_gain_held())

