#!/usr/bin/env python3
"""Intrinsic gain stages sized from this corner's gm/ID tables, against ngspice.

Each case sizes one device for gm/ID, L and fu into CL at VDS = vdd/2, and the stage is then
simulated (gmid.igs). The cases are a grid length, lengths between grid points below 0.5 um
on both nfets, and a pfet_01v8 between grid points. Each device is swept at the grid lengths
around its cases only (gmid.sweep.bracket) and at every width, VSB, VDS and VGS of the full
tables, so every lookup reads the same grid points, with the same weights, as it would in a
table built by make tables.

Prints gmid_error_pct and fu_error_pct, the worst over the cases, and each case's pair as
gmid_error_pct_CASE and fu_error_pct_CASE.
"""

import math
import os
import re
import sys
from pathlib import Path

# run as benches/gmid.py, this file's folder leads sys.path and its name would hide the package
ROOT = Path(__file__).resolve().parent.parent
sys.path[0] = str(ROOT)

from gmid import igs, sweep  # noqa: E402
from gmid.size import SizingError, describe, size  # noqa: E402
from gmid.table import Table, TableError  # noqa: E402

# name, device, gm/ID (1/V), L (um), fu (Hz), CL (F)
CASES = (
    # the first case, at a grid length
    ("lvt_grid", "nfet_01v8_lvt", 15.0, 0.5, 50e6, 1e-12),
    # between 0.3 and 0.35, where the old 0.25 0.35 0.5 grid gave ID 6% and fu 5% off
    ("lvt_short", "nfet_01v8_lvt", 15.0, 0.325, 50e6, 1e-12),
    # between 0.17 and the 0.18 bin edge, where the ff models jump by 28% in ID
    ("nfet_short", "nfet_01v8", 15.0, 0.175, 50e6, 1e-12),
    # between 0.22 and the 0.25 bin edge, where pfet_01v8's threshold moves fastest
    ("pfet_short", "pfet_01v8", 10.0, 0.235, 20e6, 1e-12),
)


class BenchError(RuntimeError):
    pass


def note(text):
    print(f"gmid: {text}", file=sys.stderr)


def setting(name, required=True):
    value = os.environ.get(name, "")
    if required and not value:
        raise BenchError(f"${name} is not set")
    return value


def supply(header):
    found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*\{?\s*([-+0-9.eE]+)", header.read_text())
    if len(found) != 1:
        raise BenchError(f"{header} sets vdd {len(found)} times, expected once")
    return float(found[0])


def tables(corner, header, folder, includes):
    """One table for each device of CASES, swept at the grid lengths around its cases."""
    lengths = {}
    for _, device, _, length, _, _ in CASES:
        lengths.setdefault(device, set()).update(sweep.bracket(length, sweep.LENGTHS))
    found = {}
    for device, grid in lengths.items():
        path, = sweep.sweep(corner, header=header, out=folder, devices=(device,),
                            lengths=tuple(sorted(grid)), includes=includes,
                            work=folder / "sweep")
        found[device] = Table.read(path)
    return found


def main():
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    corner = setting("SIGNOFF_CORNER")
    netlist = setting("SIGNOFF_NETLIST", required=False)
    includes = []
    if netlist:
        if not Path(netlist).is_file():
            raise BenchError(f"$SIGNOFF_NETLIST names {netlist}, which is not a file")
        includes.append(Path(netlist).resolve())
    if not header.is_file():
        raise BenchError(f"$SIGNOFF_HEADER names {header}, which is not a file")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = supply(header)
    vds = vdd / 2

    found = tables(corner, header, folder, includes)
    results = {}
    for name, device, gm_id, length, fu, cload in CASES:
        sizing = size(found[device], gm_id=gm_id, L=length, fu=fu, cload=cload, vds=vds)
        note(f"{name}: {describe(device, sizing)}")
        note(f"{name}: Cdd {sizing.cdd * 1e15:.3f} fF after {sizing.iterations} passes, "
             f"vds {vds:g} V")
        stage = igs.measure(sizing, header, vdd, cload, folder / name, includes=includes)
        note(f"{name}: ngspice ID {stage.id * 1e6:.3f} uA (table {sizing.id * 1e6:.3f}), "
             f"gm/ID {stage.gm_id:.4g} (table {gm_id:g}), fu {stage.fu / 1e6:.4g} MHz "
             f"(target {fu / 1e6:g})")
        results[f"gmid_error_pct_{name}"] = igs.error_pct(stage.gm_id, gm_id)
        results[f"fu_error_pct_{name}"] = igs.error_pct(stage.fu, fu)

    names = [case[0] for case in CASES]
    results["gmid_error_pct"] = max(results[f"gmid_error_pct_{name}"] for name in names)
    results["fu_error_pct"] = max(results[f"fu_error_pct_{name}"] for name in names)
    for name, value in results.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in results.items():
        print(f"{name}={value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, sweep.SweepError, TableError, SizingError, igs.MeasureError,
            OSError) as error:
        print(f"gmid bench failed: {error}", file=sys.stderr)
        sys.exit(1)
