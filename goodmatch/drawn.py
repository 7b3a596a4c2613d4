"""Drawn core geometry and the kit's wiring figures"""

from pathlib import Path

import klayout.db as kdb

TOP_CELL = "core"

# GDS layer and datatype of each conductor and cut
LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
    "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0),
    "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
CUTS = ["v1", "v2", "v3", "v4", "tv1", "tv2"]

# Process specification, "Resistances, Line Width Deltas, Temperature Coefficients"
# and "Layer Thickness Values", target values
SHEET_OHM = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "tm1": 0.018, "tm2": 0.011}
SHEET_TC1 = {"m1": 3400e-6, "m2": 3500e-6, "m3": 3500e-6, "m4": 3500e-6, "m5": 3500e-6, "tm1": 3700e-6, "tm2": 3800e-6}
THICKNESS_UM = {"m1": 0.42, "m2": 0.49, "m3": 0.49, "m4": 0.49, "m5": 0.49, "tm1": 2.0, "tm2": 3.0}
INSULATOR_BELOW_UM = {"m1": 0.64, "m2": 0.54, "m3": 0.54, "m4": 0.54, "m5": 0.54, "tm1": 0.85, "tm2": 2.8}

# Process specification, "Contact & Via Resistances", target ohm a cut
CUT_OHM = {"cont": 17.0, "v1": 9.0, "v2": 9.0, "v3": 9.0, "v4": 9.0, "tv1": 2.2, "tv2": 1.1}


def bottom_um(metal):
    """Height of a metal's lower face above the substrate."""
    height = 0.0
    for name in METALS:
        height += INSULATOR_BELOW_UM[name]
        if name == metal:
            return height
        height += THICKNESS_UM[name]
    raise DrawnError(f"unknown metal {metal!r}")


def top_um(metal):
    return bottom_um(metal) + THICKNESS_UM[metal]


def cuts_between(low, high):
    """Cut layers crossed going from metal low to metal high."""
    for metal in (low, high):
        if metal not in METALS:
            raise DrawnError(f"unknown metal {metal!r}")
    first, last = sorted((METALS.index(low), METALS.index(high)))
    if first == last:
        raise DrawnError(f"a via from {low} to {high} crosses no cut layer")
    return CUTS[first:last]


class DrawnError(ValueError):
    """A layout that is missing, incomplete or does not fit the drawn geometry."""


def read_layout(path, top=TOP_CELL):
    """A GDS file's layout and its top cell, or a DrawnError that says what is missing."""
    path = Path(path)
    if not path.is_file():
        raise DrawnError(f"{path}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DrawnError(f"{path}: cannot read it ({error})") from None
    cell = layout.cell(top)
    if cell is None:
        raise DrawnError(f"{path}: no top cell {top}")
    return layout, cell


class Layout:
    """The drawn core, flattened per layer into merged regions."""

    def __init__(self, path):
        self.path = Path(path)
        self.layout, self.top = read_layout(path)
        self.dbu = self.layout.dbu
        self._regions = {}

    def region(self, name):
        """Merged shapes of one layer, in database units."""
        if name not in LAYERS:
            raise DrawnError(f"unknown layer {name!r}")
        if name not in self._regions:
            index = self.layout.find_layer(*LAYERS[name])
            if index is None:
                raise DrawnError(f"{self.path}: no layer {name} {LAYERS[name]}")
            region = kdb.Region(self.top.begin_shapes_rec(index))
            if region.is_empty():
                raise DrawnError(f"{self.path}: layer {name} {LAYERS[name]} is empty")
            self._regions[name] = region.merged()
        return self._regions[name]

    def box(self, coordinates):
        """A box given in um, as a database-unit box."""
        try:
            x1, y1, x2, y2 = (float(value) for value in coordinates)
        except (TypeError, ValueError):
            raise DrawnError(f"box {coordinates!r} is not four numbers") from None
        if x2 <= x1 or y2 <= y1:
            raise DrawnError(f"box {coordinates!r} is empty")
        return kdb.DBox(x1, y1, x2, y2).to_itype(self.dbu)

    def clipped(self, name, coordinates):
        return self.region(name) & kdb.Region(self.box(coordinates))

    def least_cross_section(self, name, coordinates, across):
        """Least summed width, um, of the layer's metal across a slice.

        The slice's long side runs along `across` ("x" or "y"), and the
        current crosses it. Every scan line parallel to the long side is
        summed, and the least of them is the narrowest point.
        """
        if across not in ("x", "y"):
            raise DrawnError(f"across must be 'x' or 'y', got {across!r}")
        inside = self.clipped(name, coordinates)
        if inside.is_empty():
            return 0.0
        box = self.box(coordinates)
        if across == "x":
            low, high = box.bottom, box.top
            lines = lambda at: kdb.Box(box.left, at, box.right, at + 1)
        else:
            low, high = box.left, box.right
            lines = lambda at: kdb.Box(at, box.bottom, at + 1, box.top)
        # Scan between every vertex coordinate, where the sum is constant
        stops = {low, high}
        for polygon in inside.each():
            for point in polygon.each_point_hull():
                stops.add(min(max(point.y if across == "x" else point.x, low), high))
        stops = sorted(stops)
        least = None
        for lower, upper in zip(stops, stops[1:]):
            if upper - lower < 2:
                continue
            strip = inside & kdb.Region(lines((lower + upper) // 2))
            length = sum((p.bbox().width() if across == "x" else p.bbox().height()) for p in strip.each())
            least = length if least is None else min(least, length)
        return 0.0 if least is None else least * self.dbu

    def cut_count(self, name, coordinates):
        """Cuts of one cut layer whose centres lie inside a box."""
        box = self.box(coordinates)
        return sum(1 for polygon in self.region(name).each() if box.contains(polygon.bbox().center()))

    def extent_across(self, name, x, y, direction, reach=60.0):
        """Width, um, of the piece of metal at (x, y) measured across a wire running along `direction`.

        Returns 0 where (x, y) is not on the layer.
        """
        point = kdb.DPoint(x, y).to_itype(self.dbu)
        half = int(round(reach / self.dbu))
        if direction == "x":
            probe = kdb.Box(point.x, point.y - half, point.x + 1, point.y + half)
        else:
            probe = kdb.Box(point.x - half, point.y, point.x + half, point.y + 1)
        for piece in (self.region(name) & kdb.Region(probe)).each():
            bbox = piece.bbox()
            if direction == "x" and bbox.bottom <= point.y <= bbox.top:
                return bbox.height() * self.dbu
            if direction == "y" and bbox.left <= point.x <= bbox.right:
                return bbox.width() * self.dbu
        return 0.0

