"""Sweep SKY130 devices in ngspice and write gm/ID tables."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from gmid import kit
from gmid.kit import WORK_COUNT
from gmid.table import DEFAULT_ROOT, QUANTITIES, TableError, table_path, write

DEVICES = {
    "nfet_01v8": {"polarity": "n", "prefix": "xn"},
    "nfet_01v8_lvt": {"polarity": "n", "prefix": "xl"},
    "pfet_01v8": {"polarity": "p", "prefix": "xp"},
}

# The continuous models bin L at 0.15 0.18 0.25 0.5 1 2 4 8 um and W at 0.42 0.55 1 3 5 7 um
# (the lvt has no 0.55 edge), for all three devices. At the typical corner the models are
# continuous at every edge but turn sharply there; the ss and ff corners shift each bin on
# its own, so at 0.18 0.25 0.5 um and 0.55 1 um they jump (at 0.18 um by up to 27 mV in VGS
# and 28% in ID at one gm/ID). Each of those edges is therefore swept on both sides, at the
# edge and 0.1 nm below it (which no drawn device reaches, since L and W are on a 5 nm
# grid), so that no interpolation spans a jump; above 1 um and at 3 5 7 um the jumps are
# below 1 mV. Below 0.5 um the threshold moves by up to 65 mV inside one bin (nfet_01v8 from
# 0.15 to 0.18 um, pfet_01v8 from 0.18 to 0.25 um), so the grid is dense there: with
# 0.15 0.25 0.35 the VGS found at a gm/ID between grid lengths was up to 40 mV off, and
# without 0.155 a fast_hot pfet_01v8 stage at L 0.155 was 2.2% off in gm/ID.
LENGTHS = (0.15, 0.155, 0.16, 0.17, 0.1799, 0.18, 0.19, 0.2, 0.22, 0.2499, 0.25, 0.27, 0.3, 0.35,
           0.4, 0.4999, 0.5, 0.6, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
VGS = tuple(round(0.025 * step, 3) for step in range(73))
VDS = (0.1, 0.2, 0.35, 0.5, 0.7, 0.9, 1.2, 1.5, 1.8)
VSB = (0.0, 0.2, 0.4, 0.6, 0.8)

# Below about 7 um the kit's narrow-width effect moves ID/W by 10% or more, so W is an axis
# and not a scale factor; from 7 to 20 um ID/W moves by 1% or less. The points between the
# bin edges follow the short-channel bins, where VGS at one gm/ID moves by up to 30 mV
# inside the 5 to 7 um bin.
WIDTHS = (0.42, 0.5499, 0.55, 0.7, 0.9999, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 20.0)

# saved at every point of every sweep; saving a vector costs about as much as the model
# does, so the internal VBS and VDS that give the series resistance come from one
# operating point (RESISTANCE) and not from the sweeps
PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgso", "cgdo", "cgbo",
              "cdd", "capbd", "vth", "vdsat")
RESISTANCE = ("id", "vbs", "vds")


class SweepError(RuntimeError):
    pass


def full_name(device):
    return f"sky130_fd_pr__{device}"


def junctions(width):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def vector(device, index, parameter):
    prefix = DEVICES[device]["prefix"]
    return f"@m.{prefix}{index}.m{full_name(device)}[{parameter}]"


def geometries(lengths, widths):
    return [(length, width) for length in lengths for width in widths]


def deck(devices, lengths, widths, vgs, vds, vsb, header, includes=(), data="run"):
    """Text of one deck that sweeps every device, length and width in parallel on shared nodes."""
    vgs_step = vgs[1] - vgs[0]
    lines = ["gm/ID characterisation sweep"]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {header}"]
    lines += [
        "vgn gn 0 dc 0",
        "vdn dn 0 dc 0",
        "vbn bn 0 dc 0",
        "vbp bp 0 dc 0",
        "egp gp 0 gn 0 -1",
        "edp dp 0 dn 0 -1",
    ]

    # devices of one polarity share gate, drain and bulk nodes with the sources at ground
    for device in devices:
        polarity = DEVICES[device]["polarity"]
        prefix = DEVICES[device]["prefix"]
        nodes = "dn gn 0 bn" if polarity == "n" else "dp gp 0 bp"
        for index, (length, width) in enumerate(geometries(lengths, widths)):
            lines.append(f"{prefix}{index} {nodes} {full_name(device)} "
                         f"w={width:g} l={length:g} nf=1 {junctions(width)}")

    count = len(lengths) * len(widths)
    # wrdata slows down badly with thousands of vectors, so every sweep goes to a binary rawfile
    lines += [".control", "set num_threads=1", "set filetype=binary"]

    # one operating point at the strongest bias, for the series resistance
    lines += save_lines(devices, count, RESISTANCE)
    lines += [f"alter vbn dc={-vsb[0]:g}", f"alter vbp dc={vsb[0]:g}",
              f"alter vdn dc={vds[-1]:g}", f"alter vgn dc={vgs[-1]:g}", "op",
              f"write {data}_op.raw", "destroy all", "delete all"]

    lines += save_lines(devices, count, PARAMETERS)
    run = 0
    for body in vsb:
        lines.append(f"alter vbn dc={-body:g}")
        lines.append(f"alter vbp dc={body:g}")
        for drain in vds:
            lines.append(f"alter vdn dc={drain:g}")
            lines.append(f"dc vgn {vgs[0]:g} {vgs[-1]:g} {vgs_step:g}")
            lines.append(f"write {data}_{run}.raw")
            lines.append("destroy all")
            run += 1
    lines += [WORK_COUNT, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def save_lines(devices, count, parameters):
    saved = [vector(device, index, parameter)
             for device in devices
             for index in range(count)
             for parameter in parameters]
    return ["save " + " ".join(saved[start:start + 8]) for start in range(0, len(saved), 8)]


def read_raw(path, names):
    """Scale and named vectors of one binary ngspice rawfile (complex for an AC analysis)."""
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise SweepError(f"{path}: cannot read ({error})") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SweepError(f"{path}: not a binary rawfile")
    header = blob[:marker].decode(errors="replace")
    fields = dict(re.findall(r"^([A-Za-z. ]+):[ \t]*(.*)$", header, re.M))
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SweepError(f"{path}: no variable or point count in the header") from None
    width = 2 if "complex" in fields.get("Flags", "") else 1
    listed = re.findall(r"^\s+(\d+)\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[-1], re.M)
    # rawfiles wrap currents and voltages of a device, as in i(@m...[id])
    order = [re.sub(r"^[iv]\((@.*)\)$", r"\1", name.lower()) for _, name in listed]
    if len(order) != variables:
        raise SweepError(f"{path}: {len(order)} variables listed, header says {variables}")
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * width * variables * points:
        raise SweepError(f"{path}: {len(body)} bytes of data, "
                         f"expected {8 * width * variables * points}")
    data = np.frombuffer(body, dtype="<f8" if width == 1 else "<c16").reshape(points, variables)
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: data not finite")
    position = {name: index for index, name in enumerate(order)}
    missing = [name for name in names if name.lower() not in position]
    if missing:
        raise SweepError(f"{path}: vector {missing[0]} is missing")
    return data[:, 0], {name: data[:, position[name.lower()]] for name in names}


def series_resistance(current, vbs, vds_inside, vds, vsb):
    """Source and drain series resistance (ohm) of one device from one operating point.

    ngspice reports VBS and VDS at the internal nodes behind the kit's source and drain
    resistance, so the drops across those give the resistances.
    """
    if not current > 0:
        raise SweepError(f"drain current {current:g} A at the strongest bias")
    rs = (-vsb - vbs) / current
    rd = (vds - vds_inside) / current - rs
    return rs, rd


def reduce(raw, width, rs, rd):
    """Table quantities from the raw operating-point vectors of one device, length and width."""
    current = raw["id"]
    if np.any(current <= 0):
        raise SweepError("drain current not positive at some point")

    # ngspice reports gm and gds at the internal nodes behind the kit's
    # source and drain resistance, so refer them to the terminals
    denominator = 1 + (raw["gm"] + raw["gmbs"] + raw["gds"]) * rs + raw["gds"] * rd
    gm = raw["gm"] / denominator
    gds = raw["gds"] / denominator

    # the model's cgg and cdd leave out overlap and junction charge
    cgg = raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]
    cdd = raw["cdd"] + raw["cgdo"] + raw["capbd"]
    return {
        "id_w": current / width,
        "gm_id": gm / current,
        "gm_gds": gm / gds,
        "gm_cgg": gm / cgg,
        "cdd_w": cdd / width,
        "cgg_w": cgg / width,
        "vth": raw["vth"],
        "vdsat": raw["vdsat"],
    }


def problems(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines()
            if re.search(r"\berror\b|singular|failed|aborted|too small|no such|"
                         r"could not find|unable to|undefined", line, re.I)]


def check_log(text, log, runs, points):
    """The temperature that ngspice ran at, once every sweep is known to be whole."""
    if found := problems(text):
        raise SweepError(f"ngspice reported: {found[0]} (see {log})")
    temperatures = set(re.findall(r"Doing analysis at TEMP = ([-0-9.e+]+)", text))
    if len(temperatures) != 1:
        raise SweepError(f"ngspice ran at temperatures {sorted(temperatures)}")
    counts = [int(count) for count in re.findall(r"No\. of Data Rows : (\d+)", text)]
    if counts != [1] + [points] * runs:
        raise SweepError(f"expected one operating point and {runs} sweeps of {points} points, "
                         f"ngspice gave {counts}")
    return float(temperatures.pop()), sum(counts[1:])


def bracket(value, grid):
    """The two grid values around value (the value and the next one up on a grid point)."""
    grid = tuple(grid)
    if not grid[0] <= value <= grid[-1]:
        raise SweepError(f"{value} is outside the grid {grid[0]:g} to {grid[-1]:g}")
    index = min(int(np.searchsorted(grid, value, side="right")) - 1, len(grid) - 2)
    return grid[index], grid[index + 1]


def run_device(device, work, header, includes, lengths, widths, vgs, vds, vsb):
    """One device's ngspice run in work: raw[geometry][parameter] over (vsb, vds, vgs), the
    series resistances (rs, rd) of each geometry, the temperature that ngspice ran at, and
    the number of rows that the sweeps wrote."""
    deck_path = work / f"{device}.spice"
    deck_path.write_text(deck((device,), lengths, widths, vgs, vds, vsb, header,
                              includes=includes, data=device))
    for stale in work.glob(f"{device}_*.raw"):
        stale.unlink()
    kit.write_spiceinit(work)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=work,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    log = deck_path.with_suffix(".log")
    log.write_text(text)
    if result.returncode != 0:
        first = (problems(text) or ["no error line"])[0]
        raise SweepError(f"{device}: ngspice exited with {result.returncode} ({first}); "
                         f"see {log}")
    temperature, rows = check_log(text, log, len(vds) * len(vsb), len(vgs))

    shapes = geometries(lengths, widths)
    names = [vector(device, index, parameter)
             for index in range(len(shapes))
             for parameter in RESISTANCE]
    _, point = read_raw(work / f"{device}_op.raw", names)
    resistances = []
    for index, (length, width) in enumerate(shapes):
        values = [float(point[vector(device, index, parameter)][0]) for parameter in RESISTANCE]
        try:
            resistances.append(series_resistance(*values, vds[-1], vsb[0]))
        except SweepError as error:
            raise SweepError(f"{device} L={length:g} W={width:g}: {error}") from None

    names = [vector(device, index, parameter)
             for index in range(len(shapes))
             for parameter in PARAMETERS]
    raw = [{parameter: np.empty((len(vsb), len(vds), len(vgs))) for parameter in PARAMETERS}
           for _ in shapes]
    run = 0
    for body_index in range(len(vsb)):
        for drain_index in range(len(vds)):
            scale, columns = read_raw(work / f"{device}_{run}.raw", names)
            if np.iscomplexobj(scale) or not np.allclose(scale, vgs, rtol=0, atol=1e-6):
                raise SweepError(f"{device} run {run}: swept VGS differs from the grid")
            for index in range(len(shapes)):
                for parameter in PARAMETERS:
                    raw[index][parameter][body_index, drain_index] = \
                        columns[vector(device, index, parameter)]
            run += 1

    # the rawfiles are large and are read once
    for used in work.glob(f"{device}_*.raw"):
        used.unlink()
    return raw, resistances, temperature, rows


def sweep(corner, header=None, out=DEFAULT_ROOT, devices=tuple(DEVICES), lengths=LENGTHS,
          widths=WIDTHS, vgs=VGS, vds=VDS, vsb=VSB, includes=(), work=None, log=None):
    """Sweep devices at one corner, one ngspice run each, and write one table each.

    header is a model header file (default: gmid.kit's for the corner); includes are read
    before it, so a netlist given there comes first in the deck. One deck holding all three
    devices takes twice as long as three decks, so each device has its own.
    Returns the paths of the tables, under out/CORNER/.
    """
    for device in devices:
        if device not in DEVICES:
            raise SweepError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    steps = np.diff(vgs)
    if len(vgs) < 2 or not np.allclose(steps, steps[0], rtol=0, atol=1e-9):
        raise SweepError("the VGS grid must be evenly spaced, because ngspice sweeps it")

    out = Path(out)
    work = Path(work) if work else out / corner / "work"
    work.mkdir(parents=True, exist_ok=True)
    if header is None:
        header = work / "header.spice"
        header.write_text(kit.header(corner))
    header = Path(header).resolve()
    if not header.is_file():
        raise SweepError(f"no model header {header}")

    includes = [Path(path).resolve() for path in includes]
    shapes = geometries(lengths, widths)
    shape = (len(vsb), len(vds), len(vgs))
    written = []
    for device in devices:
        raw, resistances, temperature, rows = run_device(device, work, header, includes,
                                                         lengths, widths, vgs, vds, vsb)
        data = {quantity: np.empty((len(lengths), len(widths)) + shape) for quantity in QUANTITIES}
        for index, (length, width) in enumerate(shapes):
            try:
                quantities = reduce(raw[index], width, *resistances[index])
            except SweepError as error:
                raise SweepError(f"{device} L={length:g} W={width:g}: {error}") from None
            for quantity in QUANTITIES:
                data[quantity][index // len(widths), index % len(widths)] = quantities[quantity]
        if log is not None:
            source = [rs * width for (rs, _), (_, width) in zip(resistances, shapes)]
            print(f"{device}: source resistance {min(source):.4g} to "
                  f"{max(source):.4g} ohm um", file=log)
        path = table_path(device, corner, out)
        write(path, device=device, corner=corner, temperature=temperature,
              axes={"l": lengths, "w": widths, "vsb": vsb, "vds": vds, "vgs": vgs}, data=data,
              points=rows * len(shapes))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gmid.sweep",
                                     description="sweep SKY130 devices and write gm/ID tables")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--header", help="model header file, such as $SIGNOFF_HEADER "
                                         "(default: gmid.kit's header for the corner)")
    parser.add_argument("--out", default=str(DEFAULT_ROOT), help="table root")
    parser.add_argument("--devices", nargs="+", default=list(DEVICES), choices=list(DEVICES))
    args = parser.parse_args(argv)
    try:
        paths = sweep(args.corner, header=args.header, out=args.out, devices=args.devices,
                      log=sys.stderr)
    except (SweepError, TableError, kit.KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
