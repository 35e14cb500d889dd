"""Prints the datasheet's electrical characteristics table from one signoff run.

    python3 doc/characteristics.py --run build/signoff/thumbtrim [--gain 50]

Minimum and maximum are over the four corners and, where a row runs them, the mismatch samples;
typical is the typical corner (the median of its samples where it has several). Row figures are
read from the run's values.csv, and the model's and other reported figures from the benches'
own logs. A missing row, bench folder or figure stops the script.
"""

import argparse
import csv
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from records.write import RecordError, figures  # noqa: E402

CORNERS = ("typical", "slow_cold", "slow_cold_high_cm", "fast_hot")
EXTRACTED = "transistors, ota extracted"

# parameter, conditions, source (row NAME or bench:figure), unit, digits, what made it
TABLE = [
    ("Gain error against 20 V/V", "choppers running, lines included", "row function", "%", 3, EXTRACTED),
    ("Gain error against 20 V/V", "choppers held", "row gain_error", "%", 3, EXTRACTED),
    ("Bandwidth after the filter, -3 dB", "choppers held, .ac", "row bandwidth", "MHz", 3, EXTRACTED),
    ("Bandwidth after the filter, -3 dB", "choppers running, six tones", "row running_bandwidth", "MHz", 3, EXTRACTED),
    ("Gain at 1 MHz against 20 V/V", "choppers running, 20 mV sine", "row running_sine_1mhz", "dB", 2, EXTRACTED),
    ("Settling to 1% of a 0.8 V step", "choppers running", "row settling", "us", 2, EXTRACTED),
    ("Phase margin, differential loop", "choppers held, least of rest and +-0.4 V a side", "row phase_margin", "deg", 1, EXTRACTED),
    ("Phase margin, common-mode loop", "choppers held, least of rest and +-0.4 V a side", "row cmfb_phase_margin", "deg", 1, EXTRACTED),
    ("Loop gain at low frequency", "outputs at +-0.4 V a side", "row loop_gain_swing", "dB", 1, EXTRACTED),
    ("Offset at the shunt after trim", "8 samples a corner", "row offset", "uV", 0, EXTRACTED),
    ("Offset at the shunt after trim", "clock duty 50 +-0.3%, model's duty term", "row offset_duty", "uV", 0, "transistors and model"),
    ("Model's duty term against transistors", "clock duty 50 +-0.3%, 2 samples at fast_hot", "row duty_model_check", "uV", 1, EXTRACTED),
    ("Offset at the shunt before trim", "8 samples a corner", "row offset_untrimmed", "uV", 0, EXTRACTED),
    ("Trim range at the shunt, smaller end", "running", "row dac_range", "uV", 0, EXTRACTED),
    ("Trim step at the shunt", "running, mean over the range", "trim:dac_step_uv", "uV", 1, EXTRACTED),
    ("Trim full-scale drift", "-20 and 110 C against 27 C, held", "row dac_drift", "%", 1, EXTRACTED),
    ("Chopped offset at the shunt before ripple trim", "held, code 32, trim condition", "trim:chopped_untrimmed_uv", "uV", 0, EXTRACTED),
    ("Chopped offset at the shunt after ripple trim", "held, at the corner", "trim:chopped_residual_uv", "uV", 0, EXTRACTED),
    ("Ripple trim range at the shunt", "held, 31.5 steps, trim condition", "row ripple_dac_range", "uV", 0, EXTRACTED),
    ("Ripple trim step at the shunt", "held, trim condition", "row ripple_dac_step", "uV", 1, EXTRACTED),
    ("Ripple after the filter", "peak to peak, 8 samples a corner", "row ripple", "mV", 2, EXTRACTED),
    ("Input-referred noise at 10 MHz", "choppers held, .noise estimate", "row noise", "nV/rtHz", 1, EXTRACTED),
    ("DC common-mode rejection", "0.8 to 1.0 V, held, 8 samples", "row cmrr", "dB", 1, EXTRACTED),
    ("Held input offset, sigma", "choppers held, 8 samples", "row held_offset_sigma", "mV", 2, EXTRACTED),
    ("Supply current", "1.8 V, 27 C, clock running", "row supply_current", "mA", 3, EXTRACTED),
    ("Start-up, bias and output common mode", "supply ramps of 1 and 100 us", "row startup", "us", 1, EXTRACTED),
    ("Bandwidth after the filter, held", "model", "model:bw_model_mhz", "MHz", 3, "model, from block runs"),
    ("Bandwidth after the filter, running", "model", "model:running_bw_model_mhz", "MHz", 3, "model, from block runs"),
    ("Model against transistors, held bandwidth", "model_bandwidth row", "row model_bandwidth", "%", 1, "model and transistors"),
    ("Area of the ota core", "bounding box of the drawn cell", "row area", "um2", 0, "drawn layout"),
]

# the 50 V/V mode, g50 high; the trim codes are the ones found at 20 V/V
TABLE_G50 = [
    ("Gain error against 50 V/V", "choppers running, lines included", "row function_g50", "%", 3, EXTRACTED),
    ("Gain error against 50 V/V", "choppers held", "row gain_error_g50", "%", 3, EXTRACTED),
    ("Bandwidth after the filter, -3 dB", "choppers held, .ac", "row bandwidth_g50", "MHz", 3, EXTRACTED),
    ("Bandwidth after the filter, -3 dB", "choppers running, six tones", "row running_bandwidth_g50", "MHz", 3, EXTRACTED),
    ("Settling to 1% of a 0.8 V step", "choppers running", "row settling_g50", "us", 2, EXTRACTED),
    ("Phase margin, differential loop", "choppers held, least of rest and +-0.4 V a side", "row phase_margin_g50", "deg", 1, EXTRACTED),
    ("Phase margin, common-mode loop", "choppers held, least of rest and +-0.4 V a side", "row cmfb_phase_margin_g50", "deg", 1, EXTRACTED),
    ("Loop gain at low frequency", "outputs at +-0.4 V a side", "row loop_gain_swing_g50", "dB", 1, EXTRACTED),
    ("Offset at the shunt after trim", "codes from the 20 V/V trim, 8 samples a corner", "row offset_g50", "uV", 0, EXTRACTED),
    ("Offset at the shunt after trim", "clock duty 50 +-0.3%, model's duty term", "row offset_duty_g50", "uV", 0, "transistors and model"),
    ("Ripple after the filter", "peak to peak, 8 samples a corner", "row ripple_g50", "mV", 2, EXTRACTED),
    ("Input-referred noise at 10 MHz", "choppers held, .noise estimate", "row noise_g50", "nV/rtHz", 1, EXTRACTED),
    ("Gain switching, settling to 1%", "g50 either way, clock running, two corners", "row gain_switch_settling", "us", 2, EXTRACTED),
    ("Gain switching, output common-mode move", "g50 either way, clock running, two corners", "row gain_switch_common_mode", "mV", 1, EXTRACTED),
    ("Bandwidth after the filter, held", "model", "model:bw_model_mhz", "MHz", 3, "model, from block runs"),
    ("Model against transistors, held bandwidth", "model_bandwidth_g50 row", "row model_bandwidth_g50", "%", 1, "model and transistors"),
]
G50_FOLDER = "_g50_1"


class TableError(RuntimeError):
    pass


def corner_of(where):
    for corner in sorted(CORNERS, key=len, reverse=True):
        if where == corner or where.startswith((corner + " ", corner + ",")):
            return corner
    raise TableError(f"values.csv: no corner in {where!r}")


def row_values(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"no {path}")
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            # the area row is measured on the drawn cell, at no corner
            where = "typical" if record["row"] == "area" else record["where"]
            found.setdefault(record["row"], []).append((corner_of(where), float(record["value"])))
    return found


def bench_values(run, bench, name, gain=20):
    """A bench's figure from each of its folders in the run, of the 20 or the 50 V/V mode."""
    folders = [folder for folder in sorted((Path(run) / "spec" / bench).glob("*"))
               if (G50_FOLDER in folder.name) == (gain == 50)]
    if not folders:
        raise TableError(f"{run}: no folders of bench {bench} at {gain} V/V")
    values = []
    for folder in folders:
        log = folder / "command.log" if (folder / "command.log").is_file() else folder / "post.log"
        found, failure = figures(log)
        if failure or name not in found:
            raise TableError(f"{log}: no figure {name}")
        values.append((corner_of(folder.name.split("_sample_")[0].split("_vcm_")[0].split("_g50_")[0]), found[name]))
    return values


def limits():
    """Each row's bound, from the configuration and the locked limits it includes."""
    found = {}
    for name in ("signoff/thumbtrim.limits.toml", "signoff/thumbtrim.toml"):
        with open(ROOT / name, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                if "max" in spec:
                    found[spec["name"]] = f"at most {spec['max']:g}"
                elif "min" in spec:
                    found[spec["name"]] = f"at least {spec['min']:g}"
                if spec.get("stretch") and spec["name"] in found:
                    found[spec["name"]] += " (stretch)"
    return found


def summary(values, digits):
    every = [value for _, value in values]
    typical = [value for corner, value in values if corner == "typical"]
    text = [f"{min(every):.{digits}f}", f"{statistics.median(typical):.{digits}f}" if typical else "",
            f"{max(every):.{digits}f}"]
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/characteristics.py")
    parser.add_argument("--run", default="build/signoff/thumbtrim")
    parser.add_argument("--gain", type=int, choices=(20, 50), default=20)
    args = parser.parse_args(argv)
    rows = row_values(args.run)
    bounds = limits()
    print("| Parameter | Conditions | Min | Typ | Max | Unit | Limit | From |")
    print("|---|---|---|---|---|---|---|---|")
    for parameter, conditions, source, unit, digits, made in TABLE_G50 if args.gain == 50 else TABLE:
        bound = ""
        if source.startswith("row "):
            name = source[4:]
            bound = bounds.get(name, "")
            if name not in rows:
                raise TableError(f"values.csv has no row {name}")
            values = rows[name]
        else:
            bench, figure = source.split(":")
            values = bench_values(args.run, bench, figure, args.gain)
        low, typical, high = summary(values, digits)
        print(f"| {parameter} | {conditions} | {low} | {typical} | {high} | {unit} | {bound} | {made} |")


if __name__ == "__main__":
    try:
        main()
    except (TableError, RecordError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
