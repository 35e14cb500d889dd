"""Crossings of the specification's ranges, run outside CI, and their record in doc/.

Each run's printed output is kept as it came, with its exit status, so a block that stops
working there shows in the record.
"""

import argparse
import subprocess
from pathlib import Path

from records.write import RecordError, run, write_logs

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "crossings"
CONFIG = OUT / "crossings.toml"
RECORD = ROOT / "doc" / "crossings.rst"

# the ranges' crossings that no locked corner covers
BLOCK_CORNERS = ("slow_cold", "fast_hot_low_supply", "fast_hot_slow_passives", "slow_cold_fast_passives")
BLOCKS = ("clkgen", "bias", "trim_dac")
PASSIVES = ("fast_hot_slow_passives", "slow_cold_fast_passives")
OPPOSITE = (("vdd_high_cm_low", ["--at", "vdd=1.89", "--at", "vcm=0.8"]),
            ("vdd_low_cm_high", ["--at", "vdd=1.71", "--at", "vcm=1.0"]))

INTRO = """Each block's shortest bench once at the crossings of the specification's ranges that no
locked corner covers, the ac, running-sine and trim benches with the passives against the
transistors (the sine and loop benches in both gain modes, and the trim bench with its 50 V/V
final run), and the trimmed offset at the opposite pairings of supply and common mode at
the typical process and temperature. The ota is simulated from its extracted netlist, as its
layout key in signoff/thumbtrim.toml asks, and the other blocks from their schematics. Each
section gives the command and what it printed, with its exit status. The crossing corners are
defined in records/crossings.corners.toml."""


def config():
    """The sign-off configuration with the crossing corners added, in build/."""
    text = (ROOT / "signoff" / "thumbtrim.toml").read_text()
    old = 'include = "signoff/thumbtrim.limits.toml"'
    if old not in text:
        raise RecordError(f"signoff/thumbtrim.toml does not start from {old}")
    OUT.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(text.replace(old, 'include = ["signoff/thumbtrim.limits.toml", '
                                        '"records/crossings.corners.toml"]', 1))
    return CONFIG.relative_to(ROOT)


def runs(config_path):
    items = []
    for corner in BLOCK_CORNERS:
        for block in BLOCKS:
            items.append((f"{block} at {corner}",
                          ["python3", f"benches/blocks/{block}_measure.py", "--corner", corner]))
        items.append((f"ota (ac bench) at {corner}",
                      ["signoff", "sim", str(config_path), "ac", "--corner", corner,
                       "--out", f"build/crossings/ac_{corner}"]))
    for corner in PASSIVES:
        for bench in ("sine", "loop"):
            items.append((f"{bench} bench at {corner}",
                          ["signoff", "sim", str(config_path), bench, "--corner", corner,
                           "--out", f"build/crossings/{bench}_{corner}"]))
            items.append((f"{bench} bench at {corner}, 50 V/V",
                          ["signoff", "sim", str(config_path), bench, "--corner", corner, "--at", "g50=1",
                           "--out", f"build/crossings/{bench}_{corner}_g50"]))
        items.append((f"trim bench at {corner}, 8 samples",
                      ["signoff", "sim", str(config_path), "trim", "--corner", corner, "--samples", "8",
                       "--out", f"build/crossings/trim_{corner}"]))
    for label, values in OPPOSITE:
        items.append((f"trim bench at typical, {' '.join(values[1::2])}, 8 samples",
                      ["signoff", "sim", str(config_path), "trim", "--corner", "typical", *values,
                       "--samples", "8", "--out", f"build/crossings/trim_{label}"]))
    return items


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m records.crossings")
    parser.add_argument("--about", required=True, help="whose circuits were run, for the record")
    args = parser.parse_args(argv)
    config_path = config()
    recorded = []
    for number, (label, command) in enumerate(runs(config_path)):
        log = OUT / f"run{number:02d}.log"
        print(f"crossings: {label}", flush=True)
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        with open(log, "a") as handle:
            handle.write(f"exit status {result.returncode}\n")
        recorded.append((label, " ".join(command), log))
    write_logs(RECORD, "Crossings", f"{INTRO} The runs used {args.about}.", recorded)


if __name__ == "__main__":
    run(main)
