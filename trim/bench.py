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

from gmid.kit import WORK_COUNT
from measure.waves import WaveError, figure, peak_to_peak, period_mean, read
from model.offset import (BITS, CODES, MIDDLE, ModelError, OffsetModel, chopped_model, duty_offset,
                          running_scale, search)
from runner.deck import (GAINS, RIPPLE_PINS, OFFSET_PINS, BenchError, Condition, code_steps, environment,
                         fallbacks, gain_mode, nodeset, pin_sources, run_deck, top_cells)

# the trim runs at 20 V/V; the final run is repeated at 50 V/V with the codes found there
GAIN = GAINS[0]

PERIOD = 100e-9
# from the held start, two whole periods from 0.75 us give the offset of ten from 1 us within
# 0.75 uV at every corner (CI's cost, section The benches' lengths)
RUN_TIME = 0.95e-6
WINDOW_START = 0.75e-6
COUNT = 2
DUTY_TOLERANCE = 0.003
FIRST_SCALE = 1.5
LEVER = 8
HELD_LIMIT = 0.2

# models whose threshold draws, taken in the ota, are compared between runs: the first and last
# input-pair device and the first pmos (names come from the netlist, schematic or extracted)
DRAW_MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")

TRIM_CONDITION = Condition(temp=27.0, vdd=1.8, vcm=0.9)

CIRCUIT = """
vdd vdd 0 {vdd}
vss vss 0 0

* shunt shorted at the common mode, a known offset in series, then the 100 ohm lines
vcm cm 0 {vcm}
vinject cm injected dc {inject}
rlinep injected inp 100
rlinen cm inn 100

* 10 MHz clock through 200 ohm, 1 ns edges; vhold lifts it to the supply for a held point
* with the clock high, and is 0 V in every transient
vclk clks hold pulse(0 {vdd} 25n 1n 1n {high} 100n)
vhold hold 0 0
rclk clks clk 200

* trim pins through 1 kohm
{TRIM_PINS}

* ripple trim pins through 1 kohm
{RIPPLE_PINS}

* gain select through 1 kohm
vg50 g50s 0 {gain_mode*vdd}
rg50 g50s g50 1k

xdut vdd vss inp inn outp outn clk trim0 trim1 trim2 trim3 trim4 trim5 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rtrim5 g50 thumbtrim
cloadp outp 0 3p
cloadn outn 0 3p
""".replace("{TRIM_PINS}", pin_sources(OFFSET_PINS, [f"{{b{bit}*vdd}}" for bit in range(BITS)])).replace(
    "{RIPPLE_PINS}", pin_sources(RIPPLE_PINS, [f"{{r{bit}*vdd}}" for bit in range(BITS)]))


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


def code_params(code, ripple_code=MIDDLE, duty=0.5, inject=0.0, mode=0):
    bits = " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(BITS))
    ripple_bits = " ".join(f"r{bit}={(ripple_code >> bit) & 1}" for bit in range(BITS))
    return f".param {bits} {ripple_bits} high={duty * PERIOD - 1e-9:.6g} inject={inject:.6g} gain_mode={mode:d}"


@dataclass(frozen=True)
class Held:
    """Held operating points of one deck, referred to the shunt."""
    weights: tuple | None       # offset trim bit weights, clock low
    chopped: float              # (V1 - V2) / 2 at offset code 32 and the deck's ripple code
    unchopped: float | None     # (V1 + V2) / 2 there
    ripple_step: float | None   # ripple trim step with the clock low, from its codes 0 and 63
    ripple_code: int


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
            WORK_COUNT,
            ".endc",
            ".end",
        ])
        path = self.folder / f"{name}.sp"
        path.write_text(text + "\n")
        return path

    def simulate(self, name, condition, params, control):
        # the held output at code 0 is checked against the working point in held
        text = run_deck(self.deck(name, condition, params, control))
        self.fallbacks += fallbacks(text)
        count = len(self.devices)
        draws = read(self.folder / f"{name}_draw.txt", [f"draw{index}" for index in range(count)],
                     min_rows=1)
        self.draws[name] = tuple(float(draws[f"draw{index}"][0]) for index in range(count))
        self.runs += 1

    def held(self, name, condition, ripple_code=MIDDLE, bits=True, ripple_range=True):
        """Held operating points at the shunt: the offset trim's bit weights at codes 0 and 2^k,
        the clock held low and high at offset code 32, and the ripple trim at its codes 0 and 63."""
        self.starting_point(condition)
        vdd = condition.vdd

        def point(label):
            return ["op", "let out_diff = v(outp) - v(outn)", f"wrdata {name}_{label}.txt out_diff"]

        # the clock's two phases at offset code 32, which is bit 5's own point when the bits are run
        steps = point("code0")
        for bit in range(BITS - 1) if bits else ():
            steps += [f"alter @vt{bit}[dc] = {vdd:g}"] + point(f"bit{bit}") + [f"alter @vt{bit}[dc] = 0"]
        steps += [f"alter @vt{BITS - 1}[dc] = {vdd:g}"] + point(f"bit{BITS - 1}")
        steps += [f"alter @vhold[dc] = {vdd:g}"] + point("clock_high") + ["alter @vhold[dc] = 0"]
        if ripple_range:
            steps += code_steps(ripple_code, 0, vdd, RIPPLE_PINS) + point("ripple0")
            steps += code_steps(0, CODES - 1, vdd, RIPPLE_PINS) + point("ripple63")
        self.simulate(name, condition, code_params(0, ripple_code, inject=self.inject), "\n".join(steps))
        zero = self.read_op(f"{name}_code0.txt")
        if abs(zero) > HELD_LIMIT:
            raise BenchError(f"{name}: the held output is {zero:.3g} V at code 0, so the macro is not "
                             f"at its working point")
        weights = tuple((self.read_op(f"{name}_bit{bit}.txt") - zero) / GAIN for bit in range(BITS)) if bits else None
        low, high = self.read_op(f"{name}_bit{BITS - 1}.txt"), self.read_op(f"{name}_clock_high.txt")
        ripple_step = None
        if ripple_range:
            ripple_step = (self.read_op(f"{name}_ripple63.txt") - self.read_op(f"{name}_ripple0.txt")) / GAIN / (CODES - 1)
            if ripple_step == 0:
                raise BenchError(f"{name}: the ripple trim moves the held output by nothing")
        return Held(weights=weights, chopped=(low - high) / 2 / GAIN, unchopped=(low + high) / 2 / GAIN,
                    ripple_step=ripple_step, ripple_code=ripple_code)

    def chopped(self, name, condition, ripple_codes):
        """The chopped offset at the shunt at each ripple code, from the clock held low and high
        at offset code 32."""
        self.starting_point(condition)
        vdd = condition.vdd
        steps, previous = [], MIDDLE
        for code in ripple_codes:
            steps += code_steps(previous, code, vdd, RIPPLE_PINS)
            for phase, level in (("low", 0), ("high", vdd)):
                steps += [f"alter @vhold[dc] = {level:g}", "op", "let out_diff = v(outp) - v(outn)",
                          f"wrdata {name}_{code}_{phase}.txt out_diff"]
            previous = code
        self.simulate(name, condition, code_params(MIDDLE, MIDDLE, inject=self.inject), "\n".join(steps))
        return {code: (self.read_op(f"{name}_{code}_low.txt") - self.read_op(f"{name}_{code}_high.txt")) / 2 / GAIN
                for code in ripple_codes}

    def read_op(self, file):
        return float(read(self.folder / file, ["out_diff"], min_rows=1)["out_diff"][0])

    def running(self, name, condition, code, ripple_code, duty=0.5, mode=0):
        """Offset at the shunt and ripple after the filter, over whole chopping periods, with g50
        at mode (0 for 20 V/V, 1 for 50 V/V)."""
        self.starting_point(condition)
        control = "\n".join(["option interp", "save v(outp) v(outn)",
                             f"tran 1n {RUN_TIME:g}", f"wrdata {name}.txt v(outp) v(outn)"])
        self.simulate(name, condition, code_params(code, ripple_code, duty, self.inject, mode), control)
        self.transients += 1
        data = read(self.folder / f"{name}.txt", ["time", "v(outp)", "v(outn)"])
        output = data["v(outp)"] - data["v(outn)"]
        offset = period_mean(data["time"], output, WINDOW_START, PERIOD, COUNT) / GAINS[mode]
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
    if gain_mode()[0]:
        raise BenchError("the trim bench runs at 20 V/V and repeats its final run at 50 V/V itself, so "
                         "it takes no g50 from the corner")
    mismatch = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", header.read_text(), re.M | re.I)
    sample = Sample(header, netlist, folder, args.inject_uv * 1e-6)

    # trim at the process corner, 1.8 V, 27 C, 0.9 V common mode: the ripple code from the held
    # chopped offset, then the offset code in running mode
    trim = sample.held("trim_held", TRIM_CONDITION)
    weights = trim.weights
    carries = carry_nonlinearity(weights)
    print("trim: held bit weights " + " ".join(f"{weight * 1e6:.2f}" for weight in weights) +
          " uV, nonlinearity at the carries " + " ".join(f"{value:+.3f}" for value in carries) + " steps")
    chopped = chopped_model(trim.chopped, trim.ripple_step)
    model_code = search(chopped)
    print(f"trim: ripple code {model_code} on the model, chopped offset {trim.chopped * 1e6:.1f} uV and "
          f"unchopped {trim.unchopped * 1e6:.1f} uV at codes {MIDDLE}, ripple step "
          f"{trim.ripple_step * 1e6:.2f} uV held, model residual {chopped.offset(model_code) * 1e6:.1f} uV")

    # the code is checked by the clock's two phases, and where more than half a step is left
    # (the bits' own errors, which the model leaves out) its neighbours are measured too
    measured = sample.chopped("trim_chopped", TRIM_CONDITION, [model_code])
    if abs(measured[model_code]) > 0.5 * abs(trim.ripple_step):
        neighbours = [code for code in (model_code - 1, model_code + 1) if 0 <= code < CODES]
        measured.update(sample.chopped("trim_neighbours", TRIM_CONDITION, neighbours))
    ripple_code = min(measured, key=lambda code: abs(measured[code]))
    print("trim: ripple code " + str(ripple_code) + ", measured chopped offset " +
          ", ".join(f"{value * 1e6:.1f} uV at {code}" for code, value in sorted(measured.items())))
    offset_middle, _ = sample.running("trim_middle", TRIM_CONDITION, MIDDLE, ripple_code)
    first = OffsetModel(weights, offset_middle, FIRST_SCALE)
    rising = first.offset(63) > first.offset(0)
    second_code = lever_code(search(first), offset_middle, rising)
    offset_second, _ = sample.running("trim_second", TRIM_CONDITION, second_code, ripple_code)
    scale = running_scale(weights, MIDDLE, offset_middle, second_code, offset_second)
    model = OffsetModel(weights, offset_middle, scale)
    code = search(model)
    print(f"trim: code {code} at {TRIM_CONDITION.label()}, running scale {scale:.4f}, "
          f"untrimmed {offset_middle * 1e6:.1f} uV at code {MIDDLE}, model residual "
          f"{model.offset(code) * 1e6:.1f} uV")

    # the trimmed macro at the corner; its held points take the found ripple code
    at_trim = corner == TRIM_CONDITION
    if at_trim:
        final = Held(weights=weights, chopped=measured[ripple_code], unchopped=None, ripple_step=None,
                     ripple_code=ripple_code)
    else:
        final = sample.held("final_held", corner, ripple_code, ripple_range=False)
    corner_weights = final.weights
    offset, ripple = sample.running("final", corner, code, ripple_code)
    corner_model = OffsetModel(corner_weights, 0.0, scale)
    untrimmed = offset - scale * (corner_model.dac(code) - corner_model.dac(MIDDLE - 0.5))
    untrimmed_trim = offset_middle - scale * (model.dac(MIDDLE) - model.dac(MIDDLE - 0.5))
    print(f"trim: model residual {model.offset(code) * 1e6:.1f} uV at the trim condition, "
          f"measured {offset * 1e6:.1f} uV at the corner; untrimmed {untrimmed_trim * 1e6:.1f} uV at the "
          f"trim condition and {untrimmed * 1e6:.1f} uV at the corner")
    cancelled = trim.chopped - measured[ripple_code]
    drift = final.chopped - measured[ripple_code]
    print(f"trim: chopped offset at ripple code {ripple_code}, model {chopped.offset(ripple_code) * 1e6:.1f} uV "
          f"and measured {measured[ripple_code] * 1e6:.1f} uV at the trim condition, {final.chopped * 1e6:.1f} uV "
          f"held at the corner, a drift of {drift * 1e6:.1f} uV against {cancelled * 1e6:.1f} uV cancelled")
    if args.inject_uv:
        figure("offset_uv", abs(offset) * 1e6)
        figure("residual_half_steps", abs(offset) / (0.5 * abs(corner_model.step())))
        figure("transients", sample.transients)
        return
    # the duty cases in both modes from the model's duty term, with the 20 V/V running scale and
    # the chopped offset held at the corner; the check runs them on transistors too
    duties = {label: 0.5 + sign * DUTY_TOLERANCE for label, sign in (("high", 1), ("low", -1))}
    duty_model = {label: duty_offset(offset, scale, final.chopped, duty) for label, duty in duties.items()}
    if args.check_untrimmed:
        # the zero-current point 31.5 lies midway between codes 31 and 32
        below, _ = sample.running("check_31", corner, MIDDLE - 1, ripple_code)
        above, _ = sample.running("check_32", corner, MIDDLE, ripple_code)
        direct = (below + above) / 2
        duty_runs = {label: sample.running(f"check_duty_{label}", corner, code, ripple_code, duty)[0]
                     for label, duty in duties.items()}
        if mismatch:
            sample.check_draws()
        print(f"trim: untrimmed at the corner {untrimmed * 1e6:.1f} uV from the final run, "
              f"{direct * 1e6:.1f} uV from codes 31 and 32")
        for label, duty in duties.items():
            print(f"trim: duty {100 * duty:.1f}%, offset {duty_runs[label] * 1e6:.1f} uV running, model "
                  f"{duty_model[label] * 1e6:.1f} uV from the final run and the chopped offset held at the corner")
        figure("offset_untrimmed_uv", abs(untrimmed) * 1e6)
        figure("untrimmed_direct_uv", abs(direct) * 1e6)
        figure("untrimmed_error_uv", abs(untrimmed - direct) * 1e6)
        figure("offset_duty_uv", max(abs(value) for value in duty_runs.values()) * 1e6)
        figure("duty_model_error_uv", max(abs(duty_model[label] - duty_runs[label]) for label in duties) * 1e6)
        figure("transients", sample.transients)
        return
    for label, duty in duties.items():
        print(f"trim: duty {100 * duty:.1f}%, model {duty_model[label] * 1e6:.1f} uV from the final run and "
              f"the chopped offset held at the corner")

    # 50 V/V with the codes found at 20 V/V: one final run, and the duty cases from the model
    offset_high, ripple_high = sample.running("final_g50", corner, code, ripple_code, mode=1)
    duty_high = {label: duty_offset(offset_high, scale, final.chopped, duty) for label, duty in duties.items()}
    print(f"trim: 50 V/V, offset {offset_high * 1e6:.1f} uV and ripple {ripple_high * 1e3:.2f} mV pp with codes "
          f"{code} and {ripple_code}; model at duty " +
          ", ".join(f"{100 * duties[label]:.1f}% {value * 1e6:.1f} uV" for label, value in duty_high.items()))

    if mismatch:
        sample.check_draws()
    print(f"trim: {sample.runs} runs, {sample.fallbacks} operating points by the transient fallback, "
          f"mismatch {'on' if mismatch else 'off'}, threshold draws "
          f"{'equal in every run' if draws_equal(sample.draws) else 'differ'}")
    figure("offset_uv", abs(offset) * 1e6)
    figure("offset_untrimmed_uv", abs(untrimmed) * 1e6)
    figure("ripple_mvpp", ripple * 1e3)
    figure("offset_duty_model_uv", max(abs(value) for value in duty_model.values()) * 1e6)
    figure("offset_g50_uv", abs(offset_high) * 1e6)
    figure("offset_g50_signed_uv", offset_high * 1e6)
    figure("ripple_g50_mvpp", ripple_high * 1e3)
    figure("offset_duty_g50_model_uv", max(abs(value) for value in duty_high.values()) * 1e6)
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
    figure("ripple_code", ripple_code)
    figure("ripple_code_margin", min(ripple_code, CODES - 1 - ripple_code))
    figure("chopped_untrimmed_uv", abs(trim.chopped) * 1e6)
    figure("chopped_untrimmed_signed_uv", trim.chopped * 1e6)
    figure("chopped_model_uv", chopped.offset(model_code) * 1e6)
    figure("chopped_trim_uv", measured[ripple_code] * 1e6)
    figure("chopped_drift_uv", drift * 1e6)
    figure("chopped_drift_pct", 100 * abs(drift) / max(abs(cancelled), abs(trim.ripple_step)))
    figure("ripple_code_model", model_code)
    figure("chopped_residual_uv", abs(final.chopped) * 1e6)
    figure("chopped_residual_signed_uv", final.chopped * 1e6)
    figure("ripple_dac_range_uv", chopped.range() * 1e6)
    figure("ripple_dac_step_uv", abs(chopped.step()) * 1e6)
    figure("transients", sample.transients)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError, ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
