"""Rules of the ota's layout script: contact rows, pair ordering, arrays, and the drawn cell's
ports, read back from the GDS that the script writes."""

import klayout.db as db
import pytest

from scripts import load

ota = load("layout/ota.py", "layout_ota")


def test_spread_centres_contacts_with_their_spacing():
    centres = ota.spread(0.0, 2.0, 0.17, 0.17, 0.1)
    assert len(centres) == 5
    gaps = [b - a for a, b in zip(centres, centres[1:])]
    assert all(gap == pytest.approx(0.34) for gap in gaps)
    assert centres[0] - 0.085 >= 0.1 - 1e-9 and centres[-1] + 0.085 <= 1.9 + 1e-9
    assert (centres[0] + centres[-1]) / 2 == pytest.approx(1.0, abs=0.005)


def test_spread_without_room_fails():
    with pytest.raises(ValueError):
        ota.spread(0.0, 0.3, 0.17, 0.17, 0.1)


def test_pair_order_puts_partners_side_by_side():
    order = ota.pair_order(["vss", "outn", "sna", "outp", "snb", "cms"])
    assert abs(order.index("outp") - order.index("outn")) == 1
    assert abs(order.index("sna") - order.index("snb")) == 1
    assert set(order) == {"vss", "outn", "sna", "outp", "snb", "cms"}


def test_pair_order_nests_the_input_nets():
    order = ota.pair_order(["vss", "gn", "sumn", "folda", "sump", "gp", "foldb"])
    start = order.index("sump")
    assert order[start:start + 4] == ["sump", "gp", "gn", "sumn"]
    assert abs(order.index("folda") - order.index("foldb")) == 1


def test_array_refuses_short_gates_of_two_nets():
    with pytest.raises(ValueError):
        ota.Array("x", "nfet_01v8", 2, 0.15, ["a", "b", "c"], ["g1", "g2"])
    ota.Array("x", "nfet_01v8", 2, 0.5, ["a", "b", "c"], ["g1", "g2"])


def test_units_share_the_source():
    array = ota.units("ABBA", 1, 1, "nfet_01v8", "x", "s", {"A": ("ga", "da"), "B": ("gb", "db")})
    assert array.cols == ["s", "da", "s", "db", "s", "db", "s", "da", "s"]
    assert array.gates == ["ga", "ga", "gb", "gb", "gb", "gb", "ga", "ga"]


def test_input_pair_is_common_centroid():
    pair = next(item for row in ota.ota_rows() if row.name == "pair" for item in row.items)
    gates = pair.gates
    assert gates[0] == gates[-1] == "tail"          # a dummy finger at each end
    inner = gates[1:-1]
    centre = (len(inner) - 1) / 2
    for net in ("gp", "gn"):
        places = [index for index, gate in enumerate(inner) if gate == net]
        assert sum(places) / len(places) == pytest.approx(centre)
    assert inner.count("gp") == inner.count("gn")


def test_every_net_has_a_trunk():
    nets = set()
    for row in ota.ota_rows():
        for item in row.items:
            if isinstance(item, ota.Resistor):
                nets |= {item.a, item.b}
            else:
                nets |= set(item.cols) | set(item.gates)
    assert nets <= set(ota.TRUNKS)
    assert set(ota.PORTS) <= set(ota.TRUNKS)


def test_drawn_cell_labels_every_port(tmp_path):
    out = tmp_path / "ota.gds"
    assert ota.main(["--out", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    assert top.name == "ota"
    labels = {shape.text_string for shape in top.shapes(layout.layer(70, 5)).each() if shape.is_text()}
    assert labels == set(ota.PORTS)
    pins = sum(1 for _ in top.shapes(layout.layer(70, 16)).each())
    assert pins == len(ota.PORTS)
