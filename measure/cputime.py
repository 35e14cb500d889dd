"""Time of each bench in a signoff run, summed over its corner and sample runs.

Every run is one single-threaded ngspice or Python process, so the span from its first input
file to its last output file estimates its CPU time (exact when no core is shared).
"""

import sys
from pathlib import Path

INPUTS = ("run.sp", "header.spice", "cells.spice")


class TimeError(RuntimeError):
    pass


def run_seconds(folder):
    files = [path for path in folder.rglob("*") if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.name in INPUTS and path.parent == folder]
    if not starts:
        raise TimeError(f"{folder}: no run input ({', '.join(INPUTS)})")
    return max(path.stat().st_mtime for path in files) - min(starts)


def bench_seconds(spec):
    spec = Path(spec)
    if not spec.is_dir():
        raise TimeError(f"{spec}: no such folder")
    result = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise TimeError(f"{bench}: no runs")
        result[bench.name] = (len(runs), sum(run_seconds(run) for run in runs))
    if not result:
        raise TimeError(f"{spec}: no benches")
    return result


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m measure.cputime build/signoff/NAME", file=sys.stderr)
        return 2
    try:
        times = bench_seconds(Path(argv[0]) / "spec")
    except (TimeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':16s} {'runs':>5s} {'minutes':>8s}")
    for bench, (runs, seconds) in times.items():
        print(f"{bench:16s} {runs:5d} {seconds / 60:8.2f}")
    total = sum(seconds for _, seconds in times.values())
    print(f"{'all benches':16s} {sum(runs for runs, _ in times.values()):5d} {total / 60:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
