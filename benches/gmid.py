#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# run as benches/gmid.py, this file's folder leads sys.path and its name would hide the package
ROOT = Path(__file__).resolve().parent.parent
sys.path[0] = str(ROOT)

from gmid import igs, kit, sweep  # noqa: E402
from gmid.size import SizingError, describe, size  # noqa: E402
from gmid.table import Table, TableError  # noqa: E402

DEVICE = "nfet_01v8_lvt"
GM_ID = 15.0
LENGTH = 0.5
FU = 50e6
CLOAD = 1e-12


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


def simulate(deck_path):
    kit.write_spiceinit(deck_path.parent)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    log = deck_path.with_suffix(".log")
    log.write_text(text)
    if result.returncode != 0:
        first = (sweep.problems(text) or ["no error line"])[0]
        raise BenchError(f"ngspice exited with {result.returncode} ({first}); see {log}")
    if found := sweep.problems(text):
        raise BenchError(f"ngspice reported: {found[0]} (see {log})")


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

    # tables at this corner
    paths = sweep.sweep(corner, header=header, out=folder, devices=(DEVICE,),
                        includes=includes, work=folder / "sweep")
    table = Table.read(paths[0])

    # sizing
    sizing = size(table, gm_id=GM_ID, L=LENGTH, fu=FU, cload=CLOAD, vds=vds)
    note(describe("m1", sizing))
    note(f"Cdd {sizing.cdd * 1e15:.3f} fF after {sizing.iterations} passes, vds {vds:g} V")

    # stage in ngspice
    deck_path = folder / "stage.spice"
    deck_path.write_text(igs.deck(sizing, header, vdd, CLOAD, includes=includes))
    simulate(deck_path)
    _, point = sweep.read_raw(folder / "stage_op.raw", ["v(d)", "i(vs)"])
    drain = float(point["v(d)"][0])
    if not math.isclose(drain, vds, abs_tol=1e-4):
        raise BenchError(f"the drain sits at {drain:.6g} V, not {vds:g} V")
    gate, swept = sweep.read_raw(folder / "stage_dc.raw", ["i(vs)"])
    gm, current = igs.transconductance(gate, swept["i(vs)"])
    if not math.isclose(current, float(point["i(vs)"][0]), rel_tol=1e-3):
        raise BenchError(f"ID {current:g} A in the gate sweep, {point['i(vs)'][0]:g} A at .op")
    frequency, response = sweep.read_raw(folder / "stage_ac.raw", ["v(d)"])
    fu = igs.unity_frequency(frequency, response["v(d)"])

    gm_id = gm / current
    note(f"ngspice: ID {current * 1e6:.3f} uA (table {sizing.id * 1e6:.3f}), "
         f"gm/ID {gm_id:.4g} (table {GM_ID:g}), fu {fu / 1e6:.4g} MHz (target {FU / 1e6:g})")
    results = {"gmid_error_pct": igs.error_pct(gm_id, GM_ID),
               "fu_error_pct": igs.error_pct(fu, FU)}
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
