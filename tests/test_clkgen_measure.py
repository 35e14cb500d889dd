import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("clkgen_measure", ROOT / "benches" / "blocks" / "clkgen_measure.py")
measure = importlib.util.module_from_spec(spec)
sys.modules["clkgen_measure"] = measure
spec.loader.exec_module(measure)

NS = 1e-9
VDD = 1.8
PERIOD = 100 * NS
START = 20 * NS
STOP = 540 * NS
LATENCY = 2 * NS


def per_edge(value, index):
    return value[index % len(value)] if isinstance(value, (list, tuple)) else value


def ramp(times, start_level, transitions, width):
    """Piecewise-linear signal through its mid-crossings, each edge width long from rail to rail."""
    points_t, points_v = [times[0]], [start_level]
    level = start_level
    for when in transitions:
        target = VDD - level
        points_t += [when - width / 2, when + width / 2]
        points_v += [level, target]
        level = target
    points_t.append(times[-1])
    points_v.append(level)
    return np.interp(times, points_t, points_v)


def synthetic(gap=1.5 * NS, overlap=1.3 * NS, offset=0.0, skew=0.0, width=0.5 * NS,
              duty=0.5, shift=0.0, current=20e-6, step=10e-12, stop=STOP):
    """clkgen waveforms with known figures, each complement lagging by skew.

    gap, overlap, offset and shift may be lists taken in turn by edge.
    """
    t = np.arange(0, stop + step / 2, step)
    edges = []
    rise = START
    while rise < stop:
        edges += [(rise, 1), (rise + duty * PERIOD, -1)]
        rise += PERIOD
    edges = [(when, direction) for when, direction in edges if when < stop]
    clk = ramp(t, 0.0, [when for when, _ in edges], 1 * NS)

    crossings = {name: [] for name in measure.OUTPUTS}
    falling = 0
    for index, (when, direction) in enumerate(edges):
        if direction < 0:
            when += per_edge(shift, falling)
            falling += 1
        old, new = ("1", "2") if direction > 0 else ("2", "1")
        ph_off = when + LATENCY
        ph_on = ph_off + per_edge(gap, index)
        centre = (ph_off + ph_on) / 2 + per_edge(offset, index)
        half = per_edge(overlap, index) / 2
        events = {"ph" + old: ph_off, "ph" + new: ph_on, "po" + new: centre - half, "po" + old: centre + half}
        for name, when in events.items():
            crossings[name].append(when)
            crossings[name + "b"].append(when + skew)

    wave = {"time": t, "v(clk)": clk, "v(vdd)": np.full_like(t, VDD), "i(vdd)": np.full_like(t, -current)}
    for name in measure.OUTPUTS:
        start_level = VDD if name in measure.HELD_HIGH else 0.0
        wave[f"v({name})"] = ramp(t, start_level, crossings[name], width)
    return wave


def write(path, wave, columns=measure.COLUMNS):
    data = np.column_stack([wave[name] for name in columns])
    lines = [" ".join(columns)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


# figures with known answers

def test_known_figures():
    figures = measure.analyse(synthetic())
    assert figures["ph_gap_min_ns"] == pytest.approx(1.5, abs=0.005)
    assert figures["ph_gap_max_ns"] == pytest.approx(1.5, abs=0.005)
    assert figures["po_overlap_min_ns"] == pytest.approx(1.3, abs=0.005)
    assert figures["po_overlap_max_ns"] == pytest.approx(1.3, abs=0.005)
    assert figures["centre_offset_ns"] == pytest.approx(0.0, abs=0.005)
    assert figures["skew_ns"] == pytest.approx(0.0, abs=0.005)
    assert figures["edge_ns"] == pytest.approx(0.4, abs=0.005)
    assert figures["clk_duty_pct"] == pytest.approx(50.0, abs=0.001)
    assert figures["duty_error_pct"] == pytest.approx(0.0, abs=0.001)
    assert figures["idd_ua"] == pytest.approx(20.0, rel=1e-6)
    assert figures["held_high_min_v"] == pytest.approx(VDD)
    assert figures["held_low_max_v"] == pytest.approx(0.0)
    assert figures["periods"] >= measure.MIN_PERIODS
    assert measure.judge(figures) == []


def test_offset_and_duty():
    figures = measure.analyse(synthetic(offset=0.3 * NS, duty=0.52, shift=40e-12))
    assert figures["centre_offset_ns"] == pytest.approx(0.3, abs=0.005)
    assert figures["clk_duty_pct"] == pytest.approx(52.0, abs=0.001)
    # 40 ps later on every falling edge lengthens phase 2 by 0.04% of the period
    assert figures["duty_error_pct"] == pytest.approx(0.04, abs=0.002)
    assert measure.judge(figures) == []


def test_duty_error_sign():
    figures = measure.analyse(synthetic(shift=-150e-12))
    assert figures["duty_error_pct"] == pytest.approx(-0.15, abs=0.002)
    assert any("duty_error_pct" in failure for failure in measure.judge(figures))


@pytest.mark.parametrize("skew", [0.3 * NS, -0.3 * NS])
def test_skew_is_charged_to_gap_and_overlap(skew):
    figures = measure.analyse(synthetic(skew=skew))
    assert figures["ph_gap_min_ns"] == pytest.approx(1.2, abs=0.005)
    assert figures["po_overlap_min_ns"] == pytest.approx(1.0, abs=0.005)
    assert figures["skew_ns"] == pytest.approx(0.3, abs=0.005)
    assert figures["centre_offset_ns"] == pytest.approx(0.0, abs=0.005)
    assert any("skew_ns" in failure for failure in measure.judge(figures))


def test_switch_rules():
    t = np.linspace(0, 10, 1001)
    gate_n = np.where(t < 3, 0.0, VDD)
    gate_p = np.where(t < 5, VDD, 0.0)
    initial, transitions = measure.switch_history(t, gate_n, gate_p, VDD / 2, "either")
    assert not initial
    assert [when for when, _ in transitions] == pytest.approx([2.995])
    initial, transitions = measure.switch_history(t, gate_n, gate_p, VDD / 2, "both")
    assert [when for when, _ in transitions] == pytest.approx([4.995])
    with pytest.raises(ValueError):
        measure.switch_history(t, gate_n, gate_p, VDD / 2, "any")


# worst value picked whatever its order

@pytest.mark.parametrize("gaps", [[1.2 * NS, 1.7 * NS], [1.7 * NS, 1.2 * NS]])
def test_gap_extremes_either_order(gaps):
    figures = measure.analyse(synthetic(gap=gaps))
    assert figures["ph_gap_min_ns"] == pytest.approx(1.2, abs=0.005)
    assert figures["ph_gap_max_ns"] == pytest.approx(1.7, abs=0.005)


@pytest.mark.parametrize("overlaps", [[1.1 * NS, 1.9 * NS], [1.9 * NS, 1.1 * NS]])
def test_overlap_extremes_either_order(overlaps):
    figures = measure.analyse(synthetic(overlap=overlaps))
    assert figures["po_overlap_min_ns"] == pytest.approx(1.1, abs=0.005)
    assert figures["po_overlap_max_ns"] == pytest.approx(1.9, abs=0.005)


@pytest.mark.parametrize("offsets", [[0.1 * NS, -0.4 * NS], [-0.4 * NS, 0.1 * NS]])
def test_centre_offset_worst_either_order(offsets):
    figures = measure.analyse(synthetic(offset=offsets))
    assert figures["centre_offset_ns"] == pytest.approx(0.4, abs=0.005)


@pytest.mark.parametrize("shifts", [[20e-12, -70e-12], [-70e-12, 20e-12]])
def test_duty_error_worst_either_order(shifts):
    figures = measure.analyse(synthetic(shift=shifts))
    assert figures["duty_error_pct"] == pytest.approx(-0.07, abs=0.002)


# violations the judge must see

def test_overlapping_input_phases_fail():
    figures = measure.analyse(synthetic(gap=-0.5 * NS))
    assert figures["ph_gap_min_ns"] == pytest.approx(-0.5, abs=0.005)
    assert any("ph_gap_min_ns" in failure for failure in measure.judge(figures))


def test_break_before_make_fails():
    figures = measure.analyse(synthetic(overlap=-0.5 * NS))
    assert figures["po_overlap_min_ns"] == pytest.approx(-0.5, abs=0.005)
    assert any("po_overlap_min_ns" in failure for failure in measure.judge(figures))


def test_wide_gap_and_slow_edges_fail():
    failures = measure.judge(measure.analyse(synthetic(gap=2.5 * NS, width=1.5 * NS)))
    assert any("ph_gap_max_ns" in failure for failure in failures)
    assert any("edge_ns" in failure for failure in failures)


def test_supply_current_limit():
    figures = measure.analyse(synthetic(current=75e-6))
    assert figures["idd_ua"] == pytest.approx(75.0, rel=1e-6)
    assert any("idd_ua" in failure for failure in measure.judge(figures))


def test_missing_figure_fails():
    figures = measure.analyse(synthetic())
    del figures["edge_ns"]
    assert any("edge_ns" in failure for failure in measure.judge(figures))


def test_wrong_held_state_fails():
    wave = synthetic()
    wave["v(ph1)"], wave["v(ph2)"] = wave["v(ph2)"].copy(), wave["v(ph1)"].copy()
    with pytest.raises(measure.MeasureError):
        measure.analyse(wave)


def test_held_level_fails():
    wave = synthetic()
    wave["v(po2)"] = wave["v(po2)"] + 0.15
    figures = measure.analyse(wave)
    assert any("held_low_max_v" in failure for failure in measure.judge(figures))


# waveforms that cannot be measured

def test_stuck_output_raises():
    wave = synthetic()
    wave["v(ph2)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        measure.analyse(wave)


def test_swapped_complement_raises():
    wave = synthetic()
    wave["v(po1)"], wave["v(po1b)"] = wave["v(po1b)"].copy(), wave["v(po1)"].copy()
    with pytest.raises(measure.MeasureError):
        measure.analyse(wave)


def test_glitch_raises():
    wave = synthetic()
    t = wave["time"]
    # ph2 pulses high in the middle of phase 1
    wave["v(ph2)"] = np.where((t > 300 * NS) & (t < 300.3 * NS), VDD, wave["v(ph2)"])
    with pytest.raises(measure.MeasureError):
        measure.analyse(wave)


def test_clock_stopped_raises():
    wave = synthetic()
    wave["v(clk)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        measure.analyse(wave)


def test_too_few_periods_raises():
    with pytest.raises(measure.MeasureError):
        measure.analyse(synthetic(stop=260 * NS))


# waveform files

def test_file_round_trip(tmp_path):
    path = write(tmp_path / "wave.txt", synthetic())
    figures = measure.analyse(measure.read_wrdata(path, stop=STOP))
    assert figures["ph_gap_min_ns"] == pytest.approx(1.5, abs=0.005)


def test_missing_file_raises(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_truncated_file_raises(tmp_path):
    path = write(tmp_path / "wave.txt", synthetic())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(measure.MeasureError, match="ends at"):
        measure.read_wrdata(path, stop=STOP)


def test_cut_line_raises(tmp_path):
    path = write(tmp_path / "wave.txt", synthetic())
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, stop=STOP)


def test_garbled_line_raises(tmp_path):
    path = write(tmp_path / "wave.txt", synthetic())
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[4] = "1.2e-0x"
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.read_wrdata(path)


def test_wrong_columns_raise(tmp_path):
    columns = list(measure.COLUMNS)
    columns[3], columns[4] = columns[4], columns[3]
    path = write(tmp_path / "wave.txt", synthetic(), columns)
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(path)


def test_non_finite_sample_raises(tmp_path):
    wave = synthetic()
    wave["v(ph1)"][300] = np.nan
    path = write(tmp_path / "wave.txt", wave)
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.read_wrdata(path)


def test_time_reversal_raises(tmp_path):
    wave = synthetic()
    wave["time"] = wave["time"].copy()
    wave["time"][200] = wave["time"][198]
    path = write(tmp_path / "wave.txt", wave)
    with pytest.raises(measure.MeasureError, match="time"):
        measure.read_wrdata(path)


# deck preparation

def test_spice_numbers():
    assert measure.spice_number("540n") == pytest.approx(540e-9)
    assert measure.spice_number("10p") == pytest.approx(10e-12)
    assert measure.spice_number("1meg") == pytest.approx(1e6)
    assert measure.spice_number("2.5e-7") == pytest.approx(2.5e-7)
    with pytest.raises(measure.MeasureError):
        measure.spice_number("fast")


def test_prepare_sets_duty_and_stop(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    deck, waveform, stop = measure.prepare(measure.DECK, header, tmp_path / "run", {"duty": "0.52"})
    text = deck.read_text()
    assert "duty=0.52" in text and "duty=0.5 " not in text
    assert f".include {header.resolve()}" in text
    assert waveform.name == "clkgen_tran.txt"
    assert stop == pytest.approx(540e-9)


def test_prepare_unknown_parameter_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(measure.MeasureError, match="no .param"):
        measure.prepare(measure.DECK, header, tmp_path / "run", {"dutty": "0.52"})


def test_unknown_corner_raises(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.write_header("nokit", tmp_path)


def test_missing_held_levels_fail():
    figures = measure.analyse(synthetic())
    del figures["held_low_max_v"]
    assert any("held" in failure for failure in measure.judge(figures))
