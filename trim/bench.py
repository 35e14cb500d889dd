"""Trim bench: production trim at the trim condition, then the trimmed macro at the corner.

Run by signoff as a command bench for each corner and mismatch sample. Every deck of a sample
is the same circuit text and differs only in .temp, .param and source values, so the mismatch
draw (which follows the order of instances) is the same in the trim and the final runs.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gmid.kit import KitError, run_ngspice
from measure.waves import WaveError, figure, peak_to_peak, period_mean, read
from model.offset import BITS, CODES, MIDDLE, ModelError, OffsetModel, running_scale
from trim.search import search

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ("ota", "bias", "trim_dac", "clkgen")
GAIN = 20.0

PERIOD = 100e-9
RUN_TIME = 2.0e-6
WINDOW_START = 1.0e-6
COUNT = 10
DUTY_TOLERANCE = 0.003
FIRST_SCALE = 1.5
LEVER = 8
HELD_LIMIT = 0.2

# models whose threshold draws, taken in the ota, are compared between runs: the first and last
# input-pair device and the first pmos (names come from the netlist, schematic or extracted)
DRAW_MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")

# nodes that follow the trim code: the trim sources and pins, and the DAC inside the core; a
# nodeset taken at one code would hold them at the wrong logic level at another
CODE_NODES = re.compile(r"(t[0-5]|trim[0-5]|xdut\.xcore\.xdac\..+)", re.I)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    temp: float
    vdd: float
    vcm: float

    def label(self):
        return f"{self.vdd:g} V, {self.temp:g} C, common mode {self.vcm:g} V"


TRIM_CONDITION = Condition(temp=27.0, vdd=1.8, vcm=0.9)

CIRCUIT = """
vdd vdd 0 {vdd}
vss vss 0 0

* shunt shorted at the common mode, a known offset in series, then the 100 ohm lines
vcm cm 0 {vcm}
vinject cm injected dc {inject}
rlinep injected inp 100
rlinen cm inn 100

* 10 MHz clock through 200 ohm, 1 ns edges
vclk clks 0 pulse(0 {vdd} 25n 1n 1n {high} 100n)
rclk clks clk 200

* trim pins through 1 kohm
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
vt4 t4 0 {b4*vdd}
vt5 t5 0 {b5*vdd}
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
rt4 t4 trim4 1k
rt5 t5 trim5 1k

xdut vdd vss inp inn outp outn clk trim0 trim1 trim2 trim3 trim4 trim5 thumbtrim
cloadp outp 0 3p
cloadn outn 0 3p
"""


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VCM")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    absent = [cell for cell in LEAVES if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I)]
    if absent:
        raise BenchError(f"{netlist} lacks the cells {', '.join(absent)}")
    corner = Condition(temp=float(os.environ["SIGNOFF_TEMP"]), vdd=float(os.environ["SIGNOFF_VDD"]),
                       vcm=float(os.environ["SIGNOFF_VCM"]))
    return Path(os.environ["SIGNOFF_HEADER"]), netlist, Path(os.environ["SIGNOFF_DIR"]), corner


def draw_devices(text, cell="ota"):
    """Paths, below the core, of the devices whose threshold draws are compared between runs.

    The ota's instances are read from its subcircuit in the netlist, so the same choice serves
    the schematic (xm1a ...) and the extracted cell (x20 ...).
    """
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b", text, re.M | re.I | re.S)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    found = {model: [] for model in DRAW_MODELS}
    for line in re.sub(r"\n\+", " ", match.group(0)).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        model = next((field for field in fields[1:] if "=" not in field and field.lower() in found), None)
        if model:
            found[model.lower()].append(fields[0].lower())
    empty = [model for model, names in found.items() if not names]
    if empty:
        raise BenchError(f"the subcircuit {cell} has no instance of {', '.join(empty)}")
    lvt, pmos = (found[model] for model in DRAW_MODELS)
    return (f"x{cell}.{lvt[0]}.m{DRAW_MODELS[0]}", f"x{cell}.{lvt[-1]}.m{DRAW_MODELS[0]}",
            f"x{cell}.{pmos[0]}.m{DRAW_MODELS[1]}")


def nodeset(text):
    """.nodeset lines from the node voltages that ngspice's wrnodev writes, less CODE_NODES."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)", stripped, re.I)
        if not match:
            raise BenchError(f"unread line in the node voltages: {stripped!r}")
        node, value = match.groups()
        try:
            float(value)
        except ValueError:
            raise BenchError(f"unread voltage in the node voltages: {stripped!r}") from None
        if not CODE_NODES.fullmatch(node):
            lines.append(f".nodeset v({node})={value}")
    if not lines:
        raise BenchError("the node voltages name no node outside the trim code's")
    return "\n".join(lines) + "\n"


def header_at(text, condition):
    """The corner's header with its temperature, supply and common mode replaced."""
    replacements = {r"^\.temp\s.*$": f".temp {condition.temp:g}",
                    r"^\.param\s+vdd\s*=.*$": f".param vdd={condition.vdd:g}",
                    r"^\.param\s+vcm\s*=.*$": f".param vcm={condition.vcm:g}"}
    for pattern, line in replacements.items():
        text, count = re.subn(pattern, line, text, flags=re.M | re.I)
        if count != 1:
            raise BenchError(f"the model header has {count} lines matching {pattern}, one expected")
    return text


def top_cells(path=ROOT / "cells" / "thumbtrim.spice"):
    """The top cells with their own includes inlined and the leaf cells left to the netlist."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)", line, re.I)
        if not match:
            lines.append(line)
            continue
        included = path.parent / match.group(1).strip("\"'")
        if included.stem in LEAVES:
            continue
        if not included.is_file():
            raise BenchError(f"{path}: no file {included}")
        lines.append(top_cells(included))
    return "\n".join(lines)


FAILURES = ("timestep too small", "transient op failed", "iteration limit", "simulation(s) aborted",
            "no convergence")


def run_deck(path):
    """One ngspice run of a deck; its log, once it shows no error and no failed convergence.

    An operating point found by the transient fallback is accepted here, and each bench checks
    the working point that it leaves."""
    log = path.with_suffix(".log")
    try:
        text = run_ngspice(path)
    except KitError as error:
        raise BenchError(str(error)) from None
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if errors:
        raise BenchError(f"{log}: {errors[0].strip()}")
    found = [failure for failure in FAILURES if failure in text.lower()]
    if found:
        raise BenchError(f"{log}: the simulation did not converge ({found[0]})")
    return text


def fallbacks(text):
    return text.count("Transient op finished successfully")


def code_params(code, duty=0.5, inject=0.0):
    bits = " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(BITS))
    return f".param {bits} high={duty * PERIOD - 1e-9:.6g} inject={inject:.6g}"


class Sample:
    def __init__(self, header, netlist, folder, inject=0.0):
        self.inject = inject
        self.header = header.read_text()
        self.netlist = netlist
        self.folder = folder / "trim"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.top = top_cells()
        self.devices = draw_devices(Path(netlist).read_text())
        self.draws = {}
        self.runs = 0
        self.transients = 0
        self.fallbacks = 0
        self.nodesets = {}

    def starting_point(self, condition):
        """A nodeset for every later deck at the condition, from one operating point there.

        Without it each operating point of the macro at typical and slow_cold fails gmin and
        source stepping and ends in ngspice's transient fallback (doc/failures.rst), which took
        about half of the bench's time with the ota extracted and leaves the bias cell's CTAT
        branch short of settled. Plain Newton iteration starts from the nodeset instead; an
        operating point that still needs the fallback is counted in the bench's last log line."""
        if condition in self.nodesets:
            return
        name = "trim_op" if condition == TRIM_CONDITION else "final_op"
        self.simulate(name, condition, code_params(0, inject=self.inject), f"op\nwrnodev {name}_nodes.txt")
        path = self.folder / f"{name}.nodeset"
        try:
            text = (self.folder / f"{name}_nodes.txt").read_text()
        except OSError as error:
            raise BenchError(f"{name}: ngspice wrote no node voltages ({error})") from None
        path.write_text(nodeset(text))
        self.nodesets[condition] = path

    def deck(self, name, condition, params, control):
        draw_lets = "\n".join(f"let draw{index} = @m.xdut.xcore.{device}[delvto]"
                              for index, device in enumerate(self.devices))
        draw_names = " ".join(f"draw{index}" for index in range(len(self.devices)))
        text = "\n".join([
            f"thumbtrim trim: {name}",
            header_at(self.header, condition),
            f".include {self.netlist}",
            self.top,
            params,
            CIRCUIT,
            f".include {self.nodesets[condition]}" if condition in self.nodesets else "",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            control,
            draw_lets,
            f"wrdata {name}_draw.txt {draw_names}",
            ".endc",
            ".end",
        ])
        path = self.folder / f"{name}.sp"
        path.write_text(text + "\n")
        return path

    def simulate(self, name, condition, params, control):
        # the held output at code 0 is checked against the working point in held_weights
        text = run_deck(self.deck(name, condition, params, control))
        self.fallbacks += fallbacks(text)
        count = len(self.devices)
        draws = read(self.folder / f"{name}_draw.txt", [f"draw{index}" for index in range(count)],
                     min_rows=1)
        self.draws[name] = tuple(float(draws[f"draw{index}"][0]) for index in range(count))
        self.runs += 1

    def held_weights(self, name, condition):
        """Bit weights at the shunt from held operating points at codes 0 and 2^k."""
        self.starting_point(condition)
        steps = ["op", "let out_diff = v(outp) - v(outn)", f"wrdata {name}_code0.txt out_diff"]
        for bit in range(BITS):
            steps += [f"alter @vt{bit}[dc] = {condition.vdd:g}", "op",
                      "let out_diff = v(outp) - v(outn)", f"wrdata {name}_bit{bit}.txt out_diff",
                      f"alter @vt{bit}[dc] = 0"]
        self.simulate(name, condition, code_params(0, inject=self.inject), "\n".join(steps))
        zero = self.read_op(f"{name}_code0.txt")
        if abs(zero) > HELD_LIMIT:
            raise BenchError(f"{name}: the held output is {zero:.3g} V at code 0, so the macro is not "
                             f"at its working point")
        return tuple((self.read_op(f"{name}_bit{bit}.txt") - zero) / GAIN for bit in range(BITS))

    def read_op(self, file):
        return float(read(self.folder / file, ["out_diff"], min_rows=1)["out_diff"][0])

    def running(self, name, condition, code, duty=0.5):
        """Offset at the shunt and ripple after the filter, over whole chopping periods."""
        self.starting_point(condition)
        control = "\n".join(["option interp", "save v(outp) v(outn)",
                             f"tran 1n {RUN_TIME:g}", f"wrdata {name}.txt v(outp) v(outn)"])
        self.simulate(name, condition, code_params(code, duty, self.inject), control)
        self.transients += 1
        data = read(self.folder / f"{name}.txt", ["time", "v(outp)", "v(outn)"])
        output = data["v(outp)"] - data["v(outn)"]
        offset = period_mean(data["time"], output, WINDOW_START, PERIOD, COUNT) / GAIN
        ripple = peak_to_peak(data["time"], output, WINDOW_START, WINDOW_START + COUNT * PERIOD)
        return offset, ripple

    def check_draws(self):
        names = list(self.draws)
        first = self.draws[names[0]]
        if all(value == 0 for value in first):
            raise BenchError("every threshold draw is zero, so mismatch is off in this run")
        for name in names[1:]:
            if self.draws[name] != first:
                raise BenchError(f"the mismatch draw of {name} differs from {names[0]}: "
                                 f"{self.draws[name]} against {first}")


def carry_nonlinearity(weights):
    """Differential nonlinearity at each carry 2^k - 1 to 2^k, in mean steps."""
    step = sum(weights) / (CODES - 1)
    if step == 0:
        raise BenchError("the DAC's bit weights add to zero")
    return [(weights[bit] - sum(weights[:bit])) / step - 1 for bit in range(1, BITS)]


def lever_code(code, offset_middle, rising):
    """A second code at least LEVER codes from the middle, on the side that corrects the offset."""
    if abs(code - MIDDLE) >= LEVER:
        return code
    toward = -1 if (offset_middle > 0) == rising else 1
    return MIDDLE + toward * LEVER


def draws_equal(draws):
    values = list(draws.values())
    return all(value == values[0] for value in values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.bench", description="trim and final runs of one sample")
    parser.add_argument("--inject-uv", type=float, default=0.0,
                        help="known offset in series with the positive input, for the trim test")
    parser.add_argument("--check-untrimmed", action="store_true",
                        help="also run codes 31 and 32 at the corner, against the untrimmed offset "
                             "derived from the final run")
    args = parser.parse_args(argv)
    header, netlist, folder, corner = environment()
    mismatch = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", header.read_text(), re.M | re.I)
    sample = Sample(header, netlist, folder, args.inject_uv * 1e-6)

    # trim at the process corner, 1.8 V, 27 C, 0.9 V common mode
    weights = sample.held_weights("trim_held", TRIM_CONDITION)
    carries = carry_nonlinearity(weights)
    print("trim: held bit weights " + " ".join(f"{weight * 1e6:.2f}" for weight in weights) +
          " uV, nonlinearity at the carries " + " ".join(f"{value:+.3f}" for value in carries) + " steps")
    offset_middle, _ = sample.running("trim_middle", TRIM_CONDITION, MIDDLE)
    first = OffsetModel(weights, offset_middle, FIRST_SCALE)
    rising = first.offset(63) > first.offset(0)
    second_code = lever_code(search(first), offset_middle, rising)
    offset_second, _ = sample.running("trim_second", TRIM_CONDITION, second_code)
    scale = running_scale(weights, MIDDLE, offset_middle, second_code, offset_second)
    model = OffsetModel(weights, offset_middle, scale)
    code = search(model)
    print(f"trim: code {code} at {TRIM_CONDITION.label()}, running scale {scale:.4f}, "
          f"untrimmed {offset_middle * 1e6:.1f} uV at code {MIDDLE}, model residual "
          f"{model.offset(code) * 1e6:.1f} uV")

    # the trimmed macro at the corner
    corner_weights = weights if corner == TRIM_CONDITION else sample.held_weights("final_held", corner)
    offset, ripple = sample.running("final", corner, code)
    corner_model = OffsetModel(corner_weights, 0.0, scale)
    untrimmed = offset - scale * (corner_model.dac(code) - corner_model.dac(MIDDLE - 0.5))
    untrimmed_trim = offset_middle - scale * (model.dac(MIDDLE) - model.dac(MIDDLE - 0.5))
    print(f"trim: model residual {model.offset(code) * 1e6:.1f} uV at the trim condition, "
          f"measured {offset * 1e6:.1f} uV at the corner; untrimmed {untrimmed_trim * 1e6:.1f} uV at the "
          f"trim condition and {untrimmed * 1e6:.1f} uV at the corner")
    if args.inject_uv:
        figure("offset_uv", abs(offset) * 1e6)
        figure("residual_half_steps", abs(offset) / (0.5 * abs(corner_model.step())))
        figure("transients", sample.transients)
        return
    if args.check_untrimmed:
        # the zero-current point 31.5 lies midway between codes 31 and 32
        below, _ = sample.running("check_31", corner, MIDDLE - 1)
        above, _ = sample.running("check_32", corner, MIDDLE)
        direct = (below + above) / 2
        if mismatch:
            sample.check_draws()
        print(f"trim: untrimmed at the corner {untrimmed * 1e6:.1f} uV from the final run, "
              f"{direct * 1e6:.1f} uV from codes 31 and 32")
        figure("offset_untrimmed_uv", abs(untrimmed) * 1e6)
        figure("untrimmed_direct_uv", abs(direct) * 1e6)
        figure("untrimmed_error_uv", abs(untrimmed - direct) * 1e6)
        figure("transients", sample.transients)
        return
    duty_offsets = [sample.running(f"final_duty_{label}", corner, code, 0.5 + sign * DUTY_TOLERANCE)[0]
                    for label, sign in (("high", 1), ("low", -1))]

    if mismatch:
        sample.check_draws()
    print(f"trim: {sample.runs} runs, {sample.fallbacks} operating points by the transient fallback, "
          f"mismatch {'on' if mismatch else 'off'}, threshold draws "
          f"{'equal in every run' if draws_equal(sample.draws) else 'differ'}")
    figure("offset_uv", abs(offset) * 1e6)
    figure("offset_untrimmed_uv", abs(untrimmed) * 1e6)
    figure("ripple_mvpp", ripple * 1e3)
    figure("offset_duty_uv", max(abs(value) for value in duty_offsets) * 1e6)
    figure("dac_range_uv", corner_model.range() * 1e6)
    figure("dac_step_uv", abs(corner_model.step()) * 1e6)
    figure("dac_step_trim_uv", abs(model.step()) * 1e6)
    figure("model_residual_uv", model.offset(code) * 1e6)
    figure("offset_signed_uv", offset * 1e6)
    figure("untrimmed_trim_uv", untrimmed_trim * 1e6)
    figure("drift_uv", (untrimmed - untrimmed_trim) * 1e6)
    figure("scale", scale)
    figure("code", code)
    figure("dnl_worst_steps", max(abs(value) for value in carries))
    figure("code_margin", min(code, CODES - 1 - code))
    figure("transients", sample.transients)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError, ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
