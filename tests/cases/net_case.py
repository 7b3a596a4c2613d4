"""Small drawn nets with known resistances"""

import klayout.db as kdb

# Metal2 bar 10 x 1 um at 0.088 ohm/sq: 0.88 ohm end to end
BAR = dict(length=10.0, width=1.0)
BAR_OHM = 0.088 * 10.0

# Two npn13G2-like cells at the bar's far end, each with its base pin 2 um long on the bar
UNIT_X = (6.0, 8.0)


def _box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(kdb.DBox(x1, y1, x2, y2))


def _npn_cell(layout):
    """A stand-in for the kit's npn13G2: Metal1 base and collector pins, Metal2 emitter pin over a
    Metal1 emitter and one Via1 cut, E B C labels."""
    cell = layout.create_cell("npn13G2")
    m1, m2, v1 = layout.layer(8, 0), layout.layer(10, 0), layout.layer(19, 0)
    m1_pin, m2_pin, text = layout.layer(8, 2), layout.layer(10, 2), layout.layer(63, 0)
    for layer in (m1, m1_pin):
        _box(cell, layer, -0.5, -0.5, 0.5, 0.5)
        _box(cell, layer, -0.5, 2.0, 0.5, 2.5)
    for layer in (m2, m2_pin):
        _box(cell, layer, -0.5, -2.5, 0.5, -1.5)
    _box(cell, m1, -0.4, -2.4, 0.4, -1.6)
    _box(cell, v1, -0.095, -2.095, 0.095, -1.905)
    for label, y in (("B", 0.0), ("C", 2.25), ("E", -2.0)):
        cell.shapes(text).insert(kdb.DText(label, 0.0, y))
    return cell


def _rppd_cell(layout):
    """A stand-in for a kit rppd: two Metal1 heads 4 um apart and its value label."""
    cell = layout.create_cell("rppd")
    m1, m1_pin, text = layout.layer(8, 0), layout.layer(8, 2), layout.layer(63, 0)
    for layer in (m1, m1_pin):
        _box(cell, layer, -0.5, -0.5, 0.5, 0.5)
        _box(cell, layer, -0.5, -4.5, 0.5, -3.5)
    cell.shapes(text).insert(kdb.DText("rppd r=50.0", 0.0, -2.0))
    return cell


def write_bar(path, pin="a1b", units=True, pin_at=0.0, width=None, plane=False, entry_at=None):
    """A Metal2 bar along x from 0 to 10 um, its pin on a TopMetal2 pad above x = pin_at.

    With plane, a Metal4 VSS plane lies over the bar from x = 2 to 14 um, its pin at x = 13.
    With entry_at (an x or a list of them), an rppd's first head joins the bar there through four Via1 cuts,
    like the units, and its second head lies below the bar on its own.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    layer = {name: layout.layer(*number) for name, number in dict(
        m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0), v3=(49, 0), m4=(50, 0), v4=(66, 0),
        m5=(67, 0), tv1=(125, 0), tm1=(126, 0), tv2=(133, 0), tm2=(134, 0), pin=(134, 2)).items()}
    _box(top, layer["m2"], 0, 0, BAR["length"], width or BAR["width"])
    if plane:
        _box(top, layer["m4"], 2, -5, 14, 6)
        for name in ("v4", "m5", "tv1", "tm1", "tv2", "tm2", "pin"):
            size = {"v4": 0.19, "tv1": 0.42, "tv2": 0.9}.get(name, 1.0)
            _box(top, layer[name], 13.0, 4.0, 13.0 + size, 4.0 + size)
        top.shapes(layer["pin"]).insert(kdb.DText("vss", 13.1, 4.1))
    if units:
        npn = _npn_cell(layout)
        for x in UNIT_X:
            top.insert(kdb.DCellInstArray(npn.cell_index(), kdb.DTrans(x, 0.5)))
            for name in ("m1",):
                _box(top, layer[name], x - 0.5, 0.0, x + 0.5, 1.0)
            # Via1 from each unit's base up to the bar
            for dx in (-0.3, 0.1):
                for dy in (0.1, 0.6):
                    _box(top, layer["v1"], x + dx, dy, x + dx + 0.19, dy + 0.19)
    entries = [] if entry_at is None else [entry_at] if isinstance(entry_at, (int, float)) else list(entry_at)
    if entries:
        resistor = _rppd_cell(layout)
    for x in entries:
        top.insert(kdb.DCellInstArray(resistor.cell_index(), kdb.DTrans(x, 0.5)))
        for dx in (-0.3, 0.1):
            for dy in (0.1, 0.6):
                _box(top, layer["v1"], x + dx, dy, x + dx + 0.19, dy + 0.19)
    # Stack of four TopVia2-size cuts from the bar's start to the pad, one cut a layer
    x = pin_at
    stack = ["m2", "v2", "m3", "v3", "m4", "v4", "m5", "tv1", "tm1", "tv2", "tm2"]
    for name in stack:
        if name.startswith(("v", "tv")):
            size = {"tv1": 0.42, "tv2": 0.9}.get(name, 0.19)
            _box(top, layer[name], x + 0.05, 0.05, x + 0.05 + size, 0.05 + size)
        elif name != "m2":
            _box(top, layer[name], x, 0, x + 1.0, 1.0)
    _box(top, layer["pin"], x, 0, x + 1.0, 1.0)
    top.shapes(layer["pin"]).insert(kdb.DText(pin, x + 0.5, 0.5))
    layout.write(str(path))
    return path
