"""Record of the model bench outside CI: the shunt common-mode range at every corner, and
mismatch samples at fast_hot for the ripple.

    python3 -m model.record --cm build/model_cm --samples build/model_samples --out doc/model.rst
"""

import argparse
import sys
from pathlib import Path

from model.trimmed import CORNERS, rst_table
from records.write import RecordError, figures

COMMON_MODES = ("0.8", "0.9", "1.0")


def folder_figures(folder, names):
    found, failure = figures(folder / "command.log")
    if failure:
        return None, failure
    missing = [name for name in names if name not in found]
    if missing:
        return None, f"no figure {', '.join(missing)}"
    return found, None


def cm_rows(root):
    names = ("bw_mhz", "bw_model_mhz", "bw_error_pct", "running_bw_model_mhz",
             "running_gain_1mhz_vv", "running_gain_1mhz_model_vv", "running_noise_gain")
    rows, failures = [], []
    for corner in CORNERS:
        for vcm in COMMON_MODES:
            folder = Path(root) / corner / "spec" / "model" / f"{corner}_vcm_{vcm}"
            found, failure = folder_figures(folder, names)
            if failure:
                rows.append([corner, vcm, "failed", "", "", "", "", "", ""])
                failures.append(f"{corner} at {vcm} V: ``{failure}``")
                continue
            rows.append([corner, vcm, f"{found['bw_mhz']:.3f}", f"{found['bw_model_mhz']:.3f}",
                         f"{found['bw_error_pct']:.1f}", f"{found['running_bw_model_mhz']:.3f}",
                         f"{found['running_gain_1mhz_vv']:.2f}", f"{found['running_gain_1mhz_model_vv']:.2f}",
                         f"{found['running_noise_gain']:.1f}"])
    header = ["corner", "common mode (V)", "held bw (MHz)", "model held bw (MHz)", "error (%)",
              "model running bw (MHz)", "running gain at 1 MHz", "model (V/V)", "running noise gain"]
    return rst_table(header, rows), failures


def sample_rows(root):
    names = ("chopped_offset_uv", "ripple_model_mvpp", "ripple_mvpp", "ripple_per_mv_model_mvpp")
    folders = sorted((Path(root) / "spec" / "model").glob("fast_hot_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise RecordError(f"{root}: no model samples at fast_hot")
    rows, failures = [], []
    for folder in folders:
        number = folder.name.rsplit("_", 1)[1]
        found, failure = folder_figures(folder, names)
        if failure:
            rows.append([number, "failed", "", ""])
            failures.append(f"sample {number}: ``{failure}``")
            continue
        rows.append([number, f"{found['chopped_offset_uv']:.0f}", f"{found['ripple_model_mvpp']:.2f}",
                     f"{found['ripple_mvpp']:.2f}"])
    header = ["sample", "chopped offset at the ota input (uV)", "model ripple (mV pp)", "transistors' ripple (mV pp)"]
    return rst_table(header, rows), failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.record")
    parser.add_argument("--cm", default="build/model_cm")
    parser.add_argument("--samples", default="build/model_samples")
    parser.add_argument("--out", default="doc/model.rst")
    parser.add_argument("--about", default="the working tree it was run in",
                        help="which circuits and benches the runs used, for the record")
    args = parser.parse_args(argv)
    cm_table, cm_failures = cm_rows(args.cm)
    samples_table, sample_failures = sample_rows(args.samples)
    text = ["Model against the transistors", "=" * 29, "",
            "The model bench (python3 -m model.bench, the model_bandwidth row in CI) was run outside CI",
            "over the shunt common-mode range at every corner, and on mismatch samples at fast_hot, by::", "",
            "    make model-record", "",
            "which runs, for each corner C::", "",
            f"    signoff sim signoff/thumbtrim.toml model --corner C --at vcm=0.8,0.9,1.0 -j 3 --out {args.cm}/C", "",
            "and::", "",
            f"    signoff sim signoff/thumbtrim.toml model --corner fast_hot --samples 8 -j 4 --out {args.samples}", "",
            "and writes this file with::", "",
            f"    python3 -m model.record --cm {args.cm} --samples {args.samples} --out {args.out} --about \"{args.about}\"",
            "", f"The runs used {args.about}.",
            "The ota is extracted, and the bias, trim DAC, clock generator and passives are schematic.", "",
            "Bandwidth over the common-mode range", "-" * 36, "",
            "The held bandwidth is the transistors' .ac of the whole macro after the filter, set against the",
            "model's. The running bandwidth is the model's alone, with the running noise gain that the bench",
            "measures at that point; the transistors' running gain at 1 MHz comes from the same bench's",
            "running transient. slow_cold and slow_cold_high_cm differ only in the common mode, so",
            "their rows coincide once it is swept.", "", cm_table]
    if cm_failures:
        text += ["Runs that gave no figures:", ""] + [f"- {failure}" for failure in cm_failures] + [""]
    text += ["", "Ripple on mismatch samples", "-" * 26, "",
             "The chopped offset is half the held output's change between the two chopper phases, referred",
             "to the ota input. The model puts it through the running loop and the filter at the clock's odd",
             "harmonics. The transistors' ripple is the running transient's first window with its mean and",
             "tones fitted out, so it also holds the clock's own charge injection, which the model leaves out.",
             "", samples_table]
    if sample_failures:
        text += ["Samples that gave no figures:", ""] + [f"- {failure}" for failure in sample_failures] + [""]
    Path(args.out).write_text("\n".join(text))
    print("\n".join(text))


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
