import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
sys.path.insert(0, str(ROOT / "sizing"))

import trim_dac_measure as tm  # noqa: E402
from bias_measure import MeasureError, points  # noqa: E402

UNIT = 7.7e-9


def rows(unit=UNIT, droop=0.0, error=None, ib=0.83e-6):
    """Point rows as the deck prints them: outputs sink, so their currents are negative."""
    result = []
    for code in tm.CODES:
        for level in (1.2, 1.6):
            scale = 1 - droop * (level - 1.2) / 0.4
            out_p, out_n = code * unit * scale, (63 - code) * unit * scale
            # a steering error moves current between the outputs and keeps the total
            if error and error[0] == code:
                out_p += error[1]
                out_n -= error[1]
            result.append([code, level, -out_p, -out_n, ib, -1e-9])
    return np.array(result)


def test_known_currents():
    figures = tm.analyse(rows())
    assert figures["iu_na"] == pytest.approx(7.7, rel=1e-6)
    assert figures["linearity_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["zero_code"] == pytest.approx(31.5, abs=1e-9)
    assert figures["block_ua"] == pytest.approx((0.83e-6 + 63 * UNIT + 1e-9) * 1e6, rel=1e-6)
    assert tm.judge(figures) == []


def test_output_droop_is_caught():
    figures = tm.analyse(rows(droop=0.02))
    assert figures["compliance_pct"] == pytest.approx(2.0, rel=1e-3)
    assert any("compliance_pct" in failure for failure in tm.judge(figures))


def test_unit_error_at_full_scale_is_caught():
    # one unit of code 63 steered to outn is 1/63 of outp's current
    figures = tm.analyse(rows(error=(63, -UNIT)))
    assert figures["linearity_pct"] == pytest.approx(100 / 63, rel=1e-3)
    assert any("linearity_pct" in failure for failure in tm.judge(figures))


def test_unit_error_at_mid_code_is_not_monotonic():
    with pytest.raises(MeasureError, match="cross zero"):
        tm.analyse(rows(error=(32, -UNIT)))


@pytest.mark.parametrize("code", [31, 63])
def test_worst_code_found_wherever_it_is(code):
    small = tm.analyse(rows(error=(code, 0.002 * code * UNIT)))
    assert small["linearity_pct"] == pytest.approx(0.2, rel=1e-3)


def test_swapped_outputs_raise():
    swapped = rows()
    swapped[:, [2, 3]] = swapped[:, [3, 2]]
    with pytest.raises(MeasureError, match="cross zero"):
        tm.analyse(swapped)


def test_unit_window_holds_at_typical_only():
    figures = tm.analyse(rows(unit=9.4e-9))
    assert any("iu_na" in failure for failure in tm.judge(figures, "typical"))
    assert tm.judge(figures, "fast_hot") == []


def test_missing_code_raises():
    with pytest.raises(MeasureError, match="expected codes"):
        tm.analyse(rows()[:-1])


def test_duplicate_code_raises():
    table = rows()
    table[1] = table[0]
    with pytest.raises(MeasureError, match="twice"):
        tm.analyse(table)


def test_log_with_failed_op_raises():
    text = "point 0 1.2 -7.5e-11 -4.8e-07 8.3e-07\nop simulation(s) aborted\n"
    with pytest.raises(MeasureError, match="fields"):
        points(text, 6)


def test_netlist_is_what_the_script_types(tmp_path):
    import trim_dac

    gm_id, _ = trim_dac.characterise("typical")
    assert (ROOT / "cells" / "trim_dac.spice").read_text() == trim_dac.netlist(gm_id)


def test_netlist_has_binary_units_and_no_multiplier():
    text = (ROOT / "cells" / "trim_dac.spice").read_text()
    for bit in range(6):
        assert sum(line.startswith(f"xu{bit}_") for line in text.splitlines()) == 2 ** bit
    assert " m=" not in text
