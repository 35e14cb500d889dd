"""The behavioural model: known loops, a known ripple, and strict reading of block-run files."""

import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from measure.loop import phase_margin
from measure.waves import WaveError
from model import bench, blocks, record
from model.loop import Macro, ModelError, Network, Ota, fit_ota, ripple_pp
from runner.deck import BenchError

ROOT = Path(__file__).resolve().parents[1]
CELL = "cw_sump sump vss 15f\ncw_outp outp vss 20f\ncw_tapp tapp vss 10f\n"


def plain_network(r_2=1e3, c_l=0.0):
    """Resistors only, 21 of noise gain, and a one-pole filter R2 CL."""
    return Network(r_line=0.0, r_in=20e3, c_it=0.0, r_f=400e3, c_f=0.0, c_s=0.0,
                   r_1=0.0, c_1=0.0, r_2=r_2, c_l=c_l, temp=27.0)


def two_pole_60(crossover):
    """An ota whose loop at beta 1/21 crosses at crossover with 60 degrees of margin."""
    f2 = crossover / math.tan(math.radians(30))
    gbw = 21 * crossover * math.sqrt(1 + (crossover / f2) ** 2)
    return Ota(a0=1e8, gbw=gbw, f2=f2)


def second_order_bandwidth(crossover, pole):
    """-3 dB of 1/(1 + s/K - f^2/(K f2)) after a pole, by bisection on its closed form."""
    f2 = crossover / math.tan(math.radians(30))
    k = crossover * math.sqrt(1 + (crossover / f2) ** 2)

    def power(f):
        return 1 / ((1 - f * f / (k * f2)) ** 2 + (f / k) ** 2) / (1 + (f / pole) ** 2)

    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if power(middle) > 0.5 else (low, middle)
    return low


def test_two_pole_loop_at_60_degrees_after_a_filter_pole():
    # the review's case: 60 degrees, 2.2 MHz filter pole, 2.08 MHz after it
    pole = 2.2e6
    crossover = 1.9079e6
    network = plain_network(r_2=1e3, c_l=1 / (2 * math.pi * pole * 1e3))
    macro = Macro(two_pole_60(crossover), network)
    f = np.logspace(-2, 9, 6001)
    margin, found = phase_margin(f, macro.loop_gain(f))
    assert margin == pytest.approx(60, abs=0.2)
    assert found == pytest.approx(crossover, rel=0.005)
    assert macro.bandwidth() == pytest.approx(second_order_bandwidth(crossover, pole), rel=0.002)
    assert macro.bandwidth() == pytest.approx(2.08e6, rel=0.005)
    # a single-pole reading (GBW/21 as the closed-loop pole) would be far lower, the review's fault
    assert macro.ota.gbw / 21 < 0.8 * 2.08e6 * 1.6


def test_running_noise_gain_lowers_the_loop_not_the_signal_gain():
    network = plain_network(r_2=1e3, c_l=1e-12)
    held = Macro(two_pole_60(2e6), network)
    running = held.running(42.0)
    assert 1 / abs(running.beta(1.0)) == pytest.approx(42.0, rel=1e-6)
    assert abs(running.response(1.0)) == pytest.approx(20.0, rel=1e-5)
    assert running.bandwidth() < 0.7 * held.bandwidth()
    with pytest.raises(ModelError):
        held.running(10.0).conductance()


def test_known_ripple_of_a_square_wave_through_one_pole():
    # a square wave of +-V through one RC pole swings 2 V tanh(T / (4 tau)) in steady state
    tau, clock, offset = 50e-9, 10e6, 1e-3
    expected = 2 * offset * math.tanh(1 / (clock * 4 * tau))
    found = ripple_pp(lambda f: 1 / (1 + 2j * math.pi * f * tau), offset, clock, harmonics=2000)
    assert found == pytest.approx(expected, rel=0.002)


def test_fit_recovers_a_two_pole_ota():
    ota = Ota(a0=2e5, gbw=60e6, f2=30e6)
    network = Network(r_line=100.0, r_in=20e3, c_it=8e-15, r_f=402e3, c_f=22e-15, c_s=340e-15,
                      r_1=6.4e3, c_1=4.1e-12, r_2=13e3, c_l=3.02e-12, temp=27.0)
    f = np.logspace(0, 9, 361)
    fitted, _ = fit_ota(f, ota.gain(f), Macro(None, network).beta)
    assert fitted.a0 == pytest.approx(ota.a0, rel=1e-4)
    assert fitted.gbw == pytest.approx(ota.gbw, rel=1e-4)
    assert fitted.f2 == pytest.approx(ota.f2, rel=1e-3)


def test_fit_refuses_a_gain_whose_first_frequency_is_past_its_first_pole():
    ota = Ota(a0=2e5, gbw=60e6, f2=30e6)
    f = np.logspace(4, 9, 201)
    with pytest.raises(ModelError, match="not positive and real"):
        fit_ota(f, ota.gain(f), lambda x: np.full_like(x, 1 / 21.0))


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def block_runs(folder, ota=Ota(a0=2e5, gbw=60e6, f2=30e6), c_ota=270e-15):
    f = np.logspace(0, 9, 361)
    a = ota.gain(f)
    y = 2j * np.pi * f * c_ota
    write_table(folder / "ota_ac.txt", ["frequency", "a_re", "a_im", "y_re", "y_im"],
                zip(f, a.real, a.imag, y.real, y.imag))
    write_table(folder / "passives_op.txt", ["vdd", "r_in", "r_1", "r_2"], [(1.8, 20e3, 6.4e3, 13e3)])
    write_table(folder / "passives_low.txt", ["frequency", "r_f", "r_o"], [(1.0, 402e3, 603e3)])
    write_table(folder / "passives_ac.txt", ["frequency", "c_it", "c_in_sum", "c_f", "c_1"],
                [(1e6, 8e-15, 17e-15, 22e-15, 4.1e-12)])
    write_table(folder / "passives_reverse.txt", ["frequency", "c_f_end", "c_o", "c_t"],
                [(1e6, 32e-15, 34e-15, 113e-15)])


def test_block_runs_give_the_network_and_the_ota(tmp_path):
    block_runs(tmp_path)
    macro, _ = blocks.macro(tmp_path, CELL, 100.0, 3e-12, 27.0)
    net = macro.network
    assert net.c_s == pytest.approx(270e-15 + 15e-15 + (17e-15 + 8e-15) + 32e-15, rel=1e-6, abs=0)
    assert net.c_l == pytest.approx(3.02e-12, abs=0)
    assert (net.r_f, net.r_o, net.c_o) == (402e3, 603e3, 34e-15)
    assert net.c_t == pytest.approx(113e-15 + 10e-15, rel=1e-9, abs=0)
    assert macro.ota.gbw == pytest.approx(60e6, rel=1e-3)


@pytest.mark.parametrize("name", ["ota_ac.txt", "passives_op.txt", "passives_low.txt", "passives_ac.txt",
                                  "passives_reverse.txt"])
def test_a_missing_block_run_file_fails(tmp_path, name):
    block_runs(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ModelError, match=name):
        blocks.macro(tmp_path, CELL, 100.0, 3e-12, 27.0)


def test_a_garbled_block_run_file_fails(tmp_path):
    block_runs(tmp_path)
    text = (tmp_path / "ota_ac.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "ota_ac.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ModelError, match="not a number"):
        blocks.macro(tmp_path, CELL, 100.0, 3e-12, 27.0)


def test_a_block_run_with_a_missing_column_fails(tmp_path):
    block_runs(tmp_path)
    write_table(tmp_path / "passives_reverse.txt", ["frequency", "c_f_end", "c_o"], [(1e6, 32e-15, 34e-15)])
    with pytest.raises(ModelError, match="no column c_t"):
        blocks.macro(tmp_path, CELL, 100.0, 3e-12, 27.0)


def test_a_resistor_far_from_its_value_fails(tmp_path):
    block_runs(tmp_path)
    write_table(tmp_path / "passives_low.txt", ["frequency", "r_f", "r_o"], [(1.0, 1e9, 603e3)])
    with pytest.raises(ModelError, match="Rf"):
        blocks.macro(tmp_path, CELL, 100.0, 3e-12, 27.0)
    for r_o in (2e7, -5e3):
        write_table(tmp_path / "passives_low.txt", ["frequency", "r_f", "r_o"], [(1.0, 402e3, r_o)])
        with pytest.raises(ModelError, match="Ro"):
            blocks.macro(tmp_path, CELL, 100.0, 3e-12, 27.0)


def test_a_garbled_string_resistance_fails(tmp_path):
    block_runs(tmp_path)
    (tmp_path / "passives_low.txt").write_text(" frequency r_f r_o\n 1.0 4.02e+05 6.03e+O5\n")
    with pytest.raises(ModelError, match="passives_low.txt:2: not a number"):
        blocks.macro(tmp_path, CELL, 100.0, 3e-12, 27.0)


@pytest.mark.parametrize("wire", ["cw_sump", "cw_tapp"])
def test_a_cell_without_its_wire_estimate_fails(tmp_path, wire):
    block_runs(tmp_path)
    cell = "\n".join(line for line in CELL.splitlines() if not line.startswith(wire))
    with pytest.raises(ModelError, match=wire):
        blocks.macro(tmp_path, cell, 100.0, 3e-12, 27.0)


def test_running_noise_gain_from_the_dac_step(tmp_path):
    period, count, windows = 100e-9, 10, (1.0e-6, 3.4e-6)
    t = np.arange(0, 4.4e-6 + 1e-12, 0.5e-9)
    step = np.where(t < 2e-6, 0.010, 0.040)
    ripple = 2e-3 * np.sign(np.sin(2 * np.pi * 10e6 * t + 0.1))
    write_table(tmp_path / "running.txt", ["time", "v(outp)", "v(outn)"], zip(t, (step + ripple) / 2, -(step + ripple) / 2))
    write_table(tmp_path / "held_code_low.txt", ["out_diff"], [(0.020,)])
    write_table(tmp_path / "held_code_high.txt", ["out_diff"], [(0.030,)])
    net = plain_network()
    gain, scale = blocks.running_noise_gain(tmp_path, net, windows, period, count)
    assert scale == pytest.approx(3.0, rel=1e-3)
    assert gain == pytest.approx(3.0 * 21.0, rel=1e-3)
    write_table(tmp_path / "held_code_high.txt", ["out_diff"], [(0.020,)])
    with pytest.raises(ModelError, match="does not move"):
        blocks.running_noise_gain(tmp_path, net, windows, period, count)


def test_ripple_trim_step_at_the_ota_input(tmp_path):
    net = plain_network()
    write_table(tmp_path / "held_ripple0.txt", ["out_diff"], [(-0.150,)])
    write_table(tmp_path / "held_ripple63.txt", ["out_diff"], [(0.139,)])
    step = blocks.ripple_trim_step(tmp_path, net)
    assert step == pytest.approx(0.289 / 63 / net.noise_gain_held(), rel=1e-9)
    write_table(tmp_path / "held_ripple0.txt", ["out_diff"], [(0.139,)])
    with pytest.raises(ModelError, match="nothing"):
        blocks.ripple_trim_step(tmp_path, net)
    (tmp_path / "held_ripple63.txt").unlink()
    with pytest.raises(ModelError, match="held_ripple63"):
        blocks.ripple_trim_step(tmp_path, net)


def string_network(r_o, c_o=0.0, c_t=0.0, c_f=0.0):
    """A line of 100 ohm and 20 kohm into a 402 kohm string with an outer section."""
    return Network(r_line=100.0, r_in=20e3, c_it=0.0, r_f=402e3, c_f=c_f, c_s=0.0, r_1=0.0, c_1=0.0,
                   r_2=0.0, c_l=0.0, temp=27.0, r_o=r_o, c_o=c_o, c_t=c_t)


def ideal(network):
    return Macro(Ota(a0=1e9, gbw=1e15, f2=1e15), network)


def test_the_outer_string_sets_50_and_the_switch_20():
    open_switch = ideal(string_network(603e3))
    closed_switch = ideal(string_network(79.0))
    assert abs(open_switch.response(1.0)) == pytest.approx(1005e3 / 20.1e3, rel=1e-6)
    assert abs(closed_switch.response(1.0)) == pytest.approx(402.079e3 / 20.1e3, rel=1e-6)
    assert open_switch.network.noise_gain_held() == pytest.approx(51.0, rel=1e-9)
    assert open_switch.gain_error_pct(50.0) < 1e-4
    assert open_switch.gain_error_pct(20.0) == pytest.approx(150.0, rel=1e-4)
    assert closed_switch.gain_error_pct(20.0) == pytest.approx(100 * 79.0 / 402e3, rel=1e-3)


def test_the_tap_capacitance_is_a_pole_of_the_transfer_and_grounds_the_tap():
    # no capacitor across either section: yf = 1/(Rf + Ro) / (1 + s Ct Rf Ro / (Rf + Ro))
    net = string_network(603e3, c_t=100e-15)
    pole = 1 / (2 * math.pi * 100e-15 * 402e3 * 603e3 / 1005e3)
    transfer = net.y_f(pole) * 1005e3
    assert abs(transfer) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(transfer)) == pytest.approx(-45.0, abs=1e-6)
    assert net.y_a(1e-3) * 1005e3 == pytest.approx(1.0, rel=1e-9)
    assert net.y_a(1e11).real * 402e3 == pytest.approx(1.0, rel=1e-4)
    # so the summing node carries the inner string alone, while little of the output comes back
    node = ideal(net).node(1e11) - net.y_in(1e11)
    assert node.real * 402e3 == pytest.approx(1.0, rel=1e-4)
    assert abs(net.y_f(1e11)) * 1005e3 < 1e-3


def test_sections_of_one_time_constant_act_as_one_string():
    net = string_network(603e3, c_o=35e-15 * 402 / 603, c_f=35e-15)
    single = replace(net, r_f=1005e3, c_f=35e-15 * 402e3 / 1005e3, r_o=0.0, c_o=0.0)
    for f in (1e5, 2e6, 3e7):
        assert net.y_f(f) == pytest.approx(single.y_f(f), rel=1e-9, abs=0)
        assert net.y_a(f) == pytest.approx(single.y_a(f), rel=1e-9, abs=0)
    assert single.y_f(2e6).imag == pytest.approx(2 * math.pi * 2e6 * 14e-15, rel=1e-9, abs=0)


def test_the_strings_noise_current():
    net = string_network(603e3, c_t=1e-12)
    assert net.noise_conductance(1e-3) * 1005e3 == pytest.approx(1.0, rel=1e-6)
    # the tap held by its capacitance: the summing node sees the inner string's noise alone
    assert net.noise_conductance(1e12) * 402e3 == pytest.approx(1.0, rel=1e-4)
    assert string_network(0.0).noise_conductance(1e6) * 402e3 == pytest.approx(1.0, rel=1e-12)


def test_running_noise_gain_at_50():
    held = ideal(string_network(603e3, c_t=100e-15))
    running = held.running(66.0)
    assert 1 / abs(running.beta(1.0)) == pytest.approx(66.0, rel=1e-6)
    assert abs(running.response(1.0)) == pytest.approx(50.0, rel=1e-6)
    assert running.conductance() == pytest.approx(15.0 / 1005e3, rel=1e-9, abs=0)


@pytest.mark.parametrize("r_o, right, wrong", [(603e3, 50.0, 20.0), (79.0, 20.0, 50.0)])
def test_a_network_of_the_other_mode_fails(r_o, right, wrong):
    net = string_network(r_o)
    assert blocks.check_gain(net, right) == pytest.approx((402e3 + r_o) / 20.1e3, rel=1e-12)
    with pytest.raises(ModelError, match=f"the gain mode is {wrong:g} V/V"):
        blocks.check_gain(net, wrong)


def test_held_output_limit_follows_the_gain():
    bench.check_rest(0.3, 50.0)
    bench.check_rest(-0.3, 50.0)
    for at_rest, gain in ((0.3, 20.0), (-0.3, 20.0), (0.6, 50.0), (-0.6, 50.0)):
        with pytest.raises(BenchError, match="working point"):
            bench.check_rest(at_rest, gain)


def test_tones_keep_the_output_swing_at_50():
    for gain, amplitude in ((20.0, "0.0015"), (50.0, "0.0006")):
        text = bench.running_circuit(1.8, bench.TONE_OUTPUT / gain)
        tones = re.findall(r"^v[pn]\d \S+ \S+ sin\(0 (\S+) ", text, re.M)
        assert sorted(tones) == sorted([amplitude, amplitude, f"-{amplitude}", f"-{amplitude}"])


def ports():
    """Port counts of every subcircuit in cells/."""
    found = {}
    for path in (ROOT / "cells").glob("*.spice"):
        text = re.sub(r"\n\+", " ", path.read_text())
        for name, rest in re.findall(r"^\.subckt\s+(\S+)\s*(.*)$", text, re.M | re.I):
            found[name.lower()] = len(rest.split())
    return found


def test_every_instance_of_the_model_decks_has_its_cells_ports():
    counts = ports()
    decks = [bench.OTA_BLOCK, bench.PASSIVES, bench.MACRO_HELD, bench.running_circuit(1.8, 1e-3)]
    instances = [line.split() for deck in decks for line in deck.splitlines() if re.match(r"x\S+\s", line)]
    assert len(instances) >= 12
    for fields in instances:
        assert len(fields) - 2 == counts[fields[-1].lower()], " ".join(fields)


@pytest.mark.parametrize("level, source", [(0, "vg50 g50s 0 0"), (1, "vg50 g50s 0 {vdd}")])
def test_every_model_deck_drives_the_g50_pin(tmp_path, monkeypatch, level, source):
    monkeypatch.setattr(bench, "top_cells", lambda: "")
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    runner = bench.Runner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, level)
    text = runner.deck("ota_block", bench.OTA_BLOCK, bench.OTA_CONTROL)
    assert f"{source}\nrg50 g50s g50 1k" in text
    assert re.search(r"^xgain vdd vss g50 sel selb ", text, re.M)
    assert re.search(r"^xota .* sel selb ota$", text, re.M)


# lumped stand-ins for the passives' cells, with known values; the switch follows g50 as the
# gain select cell's does
STANDINS = """
.subckt rin_array a b vss
r1 a b 20k
ct a b 8f
ca a vss 30f
cb b vss 25f
.ends
.subckt feedback a t b vss
r1 a t 400k
c1 a t 30f
ca a vss 20f
cta t vss 40f
r2 t b 600k
c2 t b 20f
ctb t vss 60f
cb b vss 30f
.ends
.subckt gain_select vdd vss g50 sel selb tapa outa tapb outb
bsa tapa outa i = v(tapa, outa) * (v(g50) < 0.9 ? 0.01 : 0)
bsb tapb outb i = v(tapb, outb) * (v(g50) < 0.9 ? 0.01 : 0)
.ends
.subckt ripple_filter a b vss
r1 a mid 6.4k
c1 mid vss 4.1p
r2 mid b 13k
.ends
"""


@pytest.mark.parametrize("level, r_o", [(0, 1 / (1 / 100 + 1 / 600e3)), (1, 600e3)])
def test_the_passives_deck_reads_a_known_network(tmp_path, monkeypatch, level, r_o):
    monkeypatch.setattr(bench, "top_cells", lambda: "")
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n.param vcm=0.9\n")
    (tmp_path / "cells.spice").write_text(STANDINS)
    runner = bench.Runner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, level)
    runner.simulate("passives", bench.PASSIVES, bench.PASSIVES_CONTROL, ".param out_cm = 0.85")
    f = np.logspace(0, 9, 10)
    net = blocks.network(tmp_path / "model", CELL, 100.0, 3e-12, 27.0, f, 2j * np.pi * f * 300e-15)
    assert net.c_f == pytest.approx(30e-15, rel=1e-6, abs=0)
    if level:
        assert net.r_f == pytest.approx(400e3, rel=1e-6)
        assert net.r_o == pytest.approx(r_o, rel=1e-6)
        assert net.c_o == pytest.approx(20e-15, rel=1e-6, abs=0)
        assert net.c_t == pytest.approx(40e-15 + 60e-15 + 10e-15, rel=1e-6, abs=0)
    else:
        # the on switch is folded into one string with no tap
        assert net.r_f == pytest.approx(400e3 + r_o, rel=1e-6)
        assert (net.r_o, net.c_o, net.c_t) == (0, 0, 0)
    # the ota, the wire, the input array's end and the string's end
    assert net.c_s == pytest.approx(300e-15 + 15e-15 + 25e-15 + 20e-15, rel=1e-6, abs=0)
    assert (net.r_in, net.r_1, net.r_2) == pytest.approx((20e3, 6.4e3, 13e3), rel=1e-6)


def write_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


RECORD_FIGURES = ("bw_mhz=1.7\nbw_model_mhz=1.69\nbw_error_pct=0.6\nrunning_bw_model_mhz=1.5\n"
                  "running_gain_1mhz_vv=17\nrunning_gain_1mhz_model_vv=17.1\nrunning_noise_gain=25\n")


def test_record_names_each_runs_gain(tmp_path):
    model = tmp_path / "typical" / "spec" / "model"
    write_run(model / "typical_vcm_0.9", "gain_mode_vv=20\n" + RECORD_FIGURES)
    write_run(model / "typical_g50_1_vcm_0.9", "gain_mode_vv=50\n" + RECORD_FIGURES.replace("=17\n", "=44\n"))
    # a run named for 50 V/V that ran at 20, and a 20 V/V run that printed no mode
    write_run(model / "typical_g50_1_vcm_0.8", "gain_mode_vv=20\n" + RECORD_FIGURES)
    write_run(model / "typical_vcm_0.8", RECORD_FIGURES)
    table, failures = record.cm_rows(tmp_path)
    rows = {tuple(line.split()[:3]): line.split() for line in table.splitlines() if line[:2] in ("20", "50")}
    assert rows[("20", "typical", "0.9")][7] == "17.00"
    assert rows[("50", "typical", "0.9")][7] == "44.00"
    assert rows[("50", "typical", "0.8")][3] == rows[("20", "typical", "0.8")][3] == "failed"
    assert any("typical at 0.8 V, 50 V/V" in failure and "gain_mode_vv=20" in failure for failure in failures)
    assert any("typical at 0.8 V, 20 V/V" in failure and "no figure gain_mode_vv" in failure for failure in failures)
    # every corner and common mode not run is listed too
    assert len(failures) == 2 * 4 * 3 - 2


@pytest.mark.parametrize("name, parsed", [("typical_vcm_0.8", ("typical", 20.0, "vcm_0.8")),
                                          ("slow_cold_high_cm_g50_1_vcm_1.0", ("slow_cold_high_cm", 50.0, "vcm_1.0")),
                                          ("fast_hot_g50_1.0_sample_3", ("fast_hot", 50.0, "sample_3")),
                                          ("fast_hot_sample_12", ("fast_hot", 20.0, "sample_12")),
                                          ("fast_hot_g50_2_sample_1", None), ("nokit_vcm_0.8", None)])
def test_record_reads_run_folder_names(name, parsed):
    assert record.run_name(name) == parsed


def test_record_samples_at_50_need_their_runs(tmp_path):
    model = tmp_path / "spec" / "model"
    for number, gain in ((1, 50), (2, 50), (1, 20)):
        name = f"fast_hot_g50_1.0_sample_{number}" if gain == 50 else f"fast_hot_sample_{number}"
        write_run(model / name, f"gain_mode_vv={gain}\nchopped_offset_uv={100 * number}\nripple_model_mvpp=0.5\n"
                                f"ripple_mvpp=0.7\nripple_clock_mvpp=0.6\n"
                                f"ripple_per_mv_model_mvpp={5.1 if gain == 50 else 2.7}\n")
    table, failures = record.sample_rows(tmp_path, 50.0)
    assert not failures
    assert [line.split()[:3] for line in table.splitlines()[3:5]] == [["1", "100", "5.10"], ["2", "200", "5.10"]]
    table, _ = record.sample_rows(tmp_path, 20.0)
    assert [line.split()[:3] for line in table.splitlines()[3:4]] == [["1", "100", "2.70"]]
    with pytest.raises(record.RecordError, match="no model samples"):
        record.sample_rows(tmp_path / "elsewhere", 50.0)


def test_transistors_ripple_at_the_clock_leaves_the_tones_products_out(tmp_path):
    t = np.arange(0, 4.4e-6 + 1e-12, 0.5e-9)
    shunt = sum(bench.TONE_OUTPUT / 50 * 2 * np.sin(2 * np.pi * tone * t + index)
                for index, tone in enumerate(bench.TONES))
    square = 0.1e-3 * np.sign(np.sin(2 * np.pi * 10e6 * t + 0.3))
    product = 0.3e-3 * np.cos(2 * np.pi * 3e6 * t)
    output = 50 * shunt + square + product
    write_table(tmp_path / "running.txt", ["time", "v(outp)", "v(outn)", "v(sp)", "v(sn)"],
                zip(t, output / 2 + 0.9, 0.9 - output / 2, shunt / 2 + 0.9, 0.9 - shunt / 2))
    gain, ripple, ripple_clock = bench.transistors_running(tmp_path)
    assert gain == pytest.approx(50.0, rel=1e-6)
    assert ripple_clock == pytest.approx(0.2e-3, rel=1e-3)
    assert ripple > 0.2e-3 + 0.4e-3
    write_table(tmp_path / "running.txt", ["time", "v(outp)", "v(outn)", "v(sp)"],
                zip(t, output / 2, -output / 2, shunt / 2))
    with pytest.raises(WaveError, match="no column v\\(sn\\)"):
        bench.transistors_running(tmp_path)


def test_the_outer_capacitance_is_held_below_its_sections_conductance(tmp_path):
    block_runs(tmp_path)
    write_table(tmp_path / "passives_low.txt", ["frequency", "r_f", "r_o"], [(1.0, 402e3, 603e3)])
    write_table(tmp_path / "passives_reverse.txt", ["frequency", "c_f_end", "c_o", "c_t"],
                [(1e6, 32e-15, 300e-15, 113e-15)])
    with pytest.raises(ModelError, match="Co = 3e-13"):
        blocks.network(tmp_path, CELL, 100.0, 3e-12, 27.0, *blocks.ota_run(tmp_path)[::2])


# the on switch reads a few hundred ohm of either sign from the split of one drop, as at ss and
# -20 C with the ota extracted (-58 ohm); its capacitances are not read
@pytest.mark.parametrize("r_o", [79.0, -58.4, 3000.0])
def test_an_on_switch_is_folded_into_one_string(tmp_path, r_o):
    block_runs(tmp_path)
    write_table(tmp_path / "passives_low.txt", ["frequency", "r_f", "r_o"], [(1.0, 402e3, r_o)])
    write_table(tmp_path / "passives_reverse.txt", ["frequency", "c_f_end", "c_o", "c_t"],
                [(1e6, 32e-15, 300e-15, -5e-15)])
    net = blocks.network(tmp_path, CELL, 100.0, 3e-12, 27.0, *blocks.ota_run(tmp_path)[::2])
    assert net.r_f == pytest.approx(402e3 + r_o, rel=1e-12)
    assert (net.r_o, net.c_o, net.c_t) == (0, 0, 0)
    assert net.y_f(1e6) == net.y_1(1e6)
