"""Planted layout faults that the current-density check must catch"""

import re

from goodmatch import density
from tests.layout_copy import FAULTS, draw

OVER = re.compile(r"^over\s+(\S+)\s+([\d.]+) mA in ([\d.]+) um (\w+) at \((-?[\d.]+), (-?[\d.]+)\)\s+[\d.]+\s+([\d.]+)$",
                  re.M)


def over_pieces(gds, capsys):
    print(f"running the density check on {gds}")
    status = density.main([str(gds)])
    text = capsys.readouterr().out
    print(text)
    assert status == 1 and "density: FAIL" in text
    return [dict(net=net, current=float(current), width=float(width), layer=layer, x=float(x), y=float(y),
                 ratio=float(ratio)) for net, current, width, layer, x, y, ratio in OVER.findall(text)]


def test_undeclared_deq_jumpers(tmp_path, capsys):
    gds, output = draw(tmp_path, FAULTS / "undeclared_deq_jumper.patch")
    spans = [(float(low), float(high)) for low, high in
             re.findall(r"planted: de-Q jumper at x [\d.]+, y ([\d.]+) to ([\d.]+)", output)]
    assert len(spans) == 2, output
    low, high = min(span[0] for span in spans), max(span[1] for span in spans)
    pieces = over_pieces(gds, capsys)

    # Each jumper, or the extra resistor's head it feeds, carries the de-Q current on narrow Metal1
    for net in ("a1s", "a1c", "b1s", "b1c"):
        found = [piece for piece in pieces if piece["net"] == net and piece["layer"] == "m1"
                 and piece["width"] <= 0.36 and low - 6.0 <= piece["y"] <= high and piece["ratio"] >= 2.0]
        assert found, f"no narrow Metal1 piece of {net} over the limit between y {low - 6.0} and {high}"


def test_lower_bus_metal2_narrowed(tmp_path, capsys):
    gds, output = draw(tmp_path, FAULTS / "lower_bus_metal2.patch")
    buses = {stage: (float(low), float(high)) for stage, low, high in
             re.findall(r"planted: stage (\d) lower-row collector bus Metal2 0\.3 um, y ([\d.]+) to ([\d.]+)", output)}
    assert sorted(buses) == ["1", "2"], output
    pieces = over_pieces(gds, capsys)

    # Metal1 of each lower-row bus takes most of the row's current, well over its limit
    for side in "ab":
        for stage, (low, high) in buses.items():
            net = f"{side}{stage}c"
            found = [piece for piece in pieces if piece["net"] == net and piece["layer"] == "m1"
                     and low - 0.1 <= piece["y"] <= high + 0.1 and piece["ratio"] >= 1.5]
            assert found, f"Metal1 of the lower-row bus of {net} is not reported over 1.5 times its limit"
