import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import ota as sizing  # noqa: E402


def netlist_sizes():
    sizes = {}
    for line in (ROOT / "cells" / "ota.spice").read_text().splitlines():
        match = re.match(r"^(x\S+) .*sky130_fd_pr__[np]fet\S* w=(\S+) l=(\S+) ", line)
        if match:
            sizes[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    return sizes


def test_netlist_follows_sizing_script():
    drawn, _ = sizing.widths("typical")
    netlist = netlist_sizes()
    assert set(drawn) <= set(netlist)
    for name, (width, length) in drawn.items():
        assert netlist[name] == (width, length), name


def test_every_transistor_has_junctions():
    for line in (ROOT / "cells" / "ota.spice").read_text().splitlines():
        if re.match(r"^x\S+ .*sky130_fd_pr__[np]fet", line):
            assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps")), line


def test_pair_judged_against_the_clock():
    from gmid.size import SizingError, size
    from gmid.table import load

    names, device, gm_id, length, current, vds, vsb, f_matter, _ = sizing.SIZED[0]
    assert "xm1a" in names and f_matter == sizing.CHOP
    table = load(device, "typical")
    pair = size(table, gm_id=gm_id, L=length, gm=gm_id * current, f_matter=f_matter, vds=vds, vsb=vsb)
    assert pair.ft >= 10 * sizing.CHOP

    # the review's case: a 2 um pair, as first planned, fails the rule against GBW
    try:
        size(table, gm_id=gm_id, L=2.0, gm=gm_id * current, f_matter=sizing.GBW, vds=vds, vsb=vsb)
    except SizingError:
        pass
    else:
        raise AssertionError("the pair passed the fT rule against GBW")
