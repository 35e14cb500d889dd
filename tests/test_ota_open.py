"""The ota's open-loop figures, from ac data of a known two-pole amplifier."""

import numpy as np
import pytest

from measure import ota_open
from measure.waves import WaveError


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def case(folder, gain, in_cm=0.9, out_cm=0.9):
    write(folder / "ota_op.txt", ["in_cm", "out_cm", "supply_ua"], [[in_cm, out_cm, 330.0]])
    frequency = np.logspace(0, 9, 361)
    values = gain(frequency)
    write(folder / "ota_ac.txt", ["frequency", "a_re", "a_im"],
          np.column_stack([frequency, values.real, values.imag]))


def two_pole(a0, p1, p2):
    return lambda f: a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def figures(text):
    return {name: float(value) for name, value in (line.split("=") for line in text.split())}


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCM", "0.9")
    return tmp_path


def test_two_pole_figures(corner, capsys):
    a0, p1, p2 = 1e5, 500.0, 20e6
    case(corner, two_pole(a0, p1, p2))
    ota_open.main()
    found = figures(capsys.readouterr().out)
    assert found["dc_gain_db"] == pytest.approx(100.0, abs=0.01)
    # the loop crosses where |A| = 1 / BETA; its margin is 90 degrees less the second pole's phase
    loop = found["loop_crossover_mhz"] * 1e6
    assert abs(two_pole(a0, p1, p2)(loop)) * ota_open.BETA == pytest.approx(1.0, rel=0.01)
    expected = 180 + np.degrees(np.angle(two_pole(a0, p1, p2)(loop)))
    assert found["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert found["ugf_mhz"] > found["loop_crossover_mhz"]
    assert found["supply_ua"] == pytest.approx(330.0)


def test_inputs_off_common_mode_fail(corner):
    case(corner, two_pole(1e5, 500.0, 20e6), in_cm=0.85)
    with pytest.raises(WaveError):
        ota_open.main()


def test_inverted_gain_fails(corner):
    case(corner, lambda f: -two_pole(1e5, 500.0, 20e6)(f))
    with pytest.raises(WaveError):
        ota_open.main()


def test_gain_that_never_falls_fails(corner):
    case(corner, lambda f: 1e3 * np.ones_like(f) + 0j)
    with pytest.raises(WaveError):
        ota_open.main()


def test_missing_ac_file_fails(corner):
    case(corner, two_pole(1e5, 500.0, 20e6))
    (corner / "ota_ac.txt").unlink()
    with pytest.raises(WaveError):
        ota_open.main()
