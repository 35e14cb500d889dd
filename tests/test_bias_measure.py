import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

import bias_measure as bm  # noqa: E402


def point_line(temp, vdd, unit, gm1, ib_ota=10e-6):
    # outp at code 31 and outn at 32 both sink, so ngspice reports them negative
    return (f"point {temp} {vdd} {ib_ota:g} 8.3e-07 {gm1 / 2:g} {gm1 / 2:g} "
            f"{-31 * unit:g} {-32 * unit:g} -3.9e-05")


def sweep_log(step):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for temp in bm.TEMPERATURES:
        for vdd in bm.SUPPLIES:
            unit = step(temp, vdd) * 500e-6
            lines.append(point_line(temp, vdd, unit, 500e-6))
    return "\n".join(lines) + "\n"


# ratio sweep

def test_ratio_known_answer():
    # step 10% high at 110 C and 5% low at -20 C, flat elsewhere
    def step(temp, vdd):
        return {110: 1.10, -20: 0.95}.get(temp, 1.0) * 15e-6

    rows, reference = bm.ratio_rows(bm.points(sweep_log(step), 9, 18))
    assert reference["step"] == pytest.approx(15e-6, rel=1e-4)
    assert reference["iu"] == pytest.approx(7.5e-9, rel=1e-4)
    low, high = bm.spread(rows)
    assert high["ratio"] == pytest.approx(1.10, rel=1e-4) and high["temp"] == 110
    assert low["ratio"] == pytest.approx(0.95, rel=1e-4) and low["temp"] == -20


def test_ratio_uses_one_side_gm_and_all_units():
    # a factor of 2 in gm1 or in the unit count would move the step by 2
    rows, reference = bm.ratio_rows(bm.points(sweep_log(lambda t, v: 15e-6), 9, 18))
    assert reference["gm1"] == pytest.approx(500e-6)
    assert reference["step"] == pytest.approx(15e-6, rel=1e-4)


@pytest.mark.parametrize("reverse", [False, True])
def test_spread_picks_worst_in_both_orders(reverse):
    rows = [{"ratio": 1.0, "temp": 27, "vdd": 1.8},
            {"ratio": 1.07, "temp": 110, "vdd": 1.89},
            {"ratio": 1.02, "temp": 80, "vdd": 1.89},
            {"ratio": 0.97, "temp": -20, "vdd": 1.71},
            {"ratio": 0.99, "temp": 0, "vdd": 1.71}]
    low, high = bm.spread(rows[::-1] if reverse else rows)
    assert (low["ratio"], low["temp"]) == (0.97, -20)
    assert (high["ratio"], high["temp"]) == (1.07, 110)


def test_wrong_sign_of_output_current_raises():
    text = point_line(27, 1.8, -7.5e-9, 500e-6)
    with pytest.raises(bm.MeasureError):
        bm.ratio_rows(bm.points(text, 9))


def test_missing_reference_point_raises():
    text = point_line(110, 1.8, 7.5e-9, 500e-6)
    with pytest.raises(bm.MeasureError, match="27 C"):
        bm.ratio_rows(bm.points(text, 9))


def test_log_without_points_raises():
    with pytest.raises(bm.MeasureError, match="no point lines"):
        bm.points("Doing analysis at TEMP = 27\nop simulation(s) aborted\n", 9)


def test_failed_measure_leaves_short_line_and_raises():
    # ngspice prints an empty field where a vector is missing
    text = "point 27 1.8 9.9e-06  2.7e-04 2.7e-04 -2.4e-07 -2.5e-07 -3.9e-05\n"
    with pytest.raises(bm.MeasureError, match="fields"):
        bm.points(text, 9)


def test_garbled_value_raises():
    text = point_line(27, 1.8, 7.5e-9, 500e-6).replace("8.3e-07", "8.3e-0x")
    with pytest.raises(bm.MeasureError, match="unparsed"):
        bm.points(text, 9)


def test_short_sweep_raises():
    with pytest.raises(bm.MeasureError, match="expected 18"):
        bm.points(point_line(27, 1.8, 7.5e-9, 500e-6), 9, 18)


# start-up

def ramp_wave(ramp, delay, final=10e-6, dac=0.83e-6):
    time = np.linspace(0, ramp + 20e-6, 24001)
    rise = np.clip((time - ramp - delay) / 0.2e-6, 0, 1)
    return {"time": time, "v(vdd)": np.minimum(time / ramp, 1) * 1.8,
            "i(vmota)": final * rise, "i(vmdac)": dac * rise,
            "i(voutp)": -31 * 7.7e-9 * rise, "i(voutn)": -32 * 7.7e-9 * rise}


def test_settle_known_answer():
    settle, finals = bm.startup(ramp_wave(1e-6, 3e-6), 1e-6)
    # the step ends 3.2 us after the ramp, and 99% is reached 0.198 us into the edge
    assert settle == pytest.approx(3.198e-6, abs=0.02e-6)
    assert finals["i(vmota)"] == pytest.approx(10e-6)


def test_settle_counts_from_ramp_end():
    settle, _ = bm.startup(ramp_wave(100e-6, 0.0), 100e-6)
    assert settle == pytest.approx(0.198e-6, abs=0.02e-6)


@pytest.mark.parametrize("slow", ["i(vmota)", "i(vmdac)"])
def test_settle_takes_the_slower_output(slow):
    wave = ramp_wave(1e-6, 1e-6)
    late = ramp_wave(1e-6, 6e-6)
    wave[slow] = late[slow]
    settle, _ = bm.startup(wave, 1e-6)
    assert settle == pytest.approx(6.198e-6, abs=0.02e-6)


def test_bias_stuck_at_zero_raises():
    wave = ramp_wave(1e-6, 1e-6, final=1e-9)
    with pytest.raises(bm.MeasureError, match="did not start"):
        bm.startup(wave, 1e-6)


def test_run_shorter_than_ramp_raises():
    wave = ramp_wave(1e-6, 0.0)
    with pytest.raises(bm.MeasureError):
        bm.settle_time(wave["time"], wave["i(vmota)"], start=30e-6)


def test_wrdata_with_wrong_columns_raises(tmp_path):
    path = tmp_path / "bias_tran.txt"
    path.write_text("time v(vdd)\n0 0\n1e-9 0.1\n")
    with pytest.raises(bm.MeasureError, match="columns"):
        bm.read_wrdata(path, ["time", "v(vdd)", "i(vmota)"])


def test_missing_wrdata_raises(tmp_path):
    with pytest.raises(bm.MeasureError, match="no waveform"):
        bm.read_wrdata(tmp_path / "none.txt", ["time"])


# limits

def test_judge_flags_each_side_and_missing():
    figures = {"ratio_low": 0.85, "ratio_high": 1.12, "settle_us": 4.0}
    failures = bm.judge(figures)
    assert len(failures) == 2
    assert bm.judge({"ratio_low": 0.95, "ratio_high": 1.05, "settle_us": 4.0}) == []
    assert any("settle_us was not measured" in failure
               for failure in bm.judge({"ratio_low": 0.95, "ratio_high": 1.05}))
