#!/usr/bin/env python3
"""Runs the pin level deck at the locked corners and prints VIL and VIH of clk, g50 and the trim pins,
the input voltages at which the first inverter's DC gain is -1."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from blockdeck import MeasureError, prepare, simulate  # noqa: E402
from bias_measure import WORK, read_wrdata, write_header  # noqa: E402

DECK = Path(__file__).resolve().parent / "pin_levels.sp"
PINS = {f"trim{bit}": f"v(xdac.selb{bit})" for bit in range(6)}
PINS.update({f"rtrim{bit}": f"v(xdac.rselb{bit})" for bit in range(6)})
PINS["clk"] = "v(xclk.clkb)"
PINS["g50"] = "v(gselb)"
COLUMNS = ["v-sweep", "v(pin)"] + list(PINS.values())

# a receiver that swings less than this far into each rail is not a CMOS inverter
RAIL_FRACTION = 0.05


def read_sweep(path):
    return read_wrdata(path, COLUMNS, rising=1, min_rows=100, what="sweep")


def unity_gain(vin, vout, supply):
    """VIL and VIH: the first and last input voltages where the transfer's slope reaches -1."""
    if vout[0] < (1 - RAIL_FRACTION) * supply or vout[-1] > RAIL_FRACTION * supply:
        raise MeasureError(f"output runs from {vout[0]:.3g} to {vout[-1]:.3g} V, not rail to rail "
                           f"inverted")
    middle = 0.5 * (vin[1:] + vin[:-1])
    slope = np.diff(vout) / np.diff(vin)
    steep = np.nonzero(slope <= -1)[0]
    if len(steep) == 0 or steep[0] == 0 or steep[-1] == len(slope) - 1:
        raise MeasureError("the transfer has no gain of -1 inside the sweep")

    def crossing(inside, outside):
        fraction = (-1 - slope[outside]) / (slope[inside] - slope[outside])
        return float(middle[outside] + fraction * (middle[inside] - middle[outside]))

    return crossing(steep[0], steep[0] - 1), crossing(steep[-1], steep[-1] + 1)


def levels(sweep, supply):
    return {pin: unity_gain(sweep["v(pin)"], sweep[column], supply) for pin, column in PINS.items()}


def run(corner, work=WORK):
    from gmid import kit

    header = write_header(corner, work)
    folder = work / f"pins_{corner}"
    deck = prepare(DECK, header, folder)
    sweep_file = folder / "pin_levels.txt"
    if sweep_file.exists():
        sweep_file.unlink()
    simulate(deck)
    return levels(read_sweep(sweep_file), kit.corner(corner)["vdd"])


def main(argv=None):
    from gmid import kit

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="append",
                        help="a locked corner, repeatable (default: every corner)")
    args = parser.parse_args(argv)
    corners = args.corner or list(kit.corners())
    found = {}
    try:
        for corner in corners:
            found[corner] = run(corner)
    except (MeasureError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':<18} {'pin':<7} {'VIL V':>6} {'VIH V':>6}")
    for corner, pins in found.items():
        for pin, (low, high) in pins.items():
            print(f"{corner:<18} {pin:<7} {low:6.3f} {high:6.3f}")
    for group, names in (("trim", [f"trim{bit}" for bit in range(6)]),
                         ("rtrim", [f"rtrim{bit}" for bit in range(6)]), ("clk", ["clk"]), ("g50", ["g50"])):
        low = min(found[corner][name][0] for corner in found for name in names)
        high = max(found[corner][name][1] for corner in found for name in names)
        print(f"{group}: vil_max_v = {low:.3f}, vih_min_v = {high:.3f} over {', '.join(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
