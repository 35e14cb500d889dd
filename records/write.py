"""Record of a long run outside CI, written from signoff sim's run folders.

Every sample's figures come from its own command log. A sample without its figures is listed
as a failure with the log's last error line, never dropped.
"""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z_0-9]+)=([-+0-9.eE]+|nan|inf)\s*$")
LIMITS = {"offset_uv": 150, "offset_duty_model_uv": 150, "ripple_mvpp": 10, "offset_g50_uv": 150,
          "offset_duty_g50_model_uv": 150, "ripple_g50_mvpp": 10}


class RecordError(RuntimeError):
    pass


def figures(log):
    """Figures printed by one command run, and its last error line if it printed none."""
    if not log.is_file():
        return {}, f"no log {log}"
    found, error = {}, None
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
        elif re.match(r"^[a-z_0-9]+=", line.strip()):
            raise RecordError(f"{log}: unparsed figure line: {line.strip()}")
        elif re.search(r"\berror\b", line, re.I):
            error = line.strip()
    if not found:
        return {}, error or "no figure and no error line"
    return found, None


def samples(folder, bench):
    """(label, figures, failure) for every sample folder of one bench run, in sample order."""
    runs = sorted((folder / "spec" / bench).glob("*_sample_*"),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise RecordError(f"{folder}: no sample folders of bench {bench}")
    return [(path.name, *figures(path / "command.log")) for path in runs]


def table(rows, columns):
    """An RST simple table of the samples; failed samples are listed below it."""
    cells = [["sample"] + list(columns)]
    failures = []
    for label, found, failure in rows:
        number = label.rsplit("_", 1)[1]
        if failure:
            cells.append([number] + ["failed"] + [""] * (len(columns) - 1))
            failures.append(f"Sample {number} failed: ``{failure}``")
            continue
        cells.append([number] + [f"{found[name]:.4g}" if name in found else "missing" for name in columns])
    widths = [max(len(row[k]) for row in cells) for k in range(len(cells[0]))]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    text += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    text.append(rule)
    return "\n".join(text + ([""] + failures if failures else [])) + "\n"


def summary(rows):
    done = [found for _, found, failure in rows if not failure]
    failed = len(rows) - len(done)
    parts = [f"{len(done)} of {len(rows)} samples gave figures"]
    if failed:
        parts.append(f"{failed} failed")
    for name, limit in LIMITS.items():
        values = [found[name] for found in done if name in found]
        if values:
            over = sum(value > limit for value in values)
            parts.append(f"worst {name} {max(values):.4g} ({over} over {limit})")
    for name, label in (("code", "codes"), ("ripple_code", "ripple codes")):
        codes = [found[name] for found in done if name in found]
        if codes:
            ends = sum(code in (0, 63) for code in codes)
            parts.append(f"{label} {min(codes):.0f} to {max(codes):.0f} ({ends} at an end of the range)")
    return ", ".join(parts) + "."


def write(out, title, command, runs, bench, columns, about=None):
    lines = [title, "=" * len(title), "", "Written by records/write.py from the command logs of the runs made by::",
             "", f"    {command}", ""]
    if about:
        lines += [f"The runs used {about}.", ""]
    for label, folder in runs:
        rows = samples(Path(folder), bench)
        lines += [label, "-" * len(label), "", summary(rows), "", table(rows, columns)]
    Path(out).write_text("\n".join(lines) + "\n")


def literal(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no file {path}")
    text = path.read_text().rstrip()
    if not text:
        raise RecordError(f"{path} is empty")
    return "::\n\n" + "\n".join(f"    {line}" for line in text.splitlines()) + "\n"


def write_logs(out, title, intro, runs):
    """A record of runs given as LABEL=COMMAND=FILE: each command and what it left in FILE."""
    lines = [title, "=" * len(title), "", intro, "", "Written by records/crossings.py from the runs' output.", ""]
    for label, command, path in runs:
        lines += [label, "-" * len(label), "", "Made by::", "", f"    {command}", "", literal(path)]
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m records.write")
    parser.add_argument("out")
    parser.add_argument("--title", required=True)
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--about", help="which circuits and benches the runs used")
    parser.add_argument("--bench", default="trim")
    parser.add_argument("--columns", default="code,ripple_code,offset_untrimmed_uv,offset_uv,offset_duty_model_uv,"
                        "chopped_untrimmed_uv,chopped_residual_uv,ripple_mvpp,dac_range_uv,"
                        "ripple_dac_step_uv,dnl_worst_steps,offset_g50_uv,offset_duty_g50_model_uv,"
                        "ripple_g50_mvpp,transients")
    parser.add_argument("runs", nargs="+", help="LABEL=FOLDER, one signoff sim --out folder each")
    args = parser.parse_args(argv)
    runs = []
    for item in args.runs:
        if "=" not in item:
            parser.error(f"{item}: LABEL=FOLDER expected")
        runs.append(tuple(item.split("=", 1)))
    write(args.out, args.title, args.command, runs, args.bench, args.columns.split(","), args.about)


def run(main):
    """A writer's entry: a record error becomes a message and exit status 1."""
    try:
        main()
    except (RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run(main)
