#!/usr/bin/env python3
"""Runs the trim_dac block deck at a corner and judges its currents at four codes and two
output voltages."""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from bias_measure import WORK, MeasureError, points, prepare, simulate, write_header  # noqa: E402

DECK = HERE / "trim_dac_op.sp"
CODES = (0, 31, 32, 63)
UNITS = 63
FULL_SCALE = 63
ZERO_POINT = 31.5

LIMITS = {
    "iu_na": (7.0, 8.5),
    "linearity_pct": (None, 1.0),
    "compliance_pct": (None, 1.0),
    "block_ua": (None, 5.0),
}

# the unit current follows gm1 over process on purpose, so its window holds at typical only
TYPICAL_ONLY = {"iu_na"}


def table(values):
    """Currents by (code, output voltage): outp and outn as positive sinks, ib and vdd."""
    result = {}
    for code, level, out_p, out_n, ib, supply in values:
        if code not in CODES:
            raise MeasureError(f"unexpected code {code:g}")
        key = (int(code), round(level, 4))
        if key in result:
            raise MeasureError(f"code {key[0]} at {key[1]} V appears twice")
        result[key] = {"outp": -out_p, "outn": -out_n, "ib": ib, "vdd": -supply}
    levels = sorted({level for _, level in result})
    if len(levels) != 2 or len(result) != 2 * len(CODES):
        raise MeasureError(f"expected codes {CODES} at two output voltages, got {sorted(result)}")
    return result, levels


def analyse(values):
    result, (low, high) = table(values)

    # unit from the total, which every code steers somewhere
    totals = [point["outp"] + point["outn"] for point in result.values()]
    unit = sum(totals) / len(totals) / UNITS

    # each output against code x Iu, worst over codes and both voltages
    linearity = 0.0
    for (code, _), point in result.items():
        for name, expected in (("outp", code * unit), ("outn", (FULL_SCALE - code) * unit)):
            if expected:
                linearity = max(linearity, abs(point[name] - expected) / expected)

    # each output's change between 1.2 V and vdd - 0.2 V, against its own current
    compliance = 0.0
    for code in CODES:
        for name in ("outp", "outn"):
            first, second = result[(code, low)][name], result[(code, high)][name]
            if max(first, second) > 0.5 * unit:
                compliance = max(compliance, abs(second - first) / max(first, second))

    # zero of the differential current between codes 31 and 32
    below = result[(31, low)]["outp"] - result[(31, low)]["outn"]
    above = result[(32, low)]["outp"] - result[(32, low)]["outn"]
    if not below < 0 < above:
        raise MeasureError(f"differential current does not cross zero between codes 31 and 32 "
                           f"({below:.3g} A, {above:.3g} A)")
    zero = 31 + (-below) / (above - below)

    block = max(point["ib"] + point["outp"] + point["outn"] + point["vdd"] for point in result.values())
    return {
        "iu_na": unit * 1e9,
        "linearity_pct": linearity * 100,
        "compliance_pct": compliance * 100,
        "zero_code": zero,
        "block_ua": block * 1e6,
        "ib_ua": result[(0, low)]["ib"] * 1e6,
        "low_v": low,
        "high_v": high,
        "points": result,
    }


def judge(figures, corner="typical"):
    failures = []
    for name, (low, high) in LIMITS.items():
        if name in TYPICAL_ONLY and corner != "typical":
            continue
        value = figures[name]
        if (low is not None and value < low) or (high is not None and value > high):
            failures.append(f"{name} = {value:.4g} outside [{low}, {high}]")
    if abs(figures["zero_code"] - ZERO_POINT) > 0.05:
        failures.append(f"zero_code = {figures['zero_code']:.3f}, not {ZERO_POINT}")
    return failures


def measure(corner, work=WORK):
    header = write_header(corner, work)
    deck = prepare(DECK, header, work / f"trim_dac_{corner}")
    return analyse(points(simulate(deck), 6, 2 * len(CODES)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typical")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.corner)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"corner = {args.corner}")
    print(f"{'code':>4} {'out V':>6} {'outp nA':>9} {'outn nA':>9}")
    for (code, level), point in sorted(figures["points"].items()):
        print(f"{code:4d} {level:6.2f} {point['outp'] * 1e9:9.3f} {point['outn'] * 1e9:9.3f}")
    for name in ("iu_na", "linearity_pct", "compliance_pct", "zero_code", "ib_ua", "block_ua"):
        print(f"{name} = {figures[name]:.4g}")
    failures = judge(figures, args.corner)
    for failure in failures:
        print(f"fail: {failure}")
    print("result = " + ("fail" if failures else "pass"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
