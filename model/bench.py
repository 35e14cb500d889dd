"""Model bench: block runs at the corner, the model built from them, and the whole macro held
(.ac and .noise) and running (one transient) to judge it.

Run by signoff as a command bench. Every deck takes the corner's header ($SIGNOFF_HEADER) and
the leaf cells' netlist ($SIGNOFF_NETLIST, with the ota extracted), and the top cells from
cells/. Block runs: the ota with the bias cell, the trim DAC and the gain select cell, held, with
its loads in the macro (.ac and .noise); the passives of the top cell (.op and .ac), the feedback
strings with the gain switch. The whole macro: a held .ac and .noise, held operating points at
two codes and in both chopper phases, and a running transient with two tones and a step of the
trim code, which gives the running noise gain and the transistors' running gain and ripple.

The gain mode is signoff's g50 ($SIGNOFF_G50, 0 when it is not set): every deck drives the g50
pin to it, and the gain error, the tones' amplitude and the held output's limit follow its gain
(20 or 50 V/V). The running transient is run in both modes, because the transistors' running
gain and ripple at 50 V/V come from nowhere else.

Figures: bw_error_pct (model against the transistors' held -3 dB bandwidth after the filter),
and, reported, the gain of the mode (gain_mode_vv), the model's and the transistors' gain error,
running gain at 1 and 2 MHz, ripple and noise, the model's running bandwidth and its parameters.
The transistors' ripple is given whole (ripple_mvpp) and at the clock's harmonics alone
(ripple_clock_mvpp), which is what the model's ripple stands for.

Where ngspice takes the held macro's operating point from its transient fallback, as the plain
decks of the ac, loop, step and noise benches do with this circuit at some corners, the held
macro is run again from the fallback's node voltages by Newton iteration alone, and the bench
fails if the bandwidth, gain error or noise moves by more than OP_TOLERANCE percent.
"""

import math
import sys
from pathlib import Path

import numpy as np

from gmid.kit import WORK_COUNT
from measure.ac import bandwidth as measured_bandwidth
from measure.noise import at_frequency
from measure.sine import phasors, tone_fit
from measure.waves import WaveError, figure, read
from model import blocks
from model.loop import ModelError
from model.offset import chopped_model, search
from runner.deck import (OFFSET_PINS, RIPPLE_PINS, BenchError, code_levels, code_steps, environment, fallbacks,
                         g50_source, gain_mode, nodeset, pin_sources, run_deck, top_cells)

ROOT = Path(__file__).resolve().parents[1]
R_LINE = 100.0          # each shunt line in the benches
C_PIN = 3e-12           # each output's load in the benches
CLOCK = 10e6
PERIOD = 1 / CLOCK
CODE_LOW, CODE_HIGH = 16, 48
STEP_AT = 2.0e-6
WINDOWS = (1.0e-6, 3.4e-6)      # one whole microsecond at each code, 1.4 us after the step
COUNT = 10                      # clock periods in a window
RUN_TIME = 4.4e-6
TONES = (1e6, 2e6)
TONE_OUTPUT = 0.03              # each tone at each output, so 1.5 mV a side at the shunt at 20 V/V
NOISE_AT = 10e6
HELD_LIMIT = 0.01               # V at the shunt, the held output over the gain
OP_TOLERANCE = 0.5

SUPPLIES = """
vdd vdd 0 {vdd}
vss vss 0 0
"""

OTA_BLOCK = """
* bias and trim dac as in the macro, code 32
xbias vdd vss ib_ota ib_dac ib_rdac bias
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 {vdd}
xdac vdd vss ib_dac trim0 trim1 trim2 trim3 trim4 trim5 dacp dacn ib_rdac trim0 trim1 trim2 trim3 trim4 trim5 folda foldb trim_dac

* choppers held: input phase 1 and output phase 1 on
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vpo1 po1 0 {vdd}
vpo1b po1b 0 0
vpo2 po2 0 0
vpo2b po2b 0 {vdd}

xota vdd vss sump sumn oap oan dacp dacn ph1 ph1b ph2 ph2b po1 po1b po2 po2b ib_ota cm cm folda foldb sel selb ota

* dc servo on the differential mode only (oap follows sump), through 1 GH; ac drive through 1 F
bsp sp 0 v = {vcm} - 0.5 * (v(oap) - v(oan))
bsn sn 0 v = {vcm} + 0.5 * (v(oap) - v(oan))
lsp sp sump 1g
lsn sn sumn 1g
vinp ip 0 dc 0 ac 0.5
vinn in 0 dc 0 ac -0.5
cinp ip sump 1
cinn in sumn 1

* the loads of the macro from its own cells: each feedback string and cf to an ac ground at the
* common mode, with the gain switch across its outer part, the ripple filter into the pin load,
* and the wire estimates; the gain select cell also sets the ota's compensation, as in the macro
vref ref 0 {vcm}
xfbp ref tapp oan vss feedback
xfbn ref tapn oap vss feedback
xgain vdd vss g50 sel selb tapp oan tapn oap gain_select
xflp oap pp vss ripple_filter
xfln oan pn vss ripple_filter
cpp pp 0 3p
cpn pn 0 3p
cwap oap 0 20f
cwan oan 0 20f
cwpp pp 0 20f
cwpn pn 0 20f
cwtp tapp 0 10f
cwtn tapn 0 10f
"""

OTA_CONTROL = """
op
let out_cm = (v(oap) + v(oan)) / 2
wrdata ota_op.txt out_cm
ac dec 40 1 1g
let a_re = real((v(oap) - v(oan)) / (v(sump) - v(sumn)))
let a_im = imag((v(oap) - v(oan)) / (v(sump) - v(sumn)))
let y_re = real(-i(vinp) / v(sump))
let y_im = imag(-i(vinp) / v(sump))
wrdata ota_ac.txt a_re a_im y_re y_im
noise v(oap,oan) vinp dec 20 100k 100meg
setplot noise1
wrdata ota_noise.txt onoise_spectrum
"""

PASSIVES = """
* input array: the shunt side driven, the summing side held; then the summing side driven
vra ra 0 dc 1 ac 1
xrin ra rb 0 rin_array
vrb rb 0 dc 0 ac 0
vrc rc 0 dc 0 ac 1
xrin2 rd rc 0 rin_array
vrd rd 0 dc 0 ac 0
* feedback string with the gain switch across its outer part, the summing side at the common
* mode and the output side at the ota's (out_cm), so that the switch works as in the macro; the
* gain select cell's other side is tied to the output side's level
vfb fb 0 dc {out_cm} ac 1
xfb fa ft fb 0 feedback
vfa fa 0 dc {vcm} ac 0
vfd fd 0 dc {out_cm}
xgain vdd vss g50 sel selb ft fb fd fd gain_select
* one filter side, its output held at 0 V
vla la 0 dc 1 ac 1
xfl la lb 0 ripple_filter
vlb lb 0 dc 0 ac 0
"""

# currents: -i(v) is what a source drives into the circuit, i(v) what a held node sinks
# the string's resistances come from an .ac at 1 Hz, so that the switch is read at its working
# point. Each section's transfer admittance is the current into its held end over the tap's
# voltage, with the output side driven and then the summing side (the second run takes y_1 from
# the first, plot ac2). Both drives use one string, because Ct is a small difference that the
# mismatch between two strings would swamp.
PASSIVES_CONTROL = f"""
op
let r_in = -1 / i(vra)
let r_1 = (1 - v(xfl.mid)) / (-i(vla))
let r_2 = v(xfl.mid) / (-i(vla))
wrdata passives_op.txt r_in r_1 r_2
ac lin 1 1 1
let r_f = real(v(ft) / i(vfa))
let r_o = real((v(fb) - v(ft)) / i(vfa))
wrdata passives_low.txt r_f r_o
ac lin 1 {blocks.SPOT:g} {blocks.SPOT:g}
let w = 2 * pi * {blocks.SPOT:g}
let c_it = -imag(i(vrb)) / w
let c_in_sum = imag(-i(vrc)) / w
let y_1 = i(vfa) / v(ft)
let c_f = imag(y_1) / w
let c_1 = imag((-i(vla) - i(vlb)) / v(xfl.mid)) / w
wrdata passives_ac.txt c_it c_in_sum c_f c_1
alter @vfb[acmag] = 0
alter @vfa[acmag] = 1
ac lin 1 {blocks.SPOT:g} {blocks.SPOT:g}
let w = 2 * pi * {blocks.SPOT:g}
let y_1 = ac2.y_1
let y_2 = i(vfb) / v(ft)
let c_f_end = imag(-i(vfa) - y_1 * (v(fa) - v(ft))) / w
let c_o = imag(y_2) / w
let c_t = imag((y_1 * (v(fa) - v(ft)) - y_2 * v(ft)) / v(ft)) / w
wrdata passives_reverse.txt c_f_end c_o c_t
"""


MACRO_HELD = f"""
* shunt as one source, as in the noise bench, then the 100 ohm lines
vcm cm 0 {{vcm}}
rshn cm sn 10m
vshunt sp sn dc 0 ac 1
rlinep sp inp 100
rlinen sn inn 100

* clock held low: the choppers stay in phase 1
vclk clks 0 0
rclk clks clk 200

{pin_sources(OFFSET_PINS, code_levels(32))}
{pin_sources(RIPPLE_PINS, code_levels(32))}

xdut vdd vss inp inn outp outn clk trim0 trim1 trim2 trim3 trim4 trim5 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rtrim5 g50 thumbtrim
cloadp outp 0 3p
cloadn outn 0 3p
"""


def held_response(stem):
    """.ac and .noise of the held macro, written to STEM_ac.txt and STEM_noise.txt."""
    return ["ac dec 40 1k 100meg",
            "let out_re = real(v(outp) - v(outn))", "let out_im = imag(v(outp) - v(outn))",
            "let in_re = real(v(sp) - v(sn))", "let in_im = imag(v(sp) - v(sn))",
            f"wrdata {stem}_ac.txt out_re out_im in_re in_im",
            "noise v(outp,outn) vshunt dec 20 100k 100meg", "setplot noise1",
            f"wrdata {stem}_noise.txt inoise_spectrum"]


def macro_control(vdd):
    steps = ["op", "wrnodev macro_nodes.txt"] + held_response("macro") + [
             "setplot op1",
             "let out_diff = v(outp) - v(outn)", "wrdata held_phase1.txt out_diff",
             f"alter @vclk[dc] = {vdd:g}", "op",
             "let out_diff = v(outp) - v(outn)", "wrdata held_phase2.txt out_diff",
             "alter @vclk[dc] = 0"]
    for code in (0, 63):
        steps += code_steps(32 if code == 0 else 0, code, vdd, RIPPLE_PINS) + [
            "op", "let out_diff = v(outp) - v(outn)", f"wrdata held_ripple{code}.txt out_diff"]
    steps += code_steps(63, 32, vdd, RIPPLE_PINS)
    steps += code_steps(32, CODE_LOW, vdd, OFFSET_PINS) + ["op", "let out_diff = v(outp) - v(outn)",
                                             "wrdata held_code_low.txt out_diff"]
    steps += code_steps(CODE_LOW, CODE_HIGH, vdd, OFFSET_PINS) + ["op", "let out_diff = v(outp) - v(outn)",
                                                    "wrdata held_code_high.txt out_diff"]
    return "\n".join(steps)


def running_circuit(vdd, amplitude):
    tones_p, tones_n = [], []
    previous_p, previous_n = "cm", "cm"
    for index, tone in enumerate(TONES):
        node_p = "shp" if index == len(TONES) - 1 else f"p{index}"
        node_n = "shn" if index == len(TONES) - 1 else f"n{index}"
        phase = 90 * index
        tones_p.append(f"vp{index} {node_p} {previous_p} sin(0 {amplitude:g} {tone:g} 0 0 {phase})")
        tones_n.append(f"vn{index} {node_n} {previous_n} sin(0 {-amplitude:g} {tone:g} 0 0 {phase})")
        previous_p, previous_n = node_p, node_n
    # the code steps from CODE_LOW to CODE_HIGH at STEP_AT, each changed bit with a 1 ns edge
    trims = []
    for bit in range(6):
        low, high = (CODE_LOW >> bit) & 1, (CODE_HIGH >> bit) & 1
        if low == high:
            trims.append(f"vt{bit} t{bit} 0 {vdd * low:g}")
        else:
            trims.append(f"vt{bit} t{bit} 0 pwl(0 {vdd * low:g} {STEP_AT:g} {vdd * low:g} "
                         f"{STEP_AT + 1e-9:g} {vdd * high:g})")
        trims.append(f"rt{bit} t{bit} trim{bit} 1k")
    return "\n".join([
        f"* two tones at the shunt, {2e3 * amplitude:g} mV differential each, then the 100 ohm lines",
        "vcm cm 0 {vcm}", *tones_p, *tones_n,
        "rshp shp sp 5m", "rshn shn sn 5m", "rlinep sp inp 100", "rlinen sn inn 100",
        "* 10 MHz clock through 200 ohm, 1 ns edges",
        "vclk clks 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)", "rclk clks clk 200",
        f"* trim code {CODE_LOW}, then {CODE_HIGH}", *trims,
        "* ripple trim code 32, untrimmed, so that the ripple carries the chopped offset", pin_sources(RIPPLE_PINS, code_levels(32)),
        "xdut vdd vss inp inn outp outn clk trim0 trim1 trim2 trim3 trim4 trim5 rtrim0 rtrim1 rtrim2 rtrim3 "
        "rtrim4 rtrim5 g50 thumbtrim",
        "cloadp outp 0 3p", "cloadn outn 0 3p"])


# the held macro again, every operating point started from the first one's node voltages
NEWTON_CONTROL = "\n".join(["op"] + held_response("macro_newton")) + "\n"

RUNNING_CONTROL = f"""
option interp
save v(outp) v(outn) v(sp) v(sn)
tran 1n {RUN_TIME:g}
wrdata running.txt v(outp) v(outn) v(sp) v(sn)
"""


class Runner:
    def __init__(self, header, netlist, folder, level):
        self.header = header.read_text()
        self.netlist = netlist
        self.folder = folder / "model"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.top = top_cells()
        self.g50 = g50_source(level)

    def deck(self, name, circuit, control, added=""):
        return "\n".join([f"thumbtrim model: {name}", self.header, f".include {self.netlist}", self.top,
                          SUPPLIES, self.g50, circuit, added, ".control", "set num_threads=1", "set wr_singlescale",
                          "set wr_vecnames", control, WORK_COUNT, ".endc", ".end"]) + "\n"

    def simulate(self, name, circuit, control, added=""):
        """One deck; returns the number of operating points that took the transient fallback."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(self.deck(name, circuit, control, added))
        return fallbacks(run_deck(deck))


def transistors_running(folder):
    """Gains at the tones, and the ripple over the first window whole and at the clock's harmonics
    alone, from the running transient."""
    data = read(folder / "running.txt", ["time", "v(outp)", "v(outn)", "v(sp)", "v(sn)"])
    time = data["time"]
    output = data["v(outp)"] - data["v(outn)"]
    shunt = data["v(sp)"] - data["v(sn)"]
    length = COUNT * PERIOD
    fits = [tone_fit(time, output, TONES, start, length) for start in WINDOWS]
    gains = [found / phasors(time, shunt, TONES, start, length) for (found, _), start in zip(fits, WINDOWS)]
    # ripple: what is left of the first window once its mean and tones are fitted out
    residual = fits[0][1]
    # folded onto one clock period, it keeps the clock's harmonics alone; the tones' products
    # with each other and with the clock lie on 1 MHz steps off them, so the window's whole
    # microsecond averages them out
    if len(residual) % COUNT:
        raise BenchError(f"{len(residual)} points do not fold onto {COUNT} clock periods")
    folded = residual.reshape(COUNT, -1).mean(axis=0)
    return ((gains[0] + gains[1]) / 2, float(np.max(residual) - np.min(residual)),
            float(np.max(folded) - np.min(folded)))


def held_figures(folder, ac_file, noise_file, nominal):
    data = blocks.table(folder / ac_file, ["frequency", "out_re", "out_im", "in_re", "in_im"], min_rows=10)
    gain = (data["out_re"] + 1j * data["out_im"]) / (data["in_re"] + 1j * data["in_im"])
    noise = blocks.table(folder / noise_file, ["frequency", "inoise_spectrum"], min_rows=2)
    return (measured_bandwidth(data["frequency"], gain), 100 * abs(abs(gain[0]) / nominal - 1),
            at_frequency(noise["frequency"], noise["inoise_spectrum"], NOISE_AT))


def check_rest(at_rest, gain):
    """The held output at code 32 against HELD_LIMIT at the shunt."""
    if abs(at_rest) > HELD_LIMIT * gain:
        raise BenchError(f"the held output is {at_rest:.3g} V at code 32, beyond {HELD_LIMIT * gain:g} V at "
                         f"{gain:g} V/V, so the macro is not at its working point")


def main():
    header, netlist, folder, corner = environment()
    level, gain = gain_mode()
    runner = Runner(header, netlist, folder, level)
    runner.simulate("ota_block", OTA_BLOCK, OTA_CONTROL)
    out_cm = blocks.bounded("the ota's output common mode", blocks.value(runner.folder / "ota_op.txt", "out_cm"),
                            0.3, corner.vdd - 0.3)
    runner.simulate("passives", PASSIVES, PASSIVES_CONTROL, f".param out_cm = {out_cm:.6g}")
    first = runner.simulate("macro_held", MACRO_HELD, macro_control(corner.vdd))
    start = runner.folder / "macro.nodeset"
    start.write_text(nodeset((runner.folder / "macro_nodes.txt").read_text()))
    if runner.simulate("macro_newton", MACRO_HELD, NEWTON_CONTROL, f".include {start}"):
        raise BenchError("the held macro still took the transient fallback when started from its own node voltages")
    # KLU for the transient alone, since it breaks .noise
    runner.simulate("running", running_circuit(corner.vdd, TONE_OUTPUT / gain), RUNNING_CONTROL, ".option klu")
    runs = runner.folder
    cell_text = (ROOT / "cells" / "thumbtrim_open.spice").read_text()

    # the held model and the transistors' held response
    held, crossover = blocks.macro(runs, cell_text, R_LINE, C_PIN, corner.temp)
    blocks.check_gain(held.network, gain)
    bw_transistors, gain_error_transistors, noise_transistors = held_figures(runs, "macro_ac.txt", "macro_noise.txt",
                                                                             gain)
    bw_model = held.bandwidth()

    # the operating point that the plain decks take (the fallback's, where ngspice falls back)
    # against plain Newton iteration started from it
    newton = held_figures(runs, "macro_newton_ac.txt", "macro_newton_noise.txt", gain)
    op_change = max(100 * abs(newton[0] / bw_transistors - 1), abs(newton[1] - gain_error_transistors),
                    100 * abs(newton[2] / noise_transistors - 1))
    if op_change > OP_TOLERANCE:
        raise BenchError(f"the held macro's bandwidth, gain error or noise moves by {op_change:.3g}% between the "
                         f"fallback's operating point and Newton iteration from it")
    check_rest(blocks.value(runs / "held_phase1.txt", "out_diff"), gain)

    # running: the noise gain from the DAC's step, then the model's running loop
    noise_gain, scale = blocks.running_noise_gain(runs, held.network, WINDOWS, PERIOD, COUNT)
    running = held.running(noise_gain)
    tone_gains, ripple_transistors, ripple_clock = transistors_running(runs)
    chopped = blocks.chopped_offset(runs, held.network)
    ripple_step = blocks.ripple_trim_step(runs, held.network)
    trimmed = chopped_model(chopped, ripple_step)
    ripple_code = search(trimmed)

    # noise, held
    noise_model = held.noise(NOISE_AT, blocks.ota_noise(runs, NOISE_AT))

    ota, net = held.ota, held.network
    print(f"model: {gain:g} V/V (g50 {level}); ota A0 {20 * math.log10(ota.a0):.1f} dB, "
          f"GBW {ota.gbw / 1e6:.1f} MHz, second pole {ota.f2 / 1e6:.1f} MHz (fitted at the crossover "
          f"{crossover / 1e6:.2f} MHz); Rin {net.r_in / 1e3:.2f} k, Rf {net.r_f / 1e3:.1f} k, "
          f"Cf {net.c_f * 1e15:.1f} fF, Ro {net.r_o / 1e3:.4g} k, Co {net.c_o * 1e15:.1f} fF, Ct {net.c_t * 1e15:.1f} fF, "
          f"Cit {net.c_it * 1e15:.1f} fF, Cs {net.c_s * 1e15:.0f} fF, R1 {net.r_1 / 1e3:.2f} k, "
          f"C1 {net.c_1 * 1e12:.2f} pF, R2 {net.r_2 / 1e3:.2f} k, CL {net.c_l * 1e12:.2f} pF; "
          f"running noise gain {noise_gain:.1f} (DAC running over held {scale:.3f})")
    print(f"model: {first} operating points of the held macro by the transient fallback; from its node "
          f"voltages, Newton iteration alone")
    figure("gain_mode_vv", gain)
    figure("bw_error_pct", 100 * abs(bw_model / bw_transistors - 1))
    figure("bw_model_mhz", bw_model / 1e6)
    figure("bw_mhz", bw_transistors / 1e6)
    figure("gain_error_model_pct", held.gain_error_pct(gain))
    figure("gain_error_pct", gain_error_transistors)
    figure("running_bw_model_mhz", running.bandwidth() / 1e6)
    for tone, measured in zip(TONES, tone_gains):
        label = f"{tone / 1e6:g}mhz"
        figure(f"running_gain_{label}_model_vv", abs(running.response(tone)))
        figure(f"running_gain_{label}_vv", abs(measured))
    figure("running_gain_error_pct", max(100 * abs(abs(running.response(tone)) / abs(measured) - 1)
                                         for tone, measured in zip(TONES, tone_gains)))
    figure("running_noise_gain", noise_gain)
    figure("chopped_offset_uv", chopped * 1e6)
    figure("ripple_per_mv_model_mvpp", running.ripple_pp(1e-3, CLOCK) * 1e3)
    figure("ripple_model_mvpp", running.ripple_pp(abs(chopped), CLOCK) * 1e3)
    figure("ripple_mvpp", ripple_transistors * 1e3)
    figure("ripple_clock_mvpp", ripple_clock * 1e3)
    figure("ripple_code_model", ripple_code)
    figure("chopped_trimmed_model_uv", trimmed.offset(ripple_code) * 1e6)
    figure("ripple_trimmed_model_mvpp", running.ripple_pp(abs(trimmed.offset(ripple_code)), CLOCK) * 1e3)
    figure("noise_model_nv", noise_model * 1e9)
    figure("noise_nv", noise_transistors * 1e9)
    figure("op_fallbacks", first)
    figure("op_change_pct", op_change)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError, ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
