#!/usr/bin/env python3
"""Runs the clkgen block deck at a corner and judges its phases from the waveforms."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import blockdeck  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "clkgen_tran.sp"
WORK = ROOT / "build" / "clkgen"
OUTPUTS = ["ph1", "ph1b", "ph2", "ph2b", "po1", "po1b", "po2", "po2b"]
COLUMNS = ["time", "v(clk)", "v(vdd)"] + [f"v({name})" for name in OUTPUTS] + ["i(vdd)"]

# phase 1, the state while clk is held low
HELD_HIGH = ["ph1", "po1", "ph2b", "po2b"]
HELD_LOW = ["ph2", "po2", "ph1b", "po1b"]

# name: (low, high); a limit on duty_error_pct applies to its magnitude
LIMITS = {
    "ph_gap_min_ns": (1.0, None),
    "ph_gap_max_ns": (None, 2.0),
    "po_overlap_min_ns": (1.0, None),
    "po_overlap_max_ns": (None, 2.0),
    "centre_offset_ns": (None, 0.5),
    "duty_error_pct": (None, 0.1),
    "skew_ns": (None, 0.2),
    "edge_ns": (None, 1.0),
    "idd_ua": (None, 60.0),
}
MAGNITUDE = {"duty_error_pct"}
HELD_FRACTION = 0.05

# a handover window shorter than this is the tail of the run, not a half period
MIN_WINDOW = 10e-9
MIN_PERIODS = 3


MeasureError = blockdeck.MeasureError


# waveform file

def read_wrdata(path, columns=COLUMNS, stop=None):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    if names != list(columns):
        raise MeasureError(f"{path}: columns {names}, expected {list(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    if stop is not None and data[-1, 0] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {data[-1, 0] * 1e9:.3f} ns, the run stops at {stop * 1e9:.3f} ns")
    return {name: data[:, index] for index, name in enumerate(columns)}


# crossings and switch states

def crossings(t, v, level):
    """Interpolated times at which v passes level, with +1 rising and -1 falling."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def switch_history(t, gate_n, gate_p, half, rule):
    """On/off history of a transmission gate driven by gate_n (nmos) and gate_p (pmos).

    rule "either": on while either device conducts, the pessimistic view of a gap.
    rule "both": on only while both conduct, the pessimistic view of an overlap.
    """
    if rule not in ("either", "both"):
        raise ValueError(f"unknown rule {rule!r}")
    combine = (lambda n, p: n or p) if rule == "either" else (lambda n, p: n and p)
    events = []
    for signal, key in ((gate_n, "n"), (gate_p, "p")):
        times, directions = crossings(t, signal, half)
        events += [(time, key, direction) for time, direction in zip(times, directions)]
    events.sort()
    n_on = bool(gate_n[0] > half)
    p_on = bool(gate_p[0] < half)
    state = combine(n_on, p_on)
    initial = state
    transitions = []
    for time, key, direction in events:
        if key == "n":
            n_on = direction > 0
        else:
            p_on = direction < 0
        if combine(n_on, p_on) != state:
            state = not state
            transitions.append((time, state))
    return initial, transitions


def state_at(history, time):
    initial, transitions = history
    state = initial
    for when, value in transitions:
        if when > time:
            break
        state = value
    return state


def handover(outgoing, incoming, start, stop, label):
    """Times at which the outgoing switch turns off and the incoming one turns on in a window."""
    if not state_at(outgoing, start) or state_at(incoming, start):
        raise MeasureError(f"{label}: wrong switch states before the clock edge at {start * 1e9:.3f} ns")
    off = [time for time, state in outgoing[1] if start < time < stop]
    on = [time for time, state in incoming[1] if start < time < stop]
    if len(off) != 1 or len(on) != 1:
        raise MeasureError(f"{label}: {len(off)} turn-offs and {len(on)} turn-ons after the clock edge at "
                           f"{start * 1e9:.3f} ns, expected one each")
    return off[0], on[0]


# figures

def edge_time(t, v, vdd, start, stop, label):
    """10 to 90% time of the single transition of v inside a window."""
    inside = (t >= start) & (t <= stop)
    times, directions = crossings(t[inside], v[inside], 0.5 * vdd)
    if len(times) != 1:
        raise MeasureError(f"{label}: {len(times)} transitions after the clock edge at {start * 1e9:.3f} ns")
    low_times, low_dirs = crossings(t[inside], v[inside], 0.1 * vdd)
    high_times, high_dirs = crossings(t[inside], v[inside], 0.9 * vdd)
    direction = directions[0]
    low = low_times[low_dirs == direction]
    high = high_times[high_dirs == direction]
    if len(low) != 1 or len(high) != 1:
        raise MeasureError(f"{label}: transition after {start * 1e9:.3f} ns does not reach 10 and 90% once")
    return float(abs(high[0] - low[0])), float(times[0]), int(direction)


def supply_current(t, current, start, stop):
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return -charge / (stop - start)


def held_levels(wave, first_edge):
    t = wave["time"]
    vdd = float(np.median(wave["v(vdd)"]))
    window = t < first_edge - 1e-9
    if np.count_nonzero(window) < 2 or t[window][-1] - t[0] < 5e-9:
        raise MeasureError("less than 5 ns with clk held low before the first edge")
    if np.max(wave["v(clk)"][window]) > 0.1 * vdd:
        raise MeasureError("clk is not low before its first edge")
    high = min(float(np.min(wave[f"v({name})"][window])) for name in HELD_HIGH)
    low = max(float(np.max(wave[f"v({name})"][window])) for name in HELD_LOW)
    return high, low


def clock_edges(t, clk, half):
    times, directions = crossings(t, clk, half)
    if len(times) == 0:
        raise MeasureError("clk never switches")
    if np.any(directions[1:] == directions[:-1]):
        raise MeasureError("clk edges do not alternate")
    return times, directions


def analyse(wave):
    t = wave["time"]
    vdd = float(np.median(wave["v(vdd)"]))
    half = vdd / 2
    edges, directions = clock_edges(t, wave["v(clk)"], half)
    held_high, held_low = held_levels(wave, edges[0])

    # skip the first period, then every edge whose half period is in the data
    rising = np.nonzero(directions > 0)[0]
    if len(rising) < 2:
        raise MeasureError("fewer than two rising clk edges")
    windows = []
    for index in range(rising[1], len(edges)):
        stop = edges[index + 1] if index + 1 < len(edges) else t[-1]
        if stop - edges[index] >= MIN_WINDOW:
            windows.append((edges[index], stop, int(directions[index])))

    ph = {k: switch_history(t, wave[f"v(ph{k})"], wave[f"v(ph{k}b)"], half, "either") for k in (1, 2)}
    po = {k: switch_history(t, wave[f"v(po{k})"], wave[f"v(po{k}b)"], half, "both") for k in (1, 2)}

    gaps, overlaps, offsets, centres, skews, edge_list = [], [], [], [], [], []
    for start, stop, direction in windows:
        # clk rising hands phase 1 over to phase 2
        old, new = (1, 2) if direction > 0 else (2, 1)
        ph_off, ph_on = handover(ph[old], ph[new], start, stop, "ph")
        po_off, po_on = handover(po[old], po[new], start, stop, "po")
        gaps.append(ph_on - ph_off)
        overlaps.append(po_off - po_on)
        ph_centre = (ph_on + ph_off) / 2
        po_centre = (po_on + po_off) / 2
        offsets.append(abs(ph_centre - po_centre))
        centres.append((start, direction, ph_centre, po_centre))

        for name in OUTPUTS:
            edge, _, _ = edge_time(t, wave[f"v({name})"], vdd, start, stop, name)
            edge_list.append(edge)
        for name in ("ph1", "ph2", "po1", "po2"):
            _, true_time, true_dir = edge_time(t, wave[f"v({name})"], vdd, start, stop, name)
            _, comp_time, comp_dir = edge_time(t, wave[f"v({name}b)"], vdd, start, stop, name + "b")
            if true_dir == comp_dir:
                raise MeasureError(f"{name} and {name}b move the same way after {start * 1e9:.3f} ns")
            skews.append(abs(true_time - comp_time))

    # duty of phase 2 (clk high) in each whole period
    clock_duty, errors = [], []
    for first in range(len(centres) - 2):
        (r0, d0, ph0, po0), (f1, d1, ph1, po1), (r2, d2, ph2, po2) = centres[first:first + 3]
        if not (d0 > 0 and d1 < 0 and d2 > 0):
            continue
        duty = (f1 - r0) / (r2 - r0)
        clock_duty.append(duty)
        errors.append((ph1 - ph0) / (ph2 - ph0) - duty)
        errors.append((po1 - po0) / (po2 - po0) - duty)
    if len(clock_duty) < MIN_PERIODS:
        raise MeasureError(f"{len(clock_duty)} whole periods measured, need {MIN_PERIODS}")
    worst_error = max(errors, key=abs)

    return {
        "ph_gap_min_ns": min(gaps) * 1e9,
        "ph_gap_max_ns": max(gaps) * 1e9,
        "po_overlap_min_ns": min(overlaps) * 1e9,
        "po_overlap_max_ns": max(overlaps) * 1e9,
        "centre_offset_ns": max(offsets) * 1e9,
        "clk_duty_pct": float(np.mean(clock_duty)) * 100,
        "duty_error_pct": worst_error * 100,
        "skew_ns": max(skews) * 1e9,
        "edge_ns": max(edge_list) * 1e9,
        "idd_ua": supply_current(t, wave["i(vdd)"], centres[0][0], centres[-1][0]) * 1e6,
        "held_high_min_v": held_high,
        "held_low_max_v": held_low,
        "vdd_v": vdd,
        "periods": len(clock_duty),
    }


def judge(figures):
    failures = []
    for name, (low, high) in LIMITS.items():
        if name not in figures:
            failures.append(f"{name} was not measured")
            continue
        value = abs(figures[name]) if name in MAGNITUDE else figures[name]
        if (low is not None and value < low) or (high is not None and value > high):
            failures.append(f"{name} = {figures[name]:.4g} outside [{low}, {high}]")
    if not all(name in figures for name in ("vdd_v", "held_high_min_v", "held_low_max_v")):
        failures.append("held levels were not measured")
        return failures
    vdd = figures["vdd_v"]
    if figures["held_high_min_v"] < (1 - HELD_FRACTION) * vdd:
        failures.append(f"held_high_min_v = {figures['held_high_min_v']:.4g} below {1 - HELD_FRACTION:g} vdd")
    if figures["held_low_max_v"] > HELD_FRACTION * vdd:
        failures.append(f"held_low_max_v = {figures['held_low_max_v']:.4g} above {HELD_FRACTION:g} vdd")
    return failures


# deck preparation and run

def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise MeasureError(f"cannot read the number {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    suffix = match.group(2)
    for unit in ("meg", "f", "p", "n", "u", "m", "k", ""):
        if suffix.startswith(unit):
            return float(match.group(1)) * scale[unit]
    raise MeasureError(f"cannot read the number {text!r}")


def prepare(deck, header, work, params):
    """The block deck at a corner, with its waveform file and the end of its transient."""
    target = blockdeck.prepare(deck, header, work, params)
    text = target.read_text()
    wrdata = re.search(r"^\s*wrdata\s+(\S+)", text, re.M)
    tran = re.search(r"^\s*tran\s+(\S+)\s+(\S+)", text, re.M)
    if wrdata is None:
        raise MeasureError(f"{deck}: no wrdata line")
    if tran is None:
        raise MeasureError(f"{deck}: no tran line")
    return target, work / wrdata.group(1), spice_number(tran.group(2))


def write_header(corner, work, temp=None, vdd=None):
    from gmid import kit
    work.mkdir(parents=True, exist_ok=True)
    path = work / "header.spice"
    try:
        path.write_text(kit.header(corner, temp=temp, vdd=vdd))
    except kit.KitError as error:
        raise MeasureError(str(error)) from None
    return path


def run_name(corner, params, temp, vdd):
    parts = [corner] + [f"{key}{value}" for key, value in params]
    if temp is not None:
        parts.append(f"t{temp:g}")
    if vdd is not None:
        parts.append(f"v{vdd:g}")
    return "_".join(parts)


def measure(corner, deck=DECK, work=WORK, params=(), temp=None, vdd=None):
    run_dir = Path(work) / run_name(corner, params, temp, vdd)
    header = write_header(corner, run_dir, temp=temp, vdd=vdd)
    target, waveform, stop = prepare(deck, header, run_dir, dict(params))
    if waveform.exists():
        waveform.unlink()
    blockdeck.simulate(target)
    return analyse(read_wrdata(waveform, stop=stop))


def parse_param(text):
    if "=" not in text:
        raise argparse.ArgumentTypeError(f"expected NAME=VALUE, got {text!r}")
    key, value = text.split("=", 1)
    return key, value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--param", type=parse_param, action="append", default=[],
                        help="deck parameter, such as duty=0.52")
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V instead of the corner's")
    parser.add_argument("--work", default=str(WORK))
    args = parser.parse_args(argv)
    label = run_name(args.corner, args.param, args.temp, args.vdd)
    try:
        figures = measure(args.corner, args.deck, Path(args.work), args.param, args.temp, args.vdd)
    except MeasureError as error:
        print(f"{label}: error: {error}", file=sys.stderr)
        return 1
    print(f"run = {label}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    failures = judge(figures)
    for failure in failures:
        print(f"fail: {failure}")
    print("result = " + ("fail" if failures else "pass"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
