"""ngspice's own count of the work of CI's runs, summed over the logs they leave.

Every deck that CI runs ends its control section with `rusage all`, which prints the run's total
iterations and its circuit equations. Their product is the run's work: the number of times the
matrix was loaded and solved, times its size. It does not depend on the machine's speed or load,
so a limit on it gives the same verdict on every machine. Not counted: AC and noise points, which
are not iterations; parsing and model loading; and the runs of the tests, whose folders are
temporary.

    python3 -m measure.work FOLDER... [--limit GIGA]

A folder holding spec/ is a signoff configuration's: its runs are grouped by bench, and those
under faults/ as one group, which may hold none (a layout fault is caught by LVS alone). Any
other folder is one group. An ngspice log without the counts, a bench or other folder with no
ngspice log, or a total over the limit fails.
"""

import argparse
import re
import sys
from pathlib import Path

CIRCUIT = re.compile(r"^Circuit: ", re.M)
ITERATIONS = re.compile(r"^Total iterations = (\d+)\s*$", re.M)
EQUATIONS = re.compile(r"^Circuit Equations = (\d+)\s*$", re.M)
GIGA = 1e9


class WorkError(RuntimeError):
    pass


def run_work(log):
    """Total iterations times circuit equations of one ngspice log, or None for another log."""
    text = Path(log).read_text(errors="replace")
    iterations, equations = ITERATIONS.findall(text), EQUATIONS.findall(text)
    if not CIRCUIT.search(text) and not iterations and not equations:
        return None
    if not iterations or not equations:
        raise WorkError(f"{log}: an ngspice log without its count of work (rusage all)")
    # the counts are cumulative over the run's analyses, so the last printed is the run's
    return int(iterations[-1]) * int(equations[-1])


def groups(folder):
    """{group: ([logs], whether the group may hold no ngspice run)} of one folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise WorkError(f"{folder}: no such folder")
    spec = folder / "spec"
    if not spec.is_dir():
        return {folder.name: (sorted(folder.rglob("*.log")), False)}
    found = {f"{folder.name} {bench.name}": (sorted(bench.rglob("*.log")), False)
             for bench in sorted(spec.iterdir()) if bench.is_dir()}
    faults = folder / "faults"
    if faults.is_dir():
        found[f"{folder.name} faults"] = (sorted(faults.rglob("*.log")), True)
    return found


def count(folders):
    """{group: (runs, work)} over the folders; every group but faults has an ngspice run."""
    result = {}
    for folder in folders:
        for group, (logs, may_be_empty) in groups(folder).items():
            works = [work for work in (run_work(log) for log in logs) if work is not None]
            if not works and not may_be_empty:
                raise WorkError(f"{folder}: the group {group} has no ngspice log")
            result[group] = (len(works), sum(works))
    if not result:
        raise WorkError("no ngspice runs were found")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.work", description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="folders of runs, such as build/signoff/thumbtrim")
    parser.add_argument("--limit", type=float, help="most work allowed, in 1e9 iterations times equations")
    args = parser.parse_args(argv)
    try:
        result = count(args.folders)
    except (WorkError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("work: ngspice's total iterations times circuit equations, in units of 1e9")
    print(f"{'group':28s} {'runs':>5s} {'work':>9s}")
    for group, (runs, work) in result.items():
        print(f"{group:28s} {runs:5d} {work / GIGA:9.2f}")
    total = sum(work for _, work in result.values()) / GIGA
    print(f"{'all':28s} {sum(runs for runs, _ in result.values()):5d} {total:9.2f}")
    if args.limit is None:
        return 0
    print(f"work: {total:.2f} against a limit of {args.limit:g}")
    if total > args.limit:
        print(f"error: the work of {total:.2f} is over its limit of {args.limit:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
