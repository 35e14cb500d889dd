"""Intrinsic gain stage for checking a sizing against ngspice.

The stage and its reading follow Jespers and Murmann, Systematic Design of Analog CMOS
Circuits, chapter 3, section 3.1: one device driven by an ideal gate source, an ideal
current source load and CL at the drain. An nfet has its source at ground, a pfet at vdd;
either way the gate source sets the table's VGS magnitude and the drain sits at the sizing's
VDS from the source.
"""

import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gmid import kit, sweep
from gmid.kit import WORK_COUNT

# gate step for the central difference that gives gm
GATE_STEP = 1e-3


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stage:
    """What ngspice gives for one sized stage."""

    id: float       # A, magnitude
    gm: float       # S
    gm_id: float    # 1/V
    fu: float       # Hz
    vds: float      # V, magnitude at the operating point


def polarity(device):
    """n or p, from the device name."""
    name = device.removeprefix("sky130_fd_pr__")
    if name.startswith("nfet"):
        return "n"
    if name.startswith("pfet"):
        return "p"
    raise MeasureError(f"{device} is neither an nfet nor a pfet")


def finite(name, values):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} is empty or not one vector")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def transconductance(gate, current):
    """gm and ID at the middle of a three-point gate sweep (V, A)."""
    gate = finite("gate voltage", gate).real
    current = finite("drain current", current).real
    if gate.size != 3 or current.size != 3:
        raise MeasureError(f"expected 3 sweep points, got {gate.size} and {current.size}")
    steps = np.diff(gate)
    if not (steps[0] > 0 and math.isclose(steps[0], steps[1], rel_tol=1e-6)):
        raise MeasureError(f"gate points {gate} are not evenly rising")
    gm = (current[2] - current[0]) / (gate[2] - gate[0])
    if not (gm > 0 and current[1] > 0):
        raise MeasureError(f"gm {gm:g} S and ID {current[1]:g} A must both be positive")
    return float(gm), float(current[1])


def unity_frequency(frequency, gain):
    """First frequency where the gain magnitude falls through 1, interpolated in log-log."""
    frequency = finite("frequency", frequency).real
    magnitude = np.abs(finite("gain", gain))
    if frequency.size != magnitude.size:
        raise MeasureError(f"{frequency.size} frequencies against {magnitude.size} gains")
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    if magnitude[0] <= 1:
        raise MeasureError(f"the gain starts at {magnitude[0]:.4g}, not above 1")
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise MeasureError(f"the gain stays above 1 up to {frequency[-1]:.4g} Hz")
    high = int(below[0])
    low = high - 1
    if magnitude[high] <= 0:
        raise MeasureError(f"the gain is zero at {frequency[high]:.4g} Hz")
    slope = (math.log(magnitude[high]) - math.log(magnitude[low])) / \
        (math.log(frequency[high]) - math.log(frequency[low]))
    return float(math.exp(math.log(frequency[low]) - math.log(magnitude[low]) / slope))


def error_pct(measured, target):
    """Magnitude of the relative error in percent."""
    if not (math.isfinite(measured) and math.isfinite(target) and target != 0):
        raise MeasureError(f"cannot compare {measured} with {target}")
    return abs(measured / target - 1) * 100


def deck(sizing, header, vdd, cload, includes=(), data="stage"):
    """Text of the stage's deck: operating point, gate sweep for gm, and AC for fu.

    vdd (V) must be the header's vdd, since a pfet's gate and drain are placed from it.
    """
    p = polarity(sizing.device) == "p"
    if p and not sizing.vgs + sizing.vsb < vdd:
        raise MeasureError(f"VSG {sizing.vgs:g} V and VSB {sizing.vsb:g} V do not fit in "
                           f"vdd {vdd:g} V")
    area = 0.29 * sizing.w
    perimeter = 2 * (sizing.w + 0.29)
    # a pfet's source is at vdd, so its gate and drain sit below vdd by VSG and VSD
    gate = vdd - sizing.vgs if p else sizing.vgs
    drain = vdd - sizing.vds if p else sizing.vds
    bulk = vdd + sizing.vsb if p else (-sizing.vsb if sizing.vsb else 0.0)
    lines = ["intrinsic gain stage sized from the gm/ID tables"]
    lines += [f".include {path}" for path in includes]
    lines += [
        f".include {header}",
        "vdd vdd 0 dc {vdd}",
        f"vg g 0 dc {gate:.9g} ac 1",
        # i(vs) is the drain current for either polarity
        "vs vdd s dc 0" if p else "vs s 0 dc 0",
        f"vb b 0 dc {bulk:.9g}",
        f"iload d 0 dc {sizing.id:.9g}" if p else f"iload vdd d dc {sizing.id:.9g}",
        "* the inductor holds the drain for the operating point and is open at AC",
        "lhold d hold 1e6",
        f"vhold hold 0 dc {drain:.9g}",
        f"cl d 0 {cload:.9g}",
        f"xm1 d g s b sky130_fd_pr__{sizing.device} w={sizing.w:.6g} l={sizing.l:g} "
        f"nf=1 ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(d) i(vs) i(vhold)",
        "op",
        f"write {data}_op.raw",
        "destroy all",
        f"dc vg {gate - GATE_STEP:.9g} {gate + GATE_STEP:.9g} {GATE_STEP:.9g}",
        f"write {data}_dc.raw",
        "destroy all",
        "ac dec 200 1e5 1e10",
        f"write {data}_ac.raw",
        WORK_COUNT,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(deck_path):
    """One batch ngspice run of a deck in its folder, one thread; returns the log text."""
    deck_path = Path(deck_path)
    kit.write_spiceinit(deck_path.parent)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    log = deck_path.with_suffix(".log")
    log.write_text(text)
    if result.returncode != 0:
        first = (sweep.problems(text) or ["no error line"])[0]
        raise MeasureError(f"ngspice exited with {result.returncode} ({first}); see {log}")
    if found := sweep.problems(text):
        raise MeasureError(f"ngspice reported: {found[0]} (see {log})")
    return text


def measure(sizing, header, vdd, cload, folder, includes=(), name="stage"):
    """Write, run and read the stage's deck in folder; returns a Stage.

    Raises MeasureError when ngspice fails, when the drain is not held at the sizing's VDS,
    or when the gate sweep and the operating point disagree on ID.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.spice"
    deck_path.write_text(deck(sizing, header, vdd, cload, includes=includes, data=name))
    simulate(deck_path)
    p = polarity(sizing.device) == "p"
    try:
        _, point = sweep.read_raw(folder / f"{name}_op.raw", ["v(d)", "i(vs)"])
        gate, swept = sweep.read_raw(folder / f"{name}_dc.raw", ["i(vs)"])
        frequency, response = sweep.read_raw(folder / f"{name}_ac.raw", ["v(d)"])
    except sweep.SweepError as error:
        raise MeasureError(str(error)) from None
    drain = float(point["v(d)"][0])
    vds = vdd - drain if p else drain
    if not math.isclose(vds, sizing.vds, abs_tol=1e-4):
        raise MeasureError(f"the drain sits {vds:.6g} V from the source, not {sizing.vds:g} V")
    gate = np.asarray(gate).real
    current = np.asarray(swept["i(vs)"]).real
    if p:
        # VSG rises as the gate falls
        gate, current = (vdd - gate)[::-1], current[::-1]
    gm, id_ = transconductance(gate, current)
    if not math.isclose(id_, float(np.real(point["i(vs)"][0])), rel_tol=1e-3):
        raise MeasureError(f"ID {id_:g} A in the gate sweep, {np.real(point['i(vs)'][0]):g} A "
                           f"at the operating point")
    fu = unity_frequency(frequency, response["v(d)"])
    return Stage(id=id_, gm=gm, gm_id=gm / id_, fu=fu, vds=vds)
