import math

import numpy as np
import pytest

from gmid.igs import (MeasureError, deck, error_pct, polarity, transconductance,
                      unity_frequency)
from gmid.size import Sizing


def single_pole(gain, pole, frequency):
    return gain / (1 + 1j * frequency / pole)


def test_unity_frequency_of_a_single_pole():
    frequency = np.logspace(5, 10, 1001)
    for gain, pole in ((100.0, 1e6), (30.0, 2e6), (1000.0, 5e4 * 10)):
        fu = unity_frequency(frequency, single_pole(gain, pole, frequency))
        assert fu == pytest.approx(pole * math.sqrt(gain ** 2 - 1), rel=1e-3)


def test_unity_frequency_takes_the_first_fall():
    frequency = np.logspace(5, 10, 1001)
    response = single_pole(100.0, 1e6, frequency) * (1 + (frequency / 3e9) ** 2)
    assert unity_frequency(frequency, response) == pytest.approx(1e8, rel=2e-3)


@pytest.mark.parametrize("frequency, gain, message", [
    (np.logspace(5, 7, 21), 100 / (1 + 1j * np.logspace(5, 7, 21) / 1e6), "stays above 1"),
    (np.logspace(5, 7, 21), np.full(21, 0.5), "starts at"),
    (np.logspace(5, 7, 21), np.r_[np.full(10, 10.0), np.nan, np.full(10, 0.1)], "not finite"),
    (np.logspace(5, 7, 21), np.full(20, 10.0), "21 frequencies against 20"),
    (np.logspace(7, 5, 21), np.linspace(10, 0.1, 21), "rising"),
    (np.array([]), np.array([]), "empty"),
])
def test_unity_frequency_refuses_bad_input(frequency, gain, message):
    with pytest.raises(MeasureError, match=message):
        unity_frequency(frequency, gain)


def test_transconductance_by_central_difference():
    gate = np.array([0.599, 0.600, 0.601])
    current = 21e-6 + 3.15e-4 * (gate - 0.6) + 0.4 * (gate - 0.6) ** 2
    gm, drain = transconductance(gate, current)
    assert gm == pytest.approx(3.15e-4, rel=1e-9)
    assert drain == pytest.approx(21e-6, rel=1e-12)


@pytest.mark.parametrize("gate, current, message", [
    ([0.599, 0.6], [1e-6, 2e-6], "3 sweep points"),
    ([0.599, 0.6, 0.6015], [1e-6, 2e-6, 3e-6], "evenly"),
    ([0.601, 0.6, 0.599], [1e-6, 2e-6, 3e-6], "evenly"),
    ([0.599, 0.6, 0.601], [3e-6, 2e-6, 1e-6], "positive"),
    ([0.599, 0.6, 0.601], [1e-6, float("nan"), 3e-6], "not finite"),
])
def test_transconductance_refuses_bad_input(gate, current, message):
    with pytest.raises(MeasureError, match=message):
        transconductance(np.array(gate), np.array(current))


def test_error_is_a_magnitude_in_percent():
    assert error_pct(15.3, 15.0) == pytest.approx(2.0)
    assert error_pct(14.7, 15.0) == pytest.approx(2.0)
    assert error_pct(45e6, 50e6) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        error_pct(float("nan"), 15.0)


def test_stage_deck(tmp_path):
    sizing = Sizing(device="nfet_01v8_lvt", w=6.1, l=0.5, id=21e-6, gm=3.15e-4, gm_id=15.0,
                    ft=2.8e9, gm_gds=85.0, vgs=0.603, vds=0.9, vsb=0.0, cdd=3.9e-15,
                    cgg=1.8e-14, iterations=8)
    text = deck(sizing, tmp_path / "header.spice", 1.8, 1e-12, includes=[tmp_path / "cells.spice"])
    lines = text.splitlines()
    assert lines[0] == "intrinsic gain stage sized from the gm/ID tables"
    assert lines[1] == f".include {tmp_path / 'cells.spice'}"
    assert lines[2] == f".include {tmp_path / 'header.spice'}"
    assert "set num_threads=1" in lines
    assert "vg g 0 dc 0.603 ac 1" in lines
    assert "vs s 0 dc 0" in lines
    assert "vb b 0 dc 0" in lines
    assert "iload vdd d dc 2.1e-05" in lines
    assert "vhold hold 0 dc 0.9" in lines
    assert "cl d 0 1e-12" in lines
    device = next(line for line in lines if line.startswith("xm1 "))
    assert device.startswith("xm1 d g s b sky130_fd_pr__nfet_01v8_lvt w=6.1 l=0.5 nf=1")
    assert "ad=1.769" in device and "ps=12.78" in device
    assert "dc vg 0.602 0.604 0.001" in lines


def test_pfet_stage_deck_hangs_from_vdd(tmp_path):
    sizing = Sizing(device="pfet_01v8", w=3.7, l=0.3, id=12e-6, gm=1.2e-4, gm_id=10.0,
                    ft=1.5e9, gm_gds=40.0, vgs=1.07, vds=0.945, vsb=0.1, cdd=2e-15,
                    cgg=8e-15, iterations=6)
    lines = deck(sizing, tmp_path / "header.spice", 1.89, 1e-12).splitlines()
    # the source at vdd, the gate VSG and the drain VSD below it, the bulk VSB above it
    assert "vs vdd s dc 0" in lines
    assert "vg g 0 dc 0.82 ac 1" in lines
    assert "vhold hold 0 dc 0.945" in lines
    assert "vb b 0 dc 1.99" in lines
    assert "iload d 0 dc 1.2e-05" in lines
    assert next(line for line in lines if line.startswith("xm1 ")).startswith(
        "xm1 d g s b sky130_fd_pr__pfet_01v8 w=3.7 l=0.3 nf=1")
    assert "dc vg 0.819 0.821 0.001" in lines


def test_pfet_stage_needs_headroom(tmp_path):
    sizing = Sizing(device="pfet_01v8", w=3.7, l=0.3, id=12e-6, gm=1.2e-4, gm_id=10.0,
                    ft=1.5e9, gm_gds=40.0, vgs=1.7, vds=0.9, vsb=0.2, cdd=2e-15,
                    cgg=8e-15, iterations=6)
    with pytest.raises(MeasureError, match="do not fit"):
        deck(sizing, tmp_path / "header.spice", 1.8, 1e-12)


def test_polarity():
    assert polarity("nfet_01v8_lvt") == "n"
    assert polarity("sky130_fd_pr__pfet_01v8") == "p"
    with pytest.raises(MeasureError, match="neither"):
        polarity("res_high_po")
