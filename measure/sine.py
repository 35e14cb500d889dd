"""Running bandwidth after the filter from a multi-tone transient, choppers running.

Each tone's gain is the ratio of output to shunt phasors, fitted by least squares over
whole periods of every tone and of the chopping clock. The magnitudes are then fitted by an
all-pole response, 1/|H|^2 = c0 + c1 f^2 + c2 f^4 + c3 f^6, whose -3 dB point is solved.
"""

import numpy as np

from measure.waves import WaveError, figure, mode_gain, read, run, run_dir

TONES = (0.25e6, 0.5e6, 1.0e6, 1.5e6, 2.0e6, 3.0e6)
WINDOW_START = 1.0e-6
WINDOW = 4.0e-6
ORDER = 3
FIT_TOLERANCE = 0.02


def phasors(time, value, tones, start, length, points=8000):
    """Complex amplitude of each tone over [start, start + length] on a uniform grid."""
    return tone_fit(time, value, tones, start, length, points)[0]


def tone_fit(time, value, tones, start, length, points=8000):
    """The tones' phasors, and what is left on the grid once they and the mean are fitted out."""
    for tone in tones:
        cycles = length * tone
        if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
            raise WaveError(f"{length * 1e6:g} us holds {cycles:g} periods of {tone / 1e6:g} MHz, "
                            f"not a whole number")
    stop = start + length
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise WaveError(f"window {start:g} to {stop:g} s lies outside the run "
                        f"({time[0]:g} to {time[-1]:g} s)")
    if np.any(np.diff(time) <= 0):
        raise WaveError("time does not increase")
    grid = start + length * np.arange(points) / points
    sampled = np.interp(grid, time, value)
    columns = [np.ones(points)]
    for tone in tones:
        columns += [np.cos(2 * np.pi * tone * grid), np.sin(2 * np.pi * tone * grid)]
    basis = np.array(columns).T
    solution, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    found = np.array([complex(solution[1 + 2 * k], -solution[2 + 2 * k]) for k in range(len(tones))])
    return found, sampled - basis @ solution


def all_pole(frequency, magnitude, order=ORDER):
    """Coefficients c of 1/|H|^2 = sum c_k f^(2k), f in MHz, fitted relative to each point."""
    frequency = np.asarray(frequency, dtype=float) / 1e6
    magnitude = np.asarray(magnitude, dtype=float)
    if len(frequency) <= order + 1:
        raise WaveError(f"{len(frequency)} tones cannot fit an order {order} response")
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise WaveError("a tone's gain is zero or not finite")
    target = 1 / magnitude ** 2
    basis = np.array([frequency ** (2 * k) for k in range(order + 1)]).T
    weights = 1 / target
    coefficients, *_ = np.linalg.lstsq(basis * weights[:, None], target * weights, rcond=None)
    fitted = 1 / np.sqrt(basis @ coefficients)
    worst = float(np.max(np.abs(fitted / magnitude - 1)))
    if worst > FIT_TOLERANCE:
        raise WaveError(f"the all-pole fit misses a tone's gain by {worst * 100:.2g}%, so the "
                        f"response is not all-pole of order {order}")
    if coefficients[0] <= 0:
        raise WaveError("the fitted response has no positive DC gain")
    return coefficients


def bandwidth(coefficients, low, high):
    """The -3 dB frequency of the fitted response, which must lie between low and high."""
    grid = np.linspace(low, high, 20001) / 1e6
    level = sum(c * grid ** (2 * k) for k, c in enumerate(coefficients)) / coefficients[0]
    if np.any(level <= 0):
        raise WaveError("the fitted response is not finite over the tones")
    above = np.nonzero(level >= 2)[0]
    if len(above) == 0:
        raise WaveError(f"the response is still within 3 dB at {high / 1e6:g} MHz, the top tone")
    first = above[0]
    if first == 0:
        raise WaveError(f"the response is already 3 dB down at {low / 1e6:g} MHz, the lowest tone")
    a, b = level[first - 1], level[first]
    return 1e6 * float(grid[first - 1] + (2 - a) / (b - a) * (grid[first] - grid[first - 1]))


def measure(time, output, shunt, tones=TONES, start=WINDOW_START, length=WINDOW):
    gains = phasors(time, output, tones, start, length) / phasors(time, shunt, tones, start, length)
    coefficients = all_pole(tones, np.abs(gains))
    dc = 1 / np.sqrt(coefficients[0])
    return bandwidth(coefficients, min(tones), max(tones)), dc, gains


def main():
    data = read(run_dir() / "sine.txt", ["time", "v(outp)", "v(outn)", "v(sp)", "v(sn)"])
    nominal = mode_gain()
    output = data["v(outp)"] - data["v(outn)"]
    shunt = data["v(sp)"] - data["v(sn)"]
    bw, dc, gains = measure(data["time"], output, shunt)
    figure("bw_mhz", bw / 1e6)
    figure("gain_dc_vv", dc)
    one = TONES.index(1.0e6)
    figure("gain_1mhz_vv", abs(gains[one]))
    figure("gain_1mhz_db", 20 * np.log10(abs(gains[one]) / nominal))


if __name__ == "__main__":
    run(main)
