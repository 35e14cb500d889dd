"""Stages sized from the tables that make tables builds, checked in ngspice.

Each case sizes an intrinsic gain stage (gmid.igs) at VDS = vdd/2 and compares ngspice's
gm/ID and fu with the sizing's, against the bounds of the gmid bench's rows: 2% and 10%.
Most lengths lie between grid points below 0.5 um, where the tables used to be 5 to 50% off.
"""

import functools
import math

import pytest

from gmid import igs, kit, sweep
from gmid.size import size
from gmid.table import TableError, load

GMID_LIMIT = 2.0    # %, gmid_agreement
FU_LIMIT = 10.0     # %, fu_agreement
CLOAD = 1e-12

# corner, device, gm/ID (1/V), L (um), fu (Hz); grouped by table, which takes seconds to read
CASES = [
    ("typical", "nfet_01v8_lvt", 15.0, 0.5, 50e6),
    ("typical", "nfet_01v8_lvt", 15.0, 0.285, 50e6),
    ("typical", "nfet_01v8_lvt", 15.0, 0.325, 50e6),
    ("typical", "nfet_01v8", 12.0, 0.235, 50e6),
    ("typical", "nfet_01v8", 18.0, 0.45, 20e6),
    ("typical", "pfet_01v8", 10.0, 0.235, 20e6),
    ("typical", "pfet_01v8", 12.0, 0.45, 20e6),
    # just below the 0.18 um bin edge, where the ff models jump by 28% in ID
    ("fast_hot", "nfet_01v8", 15.0, 0.175, 50e6),
    ("fast_hot", "pfet_01v8", 10.0, 0.285, 20e6),
    ("slow_cold", "nfet_01v8_lvt", 15.0, 0.21, 50e6),
    ("slow_cold", "pfet_01v8", 8.0, 0.175, 20e6),
]


@functools.lru_cache(maxsize=1)
def table(device, corner):
    return load(device, corner)


@pytest.fixture(scope="module")
def headers(tmp_path_factory):
    folder = tmp_path_factory.mktemp("headers")
    paths = {}
    for corner in sorted({case[0] for case in CASES}):
        paths[corner] = folder / f"{corner}.spice"
        paths[corner].write_text(kit.header(corner))
    return paths


@pytest.mark.parametrize("corner, device, gm_id, length, fu", CASES,
                         ids=[f"{case[0]}-{case[1]}-L{case[3]:g}" for case in CASES])
def test_stage_agrees_with_ngspice(tmp_path, headers, corner, device, gm_id, length, fu):
    vdd = kit.corner(corner)["vdd"]
    sizing = size(table(device, corner), gm_id=gm_id, L=length, fu=fu, cload=CLOAD, vds=vdd / 2)
    stage = igs.measure(sizing, headers[corner], vdd, CLOAD, tmp_path)
    assert math.isclose(stage.vds, vdd / 2, abs_tol=1e-4)
    assert igs.error_pct(stage.gm_id, gm_id) <= GMID_LIMIT
    assert igs.error_pct(stage.fu, fu) <= FU_LIMIT


def test_cases_lie_between_grid_lengths():
    between = [case for case in CASES if case[3] not in sweep.LENGTHS]
    assert len(between) == len(CASES) - 1
    assert all(case[3] < 0.5 for case in between)
    assert {case[1] for case in between} == set(sweep.DEVICES)


def test_grid_holds_both_sides_of_each_bin_edge():
    # the models bin L at 0.15 0.18 0.25 0.5 1 2 4 and W at 0.42 0.55 1 3 5 7 um
    for edge in (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0):
        assert edge in sweep.LENGTHS
    for edge in (0.42, 0.55, 1.0, 3.0, 5.0, 7.0):
        assert edge in sweep.WIDTHS
    # the ss and ff corners jump at these, so the grid also holds the edge from below
    for edge in (0.18, 0.25, 0.5):
        assert round(edge - 1e-4, 4) in sweep.LENGTHS
    for edge in (0.55, 1.0):
        assert round(edge - 1e-4, 4) in sweep.WIDTHS


@pytest.mark.parametrize("arguments, message", [
    (dict(L=0.149, gm_id=15.0), "l=0.149 is outside the swept range"),
    (dict(L=4.01, gm_id=15.0), "l=4.01 is outside the swept range"),
    (dict(L=0.3, gm_id=15.0, w=0.41), "w=0.41 is outside the swept range"),
    (dict(L=0.3, gm_id=15.0, vds=1.81), "vds=1.81 is outside the swept range"),
    (dict(L=0.3, gm_id=15.0, vsb=0.81), "vsb=0.81 is outside the swept range"),
    (dict(L=0.3, gm_id=60.0), "above the largest"),
])
def test_real_table_refuses_outside_its_range(arguments, message):
    with pytest.raises(TableError, match=message):
        table("nfet_01v8_lvt", "typical").lookup("vgs", **arguments)
