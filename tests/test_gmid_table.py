import math

import numpy as np
import pytest

from gmid.table import AXES, QUANTITIES, Table, TableError, load, table_path, write

# unequal axis lengths and coefficients, so a swapped axis or a factor of 2 shows
GRID = {
    "l": (0.5, 1.0, 2.0),
    "w": (1.0, 4.0),
    "vsb": (0.0, 0.4),
    "vds": (0.3, 0.9, 1.5),
    "vgs": tuple(round(0.1 * step, 3) for step in range(11)),
}

# log(quantity) = constant + vgs, vds, vsb, ln L, ln W terms (vth and vdsat are linear)
COEFFICIENTS = {
    "id_w": (-14.0, 8.0, 0.5, -1.0, -1.2, 0.3),
    "gm_id": (3.4, -2.0, 0.1, -0.2, 0.15, -0.05),
    "gm_gds": (4.0, 0.3, 0.8, 0.1, 0.9, 0.02),
    "gm_cgg": (22.0, 1.5, 0.05, 0.2, -1.9, 0.01),
    "cdd_w": (-34.0, 0.05, -0.3, -0.25, 0.1, -0.1),
    "cgg_w": (-33.0, 0.4, -0.05, 0.02, 1.0, 0.05),
    "vth": (0.45, 0.0, -0.03, 0.12, 0.02, -0.01),
    "vdsat": (0.05, 0.6, 0.01, -0.02, 0.03, 0.0),
}
LINEAR = ("vth", "vdsat")


def exact(quantity, l, w, vsb, vds, vgs):
    c0, cg, cd, cb, cl, cw = COEFFICIENTS[quantity]
    value = c0 + cg * vgs + cd * vds + cb * vsb + cl * math.log(l) + cw * math.log(w)
    return value if quantity in LINEAR else math.exp(value)


def exact_vgs(gm_id, l, w, vsb, vds):
    c0, cg, cd, cb, cl, cw = COEFFICIENTS["gm_id"]
    rest = c0 + cd * vds + cb * vsb + cl * math.log(l) + cw * math.log(w)
    return (math.log(gm_id) - rest) / cg


def synthetic(path, device="nfet_01v8_lvt", corner="typical"):
    grids = np.meshgrid(*(np.array(GRID[name]) for name in AXES), indexing="ij")
    l, w, vsb, vds, vgs = grids
    data = {}
    for quantity in QUANTITIES:
        c0, cg, cd, cb, cl, cw = COEFFICIENTS[quantity]
        value = c0 + cg * vgs + cd * vds + cb * vsb + cl * np.log(l) + cw * np.log(w)
        data[quantity] = value if quantity in LINEAR else np.exp(value)
    return write(path, device=device, corner=corner, temperature=27, axes=GRID, data=data,
                 points=l.size)


@pytest.fixture
def table_file(tmp_path):
    return synthetic(tmp_path / "nfet_01v8_lvt.table")


@pytest.fixture
def table(table_file):
    return Table.read(table_file)


def test_grid_point(table):
    for quantity in QUANTITIES:
        found = table.lookup(quantity, 1.0, vgs=0.5, vds=0.9, vsb=0.4, w=4.0)
        assert found == pytest.approx(exact(quantity, 1.0, 4.0, 0.4, 0.9, 0.5), rel=1e-6)


@pytest.mark.parametrize("point", [(0.7, 1.8, 0.13, 0.47, 0.333), (1.6, 3.1, 0.31, 1.21, 0.88),
                                   (0.5, 1.0, 0.0, 0.3, 0.0), (2.0, 4.0, 0.4, 1.5, 1.0)])
def test_between_grid_points(table, point):
    l, w, vsb, vds, vgs = point
    for quantity in QUANTITIES:
        found = table.lookup(quantity, l, vgs=vgs, vds=vds, vsb=vsb, w=w)
        assert found == pytest.approx(exact(quantity, l, w, vsb, vds, vgs), rel=1e-6, abs=1e-9)


def test_axes_are_not_swapped(table):
    base = table.lookup("id_w", 1.0, vgs=0.5, vds=0.9, vsb=0.0, w=1.0)
    assert table.lookup("id_w", 1.0, vgs=0.6, vds=0.9, vsb=0.0, w=1.0) / base == \
        pytest.approx(math.exp(0.8), rel=1e-6)
    assert table.lookup("id_w", 1.0, vgs=0.5, vds=1.5, vsb=0.0, w=1.0) / base == \
        pytest.approx(math.exp(0.3), rel=1e-6)
    assert table.lookup("id_w", 1.0, vgs=0.5, vds=0.9, vsb=0.4, w=1.0) / base == \
        pytest.approx(math.exp(-0.4), rel=1e-6)
    assert table.lookup("id_w", 2.0, vgs=0.5, vds=0.9, vsb=0.0, w=1.0) / base == \
        pytest.approx(2 ** -1.2, rel=1e-6)
    assert table.lookup("id_w", 1.0, vgs=0.5, vds=0.9, vsb=0.0, w=4.0) / base == \
        pytest.approx(4 ** 0.3, rel=1e-6)


def test_width_defaults_to_widest(table):
    assert table.lookup("id_w", 1.0, vgs=0.5) == \
        pytest.approx(exact("id_w", 1.0, 4.0, 0.0, 0.9, 0.5), rel=1e-6)


@pytest.mark.parametrize("gm_id", [25.0, 15.0, 9.7, 5.0])
def test_inverse_lookup_by_gm_id(table, gm_id):
    l, w, vsb, vds = 0.8, 2.5, 0.2, 0.6
    vgs = exact_vgs(gm_id, l, w, vsb, vds)
    assert 0 < vgs < 1
    assert table.lookup("vgs", l, gm_id=gm_id, vds=vds, vsb=vsb, w=w) == pytest.approx(vgs, abs=1e-6)
    assert table.lookup("id_w", l, gm_id=gm_id, vds=vds, vsb=vsb, w=w) == \
        pytest.approx(exact("id_w", l, w, vsb, vds, vgs), rel=1e-5)
    assert table.lookup("gm_id", l, gm_id=gm_id, vds=vds, vsb=vsb, w=w) == pytest.approx(gm_id, rel=1e-9)


def test_round_trip(table):
    assert table.device == "nfet_01v8_lvt"
    assert table.corner == "typical"
    assert table.temperature == 27
    assert table.widest == 4.0
    for name in AXES:
        assert tuple(table.axes[name]) == GRID[name]


def test_load_by_name(tmp_path):
    synthetic(table_path("nfet_01v8_lvt", "typical", tmp_path))
    assert load("nfet_01v8_lvt", "typical", root=tmp_path).device == "nfet_01v8_lvt"
    with pytest.raises(TableError, match="python3 -m gmid.sweep"):
        load("pfet_01v8", "typical", root=tmp_path)


def test_load_checks_device_and_corner(tmp_path):
    synthetic(table_path("pfet_01v8", "typical", tmp_path), device="nfet_01v8")
    with pytest.raises(TableError, match="holds device nfet_01v8"):
        load("pfet_01v8", "typical", root=tmp_path)
    synthetic(table_path("pfet_01v8", "fast_hot", tmp_path), device="pfet_01v8", corner="typical")
    with pytest.raises(TableError, match="holds corner typical"):
        load("pfet_01v8", "fast_hot", root=tmp_path)


@pytest.mark.parametrize("arguments, axis", [
    (dict(L=0.45, vgs=0.5), "l"),
    (dict(L=2.2, vgs=0.5), "l"),
    (dict(L=1.0, vgs=0.5, w=0.9), "w"),
    (dict(L=1.0, vgs=0.5, w=4.5), "w"),
    (dict(L=1.0, vgs=0.5, vsb=-0.05), "vsb"),
    (dict(L=1.0, vgs=0.5, vsb=0.5), "vsb"),
    (dict(L=1.0, vgs=0.5, vds=0.2), "vds"),
    (dict(L=1.0, vgs=0.5, vds=1.6), "vds"),
    (dict(L=1.0, vgs=-0.01), "vgs"),
    (dict(L=1.0, vgs=1.05), "vgs"),
    (dict(L=float("nan"), vgs=0.5), "l"),
])
def test_outside_range_raises(table, arguments, axis):
    with pytest.raises(TableError, match=f"{axis}=.* outside the swept range"):
        table.lookup("id_w", **arguments)


@pytest.mark.parametrize("gm_id, message", [(40.0, "above the largest"), (3.0, "below the smallest"),
                                            (0.0, "positive"), (float("nan"), "positive")])
def test_gm_id_outside_range_raises(table, gm_id, message):
    with pytest.raises(TableError, match=message):
        table.lookup("vgs", 1.0, gm_id=gm_id)


def test_bad_requests_raise(table):
    with pytest.raises(TableError, match="unknown quantity"):
        table.lookup("gm_w", 1.0, vgs=0.5)
    with pytest.raises(TableError, match="exactly one"):
        table.lookup("id_w", 1.0, vgs=0.5, gm_id=10.0)
    with pytest.raises(TableError, match="exactly one"):
        table.lookup("id_w", 1.0)


def rewrite(path, change):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(change(lines)))


def data_start(lines):
    return next(index for index, line in enumerate(lines) if not line.startswith("#"))


@pytest.mark.parametrize("cut", [
    lambda lines: lines[:-1],
    lambda lines: lines[:-6] + lines[-1:],
    lambda lines: lines[:len(lines) // 2],
    lambda lines: lines[:data_start(lines)],
])
def test_truncated_table_fails(table_file, cut):
    rewrite(table_file, cut)
    with pytest.raises(TableError, match="truncated|data rows"):
        Table.read(table_file)


def test_table_cut_inside_a_line_fails(table_file):
    text = table_file.read_text()
    table_file.write_text(text[:len(text) * 2 // 3])
    with pytest.raises(TableError, match="truncated"):
        Table.read(table_file)


def replace_field(lines, row, column, text):
    index = data_start(lines) + row
    words = lines[index].split()
    words[column] = text
    return lines[:index] + [" ".join(words) + "\n"] + lines[index + 1:]


@pytest.mark.parametrize("change, message", [
    (lambda lines: replace_field(lines, 40, 6, "0.3x"), "not a number"),
    (lambda lines: replace_field(lines, 40, 6, "nan"), "not finite"),
    (lambda lines: replace_field(lines, 40, 3, "0.6"), "vds is 0.6"),
    (lambda lines: replace_field(lines, 40, 7, "12345"), "checksum"),
    (lambda lines: replace_field(lines, 40, 7, "12345 6"), "fields"),
    (lambda lines: [lines[0].replace("gmid table", "gmid tabel")] + lines[1:], "header line"),
    (lambda lines: [line.replace("axis vds 3", "axis vds 4") for line in lines], "declares 4"),
    (lambda lines: [line.replace("points", "pionts") for line in lines], "points"),
    (lambda lines: lines[:-1] + ["# end 396\n"], "garbled end line"),
])
def test_garbled_table_fails(table_file, change, message):
    rewrite(table_file, change)
    with pytest.raises(TableError, match=message):
        Table.read(table_file)


def test_write_refuses_a_short_sweep(tmp_path):
    grids = np.meshgrid(*(np.array(GRID[name]) for name in AXES), indexing="ij")
    data = {quantity: np.ones(grids[0].shape) for quantity in QUANTITIES}
    with pytest.raises(TableError, match="the sweep gave"):
        write(tmp_path / "short.table", device="nfet_01v8", corner="typical", temperature=27,
              axes=GRID, data=data, points=grids[0].size - 11)
