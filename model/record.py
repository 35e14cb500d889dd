"""Record of the model bench outside CI: the shunt common-mode range at every corner in both gain
modes, and mismatch samples at fast_hot for the ripple.

    python3 -m model.record --cm build/model_cm --samples build/model_samples --out doc/model.rst

The common-mode runs hold both modes, because the configuration's model rows run the bench at
20 V/V (model_bandwidth) and at 50 V/V (model_bandwidth_g50). The samples are at 20 V/V, and
--samples-g50 adds a second set run with --at g50=1.
"""

import argparse
import re
import sys
from pathlib import Path

from model.trimmed import CORNERS, rst_table
from records.write import RecordError, figures

COMMON_MODES = ("0.8", "0.9", "1.0")
GAINS = (20.0, 50.0)
SAMPLE_COMMAND = "signoff sim signoff/thumbtrim.toml model --corner fast_hot --samples 8 -j 4"


def run_name(name):
    """(corner, gain, rest) of a run folder such as typical_g50_1_vcm_0.8, or None.

    signoff spells a g50 from the row as g50_1 and one given by --at as g50_1.0."""
    corners = "|".join(sorted(CORNERS, key=len, reverse=True))
    match = re.fullmatch(rf"({corners})(?:_g50_([0-9.]+))?(?:_(.+))?", name)
    if not match:
        return None
    corner, level, rest = match.groups()
    if level is not None and float(level) not in (0, 1):
        return None
    return corner, GAINS[int(float(level or 0))], rest or ""


def find_runs(folder, corner, gain, rest):
    """Run folders of one corner, gain and condition."""
    return [path for path in sorted(Path(folder).glob(f"{corner}*")) if path.is_dir()
            and run_name(path.name) == (corner, gain, rest)]


def folder_figures(folder, names, gain):
    found, failure = figures(folder / "command.log")
    if failure:
        return None, failure
    missing = [name for name in ("gain_mode_vv", *names) if name not in found]
    if missing:
        return None, f"no figure {', '.join(missing)}"
    if found["gain_mode_vv"] != gain:
        return None, f"gain_mode_vv={found['gain_mode_vv']:g} in a run named for {gain:g} V/V"
    return found, None


def one_run(folder, corner, gain, rest, names):
    runs = find_runs(folder, corner, gain, rest)
    if len(runs) != 1:
        return None, f"{len(runs)} run folders for {corner} {rest} at {gain:g} V/V under {folder}"
    return folder_figures(runs[0], names, gain)


def cm_rows(root):
    names = ("bw_mhz", "bw_model_mhz", "bw_error_pct", "running_bw_model_mhz",
             "running_gain_1mhz_vv", "running_gain_1mhz_model_vv", "running_noise_gain")
    rows, failures = [], []
    for gain in GAINS:
        for corner in CORNERS:
            for vcm in COMMON_MODES:
                folder = Path(root) / corner / "spec" / "model"
                found, failure = one_run(folder, corner, gain, f"vcm_{vcm}", names)
                if failure:
                    rows.append([f"{gain:g}", corner, vcm, "failed", "", "", "", "", "", ""])
                    failures.append(f"{corner} at {vcm} V, {gain:g} V/V: ``{failure}``")
                    continue
                rows.append([f"{gain:g}", corner, vcm, f"{found['bw_mhz']:.3f}", f"{found['bw_model_mhz']:.3f}",
                             f"{found['bw_error_pct']:.1f}", f"{found['running_bw_model_mhz']:.3f}",
                             f"{found['running_gain_1mhz_vv']:.2f}", f"{found['running_gain_1mhz_model_vv']:.2f}",
                             f"{found['running_noise_gain']:.1f}"])
    header = ["gain (V/V)", "corner", "common mode (V)", "held bw (MHz)", "model held bw (MHz)", "error (%)",
              "model running bw (MHz)", "running gain at 1 MHz", "model (V/V)", "running noise gain"]
    return rst_table(header, rows), failures


def sample_rows(root, gain):
    names = ("chopped_offset_uv", "ripple_model_mvpp", "ripple_mvpp", "ripple_clock_mvpp", "ripple_per_mv_model_mvpp")
    folder = Path(root) / "spec" / "model"
    numbers = sorted({int(name.rsplit("_", 1)[1]) for name in
                      (path.name for path in folder.glob("fast_hot*_sample_*"))
                      if (parsed := run_name(name)) and parsed[:2] == ("fast_hot", gain)})
    if not numbers:
        raise RecordError(f"{root}: no model samples at fast_hot at {gain:g} V/V")
    rows, failures = [], []
    for number in numbers:
        found, failure = one_run(folder, "fast_hot", gain, f"sample_{number}", names)
        if failure:
            rows.append([str(number), "failed", "", "", "", ""])
            failures.append(f"sample {number}: ``{failure}``")
            continue
        rows.append([str(number), f"{found['chopped_offset_uv']:.0f}", f"{found['ripple_per_mv_model_mvpp']:.2f}",
                     f"{found['ripple_model_mvpp']:.2f}", f"{found['ripple_clock_mvpp']:.2f}",
                     f"{found['ripple_mvpp']:.2f}"])
    header = ["sample", "chopped offset at the ota input (uV)", "model ripple per mV (mV pp)", "model ripple (mV pp)",
              "transistors' ripple at the clock's harmonics (mV pp)", "transistors' ripple (mV pp)"]
    return rst_table(header, rows), failures


def sample_section(title, table, failures):
    text = [title, "-" * len(title), "", table]
    if failures:
        text += ["Samples that gave no figures:", ""] + [f"- {failure}" for failure in failures] + [""]
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.record")
    parser.add_argument("--cm", default="build/model_cm")
    parser.add_argument("--samples", default="build/model_samples")
    parser.add_argument("--samples-g50", help="samples run at 50 V/V; without it the record says that none were")
    parser.add_argument("--out", default="doc/model.rst")
    parser.add_argument("--about", default="the working tree it was run in",
                        help="which circuits and benches the runs used, for the record")
    args = parser.parse_args(argv)
    cm_table, cm_failures = cm_rows(args.cm)
    samples_table, sample_failures = sample_rows(args.samples, GAINS[0])
    rebuild = f"python3 -m model.record --cm {args.cm} --samples {args.samples}"
    rebuild += f" --samples-g50 {args.samples_g50}" * bool(args.samples_g50)
    text = ["Model against the transistors", "=" * 29, "",
            "The model bench (python3 -m model.bench, the model_bandwidth and model_bandwidth_g50 rows in CI)",
            "was run outside CI over the shunt common-mode range at every corner in both gain modes, and on",
            "mismatch samples at fast_hot, by::", "",
            "    make model-record", "",
            "which runs, for each corner C::", "",
            f"    signoff sim signoff/thumbtrim.toml model --corner C --at vcm=0.8,0.9,1.0 -j 3 --out {args.cm}/C", "",
            "(each point at 20 V/V for the model_bandwidth row and at 50 V/V for the model_bandwidth_g50 row) and::",
            "", f"    {SAMPLE_COMMAND} --out {args.samples}", ""]
    if args.samples_g50:
        text += ["The samples at 50 V/V were run by::", "",
                 f"    {SAMPLE_COMMAND} --at g50=1 --out {args.samples_g50}", ""]
    text += ["This file is written with::", "",
             f"    {rebuild} --out {args.out} --about \"{args.about}\"",
             "", f"The runs used {args.about}.",
             "The ota is extracted, and the bias, trim DAC, clock generator, gain select cell and passives are",
             "schematic. Each run's gain is the gain_mode_vv figure that it printed.", "",
             "Bandwidth over the common-mode range", "-" * 36, "",
             "The held bandwidth is the transistors' .ac of the whole macro after the filter, set against the",
             "model's. The running bandwidth is the model's alone, with the running noise gain that the bench",
             "measures at that point; the transistors' running gain at 1 MHz comes from the same bench's",
             "running transient, whose tones are scaled by 20/50 at 50 V/V so that the outputs swing alike.",
             "slow_cold and slow_cold_high_cm differ only in the common mode, so their rows coincide once it",
             "is swept.", "", cm_table]
    if cm_failures:
        text += ["Runs that gave no figures:", ""] + [f"- {failure}" for failure in cm_failures] + [""]
    text += ["", "The chopped offset is half the held output's change between the two chopper phases, referred",
             "to the ota input. The model puts it through the running loop and the filter at the clock's odd",
             "harmonics. The transistors' ripple is the running transient's first window with its mean and",
             "tones fitted out, so it also holds the clock's own charge injection, which the model leaves out,",
             "and the tones' products with each other and with the clock. Folded onto one clock period, the",
             "same window keeps the clock's harmonics alone. The ripple trim is at code 32 in these runs.", ""]
    text += sample_section("Ripple on mismatch samples at 20 V/V", samples_table, sample_failures)
    if args.samples_g50:
        table_g50, failures_g50 = sample_rows(args.samples_g50, GAINS[1])
        text += [""] + sample_section("Ripple on mismatch samples at 50 V/V", table_g50, failures_g50)
    else:
        text += ["", "No mismatch samples were run at 50 V/V for this record.", ""]
    Path(args.out).write_text("\n".join(text))
    print("\n".join(text))


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
