"""Series resistance and inductance of the core's RF wires and ground straps"""

import argparse
import cmath
import math
import sys
from pathlib import Path

import klayout.db as kdb
import numpy

from goodmatch.connectivity import RF_PINS, Drawing, pin_net, stage_units, unit_terminals
from goodmatch.drawn import CUTS, METALS, SHEET_OHM, SHEET_TC1, THICKNESS_UM, DrawnError, bottom_um, top_um
from goodmatch.values import F0_HZ

MU0 = 4e-7 * math.pi
LIGHT_M_S = 299792458.0
ETA0_OHM = MU0 * LIGHT_M_S

# Filaments across a bar
FILAMENTS_ACROSS = 12
FILAMENTS_THROUGH = 3

# Pieces carrying less of the pin's current than this add no inductance
LEAST_SHARE = 1e-3
# Points along a piece where its return is looked for
PLANE_SAMPLES = (0.1, 0.3, 0.5, 0.7, 0.9)
WIDEST_UM = 60.0

# Smallest element values, so that wiring=0 leaves no zero element
FLOOR_OHM = 1e-6
FLOOR_H = 1e-15

INCLUDE = "benches/wiring.inc"

# Each link pin's wire ends at the L_ce spiral's terminal, where its collector wire ends too
OUTER_NODES = {"a1l": "a1c_x", "a2l": "a2c_x", "b1l": "b1c_x", "b2l": "b2c_x"}
GROUND_NETS = ("vss",)

# Wires cross-checked besides the longest run of all
CROSS_CHECKED = ("a1b", "a1c")


# Inductance of straight filaments and bars

def _second_integral(u, d):
    return u * numpy.arcsinh(u / d) - numpy.hypot(u, d)


def filament_mutual_h(start1, end1, start2, end2, distance_um):
    """Mutual inductance of two parallel filaments, positions along their common axis in um (arrays too)."""
    d = distance_um
    value = (_second_integral(end1 - start2, d) - _second_integral(start1 - start2, d)
             - _second_integral(end1 - end2, d) + _second_integral(start1 - end2, d))
    return MU0 / (4 * math.pi) * value * 1e-6


def _filaments(width_um, thickness_um, z_bottom_um):
    """Cross-section positions (across, height) of a bar's filaments and their own mean distance."""
    step_w, step_t = width_um / FILAMENTS_ACROSS, thickness_um / FILAMENTS_THROUGH
    across = (numpy.arange(FILAMENTS_ACROSS) + 0.5) * step_w - width_um / 2
    height = z_bottom_um + (numpy.arange(FILAMENTS_THROUGH) + 0.5) * step_t
    across, height = (grid.ravel() for grid in numpy.meshgrid(across, height))
    return across, height, 0.2235 * (step_w + step_t)


def bar_inductance_h(length_um, width_um, thickness_um, z_bottom_um=0.0, plane_um=None):
    """Partial self-inductance of a straight bar, less its mutual with its image in a return plane at plane_um."""
    across, height, own = _filaments(width_um, thickness_um, z_bottom_um)
    spread = across[:, None] - across[None, :]
    distance = numpy.hypot(spread, height[:, None] - height[None, :])
    distance[distance == 0] = own
    total = filament_mutual_h(0, length_um, 0, length_um, distance).sum()
    if plane_um is not None:
        image = 2 * plane_um - height[None, :]
        total -= filament_mutual_h(0, length_um, 0, length_um, numpy.hypot(spread, height[:, None] - image)).sum()
    return float(total) / len(across) ** 2


def microstrip_inductance_h(length_um, width_um, thickness_um, height_um):
    """Loop inductance of a strip over a plane in air, from Hammerstad and Jensen's impedance."""
    u = width_um / height_um
    t = thickness_um / height_um
    # Widen the strip for its thickness
    coth = 1 / math.tanh(math.sqrt(6.517 * u))
    u += t / math.pi * math.log(1 + 4 * math.e / (t * coth ** 2))
    f = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / u) ** 0.7528)
    impedance = ETA0_OHM / (2 * math.pi) * math.log(f / u + math.sqrt(1 + (2 / u) ** 2))
    return impedance / LIGHT_M_S * length_um * 1e-6


# Resistance

def skin_depth_um(metal, frequency_hz=F0_HZ):
    resistivity = SHEET_OHM[metal] * THICKNESS_UM[metal] * 1e-6
    return math.sqrt(resistivity / (math.pi * frequency_hz * MU0)) * 1e6


def skin_factor(metal, frequency_hz=F0_HZ):
    """Resistance at frequency_hz over that at DC of a slab carrying current in both faces.

    The slab's internal impedance over its DC resistance is x coth(x), x = (1 + j) t / 2 delta.
    """
    if metal not in THICKNESS_UM:
        raise DrawnError(f"unknown metal {metal!r}")
    x = (1 + 1j) * THICKNESS_UM[metal] / (2 * skin_depth_um(metal, frequency_hz))
    return (x / cmath.tanh(x)).real


# Pieces of a net's resistance network

def _center(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def _height_um(metal):
    return (bottom_um(metal) + top_um(metal)) / 2


class Piece:
    """One element of the network with its drawn geometry and its share of the pin's current."""

    def __init__(self, element, nodes, share):
        self.layer, self.kind, self.ohm = element.layer, element.kind, element.ohm
        first, second = nodes[element.a], nodes[element.b]
        self.share = share
        (x1, y1), (x2, y2) = _center(first["box"]), _center(second["box"])
        if self.kind == "cut":
            low, high = sorted((first["layer"], second["layer"]), key=METALS.index)
            box = first["box"] if first["layer"] == low else second["box"]
            self.axis = "z"
            self.start, self.end = _height_um(low), _height_um(high)
            self.at = _center(box)
            self.width = max(math.sqrt(max(box.width() * box.height(), 1e-4)), 0.1)
            self.thickness = self.width
            return
        dx, dy = x2 - x1, y2 - y1
        self.axis = "x" if abs(dx) >= abs(dy) else "y"
        self.length = abs(dx) + abs(dy)
        if self.axis == "x":
            self.start, self.end, across = x1, x2, (y1 + y2) / 2
            extent = max(first["box"].height(), second["box"].height())
        else:
            self.start, self.end, across = y1, y2, (x1 + x2) / 2
            extent = max(first["box"].width(), second["box"].width())
        self.at = across
        self.middle = ((x1 + x2) / 2, (y1 + y2) / 2)
        # The squares that the extractor counted give the drawn width; a piece it
        # rated at no resistance takes the width of its end nodes instead
        if self.ohm > 1e-4 and self.length > 0.05:
            self.width = SHEET_OHM[self.layer] * self.length / self.ohm
        else:
            self.width = extent
        self.width = min(max(self.width, 0.1), WIDEST_UM)
        self.thickness = THICKNESS_UM[self.layer]
        self.bottom = bottom_um(self.layer)
        self.plane = None
        self.plane_layer = None

    @property
    def vertical(self):
        return self.axis == "z"

    def clip(self, region, dbu):
        """Drop the part of the piece that lies in region; False if nothing is left."""
        if self.vertical:
            point = kdb.DBox(*self.at, *self.at).enlarged(0.001, 0.001).to_itype(dbu)
            return region.interacting(kdb.Region(point)).is_empty()
        low, high = sorted((self.start, self.end))
        if self.axis == "x":
            line = kdb.DBox(low, self.at - 0.001, high, self.at + 0.001)
        else:
            line = kdb.DBox(self.at - 0.001, low, self.at + 0.001, high)
        left = kdb.Region(line.to_itype(dbu)) - region
        if left.is_empty():
            return False
        box = left.bbox().to_dtype(dbu)
        low, high = (box.left, box.right) if self.axis == "x" else (box.bottom, box.top)
        if high - low < 1e-3:
            return False
        self.start, self.end = (low, high) if self.end >= self.start else (high, low)
        self.length = high - low
        along = (low + high) / 2
        self.middle = (along, self.at) if self.axis == "x" else (self.at, along)
        return True

    def oriented(self):
        """Start, end and current with the start below the end."""
        if self.end >= self.start:
            return self.start, self.end, self.share
        return self.end, self.start, -self.share


def _return_plane(drawing, piece, grounds):
    """Height of the nearest ground metal under or over the piece along most of its length, and its layer."""
    points = []
    for fraction in PLANE_SAMPLES:
        along = piece.start + fraction * (piece.end - piece.start)
        x, y = (along, piece.at) if piece.axis == "x" else (piece.at, along)
        points.append(kdb.DPoint(x, y).to_itype(drawing.dbu))
    best = None
    for metal in METALS:
        if metal == piece.layer:
            continue
        hits = 0
        for point in points:
            net = drawing.l2n.probe_net(drawing.regions[metal], point)
            hits += net is not None and (net.name or net.expanded_name()) in grounds
        if 2 * hits <= len(points):
            continue
        height = top_um(metal) if bottom_um(metal) < piece.bottom else bottom_um(metal)
        gap = abs(height - (piece.bottom if height < piece.bottom else piece.bottom + piece.thickness))
        if best is None or gap < best[0]:
            best = (gap, height, metal)
    return (None, None) if best is None else best[1:]


def _pair_inductance(pieces):
    """Sum over ordered pairs of share * share * mutual inductance, the pieces all along one axis."""
    if not pieces:
        return 0.0
    oriented = numpy.array([piece.oriented() for piece in pieces])
    start, end, share = oriented[:, 0], oriented[:, 1], oriented[:, 2]
    if pieces[0].vertical:
        x = numpy.array([piece.at[0] for piece in pieces])
        y = numpy.array([piece.at[1] for piece in pieces])
        distance = numpy.hypot(x[:, None] - x[None, :], y[:, None] - y[None, :])
        image = None
    else:
        across = numpy.array([piece.at for piece in pieces])
        height = numpy.array([piece.bottom + piece.thickness / 2 for piece in pieces])
        plane = numpy.array([numpy.nan if piece.plane is None else piece.plane for piece in pieces])
        spread = across[:, None] - across[None, :]
        distance = numpy.hypot(spread, height[:, None] - height[None, :])
        image = numpy.hypot(spread, height[:, None] - (2 * plane[None, :] - height[None, :]))
    own = numpy.array([0.2235 * (piece.width + piece.thickness) for piece in pieces])
    distance = numpy.maximum(distance, own[:, None])
    mutual = filament_mutual_h(start[:, None], end[:, None], start[None, :], end[None, :], distance)
    if image is not None:
        mirrored = filament_mutual_h(start[:, None], end[:, None], start[None, :], end[None, :], image)
        mutual -= numpy.nan_to_num(mirrored, nan=0.0)
    numpy.fill_diagonal(mutual, 0.0)
    total = float(share @ mutual @ share)

    # Own partial inductance of each piece over its filaments
    for piece, value in zip(pieces, share):
        if piece.vertical:
            own_h = bar_inductance_h(abs(piece.end - piece.start), piece.width, piece.thickness)
        else:
            own_h = bar_inductance_h(piece.length, piece.width, piece.thickness, piece.bottom, piece.plane)
        total += value * value * own_h
    return total


# One wire: a pin to the device terminals of its net

def load_shares(loads, frequency_hz=F0_HZ):
    """Share of the pin's current that each load terminal takes.

    Units share equally. Elsewhere each terminal takes its device's admittance at
    frequency_hz with the far end taken as AC ground (1/R of an rppd, wC of a cmim),
    so a damping resistor of 30 ohm outweighs a bias feed of 900 ohm.
    """
    if all(t.kind == "npn13G2" for t in loads):
        return {t.name: 1.0 / len(loads) for t in loads}
    weights = {}
    for terminal in loads:
        if terminal.value is None or terminal.value <= 0:
            raise DrawnError(f"{terminal.name}: no value to weight its share by")
        if terminal.kind == "rppd":
            weights[terminal.name] = 1.0 / terminal.value
        elif terminal.kind == "cmim":
            weights[terminal.name] = 2 * math.pi * frequency_hz * terminal.value
        else:
            raise DrawnError(f"{terminal.name}: no share rule for a {terminal.kind}")
    total = sum(weights.values())
    return {name: weight / total for name, weight in weights.items()}


class Wire:
    def __init__(self, drawing, pin, units):
        self.pin = pin
        self.net = pin_net(drawing, pin)
        net = drawing.net(self.net)
        self.loads = unit_terminals(drawing, self.net, units) or list(net.terminals)
        if not self.loads:
            raise DrawnError(f"{pin}: net {self.net} reaches no device terminal")
        self.kind = "strap" if pin.endswith("e") else "rf"
        network = drawing.network(self.net)
        shares = load_shares(self.loads)
        self.r_dc_ohm, voltages, flows = network.feed(shares, pin)

        # Weight every element by the square of its current
        heat = {}
        r_rf, r_cut, tc_sum = 0.0, 0.0, 0.0
        for element, flow in zip(network.elements, flows):
            power = flow * flow * element.ohm
            heat[element.layer] = heat.get(element.layer, 0.0) + power
            if element.kind == "metal":
                r_rf += power * skin_factor(element.layer)
                tc_sum += power * SHEET_TC1[element.layer]
            else:
                r_rf += power
                r_cut += power
        self.r_rf_ohm, self.r_cut_ohm = r_rf, r_cut
        self.tc1 = tc_sum / self.r_dc_ohm if self.r_dc_ohm > 0 else 0.0
        self.heat = heat

        # Pieces that carry the current, and their return
        grounds = set(GROUND_NETS) | {pin_net(drawing, name) for name in drawing.pins
                                      if name in RF_PINS and name.endswith("e")}
        grounds.discard(self.net)
        # A MIM plate and its partner 40 nm away hold the field between them, so the metal
        # inside a plate adds its resistance (to the plate's middle) but no inductance
        plates = kdb.Region([t.polygon for t in net.terminals if t.kind == "cmim"])
        self.pieces = []
        for element, flow in zip(network.elements, flows):
            if element.kind == "tie" or abs(flow) < LEAST_SHARE:
                continue
            piece = Piece(element, network.nodes, float(flow))
            if not piece.vertical and piece.length < 1e-3:
                continue
            if not plates.is_empty() and not piece.clip(plates, drawing.dbu):
                continue
            if not piece.vertical and self.kind == "rf":
                piece.plane, piece.plane_layer = _return_plane(drawing, piece, grounds)
            self.pieces.append(piece)
        self.l_h = sum(_pair_inductance([p for p in self.pieces if p.axis == axis]) for axis in "xyz")
        self.path_um = sum(abs(p.share) * p.length for p in self.pieces if not p.vertical)

    @property
    def returns(self):
        layers = {p.plane_layer for p in self.pieces if not p.vertical and p.plane_layer}
        return "+".join(sorted(layers, key=METALS.index)) or "none"

    @property
    def layers(self):
        """Layers holding a twentieth of the resistance or more, bottom up."""
        order = METALS + CUTS
        kept = [layer for layer, power in self.heat.items() if power >= 0.05 * self.r_dc_ohm]
        return sorted(kept, key=lambda name: (bottom_um(name) if name in METALS
                                              else bottom_um(METALS[CUTS.index(name)]) + 0.5, order.index(name)))

    def load_text(self):
        kinds = sorted({f"{t.kind} {t.role}" for t in self.loads})
        return f"{len(self.loads)} x {', '.join(kinds)}"


def wires(drawing):
    missing = [pin for pin in RF_PINS if pin not in drawing.pins]
    if missing:
        raise DrawnError(f"{drawing.path}: RF pins not drawn: {', '.join(missing)}")
    units = stage_units(drawing)
    if not units:
        raise DrawnError(f"{drawing.path}: no npn13G2 unit on a stage base pin")
    return [Wire(drawing, pin, units) for pin in RF_PINS]


# Cross-check on the longest straight run

def straight_runs(wire):
    """Straight runs of collinear horizontal pieces of one layer and width, over one return."""
    groups = {}
    for piece in wire.pieces:
        # a piece held at the widest width is part of a plate or landing, not a line
        if piece.vertical or piece.plane is None or piece.width >= WIDEST_UM:
            continue
        key = (piece.layer, piece.axis, round(piece.at * 10), piece.plane)
        groups.setdefault(key, []).append(piece)
    runs = []
    for (layer, axis, at, plane), pieces in groups.items():
        spans = sorted((min(p.start, p.end), max(p.start, p.end), p) for p in pieces)
        current = None
        for low, high, piece in spans:
            if current and low <= current["high"] + 0.01 and abs(piece.width / current["width"] - 1) < 0.15:
                current["high"] = max(current["high"], high)
                current["pieces"].append(piece)
                continue
            current = dict(layer=layer, axis=axis, at=at, plane=plane, low=low, high=high, width=piece.width,
                           pieces=[piece], pin=wire.pin)
            runs.append(current)
    for run in runs:
        run["length"] = run["high"] - run["low"]
        lengths = [p.length for p in run["pieces"]]
        run["width"] = sum(p.width * p.length for p in run["pieces"]) / sum(lengths)
    return runs


def cross_check(wire_list, pin=None):
    """Partial-inductance method against Hammerstad and Jensen's microstrip on the longest straight run.

    The run is the longest of all wires, or of the one wire named by pin.
    """
    runs = [run for wire in wire_list if pin in (None, wire.pin) for run in straight_runs(wire)]
    if not runs:
        raise DrawnError(f"no straight piece of {pin or 'any wire'} has a return under it, "
                         "so the inductance cannot be cross-checked")
    run = max(runs, key=lambda item: item["length"])
    thickness, bottom = THICKNESS_UM[run["layer"]], bottom_um(run["layer"])
    height = bottom - run["plane"] if run["plane"] <= bottom else run["plane"] - bottom - thickness
    partial = bar_inductance_h(run["length"], run["width"], thickness, bottom, run["plane"])
    strip = microstrip_inductance_h(run["length"], run["width"], thickness, height)
    return dict(pin=run["pin"], layer=run["layer"], length=run["length"], width=run["width"], thickness=thickness,
                height=height, partial=partial, strip=strip)


def cross_check_text(check):
    return (f"cross-check on {check['pin']}, {check['length']:.1f} um straight on {check['layer']}, "
            f"{check['width']:.2f} um wide, {check['thickness']:.2f} um thick, {check['height']:.2f} um over its "
            f"return: partial inductances {check['partial'] * 1e12:.2f} pH, Hammerstad and Jensen microstrip "
            f"{check['strip'] * 1e12:.2f} pH, ratio {check['partial'] / check['strip']:.3f}")


# The bench include

def _value(scale, floor):
    return f"{{max(wiring*{scale:.4e}, {floor:g})}}"


def skin_section(wire, frequency_hz=F0_HZ):
    """R and L in parallel that add the skin effect's resistance at frequency_hz and little below it.

    The section's reactance is twice its resistance at frequency_hz, so its
    real part there is 0.8 of its resistance.
    """
    extra = wire.r_rf_ohm - wire.r_dc_ohm
    resistance = extra / 0.8
    return resistance, 2 * resistance / (2 * math.pi * frequency_hz)


def include_text(wire_list, gds):
    lines = [
        f"* Generated by python3 -m goodmatch.wiring from {gds} (make wiring), do not edit",
        "* Series R and L of every RF wire and ground strap of the drawn core, pin to pin_x,",
        "* from each pin to the device terminals of its net, each fed its share of the current;",
        "* the wire of each link pin (a1l, a2l, b1l, b2l) ends on its collector's outer node",
        "* The parameter wiring (1, set in benches/ground.inc) scales every value, and wiring=0",
        "* leaves the wires out. R follows the metals' temperature coefficient, and each skin",
        "* section adds the extra resistance of the thick metals at 24.125 GHz.",
    ]
    for wire in wire_list:
        pin = wire.pin
        skin_r, skin_l = skin_section(wire)
        lines += [
            "",
            f"* {pin}: to {wire.load_text()}, on {'+'.join(wire.layers)}, return {wire.returns}, "
            f"R {wire.r_dc_ohm * 1e3:.1f} mohm at DC and {wire.r_rf_ohm * 1e3:.1f} mohm at 24.125 GHz, "
            f"L {wire.l_h * 1e12:.2f} pH",
            f"rwire_{pin} {pin} {pin}_m {_value(wire.r_dc_ohm, FLOOR_OHM)} tc1={wire.tc1:.3e}",
            f"rskin_{pin} {pin}_m {pin}_s {_value(max(skin_r, FLOOR_OHM), FLOOR_OHM)}",
            f"lskin_{pin} {pin}_m {pin}_s {_value(max(skin_l, FLOOR_H), FLOOR_H)}",
            f"lwire_{pin} {pin}_s {OUTER_NODES.get(pin, pin + '_x')} {_value(wire.l_h, FLOOR_H)}",
        ]
    return "\n".join(lines) + "\n"


def table(wire_list):
    rows = [f"{'pin':5s} {'kind':5s} {'net':5s} {'loads':>5s} {'layers':24s} {'return':8s} {'path um':>7s} "
            f"{'R dc mohm':>9s} {'R rf mohm':>9s} {'of it cuts':>10s} {'L pH':>7s}"]
    for wire in wire_list:
        rows.append(f"{wire.pin:5s} {wire.kind:5s} {wire.net:5s} {len(wire.loads):5d} {'+'.join(wire.layers):24s} "
                    f"{wire.returns:8s} {wire.path_um:7.1f} {wire.r_dc_ohm * 1e3:9.1f} {wire.r_rf_ohm * 1e3:9.1f} "
                    f"{wire.r_cut_ohm * 1e3:10.1f} {wire.l_h * 1e12:7.2f}")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m goodmatch.wiring",
                                     description="Estimate the core's wire R and L and write the bench include.")
    parser.add_argument("gds", nargs="?", default="build/core.gds", help="drawn core (default build/core.gds)")
    parser.add_argument("--out", default=INCLUDE, help=f"include to write (default {INCLUDE})")
    arguments = parser.parse_args(argv)
    print(f"wiring: {arguments.gds}, nets from the drawing", flush=True)
    try:
        drawing = Drawing(arguments.gds)
        wire_list = wires(drawing)
        checks = [cross_check(wire_list)] + [cross_check(wire_list, pin) for pin in CROSS_CHECKED]
    except DrawnError as error:
        print(f"wiring: FAIL, {error}")
        return 1
    print(table(wire_list))
    for check in checks:
        print(cross_check_text(check))
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(include_text(wire_list, arguments.gds))
    print(f"wiring: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
