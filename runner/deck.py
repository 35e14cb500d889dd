"""The macro's deck runner, shared by the trim and model benches.

One ngspice run of a deck with its log checked, the leaf cells' netlist and the corner from
signoff's environment, the top cells with the leaf cells left to that netlist, and nodesets
taken from a run's node voltages.
"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from gmid.kit import KitError, run_ngspice
from measure.waves import GAINS, WaveError, g50_level

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ("ota", "bias", "trim_dac", "clkgen", "gain_select")

# nodes that follow the trim codes and the gain mode: the trim and g50 sources and pins, and the
# DACs' and the gain switches' select lines; a nodeset taken at one code or mode would hold them
# at the wrong logic level at another. The DACs'
# other nodes stay in it, because without them the ripple trim's 63 units on the folding
# nodes start from zero and Newton iteration fails at fast_hot.
CODE_NODES = re.compile(r"(t[0-5]|rp[0-5]|r?trim[0-5]|xdut\.xcore\.xdac\.r?selb?[0-5]|g50s?|xdut\.xcore\.selb?)",
                        re.I)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    temp: float
    vdd: float
    vcm: float

    def label(self):
        return f"{self.vdd:g} V, {self.temp:g} C, common mode {self.vcm:g} V"


def gain_mode():
    """The g50 level that signoff gives the run (0 when it gives none) and its gain."""
    try:
        level = g50_level()
    except WaveError as error:
        raise BenchError(str(error)) from None
    return level, GAINS[level]


def g50_source(level):
    """The g50 pin driven to 0 or vdd through 1 kohm, as the benches drive every digital pin."""
    if level not in GAINS:
        raise BenchError(f"g50 level {level!r} is not 0 or 1")
    return f"vg50 g50s 0 {'{vdd}' if level else '0'}\nrg50 g50s g50 1k"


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


# code pins of the macro: source, node and pin prefixes of the offset and ripple trims
OFFSET_PINS = ("vt", "t", "trim")
RIPPLE_PINS = ("vr", "rp", "rtrim")


def pin_sources(pins, levels):
    """A source for each code pin at its level expression, then its 1 kohm resistor to the pin."""
    source, node, pin = pins
    return "\n".join([f"{source}{bit} {node}{bit} 0 {level}" for bit, level in enumerate(levels)] +
                     [f"r{source[1:]}{bit} {node}{bit} {pin}{bit} 1k" for bit in range(len(levels))])


def code_levels(code, vdd_expression="{vdd}", bits=6):
    return [vdd_expression if (code >> bit) & 1 else "0" for bit in range(bits)]


def code_steps(code_from, code_to, vdd, pins, bits=6):
    """alter lines that take one trim's pin sources from one code to another."""
    return [f"alter @{pins[0]}{bit}[dc] = {vdd if (code_to >> bit) & 1 else 0:g}"
            for bit in range(bits) if ((code_from ^ code_to) >> bit) & 1]

