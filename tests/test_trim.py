from pathlib import Path

import pytest

from gmid import kit
from model.offset import ModelError, OffsetModel, chopped_model, code_bits, duty_offset, running_scale, search
from runner import deck
from trim import bench

BINARY = tuple(10e-6 * 2 ** bit for bit in range(6))


def test_code_bits():
    assert code_bits(37) == [1, 0, 1, 0, 0, 1]
    with pytest.raises(ModelError):
        code_bits(64)
    with pytest.raises(ModelError):
        code_bits(-1)


def test_model_step_and_range():
    model = OffsetModel(BINARY, 0.0, 2.0)
    assert model.step() == pytest.approx(20e-6)
    assert model.range() == pytest.approx(31.5 * 20e-6)
    assert model.offset(32) == 0.0
    assert model.offset(33) == pytest.approx(20e-6)
    assert model.dac(31.5) == pytest.approx(315e-6)


def test_range_of_unequal_bits():
    lopsided = (10e-6, 20e-6, 40e-6, 80e-6, 160e-6, 400e-6)
    model = OffsetModel(lopsided, 0.0, 1.5)
    assert model.range() == pytest.approx(1.5 * 710e-6 / 2)
    flipped = OffsetModel(tuple(-weight for weight in lopsided), 0.0, 1.5)
    assert flipped.range() == pytest.approx(model.range())
    assert OffsetModel(BINARY, 0.0, 1.5).range() < model.range()


def test_weights_count():
    with pytest.raises(ModelError):
        OffsetModel(BINARY[:5], 0.0)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("untrimmed", [-430e-6, -123e-6, -7e-6, 0.0, 5e-6, 77e-6, 301e-6, 435e-6])
def test_search_leaves_half_a_step(sign, untrimmed):
    model = OffsetModel(tuple(sign * weight for weight in BINARY), untrimmed, 1.4)
    code = search(model)
    assert abs(model.offset(code)) <= 0.5 * abs(model.step()) * (1 + 1e-9)


def test_search_known_code():
    model = OffsetModel(BINARY, 5 * 10e-6 * 1.5, 1.5)
    assert search(model) == 27


@pytest.mark.parametrize("step", [210e-6, -195e-6])
@pytest.mark.parametrize("chopped", [-6.2e-3, -1.5e-3, -80e-6, 0.0, 40e-6, 2.9e-3, 6.1e-3])
def test_ripple_code_leaves_half_a_step(step, chopped):
    model = chopped_model(chopped, step)
    code = search(model)
    assert abs(model.offset(code)) <= 0.5 * abs(step) * (1 + 1e-9)
    assert model.range() == pytest.approx(31.5 * abs(step))


def test_ripple_code_known():
    # 1.5 mV of chopped offset against 0.2 mV steps: 7.5 steps down from code 32, so 24 or 25
    model = chopped_model(1.5e-3, 0.2e-3)
    assert search(model) in (24, 25)
    assert chopped_model(-1.5e-3, 0.2e-3).offset(search(chopped_model(-1.5e-3, 0.2e-3))) == pytest.approx(
        -1.5e-3 + 0.2e-3 * (search(chopped_model(-1.5e-3, 0.2e-3)) - 32))
    assert search(chopped_model(1.5e-3, -0.2e-3)) in (39, 40)


def test_duty_offset_follows_the_clock_high_phase():
    # the clock is high in the phase of V2 = Vu - Vc, so more time high pulls the offset down
    assert duty_offset(10e-6, 1.2, 100e-6, 0.503) == pytest.approx(10e-6 - 0.006 * 1.2 * 100e-6)
    assert duty_offset(10e-6, 1.2, 100e-6, 0.497) == pytest.approx(10e-6 + 0.006 * 1.2 * 100e-6)
    assert duty_offset(10e-6, 1.2, -100e-6, 0.503) == pytest.approx(10e-6 + 0.006 * 1.2 * 100e-6)
    assert duty_offset(10e-6, 1.2, 100e-6, 0.5) == 10e-6
    with pytest.raises(ModelError):
        duty_offset(0.0, 1.0, 1e-6, 1.2)


def test_code_steps_change_only_the_differing_bits():
    assert deck.code_steps(32, 0, 1.8, deck.RIPPLE_PINS) == ["alter @vr5[dc] = 0"]
    assert deck.code_steps(0, 63, 1.8, deck.RIPPLE_PINS) == [f"alter @vr{bit}[dc] = 1.8" for bit in range(6)]
    assert deck.code_steps(16, 48, 1.71, deck.OFFSET_PINS) == ["alter @vt5[dc] = 1.71"]


def test_pin_sources_drive_each_pin_through_1k():
    lines = deck.pin_sources(deck.RIPPLE_PINS, deck.code_levels(33)).splitlines()
    assert lines[0] == "vr0 rp0 0 {vdd}" and lines[1] == "vr1 rp1 0 0" and lines[5] == "vr5 rp5 0 {vdd}"
    assert lines[6:] == [f"rr{bit} rp{bit} rtrim{bit} 1k" for bit in range(6)]
    assert "vt3 t3 0 {b3*vdd}" in bench.CIRCUIT and "rr5 rp5 rtrim5 1k" in bench.CIRCUIT
    assert bench.code_params(1, 62).startswith(".param b0=1 b1=0 b2=0 b3=0 b4=0 b5=0 r0=0 r1=1 r2=1 r3=1 r4=1 r5=1 ")


def test_running_scale():
    assert running_scale(BINARY, 32, 100e-6, 40, 100e-6 + 1.4 * 80e-6) == pytest.approx(1.4)
    with pytest.raises(ModelError):
        running_scale(BINARY, 32, 0.0, 32, 1e-6)
    with pytest.raises(ModelError):
        running_scale(BINARY, 32, 0.0, 40, 10 * 80e-6)


def test_lever_code():
    assert bench.lever_code(20, 1e-4, True) == 20
    assert bench.lever_code(30, 1e-4, True) == 24
    assert bench.lever_code(33, -1e-4, True) == 40
    assert bench.lever_code(33, 1e-4, False) == 40


def test_header_at_replaces_condition():
    text = ".option seed=3\n.temp 110\n.param vdd=1.89\n.param vcm=1.0\n"
    replaced = bench.header_at(text, bench.TRIM_CONDITION)
    assert ".temp 27\n" in replaced and ".param vdd=1.8\n" in replaced and ".param vcm=0.9\n" in replaced
    assert ".option seed=3" in replaced


def test_header_at_needs_each_line():
    with pytest.raises(bench.BenchError):
        bench.header_at(".temp 27\n.param vdd=1.8\n", bench.TRIM_CONDITION)


def test_top_cells_leave_leaves(tmp_path):
    (tmp_path / "open.spice").write_text(".subckt open a b\nr1 a b 1k\n.ends open\n")
    (tmp_path / "top.spice").write_text(".include ota.spice\n.include open.spice\n.subckt top a b\nx1 a b open\n.ends top\n")
    text = deck.top_cells(tmp_path / "top.spice")
    assert ".subckt open a b" in text and "ota" not in text and ".include" not in text


def test_top_cells_missing_include(tmp_path):
    (tmp_path / "top.spice").write_text(".include nothere.spice\n")
    with pytest.raises(bench.BenchError):
        deck.top_cells(tmp_path / "top.spice")


@pytest.mark.parametrize("order", [0, 1])
def test_draws_must_match(tmp_path, order):
    sample = object.__new__(bench.Sample)
    runs = [("trim_held", (1e-3, 2e-3, 3e-3)), ("final", (1e-3, 2e-3, 3.1e-3))]
    if order:
        runs.reverse()
    sample.draws = dict(runs)
    with pytest.raises(bench.BenchError):
        sample.check_draws()
    sample.draws = {"a": (1e-3, 2e-3, 3e-3), "b": (1e-3, 2e-3, 3e-3)}
    sample.check_draws()
    sample.draws = {"a": (0.0, 0.0, 0.0), "b": (0.0, 0.0, 0.0)}
    with pytest.raises(bench.BenchError):
        sample.check_draws()


EXTRACTED = """* ota, extracted
.subckt ota vdd vss sump sumn
X0 outp pb vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=3
X7 a b vss sky130_fd_pr__res_high_po_0p69 l=42
X20 tail gp folda vss sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=8.8 as=1.2 ps=8.8 w=8.5 l=1
X42 gp ph2 sumn vss
+ sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
.ends
"""


def test_draw_devices_of_schematic_and_extracted_ota():
    root = Path(__file__).resolve().parents[1]
    first, last, pmos = bench.draw_devices((root / "cells" / "ota.spice").read_text())
    assert first.startswith("xota.xm") or first.startswith("xota.xs")
    assert first.endswith(".msky130_fd_pr__nfet_01v8_lvt") and pmos.endswith(".msky130_fd_pr__pfet_01v8")
    assert bench.draw_devices(EXTRACTED) == ("xota.x20.msky130_fd_pr__nfet_01v8_lvt",
                                             "xota.x42.msky130_fd_pr__nfet_01v8_lvt",
                                             "xota.x0.msky130_fd_pr__pfet_01v8")


@pytest.mark.parametrize("text", [EXTRACTED.replace(".subckt ota", ".subckt other"),
                                  EXTRACTED.replace("nfet_01v8_lvt", "nfet_01v8")])
def test_draw_devices_need_the_ota_and_its_models(text):
    with pytest.raises(bench.BenchError):
        bench.draw_devices(text)


def macro_sample(folder, corner, seed):
    """A trim-bench sample of the whole macro, schematic cells, with mismatch at the corner."""
    root = Path(__file__).resolve().parents[1]
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((root / "cells" / f"{cell}.spice").read_text() for cell in deck.LEAVES))
    header = folder / "header.spice"
    header.write_text(kit.header(corner, mismatch=True, seed=seed))
    return bench.Sample(header, netlist, folder)


def test_same_draw_at_trim_and_corner(tmp_path):
    sample = macro_sample(tmp_path, "fast_hot", seed=5)
    sample.simulate("trim_condition", bench.TRIM_CONDITION, bench.code_params(32), "op")
    sample.simulate("corner", bench.Condition(temp=110, vdd=1.89, vcm=1.0), bench.code_params(7, 40, duty=0.503), "op")
    sample.check_draws()
    assert sample.draws["trim_condition"] == sample.draws["corner"]


def test_carry_nonlinearity_of_an_ideal_dac():
    from trim.bench import carry_nonlinearity
    assert carry_nonlinearity(tuple(2 ** bit * 1e-6 for bit in range(6))) == pytest.approx([0] * 5, abs=1e-12)


@pytest.mark.parametrize("bit", [1, 5])
def test_carry_nonlinearity_finds_a_short_bit(bit):
    from trim.bench import carry_nonlinearity
    weights = [2 ** k * 1e-6 for k in range(6)]
    weights[bit] -= 0.5e-6
    values = carry_nonlinearity(tuple(weights))
    step = sum(weights) / 63
    assert values[bit - 1] == pytest.approx((weights[bit] - sum(weights[:bit])) / step - 1)
    assert min(values) == values[bit - 1]
    assert values[bit - 1] < -0.4


def test_carry_nonlinearity_of_a_dead_dac():
    from trim.bench import BenchError, carry_nonlinearity
    with pytest.raises(BenchError):
        carry_nonlinearity((0.0,) * 6)


NODE_VOLTAGES = """* Intermediate Transient Solution
* Circuit: thumbtrim trim: trim_op
* Recorded at simulation time: 0
.ic v(vdd) = 1.8
.ic v(t3) = 0
.ic v(trim3) = -2.6e-06
.ic v(xdut.xcore.xdac.sel0) = -4.9e-07
.ic v(xdut.xcore.xdac.rselb3) = 1.8
.ic v(xdut.xcore.xdac.xr5_0.top) = 1.1
.ic v(rp2) = 1.8
.ic v(rtrim2) = 1.79
.ic v(xdut.xcore.xota.cmo) = 0.702
.ic v(xdut.xcore.xdacbias) = 0.5
"""


def test_nodeset_leaves_out_the_code_nodes():
    lines = deck.nodeset(NODE_VOLTAGES).splitlines()
    assert lines == [".nodeset v(vdd)=1.8", ".nodeset v(xdut.xcore.xdac.xr5_0.top)=1.1",
                     ".nodeset v(xdut.xcore.xota.cmo)=0.702", ".nodeset v(xdut.xcore.xdacbias)=0.5"]


@pytest.mark.parametrize("text", ["", "* only a comment\n", ".ic v(trim0) = 0\n.ic v(t0) = 0\n",
                                  NODE_VOLTAGES + ".ic v(a) = one\n", NODE_VOLTAGES + "v(a) = 1\n",
                                  NODE_VOLTAGES.replace(".ic v(vdd) = 1.8", ".ic i(vdd) = 1.8")])
def test_nodeset_of_missing_or_garbled_voltages(text):
    with pytest.raises(bench.BenchError):
        deck.nodeset(text)


def test_starting_point_spares_the_transient_fallback(tmp_path):
    # from the starting point's nodeset, an operating point at another code converges without
    # the transient fallback
    sample = macro_sample(tmp_path, "typical", seed=3)
    sample.starting_point(bench.TRIM_CONDITION)
    text = sample.nodesets[bench.TRIM_CONDITION].read_text()
    assert "v(outp)=" in text and "v(trim5)" not in text and "v(rtrim5)" not in text
    assert ".xdac.sel" not in text and ".xdac.rsel" not in text and ".xdac.nref" in text
    before = sample.fallbacks
    sample.simulate("code_45", bench.TRIM_CONDITION, bench.code_params(45), "op")
    assert sample.fallbacks == before
    sample.check_draws()


@pytest.mark.parametrize("level, expected", [(None, (0, 20.0)), ("0", (0, 20.0)), ("0.0", (0, 20.0)),
                                             ("1", (1, 50.0)), ("1.0", (1, 50.0))])
def test_gain_mode_from_the_corner(monkeypatch, level, expected):
    if level is None:
        monkeypatch.delenv("SIGNOFF_G50", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_G50", level)
    assert deck.gain_mode() == expected


# an empty variable is a garbled level, not 20 V/V
@pytest.mark.parametrize("level", ["2", "0.5", "-1", "on", ""])
def test_gain_mode_rejects_other_levels(monkeypatch, level):
    monkeypatch.setenv("SIGNOFF_G50", level)
    with pytest.raises(deck.BenchError):
        deck.gain_mode()


def test_g50_pin_source_and_code_params():
    assert deck.g50_source(0) == "vg50 g50s 0 0\nrg50 g50s g50 1k"
    assert deck.g50_source(1) == "vg50 g50s 0 {vdd}\nrg50 g50s g50 1k"
    with pytest.raises(deck.BenchError):
        deck.g50_source(2)
    assert "vg50 g50s 0 {gain_mode*vdd}" in bench.CIRCUIT and " g50 thumbtrim" in bench.CIRCUIT
    assert bench.code_params(5, 7).endswith(" gain_mode=0")
    assert bench.code_params(5, 7, mode=1).endswith(" gain_mode=1")
    # the gain mode's nodes are left out of a nodeset as the code's are
    for node in ("g50", "g50s", "xdut.xcore.sel", "xdut.xcore.selb"):
        assert deck.CODE_NODES.fullmatch(node)
    assert not deck.CODE_NODES.fullmatch("xdut.xcore.xota.o1a")
