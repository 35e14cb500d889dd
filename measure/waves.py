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


GAINS = {0: 20.0, 1: 50.0}


def g50_level():
    """The g50 level that signoff gives the run, 0 when it gives none."""
    text = os.environ.get("SIGNOFF_G50", "0")
    try:
        level = float(text)
    except ValueError:
        raise WaveError(f"SIGNOFF_G50 is not a number: {text!r}") from None
    if level not in GAINS:
        raise WaveError(f"SIGNOFF_G50 is {level:g}, not 0 or 1")
    return int(level)


def mode_gain(folder=None):
    """The gain a deck ran at, from its gain.txt, checked against the corner's g50."""
    expected = GAINS[g50_level()]
    path = Path(folder or run_dir()) / "gain.txt"
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    fields = path.read_text().split()
    if len(fields) != 2 or fields[0] != "gain":
        raise WaveError(f"{path}: expected 'gain N', read {' '.join(fields)!r}")
    try:
        gain = float(fields[1])
    except ValueError:
        raise WaveError(f"{path}: not a number: {fields[1]!r}") from None
    if gain != expected:
        raise WaveError(f"{path}: the deck ran at {gain:g} V/V, the corner asks for {expected:g} V/V")
    return gain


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
