#!/usr/bin/env python3
"""Runs a clkgen block deck at a corner and judges its phases from the waveforms."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

WORK = ROOT / "build" / "work_clkgen"
OUTPUTS = ["ph1", "ph1b", "ph2", "ph2b", "po1", "po1b", "po2", "po2b"]
COLUMNS = ["time", "v(clk)", "v(vdd)"] + [f"v({name})" for name in OUTPUTS] + ["i(vdd)"]

# phase 1 is the held state: these outputs sit at vdd while clk is low
HELD_HIGH = ["ph1", "po1", "ph2b", "po2b"]
HELD_LOW = ["ph2", "po2", "ph1b", "po1b"]

LIMITS = {
    "ph_gap_min_ns": (1.0, None),
    "ph_gap_max_ns": (None, 2.0),
    "ph_conflict_ns": (None, 0.0),
    "po_overlap_min_ns": (1.0, None),
    "po_overlap_max_ns": (None, 2.0),
    "po_open_ns": (None, 0.0),
    "centre_offset_ns": (None, 0.5),
    "skew_ns": (None, 0.2),
    "edge_ns": (None, 0.5),
    "idd_ua": (None, 60.0),
}
TYPICAL_ONLY = {"idd_ua"}
HELD_MARGIN = 0.05


class MeasureError(RuntimeError):
    pass


# waveform file

def read_wrdata(path, columns=COLUMNS):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    if names != columns:
        raise MeasureError(f"{path}: columns {names}, expected {columns}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    data = np.array(rows)
    if len(data) < 10:
        raise MeasureError(f"{path}: only {len(data)} samples")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(columns)}


# crossings and states

def crossings(t, v, level):
    """Interpolated times at which v passes level, with +1 rising and -1 falling."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def tg_transitions(t, gate_n, gate_p, half):
    """On/off history of a transmission gate: on when gate_n > half or gate_p < half."""
    events = []
    for signal, key in ((gate_n, "n"), (gate_p, "p")):
        times, directions = crossings(t, signal, half)
        events += [(time, key, direction) for time, direction in zip(times, directions)]
    events.sort()
    n_high = bool(gate_n[0] > half)
    p_low = bool(gate_p[0] < half)
    state = n_high or p_low
    initial = state
    transitions = []
    for time, key, direction in events:
        if key == "n":
            n_high = direction > 0
        else:
            p_low = direction < 0
        if (n_high or p_low) != state:
            state = not state
            transitions.append((time, state))
    return initial, transitions


def segments(histories, start, stop):
    """Intervals of constant state for several on/off histories over [start, stop]."""
    states = [initial for initial, _ in histories]
    events = sorted((time, index, state) for index, (_, transitions) in enumerate(histories)
                    for time, state in transitions)
    result = []
    edge = start
    for time, index, state in events:
        if time <= start:
            states[index] = state
            continue
        if time >= stop:
            break
        if time > edge:
            result.append((edge, time, tuple(states)))
        states[index] = state
        edge = time
    result.append((edge, stop, tuple(states)))
    return result


def interior(intervals, start, stop):
    return [(a, b) for a, b in intervals if a > start and b < stop]


# figures

def edge_times(t, v, vdd):
    """10 to 90% rise and fall times of every transition of one output."""
    low_times, low_dirs = crossings(t, v, 0.1 * vdd)
    high_times, high_dirs = crossings(t, v, 0.9 * vdd)
    result = []
    for time, direction in zip(high_times, high_dirs):
        if direction > 0:
            before = low_times[(low_times < time) & (low_dirs > 0)]
            if len(before):
                result.append(time - before[-1])
    for time, direction in zip(low_times, low_dirs):
        if direction < 0:
            before = high_times[(high_times < time) & (high_dirs < 0)]
            if len(before):
                result.append(time - before[-1])
    return result


def complement_skew(t, true, complement, half, name):
    true_times, true_dirs = crossings(t, true, half)
    comp_times, comp_dirs = crossings(t, complement, half)
    if len(true_times) != len(comp_times):
        raise MeasureError(f"{name}: {len(true_times)} edges against {len(comp_times)} on its complement")
    if np.any(true_dirs == comp_dirs):
        raise MeasureError(f"{name}: an edge moves the same way as its complement")
    if len(true_times) == 0:
        return 0.0
    return float(np.max(np.abs(true_times - comp_times)))


def whole_periods(t, clk, half):
    times, directions = crossings(t, clk, half)
    rising = times[directions > 0]
    if len(rising) < 3:
        raise MeasureError(f"only {len(rising)} rising clock edges, need 3")
    return rising[1], rising[-1], len(rising) - 2


def average_supply_current(t, current, start, stop):
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return -charge / (stop - start)


def owner(edges, time):
    """Index of the last clock edge at or before time."""
    index = int(np.searchsorted(edges, time, side="right")) - 1
    if index < 0:
        raise MeasureError(f"event at {time * 1e9:.3f} ns comes before any clock edge")
    return index


def analyse_running(wave):
    t = wave["time"]
    vdd = float(np.median(wave["v(vdd)"]))
    half = vdd / 2
    start, stop, periods = whole_periods(t, wave["v(clk)"], half)
    clock_times, _ = crossings(t, wave["v(clk)"], half)
    edges = clock_times[(clock_times >= start) & (clock_times < stop)]

    def history(name):
        return tg_transitions(t, wave[f"v({name})"], wave[f"v({name}b)"], half)

    ph = segments([history("ph1"), history("ph2")], t[0], t[-1])
    po = segments([history("po1"), history("po2")], t[0], t[-1])
    gaps = interior([(a, b) for a, b, state in ph if not any(state)], t[0], t[-1])
    conflicts = [b - a for a, b, state in ph if all(state)]
    overlaps = interior([(a, b) for a, b, state in po if all(state)], t[0], t[-1])
    opens = [b - a for a, b, state in po if not any(state)]

    # one gap and one overlap for each clock edge in whole periods
    per_edge = {}
    for kind, intervals in (("gap", gaps), ("overlap", overlaps)):
        for a, b in intervals:
            if start <= a < stop + (edges[1] - edges[0] if len(edges) > 1 else 0):
                index = owner(edges, a)
                if index >= len(edges):
                    continue
                per_edge.setdefault((kind, index), []).append((a, b))
    for kind in ("gap", "overlap"):
        for index in range(len(edges)):
            found = per_edge.get((kind, index), [])
            if len(found) != 1:
                raise MeasureError(
                    f"clock edge at {edges[index] * 1e9:.3f} ns has {len(found)} {kind}s, expected 1")
    gap_widths = [b - a for (a, b), in (per_edge[("gap", i)] for i in range(len(edges)))]
    overlap_widths = [b - a for (a, b), in (per_edge[("overlap", i)] for i in range(len(edges)))]
    offsets = []
    for index in range(len(edges)):
        (ga, gb), = per_edge[("gap", index)]
        (oa, ob), = per_edge[("overlap", index)]
        offsets.append(abs((ga + gb) / 2 - (oa + ob) / 2))

    skews = [complement_skew(t, wave[f"v({name})"], wave[f"v({name}b)"], half, name)
             for name in ("ph1", "ph2", "po1", "po2")]
    edge_list = []
    for name in OUTPUTS:
        found = edge_times(t, wave[f"v({name})"], vdd)
        if not found:
            raise MeasureError(f"{name} never switches")
        edge_list += found

    return {
        "ph_gap_min_ns": min(gap_widths) * 1e9,
        "ph_gap_max_ns": max(gap_widths) * 1e9,
        "ph_conflict_ns": max(conflicts, default=0.0) * 1e9,
        "po_overlap_min_ns": min(overlap_widths) * 1e9,
        "po_overlap_max_ns": max(overlap_widths) * 1e9,
        "po_open_ns": max(opens, default=0.0) * 1e9,
        "centre_offset_ns": max(offsets) * 1e9,
        "skew_ns": max(skews) * 1e9,
        "edge_ns": max(edge_list) * 1e9,
        "idd_ua": average_supply_current(t, wave["i(vdd)"], start, stop) * 1e6,
        "periods": periods,
        "edges": len(edges),
    }


def analyse_held(wave, settle):
    t = wave["time"]
    vdd = float(np.median(wave["v(vdd)"]))
    after = t >= settle
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"no samples after {settle * 1e9:.1f} ns")
    if np.max(wave["v(clk)"][after]) > 0.1 * vdd:
        raise MeasureError("clk is not held low")
    high = min(float(np.min(wave[f"v({name})"][after])) for name in HELD_HIGH)
    low = max(float(np.max(wave[f"v({name})"][after])) for name in HELD_LOW)
    return {"held_high_min_v": high, "held_low_max_v": low, "vdd_v": vdd}


def judge(figures, corner):
    failures = []
    for name, (low, high) in LIMITS.items():
        if name not in figures or (name in TYPICAL_ONLY and corner != "typical"):
            continue
        value = figures[name]
        if (low is not None and value < low) or (high is not None and value > high):
            failures.append(f"{name} = {value:.4g} outside [{low}, {high}]")
    if "held_high_min_v" in figures:
        vdd = figures["vdd_v"]
        if figures["held_high_min_v"] < (1 - HELD_MARGIN) * vdd:
            failures.append(f"held_high_min_v = {figures['held_high_min_v']:.4g} below {1 - HELD_MARGIN} vdd")
        if figures["held_low_max_v"] > HELD_MARGIN * vdd:
            failures.append(f"held_low_max_v = {figures['held_low_max_v']:.4g} above {HELD_MARGIN} vdd")
    return failures


# deck preparation and run

def prepare(deck, header, work, params):
    deck = Path(deck).resolve()
    text = deck.read_text().splitlines()
    if len(text) < 2 or not text[0].startswith("*"):
        raise MeasureError(f"{deck}: no title line")
    if not re.match(r"\.include\s+\S*header\S*\.spice\s*$", text[1]):
        raise MeasureError(f"{deck}: second line must include the header, found {text[1]!r}")
    out = [text[0], f".include {Path(header).resolve()}"]
    wrdata = None
    pending = dict(params)
    for line in text[2:]:
        match = re.match(r"(\.include\s+)(\S+)\s*$", line)
        if match and not Path(match.group(2)).is_absolute():
            line = match.group(1) + str((deck.parent / match.group(2)).resolve())
        match = re.match(r"\.param\s+(.*)$", line)
        if match and pending:
            pairs = re.findall(r"(\w+)=(\S+)", match.group(1))
            pairs = [(key, pending.pop(key, value)) for key, value in pairs]
            line = ".param " + " ".join(f"{key}={value}" for key, value in pairs)
        match = re.match(r"\s*wrdata\s+(\S+)", line)
        if match:
            wrdata = match.group(1)
        out.append(line)
    if pending:
        raise MeasureError(f"{deck}: no .param line sets {', '.join(sorted(pending))}")
    if wrdata is None:
        raise MeasureError(f"{deck}: no wrdata line")
    work.mkdir(parents=True, exist_ok=True)
    target = work / deck.name
    target.write_text("\n".join(out) + "\n")
    return target, work / wrdata


def simulate(deck, work):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) or "failed" in line.lower():
            raise MeasureError(f"ngspice reported {line.strip()!r}, see {log}")
    return log


def write_header(corner, work, temp=None, vdd=None):
    from gmid import kit
    work.mkdir(parents=True, exist_ok=True)
    suffix = "" if temp is None and vdd is None else f"_{temp}C_{vdd}V"
    path = work / f"header_{corner}{suffix}.spice"
    path.write_text(kit.header(corner, temp=temp, vdd=vdd))
    return path


def measure(deck, corner, work=WORK, params=(), held=False, settle=200e-9, temp=None, vdd=None):
    header = write_header(corner, work, temp=temp, vdd=vdd)
    stem = Path(deck).stem
    run_dir = work / f"{stem}_{corner}" if not params and temp is None and vdd is None else \
        work / "_".join([stem, corner] + [f"{k}{v}" for k, v in params] +
                        ([f"t{temp}"] if temp is not None else []) + ([f"v{vdd}"] if vdd is not None else []))
    target, waveform = prepare(deck, header, run_dir, dict(params))
    if waveform.exists():
        waveform.unlink()
    simulate(target, run_dir)
    wave = read_wrdata(waveform)
    return analyse_held(wave, settle) if held else analyse_running(wave)


def parse_param(text):
    if "=" not in text:
        raise argparse.ArgumentTypeError(f"expected NAME=VALUE, got {text!r}")
    key, value = text.split("=", 1)
    return key, value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--deck", default=str(ROOT / "benches" / "blocks" / "clkgen_tran.sp"))
    parser.add_argument("--param", type=parse_param, action="append", default=[])
    parser.add_argument("--held", action="store_true", help="judge a deck with clk held low")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--work", default=str(WORK))
    args = parser.parse_args(argv)
    try:
        figures = measure(args.deck, args.corner, Path(args.work), args.param, args.held,
                          temp=args.temp, vdd=args.vdd)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    label = args.corner + "".join(f" {k}={v}" for k, v in args.param)
    if args.temp is not None or args.vdd is not None:
        label += f" temp={args.temp} vdd={args.vdd}"
    print(f"corner = {label}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    failures = judge(figures, args.corner)
    for failure in failures:
        print(f"fail: {failure}")
    print("result = " + ("fail" if failures else "pass"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
