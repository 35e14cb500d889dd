"""SKY130 model headers for standalone ngspice runs at the locked corners."""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "thumbtrim.limits.toml"
CROSSINGS = ROOT / "records" / "crossings.corners.toml"

RES_FILES = {"typ": "nom", "high": "high", "low": "low"}
RESCAP_FILES = {"typ": "typical", "high": "high", "low": "low"}


# the same start-up settings as the sign-off runs, so binning by finger width (hsa) agrees
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# the last line of every control section of the decks that CI runs: ngspice's own count of its
# work (total iterations and circuit equations), which CI sums over its runs (measure.work)
WORK_COUNT = "rusage all"


class KitError(RuntimeError):
    pass


def write_spiceinit(folder):
    """ngspice reads .spiceinit from its working folder."""
    path = Path(folder) / ".spiceinit"
    path.write_text(SPICEINIT)
    return path


def run_ngspice(deck):
    """One batch run in the deck's folder with the sign-off start-up file; returns the log text."""
    deck = Path(deck)
    write_spiceinit(deck.parent)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise KitError(f"ngspice exited with {result.returncode}, see {log}")
    return log.read_text()


def combined_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    path = Path(pdk_root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    if not (path / "continuous" / "models_fet.spice").is_file():
        raise KitError(f"no combined SKY130 models under {path}")
    return path


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for corner in table.get("corner", []):
        found[corner["name"]] = corner
    if not found:
        raise KitError(f"{limits} defines no corners")
    return found


def corner(name, limits=LIMITS):
    """A locked corner, or a crossing from the records' own list when the locked file is the default."""
    table = corners(limits)
    if name not in table and limits == LIMITS and CROSSINGS.is_file():
        table.update(corners(CROSSINGS))
    if name not in table:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(sorted(table))}")
    return table[name]


def header(name, mismatch=False, seed=1, temp=None, vdd=None, limits=LIMITS):
    """Model lines for a corner, in the order that signoff writes them."""
    spec = corner(name, limits)
    base = combined_dir()
    process = spec["process"]
    res = spec.get("res", "typ")
    cap = spec.get("cap", "typ")
    rescap = f"res_{RESCAP_FILES[res]}__cap_{RESCAP_FILES[cap]}"
    lines = [
        f"* {name}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {base}/continuous/parameters_fet_{process}.spice",
        f".include {base}/continuous/parameters_res_{RES_FILES[res]}.spice",
        f".include {base}/continuous/parameters_cap_{RES_FILES[cap]}.spice",
    ]
    for model in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {base}/continuous/models_{model}.spice")
    lines += [
        f".include {base}/corners/{process}.spice",
        f".include {base}/corners/{process}/specialized_cells.spice",
        f".include {base}/rescap/{rescap}.spice",
        f".include {base}/rescap/{rescap}__lin.spice",
        f".option seed={seed}",
        f".temp {spec['temp'] if temp is None else temp}",
        f".param vdd={spec['vdd'] if vdd is None else vdd}",
    ]
    for key, value in spec.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m gmid.kit CORNER", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(header(argv[1]))
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
