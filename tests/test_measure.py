import math

import numpy as np
import pytest

from measure import ac, cmrr, function, gain_switch, loop, noise, startup, step
from measure.waves import WaveError, mode_gain, peak_to_peak, period_mean, read


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# reader

def test_read_columns(tmp_path):
    path = write(tmp_path / "a.txt", ["time", "v(x)"], [[0, 1], [1, 3], [2, 5]])
    data = read(path, ["time", "v(x)"])
    assert list(data["v(x)"]) == [1, 3, 5]


@pytest.mark.parametrize("text", [
    "time v(x)\n0 1\n1\n",
    "time v(x)\n0 1\n1 abc\n",
    "time v(x)\n0 1\n1 nan\n",
    "time v(y)\n0 1\n1 2\n",
    "time v(x)\n0 1\n",
    "",
])
def test_read_rejects_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        read(path, ["time", "v(x)"])


def test_read_missing_file(tmp_path):
    with pytest.raises(WaveError):
        read(tmp_path / "none.txt", ["time"])


# whole-period average

def test_period_mean_removes_ripple():
    time = np.linspace(0, 2e-6, 8001)
    value = 0.25 + 0.1 * np.sin(2 * np.pi * 10e6 * time) + 0.05 * np.sign(np.sin(2 * np.pi * 10e6 * time))
    assert period_mean(time, value, 0.5e-6, 100e-9, 10) == pytest.approx(0.25, abs=2e-4)


def test_period_mean_outside_run():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(WaveError):
        period_mean(time, time, 0.5e-6, 100e-9, 10)


def test_peak_to_peak():
    time = np.linspace(0, 1e-6, 1001)
    value = 3e-3 * np.sin(2 * np.pi * 10e6 * time)
    assert peak_to_peak(time, value, 0, 1e-6) == pytest.approx(6e-3, rel=1e-3)


# function

def levels_data(gain, offset=0.0):
    time = np.linspace(0, 4.2e-6, 16801)
    shunt = np.where(time < 1.4e-6, -0.04, np.where(time < 2.8e-6, 0.0, 0.04))
    output = gain * shunt + offset + 2e-3 * np.sin(2 * np.pi * 10e6 * time)
    return {"time": time, "v(outp)": 0.9 + output / 2, "v(outn)": 0.9 - output / 2,
            "v(sp)": 0.9 + shunt / 2, "v(sn)": 0.9 - shunt / 2, "i(vdd)": np.full_like(time, -4.2e-4)}


def test_function_gain_and_current():
    data = levels_data(19.8)
    measured = function.gain(function.levels(data))
    assert measured == pytest.approx(19.8, rel=1e-4)
    assert function.gain_error_pct(measured, 20) == pytest.approx(1.0, rel=1e-3)
    assert function.supply_current(data) == pytest.approx(4.2e-4)


def test_function_sign_of_gain():
    measured = function.gain(function.levels(levels_data(-20.0)))
    assert function.gain_error_pct(measured, 20) == pytest.approx(200, rel=1e-3)


def test_function_no_step():
    data = levels_data(20.0)
    data["v(sp)"] = np.full_like(data["time"], 0.9)
    data["v(sn)"] = np.full_like(data["time"], 0.9)
    with pytest.raises(WaveError):
        function.gain(function.levels(data))


# ac

def single_pole(f3):
    frequency = np.logspace(3, 8, 201)
    return frequency, 20 / (1 + 1j * frequency / f3)


def test_bandwidth_single_pole():
    frequency, gain = single_pole(1.5e6)
    assert ac.bandwidth(frequency, gain) == pytest.approx(1.5e6, rel=0.01)
    assert ac.gain_error_pct(gain, 20) == pytest.approx(0, abs=1e-3)


def test_bandwidth_not_reached():
    frequency, gain = single_pole(1e9)
    with pytest.raises(WaveError):
        ac.bandwidth(frequency, gain)


@pytest.mark.parametrize("values", [[0.1, 0.5, 0.3], [0.5, 0.3, 0.1]])
def test_ac_worst_either_order(values):
    assert ac.worst(values, max) == 0.5
    assert ac.worst(values, min) == 0.1


# loop

def tian_readings(gain, ro, zl):
    """Probe readings of a driver e = -gain v(y) behind ro, loaded by zl."""
    v_y = 1 / (1 + gain + ro / zl)
    v_x = v_y - 1
    node = 1 / (1 / zl + (gain + 1) / ro)
    return v_x, v_y, node / zl


def test_tian_finite_impedances():
    frequency = np.logspace(3, 9, 301)
    s = 2j * np.pi * frequency
    gain = 1e3 / ((1 + s / 2e4) * (1 + s / 5e7))
    ro, zl = 2e3, 5e3 / (1 + s * 5e3 * 1e-12)
    measured = loop.loop_gain(*tian_readings(gain, ro, zl))
    assert np.allclose(measured, gain * zl / (ro + zl), rtol=1e-9)


def two_pole_margin(p1, p2, dc):
    frequency = np.logspace(0, 10, 200001)
    s = 2j * np.pi * frequency
    gain = dc / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
    k = np.nonzero(np.abs(gain) < 1)[0][0]
    return 180 + np.degrees(np.angle(gain[k]))


def test_phase_margin_two_pole():
    frequency = np.logspace(0, 10, 401)
    s = 2j * np.pi * frequency
    gain = 1e4 / ((1 + s / (2 * np.pi * 200)) * (1 + s / (2 * np.pi * 4e6)))
    margin, crossing = loop.phase_margin(frequency, gain)
    assert margin == pytest.approx(two_pole_margin(200, 4e6, 1e4), abs=0.3)
    assert 1.5e6 < crossing < 2.5e6


def test_phase_margin_start_must_match():
    frequency = np.logspace(0, 10, 401)
    s = 2j * np.pi * frequency
    gain = 1e2 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e9)))
    margin, _ = loop.phase_margin(frequency, gain)
    assert margin == pytest.approx(two_pole_margin(1e3, 1e9, 1e2), abs=0.3)
    with pytest.raises(WaveError):
        loop.phase_margin(frequency, gain, inverted_start=True)
    inverted, _ = loop.phase_margin(frequency, -gain, inverted_start=True)
    assert inverted == pytest.approx(margin - 180, abs=0.3)
    with pytest.raises(WaveError):
        loop.phase_margin(frequency, -gain)


@pytest.mark.parametrize("common_mode, passes", [(0.90, True), (0.95, True), (1.05, False), (0.30, False)])
def test_loop_common_mode_check(tmp_path, monkeypatch, common_mode, passes):
    write(tmp_path / "loop_op.txt", ["vdd", "out_cm"], [[1.8, common_mode]])
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    if passes:
        assert loop.check_common_mode(tmp_path) == pytest.approx(common_mode)
    else:
        with pytest.raises(WaveError):
            loop.check_common_mode(tmp_path)


def test_phase_margin_no_crossover():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(WaveError):
        loop.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))
    with pytest.raises(WaveError):
        loop.phase_margin(frequency, 1e3 * np.ones_like(frequency))


def test_phase_margin_quadrature_start_fails():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(WaveError):
        loop.phase_margin(frequency, -1j * 1e3 / (1 + 1j * frequency / 1e3))


# step

def test_settling_exponential():
    time = np.linspace(0, 4e-6, 16001)
    tau = 0.1e-6
    value = np.where(time < 1.5e-6, 0.0, 0.8 * (1 - np.exp(-(time - 1.5e-6) / tau)))
    settled = step.settling_time(time, value, 1.5e-6, 0.0, 0.8)
    assert settled == pytest.approx(tau * math.log(100), rel=0.01)


def test_settling_negative_step():
    time = np.linspace(0, 4e-6, 16001)
    value = np.where(time < 1.5e-6, 0.8, 0.8 * np.exp(-(time - 1.5e-6) / 0.2e-6))
    assert step.settling_time(time, value, 1.5e-6, 0.8, 0.0) == pytest.approx(0.2e-6 * math.log(100), rel=0.01)


def test_settling_never_settles():
    time = np.linspace(0, 4e-6, 1601)
    value = np.where(time < 1.5e-6, 0.0, 0.8 + 0.1 * np.sin(2 * np.pi * 1e6 * time))
    with pytest.raises(WaveError):
        step.settling_time(time, value, 1.5e-6, 0.0, 0.8)


# startup

def test_startup_settle_time():
    time = np.linspace(0, 30e-6, 3001)
    common_mode = 0.9 * (1 - np.exp(-time / 1e-6))
    current = -4e-4 * (1 - np.exp(-time / 2e-6))
    expected = 2e-6 * math.log(1 / 0.02) - 1e-6
    assert startup.settle_time(time, common_mode, current, 1e-6) == pytest.approx(expected, rel=0.02)


def test_startup_dead_bias():
    time = np.linspace(0, 30e-6, 301)
    with pytest.raises(WaveError):
        startup.settle_time(time, np.zeros_like(time), np.zeros_like(time), 1e-6)


# noise and cmrr

def test_noise_interpolation():
    frequency = np.logspace(3, 8, 51)
    density = 30e-9 * np.sqrt(1 + 1e5 / frequency)
    assert noise.at_frequency(frequency, density, 10e6) == pytest.approx(30e-9 * math.sqrt(1.01), rel=1e-3)
    with pytest.raises(WaveError):
        noise.at_frequency(frequency, density, 1e9)


def test_cmrr():
    assert cmrr.cmrr_db(1e-3, 1e-3 + 2e-4 * 0.2) == pytest.approx(20 * math.log10(20 / 2e-4))
    assert cmrr.cmrr_db(1e-3 + 2e-4 * 0.2, 1e-3) == pytest.approx(20 * math.log10(20 / 2e-4))
    with pytest.raises(WaveError):
        cmrr.cmrr_db(1e-3, 1e-3)


def test_folding_headroom_and_swing():
    data = levels_data(20.0)
    time = data["time"]
    data["v(xdut.xcore.folda)"] = 1.30 + 0.01 * np.sin(2 * np.pi * 10e6 * time)
    data["v(xdut.xcore.foldb)"] = 1.32 + 0.02 * np.sin(2 * np.pi * 10e6 * time)
    least, swing = function.folding(data, 1.8)
    assert least == pytest.approx(1.8 - 1.34, abs=1e-4)
    assert swing == pytest.approx(0.04, rel=1e-3)
    data["v(xdut.xcore.folda)"], data["v(xdut.xcore.foldb)"] = \
        data["v(xdut.xcore.foldb)"], data["v(xdut.xcore.folda)"]
    assert function.folding(data, 1.8) == pytest.approx((least, swing))


def write_swing(folder, side, swing, gain, ro=1e3, zl=5e3):
    v_x, v_y, i_y = tian_readings(gain, ro, zl)
    frequency = [1.0, 10.0]
    write(folder / f"loop_swing_{side}_op.txt", ["out_diff"], [[swing]])
    write(folder / f"loop_swing_{side}_voltage.txt",
          ["frequency"] + [f"{n}_{p}" for n in ("vxp", "vxn", "vyp", "vyn") for p in ("re", "im")],
          [[f, v_x / 2, 0, -v_x / 2, 0, v_y / 2, 0, -v_y / 2, 0] for f in frequency])
    write(folder / f"loop_swing_{side}_current.txt",
          ["frequency", "ip_re", "ip_im", "in_re", "in_im"],
          [[f, -i_y, 0, -i_y, 0] for f in frequency])


@pytest.mark.parametrize("high, low", [(1e4, 3e4), (3e4, 1e4)])
def test_swing_gain_takes_the_smaller_side(tmp_path, high, low):
    write_swing(tmp_path, "high", 0.8, high)
    write_swing(tmp_path, "low", -0.8, low)
    assert loop.swing_gain(tmp_path) == pytest.approx(20 * np.log10(1e4 * 5 / 6), abs=1e-6)


def test_swing_gain_needs_the_swing(tmp_path):
    write_swing(tmp_path, "high", 0.8, 1e4)
    write_swing(tmp_path, "low", 0.8, 1e4)
    with pytest.raises(WaveError, match="low swing"):
        loop.swing_gain(tmp_path)


def test_swing_gain_missing_file(tmp_path):
    write_swing(tmp_path, "high", 0.8, 1e4)
    with pytest.raises(WaveError, match="no such file"):
        loop.swing_gain(tmp_path)


# dac drift

def write_dac(folder, values):
    from measure import dac_drift
    for (label, code), value in values.items():
        write(folder / f"dac_{label}_{code}.txt", ["out_diff"], [[value]])
    return dac_drift


@pytest.mark.parametrize("cold, hot", [(0.021, 0.018), (0.018, 0.021)])
def test_dac_drift_takes_the_larger_change(tmp_path, cold, hot):
    dac_drift = write_dac(tmp_path, {("cold", 0): -0.01, ("cold", 63): cold - 0.01,
                                     ("room", 0): -0.01, ("room", 63): 0.01,
                                     ("hot", 0): -0.01, ("hot", 63): hot - 0.01})
    weights = {label: dac_drift.weight(tmp_path, label) for label in dac_drift.TEMPERATURES}
    assert weights["room"] == pytest.approx(0.001)
    assert dac_drift.drift_pct(weights) == pytest.approx(10.0)


def test_dac_drift_missing_temperature(tmp_path):
    dac_drift = write_dac(tmp_path, {("room", 0): 0.0, ("room", 63): 0.02})
    with pytest.raises(WaveError, match="no such file"):
        dac_drift.weight(tmp_path, "hot")


def test_dac_drift_dead_dac(tmp_path):
    from measure import dac_drift
    with pytest.raises(WaveError, match="no weight"):
        dac_drift.drift_pct({"cold": 1e-3, "room": 0.0, "hot": 1e-3})


# gain mode

@pytest.mark.parametrize("level, text, gain", [(None, "gain 20", 20.0), ("0", "gain 20", 20.0),
                                               ("1.0", "gain 50", 50.0), ("1", "gain 50\n", 50.0)])
def test_mode_gain_follows_the_corner(tmp_path, monkeypatch, level, text, gain):
    if level is None:
        monkeypatch.delenv("SIGNOFF_G50", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_G50", level)
    (tmp_path / "gain.txt").write_text(text)
    assert mode_gain(tmp_path) == gain


@pytest.mark.parametrize("level, text", [("1", "gain 20"), ("0", "gain 50"), ("0.5", "gain 20"),
                                         ("high", "gain 50"), ("0", "gain"), ("0", "gain twenty"),
                                         ("0", "mode 20")])
def test_mode_gain_rejects_a_mismatch_or_garble(tmp_path, monkeypatch, level, text):
    monkeypatch.setenv("SIGNOFF_G50", level)
    (tmp_path / "gain.txt").write_text(text)
    with pytest.raises(WaveError):
        mode_gain(tmp_path)


def test_mode_gain_missing_file(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_G50", raising=False)
    with pytest.raises(WaveError):
        mode_gain(tmp_path)


def test_gain_error_against_either_gain():
    gain = np.array([50.5, 50.0])
    assert ac.gain_error_pct(gain, 50) == pytest.approx(1.0, rel=1e-9)
    assert ac.gain_error_pct(gain, 20) == pytest.approx(152.5, rel=1e-9)
    assert function.gain_error_pct(49.5, 50) == pytest.approx(1.0, rel=1e-9)


# gain switching

def switching_run(rise_tau=0.15e-6, fall_tau=0.2e-6, shunt=0.012, common=0.9, bump=0.0):
    time = np.arange(0, 5e-6 + 1e-10, 1e-9)
    output = np.full_like(time, 20 * shunt)
    after_rise = (time >= gain_switch.RISE_AT) & (time < gain_switch.FALL_AT)
    output[after_rise] = 50 * shunt - 30 * shunt * np.exp(-(time[after_rise] - gain_switch.RISE_AT) / rise_tau)
    after_fall = time >= gain_switch.FALL_AT
    output[after_fall] = 20 * shunt + 30 * shunt * np.exp(-(time[after_fall] - gain_switch.FALL_AT) / fall_tau)
    cm = np.full_like(time, common) + bump * np.exp(-((time - 1.2e-6) / 50e-9) ** 2)
    return time, output, np.full_like(time, shunt), cm


def test_gain_switch_settling_each_edge():
    time, output, shunt, _ = switching_run()
    result = gain_switch.levels(time, output, shunt)
    worst, rise, fall = gain_switch.settling(time, output, result)
    # 1% of an exponential step after ln(100) time constants; the fall's final value, taken 1.59 us
    # after its edge, still carries 0.04% of the step
    assert rise == pytest.approx(0.15e-6 * math.log(100), abs=2e-9)
    assert fall == pytest.approx(0.2e-6 * math.log(100), rel=0.01)
    assert worst == fall
    time, output, shunt, _ = switching_run(rise_tau=0.2e-6, fall_tau=0.15e-6)
    worst, rise, fall = gain_switch.settling(time, output, gain_switch.levels(time, output, shunt))
    assert worst == rise
    time, output, shunt, _ = switching_run(rise_tau=0.05e-6, fall_tau=0.05e-6)
    assert gain_switch.gain_error_pct(gain_switch.levels(time, output, shunt)) == pytest.approx(0, abs=1e-6)


def test_gain_switch_wrong_gain_is_seen():
    time, output, shunt, _ = switching_run()
    output = np.where((time >= gain_switch.RISE_AT) & (time < gain_switch.FALL_AT), output * 0.98, output)
    assert gain_switch.gain_error_pct(gain_switch.levels(time, output, shunt)) == pytest.approx(2, rel=1e-3)


def test_gain_switch_common_mode_excursion():
    time, _, _, common = switching_run(bump=0.05)
    assert gain_switch.common_mode_excursion(time, common) == pytest.approx(0.05, rel=1e-3)
    time, _, _, common = switching_run(bump=-0.08)
    assert gain_switch.common_mode_excursion(time, common) == pytest.approx(0.08, rel=1e-3)


def test_gain_switch_never_settles():
    time, output, shunt, _ = switching_run(rise_tau=2e-6)
    with pytest.raises(WaveError):
        gain_switch.settling(time, output, gain_switch.levels(time, output, shunt))


def test_gain_switch_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveError):
        gain_switch.main()


# loop margins at the three operating points

def write_point(folder, dm_stem, cm_stem, dm_pole, cm_pole):
    """Tian readings of a two-pole differential loop and an inverted two-pole common-mode loop."""
    frequency = np.logspace(0, 9, 271)
    s = 2j * np.pi * frequency
    ro, zl = 1e3, 5e3
    dm = 1e4 / ((1 + s / (2 * np.pi * 200)) * (1 + s / (2 * np.pi * dm_pole))) * (ro + zl) / zl
    v_x, v_y, i_y = tian_readings(dm, ro, zl)
    write(folder / f"{dm_stem}_voltage.txt",
          ["frequency"] + [f"{n}_{p}" for n in ("vxp", "vxn", "vyp", "vyn") for p in ("re", "im")],
          [[f, x.real / 2, x.imag / 2, -x.real / 2, -x.imag / 2, y.real / 2, y.imag / 2, -y.real / 2,
            -y.imag / 2] for f, x, y in zip(frequency, v_x, v_y)])
    write(folder / f"{dm_stem}_current.txt", ["frequency", "ip_re", "ip_im", "in_re", "in_im"],
          [[f, -i.real, -i.imag, -i.real, -i.imag] for f, i in zip(frequency, i_y)])
    cm = -3e2 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * cm_pole))) * (ro + zl) / zl
    v_x, v_y, i_y = tian_readings(cm, ro, zl)
    write(folder / f"{cm_stem}_voltage.txt", ["frequency", "vx_re", "vx_im", "vy_re", "vy_im"],
          [[f, x.real, x.imag, y.real, y.imag] for f, x, y in zip(frequency, v_x, v_y)])
    write(folder / f"{cm_stem}_current.txt", ["frequency", "i_re", "i_im"],
          [[f, -i.real, -i.imag] for f, i in zip(frequency, i_y)])


@pytest.mark.parametrize("poles, dm_point, cm_point", [
    ({"rest": (4e6, 8e6), "high": (2e6, 20e6), "low": (8e6, 20e6)}, "high", "rest"),
    ({"rest": (8e6, 20e6), "high": (4e6, 20e6), "low": (2e6, 8e6)}, "low", "low"),
])
def test_margins_take_the_least_point(tmp_path, poles, dm_point, cm_point):
    for point, (dm_stem, cm_stem) in loop.POINTS.items():
        write_point(tmp_path, dm_stem, cm_stem, *poles[point])
    found = loop.margins(tmp_path)
    point, (margin, _) = loop.least(found, 0)
    assert point == dm_point
    assert margin == pytest.approx(two_pole_margin(200, poles[dm_point][0], 1e4), abs=0.5)
    # a plain two-pole loop inverted reads its margin less 180, as in test_phase_margin_start_must_match
    point, (margin, _) = loop.least(found, 1)
    assert point == cm_point
    assert margin == pytest.approx(two_pole_margin(1e4, poles[cm_point][1], 3e2) - 180, abs=0.5)


def test_margins_need_every_point(tmp_path):
    for point, (dm_stem, cm_stem) in list(loop.POINTS.items())[:2]:
        write_point(tmp_path, dm_stem, cm_stem, 4e6, 8e6)
    with pytest.raises(WaveError, match="no such file"):
        loop.margins(tmp_path)
