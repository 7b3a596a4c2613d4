"""Planted input-plate feed that the per-terminal check must catch"""

from goodmatch import feeds
from goodmatch.connectivity import Drawing, pin_net
from tests.layout_copy import FAULTS, draw

PATCH = FAULTS / "input_plate_far_end.patch"

# Input pin of each stage, on the input block's far plate
STAGE_INPUTS = {"a1b": "ain", "b1b": "bin", "a2b": "a1l", "b2b": "b1l"}


def input_plate_ohm(gds):
    """Feed resistance of each stage's input-block plate, by stage base pin."""
    drawing = Drawing(gds)
    rows = feeds.feed_resistances(drawing)
    found = {}
    for pin, outer in STAGE_INPUTS.items():
        input_net = pin_net(drawing, outer)
        blocks = {t.instance for t in drawing.net(input_net).terminals if t.kind == "cmim"}
        figures = [row["ohm"] for row in rows if row["pin"] == pin and row["terminal"].instance in blocks]
        assert len(figures) == 1, f"{pin}: {len(figures)} input-block plates on the base net"
        found[pin] = figures[0]
    return found


def test_input_plate_at_the_far_end_fails_the_feed_check(tmp_path, capsys):
    committed = input_plate_ohm(draw(tmp_path / "committed")[0])
    gds, _ = draw(tmp_path / "patched", PATCH)
    patched = input_plate_ohm(gds)
    for pin in STAGE_INPUTS:
        print(f"{pin}: input plate {committed[pin]:.3f} ohm committed, {patched[pin]:.3f} ohm patched")

    with capsys.disabled():
        status = feeds.main([str(gds)])
    assert status == 1
    for pin in STAGE_INPUTS:
        assert patched[pin] > feeds.BOUND_OHM
        assert patched[pin] > committed[pin] + 0.3, f"{pin}: the patch did not move the plate's feed away"
