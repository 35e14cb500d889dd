import numpy as np
import pytest

from gmid.sweep import (PARAMETERS, RESISTANCE, SweepError, bracket, check_log, deck,
                        read_raw, reduce, series_resistance, vector)


def rawfile(path, names, rows, complex_data=False, cut=0):
    flags = "complex" if complex_data else "real"
    header = ["Title: test", "Plotname: test", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.asarray(rows, dtype=complex if complex_data else float)
    body = data.astype("<c16" if complex_data else "<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + body[:len(body) - cut])
    return path


def test_real_rawfile(tmp_path):
    names = ["v(v-sweep)", "i(@m.xl0.msky130_fd_pr__nfet_01v8_lvt[id])", "v(@m.xl0.msky130_fd_pr__nfet_01v8_lvt[vth])"]
    path = rawfile(tmp_path / "run.raw", names, [[0.0, 1e-9, 0.45], [0.1, 4e-9, 0.44]])
    wanted = [vector("nfet_01v8_lvt", 0, "id"), vector("nfet_01v8_lvt", 0, "vth")]
    scale, columns = read_raw(path, wanted)
    assert list(scale) == [0.0, 0.1]
    assert list(columns[wanted[0]]) == [1e-9, 4e-9]
    assert list(columns[wanted[1]]) == [0.45, 0.44]


def test_complex_rawfile(tmp_path):
    path = rawfile(tmp_path / "ac.raw", ["frequency", "v(d)"], [[1e5, 30 - 2j], [1e6, 20 - 15j]],
                   complex_data=True)
    scale, columns = read_raw(path, ["v(d)"])
    assert list(scale.real) == [1e5, 1e6]
    assert list(columns["v(d)"]) == [30 - 2j, 20 - 15j]


def test_truncated_rawfile_fails(tmp_path):
    path = rawfile(tmp_path / "run.raw", ["v(v-sweep)", "v(d)"], [[0.0, 1.0], [0.1, 2.0]], cut=8)
    with pytest.raises(SweepError, match="bytes of data"):
        read_raw(path, ["v(d)"])


def test_missing_vector_fails(tmp_path):
    path = rawfile(tmp_path / "run.raw", ["v(v-sweep)", "v(d)"], [[0.0, 1.0]])
    with pytest.raises(SweepError, match=r"vector v\(g\) is missing"):
        read_raw(path, ["v(g)"])


def test_not_a_rawfile_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("v-sweep v(d)\n0 1\n")
    with pytest.raises(SweepError, match="not a binary rawfile"):
        read_raw(path, ["v(d)"])


def test_nan_in_rawfile_fails(tmp_path):
    path = rawfile(tmp_path / "run.raw", ["v(v-sweep)", "v(d)"], [[0.0, float("nan")]])
    with pytest.raises(SweepError, match="not finite"):
        read_raw(path, ["v(d)"])


def test_deck_order_and_grid(tmp_path):
    text = deck(["nfet_01v8_lvt", "pfet_01v8"], (0.5, 1.0), (1.0, 10.0), (0.0, 0.5, 1.0),
                (0.3, 0.9), (0.0, 0.4), tmp_path / "header.spice",
                includes=[tmp_path / "cells.spice"])
    lines = text.splitlines()
    assert lines[1] == f".include {tmp_path / 'cells.spice'}"
    assert lines[2] == f".include {tmp_path / 'header.spice'}"
    assert "set num_threads=1" in lines
    devices = [line for line in lines if line.startswith("x")]
    assert len(devices) == 8
    assert devices[0].startswith("xl0 dn gn 0 bn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1")
    assert devices[3].startswith("xl3 dn gn 0 bn sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1")
    assert devices[4].startswith("xp0 dp gp 0 bp sky130_fd_pr__pfet_01v8 w=1 l=0.5")
    assert sum(line.startswith("dc vgn 0 1 0.5") for line in lines) == 4
    assert sum(line.startswith("write run_") for line in lines) == 5
    assert "alter vbp dc=0.4" in lines and "alter vbn dc=-0.4" in lines


def test_deck_saves_the_resistance_once(tmp_path):
    lines = deck(["nfet_01v8"], (0.5,), (1.0, 10.0), (0.0, 0.5, 1.0), (0.3, 0.9), (0.0, 0.4),
                 tmp_path / "header.spice").splitlines()
    op = lines.index("op")
    # the strongest bias: the first VSB, the last VDS and VGS
    assert lines[op - 4:op] == ["alter vbn dc=-0", "alter vbp dc=0", "alter vdn dc=0.9",
                                "alter vgn dc=1"]
    assert lines[op + 1:op + 4] == ["write run_op.raw", "destroy all", "delete all"]
    before = " ".join(line for line in lines[:op] if line.startswith("save "))
    after = " ".join(line for line in lines[op:] if line.startswith("save "))
    assert before.count("@m.") == 2 * len(RESISTANCE) and "[vbs]" in before
    assert after.count("@m.") == 2 * len(PARAMETERS) and "[vbs]" not in after
    assert op < lines.index("dc vgn 0 1 0.5")


def test_log_check_wants_the_operating_point_and_every_sweep(tmp_path):
    rows = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : {}\n"
    text = rows.format(1) + rows.format(73) * 2
    assert check_log(text, tmp_path / "x.log", 2, 73) == (27.0, 146)
    with pytest.raises(SweepError, match="one operating point and 3 sweeps"):
        check_log(text, tmp_path / "x.log", 3, 73)
    with pytest.raises(SweepError, match="ngspice gave"):
        check_log(rows.format(73) * 2, tmp_path / "x.log", 2, 73)


def test_bracket():
    grid = (0.15, 0.18, 0.25, 0.5)
    assert bracket(0.2, grid) == (0.18, 0.25)
    assert bracket(0.18, grid) == (0.18, 0.25)
    assert bracket(0.5, grid) == (0.25, 0.5)
    assert bracket(0.15, grid) == (0.15, 0.18)
    with pytest.raises(SweepError, match="outside the grid"):
        bracket(0.1, grid)


def test_reduce_refers_gm_to_the_terminals():
    shape = (1, 1, 2)
    raw = {name: np.full(shape, value) for name, value in {
        "id": 1e-4, "gm": 1e-3, "gds": 1e-5, "gmbs": 2e-4, "cgg": 10e-15, "cgso": 1e-15,
        "cgdo": 1e-15, "cgbo": 0.5e-15, "cdd": 2e-15, "capbd": 3e-15, "vth": 0.4,
        "vdsat": 0.1}.items()}
    # 10 ohm in the source and 20 ohm in the drain
    rs, rd = series_resistance(1e-4, -1e-3, 0.9 - 3e-3, 0.9, 0.0)
    assert rs == pytest.approx(10.0)
    assert rd == pytest.approx(20.0)
    quantities = reduce(raw, 2.0, rs, rd)
    gm = 1e-3 / (1 + (1e-3 + 2e-4 + 1e-5) * 10 + 1e-5 * 20)
    assert quantities["gm_id"][0, 0, 0] == pytest.approx(gm / 1e-4, rel=1e-9)
    assert quantities["id_w"][0, 0, 0] == pytest.approx(0.5e-4)
    assert quantities["cdd_w"][0, 0, 0] == pytest.approx(3e-15)
    assert quantities["cgg_w"][0, 0, 0] == pytest.approx(6.25e-15)
    assert quantities["gm_gds"][0, 0, 0] == pytest.approx(100.0)


def test_series_resistance_needs_current():
    with pytest.raises(SweepError, match="drain current"):
        series_resistance(0.0, 0.0, 0.9, 0.9, 0.0)
