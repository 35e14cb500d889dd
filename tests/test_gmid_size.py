import math

import numpy as np
import pytest

from gmid.size import SizingError, describe, size
from gmid.table import AXES, QUANTITIES, Table, TableError, write

GRID = {
    "l": (0.5, 1.0),
    "w": (1.0, 20.0),
    "vsb": (0.0, 0.4),
    "vds": (0.5, 1.0),
    "vgs": tuple(round(0.1 * step, 3) for step in range(11)),
}

ID_W = 1e-6                     # A/um
CDD_W = 20e-15                  # F/um
CGG_W = 2e-15                   # F/um
GM_CGG = 2 * math.pi * 1e9      # rad/s, so fT is 1 GHz


def constant(tmp_path, id_w=ID_W, width_power=0.0, cdd_w=CDD_W, gm_cgg=GM_CGG):
    """A table where only gm/ID moves with VGS and ID/W goes as id_w W**width_power."""
    grids = np.meshgrid(*(np.array(GRID[name]) for name in AXES), indexing="ij")
    l, w, vsb, vds, vgs = grids
    ones = np.ones(l.shape)
    data = {
        "id_w": id_w * w ** width_power,
        "gm_id": np.exp(3.4 - 2.0 * vgs),
        "gm_gds": 50 * ones,
        "gm_cgg": gm_cgg * ones,
        "cdd_w": cdd_w * ones,
        "cgg_w": CGG_W * ones,
        "vth": 0.4 * ones,
        "vdsat": 0.1 * ones,
    }
    assert set(data) == set(QUANTITIES)
    path = write(tmp_path / "nfet_01v8.table", device="nfet_01v8", corner="typical",
                 temperature=27, axes=GRID, data=data, points=l.size)
    return Table.read(path)


def test_self_loading_matches_closed_form(tmp_path):
    table = constant(tmp_path)
    fu, cload, gm_id = 50e6, 1e-12, 15.0
    loading = 2 * math.pi * fu * CDD_W / (gm_id * ID_W)
    assert loading == pytest.approx(0.419, abs=1e-3)
    gm = 2 * math.pi * fu * cload / (1 - loading)

    sizing = size(table, gm_id, 1.0, fu=fu, cload=cload, vds=0.7, vsb=0.1)
    assert sizing.gm == pytest.approx(gm, rel=1e-6)
    assert sizing.id == pytest.approx(gm / gm_id, rel=1e-6)
    assert sizing.w == pytest.approx(gm / gm_id / ID_W, rel=1e-6)
    assert sizing.cdd == pytest.approx(CDD_W * sizing.w, rel=1e-6)
    assert sizing.cgg == pytest.approx(CGG_W * sizing.w, rel=1e-6)
    assert sizing.iterations > 5
    assert sizing.vgs == pytest.approx((3.4 - math.log(gm_id)) / 2.0, abs=1e-6)
    assert sizing.ft == pytest.approx(1e9, rel=1e-6)
    assert (sizing.l, sizing.vds, sizing.vsb) == (1.0, 0.7, 0.1)


def test_without_drain_capacitance_gm_is_2_pi_fu_cl(tmp_path):
    table = constant(tmp_path, cdd_w=1e-30)
    sizing = size(table, 15.0, 1.0, fu=10e6, cload=2e-12)
    assert sizing.gm == pytest.approx(2 * math.pi * 10e6 * 2e-12, rel=1e-6)


def test_given_gm(tmp_path):
    table = constant(tmp_path)
    sizing = size(table, 10.0, 0.5, gm=1e-4, f_matter=1e6)
    assert sizing.gm == 1e-4
    assert sizing.id == pytest.approx(1e-5, rel=1e-9)
    assert sizing.w == pytest.approx(10.0, rel=1e-6)


def test_width_dependent_current_density(tmp_path):
    # ID/W = a W**0.2 makes W**1.2 = gm / (gm/ID a), which the passes must reach
    table = constant(tmp_path, id_w=0.5e-6, width_power=0.2)
    gm, gm_id = 3e-5, 12.0
    width = (gm / (gm_id * 0.5e-6)) ** (1 / 1.2)
    assert 1 < width < 20
    sizing = size(table, gm_id, 1.0, gm=gm, f_matter=1e6)
    assert sizing.w == pytest.approx(width, rel=1e-5)


def test_current_density_rising_faster_than_width(tmp_path):
    # ID/W = a W**1.5: the plain passes W -> gm / (gm/ID a W**1.5) swing ever wider, so
    # only the bracket reaches W**2.5 = gm / (gm/ID a)
    table = constant(tmp_path, id_w=0.5e-6, width_power=1.5)
    gm_id = 12.0
    gm = gm_id * 0.5e-6 * 4.0 ** 2.5
    sizing = size(table, gm_id, 1.0, gm=gm, f_matter=1e6)
    assert sizing.w == pytest.approx(4.0, rel=1e-6)
    assert sizing.iterations < 100


def test_step_in_current_density_gives_the_step(tmp_path):
    # ID/W steps from 1.0 to 1.1 uA/um at 3 um, and gm/(gm/ID) = 3.15 uA has no W of its own
    grid = dict(GRID, w=(1.0, 2.9999, 3.0, 20.0))
    grids = np.meshgrid(*(np.array(grid[name]) for name in AXES), indexing="ij")
    l, w, vsb, vds, vgs = grids
    ones = np.ones(l.shape)
    data = {"id_w": np.where(w < 3, 1e-6, 1.1e-6), "gm_id": np.exp(3.4 - 2.0 * vgs),
            "gm_gds": 50 * ones, "gm_cgg": GM_CGG * ones, "cdd_w": CDD_W * ones,
            "cgg_w": CGG_W * ones, "vth": 0.4 * ones, "vdsat": 0.1 * ones}
    path = write(tmp_path / "step.table", device="nfet_01v8", corner="typical", temperature=27,
                 axes=grid, data=data, points=l.size)
    sizing = size(Table.read(path), 10.0, 1.0, gm=3.15e-5, f_matter=1e6)
    assert 2.9999 <= sizing.w <= 3.0


def test_wider_than_the_table_uses_the_widest(tmp_path):
    table = constant(tmp_path, id_w=0.5e-6, width_power=0.2)
    sizing = size(table, 12.0, 1.0, gm=1e-3, f_matter=1e6)
    assert sizing.w == pytest.approx(1e-3 / 12.0 / (0.5e-6 * 20 ** 0.2), rel=1e-6)


def test_ft_rule_rejects_a_slow_device(tmp_path):
    table = constant(tmp_path, cdd_w=1e-18)
    assert size(table, 15.0, 1.0, gm=1e-4, f_matter=99e6).ft == pytest.approx(1e9, rel=1e-6)
    with pytest.raises(SizingError, match="fT is 1000 MHz, below 10 x 101 MHz"):
        size(table, 15.0, 1.0, gm=1e-4, f_matter=101e6)
    with pytest.raises(SizingError, match="fT is 1000 MHz, below 10 x 120 MHz"):
        size(table, 15.0, 1.0, fu=120e6, cload=1e-12)


def test_self_loading_beyond_reach_fails(tmp_path):
    table = constant(tmp_path, cdd_w=100e-15)
    with pytest.raises(SizingError, match="drain capacitance alone"):
        size(table, 15.0, 1.0, fu=30e6, cload=1e-12)


def test_narrower_than_the_table_fails(tmp_path):
    table = constant(tmp_path)
    with pytest.raises(SizingError, match="narrower than the narrowest"):
        size(table, 15.0, 1.0, gm=1e-6, f_matter=1e3)


def test_outside_the_table_raises_table_error(tmp_path):
    table = constant(tmp_path)
    with pytest.raises(TableError, match="outside the swept range"):
        size(table, 15.0, 2.0, gm=1e-4, f_matter=1e6)
    with pytest.raises(TableError, match="above the largest"):
        size(table, 40.0, 1.0, gm=1e-4, f_matter=1e6)


@pytest.mark.parametrize("arguments", [
    dict(gm=1e-4, fu=1e6, cload=1e-12),
    dict(fu=1e6),
    dict(gm=1e-4),
    dict(gm=-1e-4, f_matter=1e6),
    dict(fu=1e6, cload=-1e-12),
])
def test_bad_arguments_fail(tmp_path, arguments):
    table = constant(tmp_path)
    with pytest.raises(SizingError):
        size(table, 15.0, 1.0, **arguments)


def test_describe(tmp_path):
    table = constant(tmp_path)
    line = describe("m1", size(table, 10.0, 0.5, gm=1e-4, f_matter=1e6))
    assert line.startswith("m1  W=10.00u L=0.5u gm/ID=10 ID=10.00uA")
