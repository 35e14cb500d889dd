"""Intrinsic gain stage for checking a sizing against ngspice.

The stage and its reading follow Jespers and Murmann, Systematic Design of Analog CMOS
Circuits, chapter 3, section 3.1: one device driven by an ideal gate source, an ideal
current source load and CL at the drain.
"""

import math

import numpy as np

# gate step for the central difference that gives gm
GATE_STEP = 1e-3


class MeasureError(RuntimeError):
    pass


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
    """Text of the stage's deck: operating point, gate sweep for gm, and AC for fu."""
    area = 0.29 * sizing.w
    perimeter = 2 * (sizing.w + 0.29)
    gate = sizing.vgs
    lines = ["intrinsic gain stage sized from the gm/ID tables"]
    lines += [f".include {path}" for path in includes]
    lines += [
        f".include {header}",
        "vdd vdd 0 dc {vdd}",
        f"vg g 0 dc {gate:.9g} ac 1",
        "vs s 0 dc 0",
        f"iload vdd d dc {sizing.id:.9g}",
        "* the inductor holds the drain at vdd/2 for the operating point and is open at AC",
        "lhold d hold 1e6",
        "vhold hold 0 dc {vdd/2}",
        f"cl d 0 {cload:.9g}",
        f"xm1 d g s 0 sky130_fd_pr__{sizing.device} w={sizing.w:.6g} l={sizing.l:g} "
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
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
