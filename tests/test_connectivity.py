"""Drawn nets, terminals and resistance networks"""

import klayout.db as kdb
import pytest

from goodmatch.connectivity import Drawing, extract_network
from goodmatch.drawn import DrawnError
from tests.cases import net_case


def _um_box(x1, y1, x2, y2):
    return kdb.Polygon(kdb.DBox(x1, y1, x2, y2).to_itype(0.001))


def _bar_network(ports):
    geometry = {"m2": kdb.Region(kdb.DBox(0, 0, 10, 1).to_itype(0.001))}
    return extract_network(geometry, ports, 0.001, "bar")


def test_bar_end_to_end():
    print("bar: 10 x 1 um of Metal2, ports at its ends")
    network = _bar_network({"left": [("m2", _um_box(0, 0, 0.01, 1))], "right": [("m2", _um_box(9.99, 0, 10, 1))]})
    resistance = network.resistance("left", "right")
    print(f"bar: {resistance:.4f} ohm against {net_case.BAR_OHM:.4f}")
    assert resistance == pytest.approx(net_case.BAR_OHM, rel=0.02)


def test_shared_feed_by_hand():
    # 1 A over 5 squares to the first load, half of it 2 squares on to the second
    network = _bar_network({"pin": [("m2", _um_box(1, 0, 1.01, 1))], "first": [("m2", _um_box(6, 0, 6.01, 1))],
                            "second": [("m2", _um_box(8, 0, 8.01, 1))]})
    expected = 0.088 * (5 + 2 * 0.25)
    shared = network.shared_resistance({"first": 1, "second": 1}, "pin")
    print(f"shared feed: {shared:.4f} ohm against {expected:.4f} by hand")
    assert shared == pytest.approx(expected, rel=0.02)

    # Unequal shares in both orders
    near = network.shared_resistance({"first": 3, "second": 1}, "pin")
    far = network.shared_resistance({"first": 1, "second": 3}, "pin")
    assert near == pytest.approx(0.088 * (5 + 2 / 16), rel=0.02)
    assert far == pytest.approx(0.088 * (5 + 2 * 9 / 16), rel=0.02)


def test_currents_follow_the_sign():
    network = _bar_network({"left": [("m2", _um_box(0, 0, 0.01, 1))], "right": [("m2", _um_box(9.99, 0, 10, 1))]})
    voltages, flows = network.solve({"left": 1e-3}, "right")
    assert voltages[network.ports["left"]] == pytest.approx(net_case.BAR_OHM * 1e-3, rel=0.02)
    voltages, _ = network.solve({"left": -1e-3}, "right")
    assert voltages[network.ports["left"]] < 0
    assert max(abs(flows)) == pytest.approx(1e-3, rel=1e-6)


def test_port_off_the_metal_fails():
    with pytest.raises(DrawnError, match="touch none"):
        _bar_network({"left": [("m2", _um_box(0, 0, 0.01, 1))], "away": [("m2", _um_box(20, 0, 21, 1))]})


def test_unknown_port_fails():
    network = _bar_network({"left": [("m2", _um_box(0, 0, 0.01, 1))], "right": [("m2", _um_box(9.99, 0, 10, 1))]})
    with pytest.raises(DrawnError, match="no port"):
        network.resistance("left", "middle")


def test_drawing_finds_pin_and_unit_terminals(tmp_path):
    gds = net_case.write_bar(tmp_path / "core.gds")
    drawing = Drawing(gds)
    net = drawing.net("a1b")
    roles = sorted((t.kind, t.role) for t in net.terminals)
    print(f"drawing: net a1b holds {roles}")
    assert roles == [("npn13G2", "base"), ("npn13G2", "base")]
    assert [pin.name for pin in net.pins] == ["a1b"]
    emitters = [t for t in drawing.terminals if t.role == "emitter"]
    assert len(emitters) == 2 and all(t.layer == "m1" and t.net != "a1b" for t in emitters)

    # Pin to both bases: one cut a layer up to the pad, four Via1 cuts a unit, the bar
    network = drawing.network("a1b")
    shared = network.shared_resistance({t.name: 1 for t in net.terminals}, "a1b")
    cuts = 9.0 * 3 + 2.2 + 1.1 + 2 * 0.25 * 9.0 / 4
    print(f"drawing: pin to units {shared:.3f} ohm, of it cuts {cuts:.3f}")
    assert cuts < shared < cuts + 0.6


def test_missing_layout_fails(tmp_path):
    with pytest.raises(DrawnError, match="no such layout"):
        Drawing(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "core.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(DrawnError):
        Drawing(path)


def test_unlabelled_npn_fails(tmp_path):
    gds = net_case.write_bar(tmp_path / "core.gds")
    layout = kdb.Layout()
    layout.read(str(gds))
    layout.cell("npn13G2").shapes(layout.layer(63, 0)).clear()
    layout.write(str(gds))
    with pytest.raises(DrawnError, match="labels E, B and C"):
        Drawing(gds)
