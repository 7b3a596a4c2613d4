"""Current-density check on small drawn nets"""

import re

import klayout.db as kdb
import pytest

from goodmatch import density
from goodmatch.connectivity import extract_network
from tests.cases import net_case

DBU = 0.001
SHEET = {"m1": 0.110, "m2": 0.088}


def box(x1, y1, x2, y2):
    return kdb.DBox(x1, y1, x2, y2).to_itype(DBU)


def region(*boxes):
    shapes = kdb.Region()
    for corners in boxes:
        shapes.insert(box(*corners))
    return shapes.merged()


def solve(geometry, ports, currents, reference):
    """Pieces of a small net with currents in mA into its ports."""
    areas = {cut: 0.19 * 0.19 for cut in ("v1", "v2")}
    network = extract_network(geometry, ports, DBU, "case", areas)
    _, flows = network.solve({port: value * 1e-3 for port, value in currents.items()}, reference)
    flows_ma = flows * 1e3
    pieces, unmeasured = density.judge("case", network, geometry, flows_ma, DBU)
    assert not unmeasured
    return network, flows_ma, pieces


def worst(pieces, layer):
    return max((piece for piece in pieces if piece.layer == layer), key=lambda piece: piece.ratio)


def end_ports(layers, length, width):
    """Ports across both ends of a bar on the given layers."""
    return {"feed": [(layer, kdb.Polygon(box(0, 0, 0.1, width))) for layer in layers],
            "pad": [(layer, kdb.Polygon(box(length - 0.1, 0, length, width))) for layer in layers]}


def test_stacked_bus_divides_by_conductance():
    # 3.4 mA along 20 um of Metal1 and Metal2, both 1.2 um wide, fed at both ends on both layers.
    # Metal1 carries 0.088 / (0.110 + 0.088) of it, 1.511 mA against 1.2 mA, 1.26 of its limit.
    bar = region((0, 0, 20, 1.2))
    _, _, pieces = solve({"m1": bar, "m2": bar}, end_ports(["m1", "m2"], 20, 1.2), {"feed": 3.4}, "pad")
    metal1, metal2 = worst(pieces, "m1"), worst(pieces, "m2")
    print(f"Metal1 {metal1.current_ma:.3f} mA in {metal1.measure}, ratio {metal1.ratio:.3f}")
    print(f"Metal2 {metal2.current_ma:.3f} mA in {metal2.measure}, ratio {metal2.ratio:.3f}")
    share = SHEET["m2"] / (SHEET["m1"] + SHEET["m2"])
    assert metal1.current_ma == pytest.approx(3.4 * share, rel=0.02)
    assert metal1.measure == "1.20 um m1" and metal1.limit_ma == pytest.approx(1.2)
    assert metal1.ratio == pytest.approx(1.259, rel=0.02)
    assert metal2.current_ma == pytest.approx(3.4 * (1 - share), rel=0.02)
    assert metal2.ratio == pytest.approx(0.787, rel=0.02)


def test_narrower_layer_takes_the_smaller_share():
    # Metal2 narrowed to 0.6 um: its share falls to 0.385 and Metal1 carries 2.09 mA, 1.74 of 1.2 mA
    wide, narrow = region((0, 0, 20, 1.2)), region((0, 0, 20, 0.6))
    ports = {"feed": [("m1", kdb.Polygon(box(0, 0, 0.1, 1.2))), ("m2", kdb.Polygon(box(0, 0, 0.1, 0.6)))],
             "pad": [("m1", kdb.Polygon(box(19.9, 0, 20, 1.2))), ("m2", kdb.Polygon(box(19.9, 0, 20, 0.6)))]}
    _, _, pieces = solve({"m1": wide, "m2": narrow}, ports, {"feed": 3.4}, "pad")
    metal1 = worst(pieces, "m1")
    conductance = {"m1": 1.2 / SHEET["m1"], "m2": 0.6 / SHEET["m2"]}
    expected = 3.4 * conductance["m1"] / sum(conductance.values())
    print(f"Metal1 {metal1.current_ma:.3f} mA against {expected:.3f} by hand")
    assert metal1.current_ma == pytest.approx(expected, rel=0.02)
    assert metal1.ratio == pytest.approx(expected / 1.2, rel=0.02)


def test_twice_the_current_is_twice_the_ratio():
    bar = region((0, 0, 20, 1.2))
    ratios = []
    for current in (1.0, 2.0):
        _, _, pieces = solve({"m1": bar}, end_ports(["m1"], 20, 1.2), {"feed": current}, "pad")
        ratios.append(worst(pieces, "m1").ratio)
    print(ratios)
    assert ratios[0] == pytest.approx(1.0 / 1.2, rel=0.02)
    assert ratios[1] == pytest.approx(2 * ratios[0], rel=1e-6)


def test_neck_is_not_averaged_away():
    # 1 mA through a 2 um Metal1 bar with a 1 um long neck 0.5 um wide: 2.0 of the neck's 0.5 mA
    bar = region((0, 0, 10, 2), (10, 0.75, 11, 1.25), (11, 0, 21, 2))
    _, _, pieces = solve({"m1": bar}, end_ports(["m1"], 21, 2), {"feed": 1.0}, "pad")
    neck = worst(pieces, "m1")
    print(f"{neck.measure}, {neck.current_ma:.3f} mA, ratio {neck.ratio:.3f}")
    assert neck.measure == "0.50 um m1"
    assert neck.ratio == pytest.approx(2.0, rel=0.01)


def test_cut_field_at_its_count():
    # 2 mA from Metal1 to Metal2 through six Via1 cuts: 2.0 of 2.4 mA
    cuts = kdb.Region()
    for column in range(2):
        for row in range(3):
            x, y = 3.1 + column * 0.48, 0.3 + row * 0.48
            cuts.insert(box(x, y, x + 0.19, y + 0.19))
    geometry = {"m1": region((0, 0, 4, 2)), "m2": region((3, 0, 8, 2)), "v1": cuts}
    ports = {"feed": [("m1", kdb.Polygon(box(0, 0, 0.1, 2)))], "pad": [("m2", kdb.Polygon(box(7.9, 0, 8, 2)))]}
    _, _, pieces = solve(geometry, ports, {"feed": 2.0}, "pad")
    field = [piece for piece in pieces if piece.layer == "v1"]
    assert len(field) == 1
    print(field[0].text(), field[0].current_ma, field[0].ratio)
    assert field[0].measure == "6 v1 cuts"
    assert field[0].current_ma == pytest.approx(2.0, rel=1e-3)
    assert field[0].ratio == pytest.approx(2.0 / 2.4, rel=1e-3)


@pytest.mark.parametrize("narrow_first", [False, True])
def test_worst_piece_on_a_path_in_both_orders(narrow_first):
    # 0.8 mA over 1.0 um then 0.5 um of Metal2 (0.4 and 0.8 of the limit), in either order
    sections = [(0, 0, 10, 1.0), (10, 0.25, 20, 0.75)]
    if narrow_first:
        sections = [(0, 0.25, 10, 0.75), (10, 0, 20, 1.0)]
    bar = region(*sections)
    ports = {"feed": [("m2", kdb.Polygon(box(*sections[0][:2], 0.1, sections[0][3])))],
             "pad": [("m2", kdb.Polygon(box(19.9, sections[1][1], 20, sections[1][3])))]}
    network, flows, pieces = solve({"m2": bar}, ports, {"feed": 0.8}, "pad")
    current, piece, reached = density.worst_on_paths(network, {"feed": 0.8}, "pad", flows, pieces)["feed"]
    print(piece.text(), piece.ratio)
    assert reached and current == pytest.approx(0.8)
    assert piece.measure == "0.50 um m2" and piece.ratio == pytest.approx(0.8, rel=0.01)
    inside = (0 < piece.where[0] < 10) if narrow_first else (10 < piece.where[0] < 20)
    assert inside


def test_directions_of_unknown_ports():
    ports = [density.Port("collector", "m1", None, 2.0, "in"), density.Port("head", "m1", None, 0.5, "either")]
    # On a supply net an unknown port flows like the rest
    currents, reference = density.injections(ports, has_pin=True)
    assert reference is None and currents == {"collector": -2.0, "head": -0.5}
    # On an inner net it balances the others and the largest unknown is the reference
    ports.append(density.Port("drain", "m1", None, 1.0, "either"))
    currents, reference = density.injections(ports, has_pin=False)
    assert reference == "drain" and currents == {"collector": -2.0, "head": 0.5}


def test_narrow_metal1_has_a_fixed_limit():
    assert density.metal_capacity_ma("m1", 0.3) == pytest.approx(0.36)
    assert density.metal_capacity_ma("m1", 0.5) == pytest.approx(0.5)
    assert density.metal_capacity_ma("m2", 0.25) == pytest.approx(0.6)
    assert density.metal_capacity_ma("tm2", 2.0) == pytest.approx(32)


# Whole check on a drawn bar: two units draw their base current from the a1b pin

TABLE_HEAD = "# Written by python3 -m goodmatch.currents from a test\nkind,role,net,others,current_ma,direction,devices\n"


def write_table(path, base_ma, rows=("collector", "base", "emitter")):
    lines = [f"npn13G2,{role},{'a1b' if role == 'base' else '-'},c=- b=a1b e=-,"
             f"{base_ma if role == 'base' else 0},{'out' if role == 'emitter' else 'in'},2" for role in rows]
    path.write_text(TABLE_HEAD + "\n".join(lines) + "\n")
    return path


def run(tmp_path, capsys, base_ma, **table):
    gds = net_case.write_bar(tmp_path / "core.gds")
    status = density.main([str(gds), "--currents", str(write_table(tmp_path / "table.csv", base_ma, **table))])
    text = capsys.readouterr().out
    print(text)
    return status, text


def test_bar_over_its_limit(tmp_path, capsys):
    # 2 x 1.0 mA with the margin, 2.2 mA, on the 1 um Metal2 bar: 1.10 of its 2 mA
    status, text = run(tmp_path, capsys, 1.0)
    assert status == 1
    assert re.search(r"^over\s+a1b\s+2\.200 mA in 1\.00 um m2 .*\s2\.000\s+1\.10$", text, re.M)
    assert re.search(r"^a1b\s+npn13G2@8\.000,0\.500\.base\s+1\.100\s", text, re.M)
    assert "density: FAIL" in text


def test_bar_within_its_limit(tmp_path, capsys):
    status, text = run(tmp_path, capsys, 0.1)
    assert status == 0 and "density: PASS" in text
    assert re.search(r"^a1b\s+npn13G2@6\.000,0\.500\.base\s+0\.110\s", text, re.M)


def test_terminal_missing_from_the_table_fails(tmp_path, capsys):
    status, text = run(tmp_path, capsys, 0.1, rows=("base", "emitter"))
    assert status == 1
    assert "cannot be measured" in text and "collector" in text and "is not in the current table" in text


def test_missing_inputs_fail(tmp_path, capsys):
    table = write_table(tmp_path / "table.csv", 0.1)
    assert density.main([str(tmp_path / "none.gds"), "--currents", str(table)]) == 1
    assert "no such layout" in capsys.readouterr().out
    gds = net_case.write_bar(tmp_path / "core.gds")
    assert density.main([str(gds), "--currents", str(tmp_path / "none.csv")]) == 1
    assert "no such current table" in capsys.readouterr().out
    (tmp_path / "garbled.csv").write_text(TABLE_HEAD + "npn13G2,base,a1b\n")
    assert density.main([str(gds), "--currents", str(tmp_path / "garbled.csv")]) == 1
    assert "density: FAIL" in capsys.readouterr().out
