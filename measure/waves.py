"""Strict readers for ngspice wrdata files and whole-period averages."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class WaveError(RuntimeError):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(folder)


def read(path, names, min_rows=2):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(values)
    if len(rows) < min_rows:
        raise WaveError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in names}


def period_mean(time, value, start, period, count):
    """Mean of value over count whole periods from start, by the trapezoid rule."""
    stop = start + count * period
    if count < 1 or period <= 0:
        raise WaveError("at least one whole period is needed")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise WaveError(f"window {start:g} to {stop:g} s lies outside the run "
                        f"({time[0]:g} to {time[-1]:g} s)")
    if np.any(np.diff(time) <= 0):
        raise WaveError("time does not increase")
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    y = np.concatenate(([np.interp(start, time, value)], value[inner],
                        [np.interp(stop, time, value)]))
    if len(t) < 2 * count + 2:
        raise WaveError(f"only {len(t)} points in {count} periods")
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (stop - start))


def peak_to_peak(time, value, start, stop):
    inner = (time >= start) & (time <= stop)
    if np.count_nonzero(inner) < 4:
        raise WaveError(f"too few points between {start:g} and {stop:g} s")
    return float(np.max(value[inner]) - np.min(value[inner]))


def falling_crossing(frequency, magnitude_db, level_db):
    """First frequency where magnitude_db falls below level_db, interpolated in log f."""
    below = np.nonzero(magnitude_db < level_db)[0]
    if len(below) == 0:
        raise WaveError(f"the magnitude never falls below {level_db:.1f} dB up to {frequency[-1]:g} Hz")
    k = below[0]
    if k == 0:
        raise WaveError(f"the magnitude starts below {level_db:.1f} dB")
    fraction = (magnitude_db[k - 1] - level_db) / (magnitude_db[k - 1] - magnitude_db[k])
    logs = np.log10(frequency[[k - 1, k]])
    return float(10 ** (logs[0] + fraction * (logs[1] - logs[0])))


def figure(name, value):
    if not math.isfinite(value):
        raise WaveError(f"{name} is not finite")
    print(f"{name}={value:.6g}")


def run(main):
    """A post script's entry: a WaveError becomes a message and exit status 1."""
    try:
        main()
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
