"""Sweep SKY130 devices in ngspice and write gm/ID tables."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from gmid import kit
from gmid.table import DEFAULT_ROOT, QUANTITIES, TableError, table_path, write

DEVICES = {
    "nfet_01v8": {"polarity": "n", "prefix": "xn"},
    "nfet_01v8_lvt": {"polarity": "n", "prefix": "xl"},
    "pfet_01v8": {"polarity": "p", "prefix": "xp"},
}

# the continuous models bin L at 0.15 0.18 0.25 0.5 1 2 4 8 um for all three
LENGTHS = (0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
VGS = tuple(round(0.025 * step, 3) for step in range(73))
VDS = (0.1, 0.2, 0.35, 0.5, 0.7, 0.9, 1.2, 1.5, 1.8)
VSB = (0.0, 0.2, 0.4, 0.6, 0.8)

# 10 um sits in the widest W bin (7 um and up), where the analog devices are
WIDTH = 10.0

PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgso", "cgdo", "cgbo",
              "cdd", "capbd", "vbs", "vds", "vth", "vdsat")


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


def deck(devices, lengths, vgs, vds, vsb, header, includes=(), width=WIDTH, data="run"):
    """Text of one deck that sweeps every device and length in parallel on shared nodes."""
    vgs_step = vgs[1] - vgs[0]
    lines = [
        "gm/ID characterisation sweep",
        f".include {header}",
    ]
    lines += [f".include {path}" for path in includes]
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
        for index, length in enumerate(lengths):
            lines.append(f"{prefix}{index} {nodes} {full_name(device)} "
                         f"w={width:g} l={length:g} nf=1 {junctions(width)}")

    saved = [vector(device, index, parameter)
             for device in devices
             for index in range(len(lengths))
             for parameter in PARAMETERS]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=12"]
    for start in range(0, len(saved), 8):
        lines.append("save " + " ".join(saved[start:start + 8]))

    run = 0
    for body in vsb:
        lines.append(f"alter vbn dc={-body:g}")
        lines.append(f"alter vbp dc={body:g}")
        for drain in vds:
            lines.append(f"alter vdn dc={drain:g}")
            lines.append(f"dc vgn {vgs[0]:g} {vgs[-1]:g} {vgs_step:g}")
            for start in range(0, len(saved), 64):
                chunk = " ".join(saved[start:start + 64])
                lines.append(f"wrdata {data}_{run}_{start // 64}.txt {chunk}")
            lines.append("destroy all")
            run += 1
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path, names):
    """Columns of one wrdata file, checked against the vector names it should hold."""
    with open(path) as handle:
        head = handle.readline().split()
        body = handle.read()
    expected = ["v-sweep"] + list(names)
    if [name.lower() for name in head] != [name.lower() for name in expected]:
        raise SweepError(f"{path}: unexpected columns {' '.join(head[:3])} ...")
    try:
        values = np.array(body.split(), dtype=float)
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from None
    if values.size % len(expected):
        raise SweepError(f"{path}: {values.size} numbers do not fill {len(expected)} columns")
    values = values.reshape(-1, len(expected))
    return values[:, 0], {name: values[:, index + 1] for index, name in enumerate(names)}


def reduce(raw, vds, vsb):
    """Table quantities from the raw operating-point vectors of one device and length."""
    current = raw["id"]
    if np.any(current <= 0):
        raise SweepError("drain current not positive at some point")

    # ngspice reports gm and gds at the internal nodes behind the kit's
    # source and drain resistance, so refer them to the terminals
    strongest = np.unravel_index(np.argmax(current), current.shape)
    rs = (-vsb[strongest] - raw["vbs"][strongest]) / current[strongest]
    rd = (vds[strongest] - raw["vds"][strongest]) / current[strongest] - rs
    denominator = 1 + (raw["gm"] + raw["gmbs"] + raw["gds"]) * rs + raw["gds"] * rd
    gm = raw["gm"] / denominator
    gds = raw["gds"] / denominator

    # the model's cgg and cdd leave out overlap and junction charge
    cgg = raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]
    cdd = raw["cdd"] + raw["cgdo"] + raw["capbd"]
    return {
        "id_w": current / WIDTH,
        "gm_id": gm / current,
        "gm_gds": gm / gds,
        "gm_cgg": gm / cgg,
        "cdd_w": cdd / WIDTH,
        "cgg_w": cgg / WIDTH,
        "vth": raw["vth"],
        "vdsat": raw["vdsat"],
    }, (rs, rd)


def sweep(corner, header=None, out=DEFAULT_ROOT, devices=tuple(DEVICES), lengths=LENGTHS,
          vgs=VGS, vds=VDS, vsb=VSB, includes=(), work=None, log=sys.stderr):
    """Run one ngspice sweep at a corner and write one table per device; returns their paths."""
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

    deck_path = work / "sweep.spice"
    deck_path.write_text(deck(devices, lengths, vgs, vds, vsb, header,
                              includes=[Path(path).resolve() for path in includes]))
    for stale in work.glob("run_*.txt"):
        stale.unlink()
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=work,
                            capture_output=True, text=True)
    (work / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode}; see {work / 'sweep.log'}")
    problems = [line for line in (result.stdout + result.stderr).splitlines()
                if re.search(r"\berror\b|singular|failed|aborted", line, re.I)]
    if problems:
        raise SweepError(f"ngspice reported: {problems[0].strip()} (see {work / 'sweep.log'})")
    temperatures = set(re.findall(r"Doing analysis at TEMP = ([-0-9.e+]+)", result.stdout))
    if len(temperatures) != 1:
        raise SweepError(f"ngspice ran at temperatures {sorted(temperatures)}")
    temperature = float(temperatures.pop())
    counts = [int(count) for count in re.findall(r"No\. of Data Rows : (\d+)", result.stdout)]
    runs = len(vds) * len(vsb)
    if len(counts) != runs or any(count != len(vgs) for count in counts):
        raise SweepError(f"expected {runs} sweeps of {len(vgs)} points, ngspice gave {counts}")

    # raw[device][length index][parameter] -> array over (vsb, vds, vgs)
    names = [vector(device, index, parameter)
             for device in devices
             for index in range(len(lengths))
             for parameter in PARAMETERS]
    raw = {device: [{parameter: np.empty((len(vsb), len(vds), len(vgs)))
                     for parameter in PARAMETERS}
                    for _ in lengths]
           for device in devices}
    run = 0
    for body_index in range(len(vsb)):
        for drain_index in range(len(vds)):
            for start in range(0, len(names), 64):
                chunk = names[start:start + 64]
                scale, columns = read_columns(work / f"run_{run}_{start // 64}.txt", chunk)
                if not np.allclose(scale, vgs, rtol=0, atol=1e-6):
                    raise SweepError(f"run {run}: swept VGS differs from the grid")
                for name in chunk:
                    match = re.fullmatch(r"@m\.x.(\d+)\.msky130_fd_pr__(\w+)\[(\w+)\]", name)
                    index, device, parameter = int(match[1]), match[2], match[3]
                    raw[device][index][parameter][body_index, drain_index] = columns[name]
            run += 1

    shape = (len(vsb), len(vds), len(vgs))
    vds_grid = np.broadcast_to(np.asarray(vds)[None, :, None], shape)
    vsb_grid = np.broadcast_to(np.asarray(vsb)[:, None, None], shape)
    written = []
    for device in devices:
        data = {quantity: np.empty((len(lengths),) + shape) for quantity in QUANTITIES}
        for index, length in enumerate(lengths):
            try:
                quantities, (rs, rd) = reduce(raw[device][index], vds_grid, vsb_grid)
            except SweepError as error:
                raise SweepError(f"{device} L={length}: {error}") from None
            for quantity in QUANTITIES:
                data[quantity][index] = quantities[quantity]
            print(f"{device} L={length:g}: rs={rs:.4g} rd={rd:.4g} ohm", file=log)
        path = table_path(device, corner, out)
        write(path, device=device, corner=corner, temperature=temperature, width=WIDTH,
              axes={"l": lengths, "vsb": vsb, "vds": vds, "vgs": vgs}, data=data,
              points=sum(counts) * len(lengths))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gmid.sweep",
                                     description="sweep SKY130 devices and write gm/ID tables")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--header", help="model header (default: gmid.kit's for the corner)")
    parser.add_argument("--out", default=str(DEFAULT_ROOT), help="table root")
    parser.add_argument("--devices", nargs="+", default=list(DEVICES), choices=list(DEVICES))
    args = parser.parse_args(argv)
    try:
        paths = sweep(args.corner, header=args.header, out=args.out, devices=args.devices)
    except (SweepError, TableError, kit.KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
