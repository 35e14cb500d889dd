import numpy as np
import pytest

from measure import sine
from measure.waves import WaveError

PERIOD = 100e-9


def response(frequency, gain=20.0, loop=3.2e6, damping=0.6, pole=2.2e6):
    """A second-order closed loop followed by a single-pole filter."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w0 = 2 * np.pi * loop
    return gain * w0 ** 2 / (s ** 2 + s * w0 / damping + w0 ** 2) / (1 + s / (2 * np.pi * pole))


def true_bandwidth(**kwargs):
    grid = np.linspace(1e5, 5e6, 200001)
    magnitude = np.abs(response(grid, **kwargs))
    return grid[np.argmax(magnitude < magnitude[0] / np.sqrt(2))]


def waves(ripple=0.0, offset=0.0, tones=sine.TONES, **kwargs):
    time = np.linspace(0, 5e-6, 10001)
    shunt = np.zeros_like(time)
    output = np.full_like(time, offset)
    for k, tone in enumerate(tones):
        phase = 0.7 * k
        gain = response(tone, **kwargs)
        shunt += 3e-3 * np.sin(2 * np.pi * tone * time + phase)
        output += 3e-3 * abs(gain) * np.sin(2 * np.pi * tone * time + phase + np.angle(gain))
    output += ripple * np.sign(np.sin(2 * np.pi * time / PERIOD))
    return time, output, shunt


@pytest.mark.parametrize("kwargs", [{}, {"loop": 1.5e6}, {"pole": 1.3e6, "damping": 0.8}])
def test_bandwidth_of_a_known_response(kwargs):
    time, output, shunt = waves(**kwargs)
    bw, dc, _ = sine.measure(time, output, shunt)
    assert bw == pytest.approx(true_bandwidth(**kwargs), rel=0.01)
    assert dc == pytest.approx(20.0, rel=0.01)


def test_ripple_and_offset_do_not_move_the_fit():
    time, output, shunt = waves(ripple=5e-3, offset=0.2)
    bw, _, gains = sine.measure(time, output, shunt)
    assert bw == pytest.approx(true_bandwidth(), rel=0.01)
    assert abs(gains[sine.TONES.index(1e6)]) == pytest.approx(abs(response(1e6)), rel=1e-3)


def test_inverted_output_keeps_the_magnitude():
    time, output, shunt = waves()
    bw, _, _ = sine.measure(time, -output, shunt)
    assert bw == pytest.approx(true_bandwidth(), rel=0.01)


def test_bandwidth_beyond_the_tones_fails():
    time, output, shunt = waves(loop=50e6, pole=40e6)
    with pytest.raises(WaveError, match="top tone"):
        sine.measure(time, output, shunt)


def test_bandwidth_below_the_tones_fails():
    time, output, shunt = waves(loop=0.15e6, pole=0.2e6)
    with pytest.raises(WaveError, match="lowest tone"):
        sine.measure(time, output, shunt)


def test_window_outside_the_run_fails():
    time, output, shunt = waves()
    with pytest.raises(WaveError, match="outside the run"):
        sine.measure(time[: len(time) // 2], output[: len(time) // 2], shunt[: len(time) // 2])


def test_partial_periods_fail():
    time, output, shunt = waves()
    with pytest.raises(WaveError, match="whole number"):
        sine.measure(time, output, shunt, length=3.3e-6)


def test_response_with_a_notch_is_refused():
    gains = np.abs(response(np.array(sine.TONES)))
    gains[2] *= 0.5
    with pytest.raises(WaveError, match="all-pole"):
        sine.all_pole(sine.TONES, gains)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveError, match="no such file"):
        sine.main()
    (tmp_path / "sine.txt").write_text("time v(outp) v(outn) v(sp)\n0 1 2 3\n1 1 2 3\n")
    with pytest.raises(WaveError, match="no column"):
        sine.main()
