import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import bias  # noqa: E402


def test_netlist_agrees_with_sizing():
    assert bias.compare(bias.characterise("typical"), bias.netlist_devices()) == []


def test_changed_width_is_reported(tmp_path):
    text = (ROOT / "cells" / "bias.spice").read_text()
    changed = tmp_path / "bias.spice"
    changed.write_text(text.replace("xm12 ib_dac ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 ",
                                    "xm12 ib_dac ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 "))
    problems = bias.compare(bias.characterise("typical"), bias.netlist_devices(changed))
    assert any(problem.startswith("xm12: w") for problem in problems)


def test_comment_that_does_not_parse_is_reported(tmp_path):
    text = (ROOT / "cells" / "bias.spice").read_text()
    changed = tmp_path / "bias.spice"
    changed.write_text(text.replace("$ gm/ID 13, L 2, 250 nA", "$ ptat"))
    problems = bias.compare(bias.characterise("typical"), bias.netlist_devices(changed))
    assert any("xm13: comment" in problem for problem in problems)
