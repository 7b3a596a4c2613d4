"""Small drawn cores with known widths, cut counts and wires

write_core() draws a top cell "core" with:
- a Metal1 bus 2.0 um wide along y, x 0 to 2, y 0 to 40, with Metal2 1.0 um
  wide on top of it (x 0.5 to 1.5);
- a field of 3 x 2 Via1 cuts, 0.19 um, inside the box (10, 0, 12, 2);
- a Metal3 plane, x -20 to 120, y -20 to 20;
- a TopMetal2 strip 4.0 um wide along x, y -2 to 2, x 0 to 100;
- at its far end a stack of 2 x 2 TopVia2 cuts, 0.9 um, inside (100, -2, 104, 2),
  on TopMetal1 under the strip's end.
"""

import klayout.db as kdb

BUS_WIDTH_M1 = 2.0
BUS_WIDTH_M2 = 1.0
VIA1_CUTS = 6
STRIP = dict(length=100.0, width=4.0)
TOPVIA2_CUTS = 4


def _box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(kdb.DBox(x1, y1, x2, y2))


def write_core(path, bus_width_m1=BUS_WIDTH_M1, topvia2_cuts=TOPVIA2_CUTS, layers=None):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    index = {name: layout.layer(*number) for name, number in dict(
        m1=(8, 0), v1=(19, 0), m2=(10, 0), m3=(30, 0), tm1=(126, 0), tv2=(133, 0), tm2=(134, 0)).items()
        if layers is None or name in layers}

    def draw(name, *box):
        if name in index:
            _box(top, index[name], *box)

    draw("m1", 0, 0, bus_width_m1, 40)
    draw("m2", 0.5, 0, 1.5, 40)
    draw("m1", 9.5, -0.5, 12.5, 2.5)
    draw("m2", 9.5, -0.5, 12.5, 2.5)
    for column in range(3):
        for row in range(2):
            x, y = 10.2 + column * 0.5, 0.4 + row * 0.5
            draw("v1", x, y, x + 0.19, y + 0.19)
    draw("m3", -20, -20, 120, 20)
    draw("tm2", 0, -2, 104, 2)
    draw("tm1", 100, -2, 104, 2)
    for column in range(2):
        for row in range(topvia2_cuts // 2):
            x, y = 100.6 + column * 1.8, -1.6 + row * 2.3
            draw("tv2", x, y, x + 0.9, y + 0.9)
    layout.write(str(path))
    return path

