"""Current density of the core's DC paths against the kit's limits"""

import argparse
import math
import sys
from dataclasses import dataclass, field

import klayout.db as kdb
import numpy

from goodmatch.connectivity import Drawing, Groups
from goodmatch.currents import TABLE, CurrentError, class_key, read_table
from goodmatch.drawn import METALS, SHEET_OHM, DrawnError

# Process specification, "Maximum Current Densities", 11 years at 105 C
# Each metal: (widest narrow line um, its current mA, mA per um above it)
METAL_LIMITS = {
    "m1": (0.36, 0.36, 1.0),
    "m2": (0.30, 0.60, 2.0),
    "m3": (0.30, 0.60, 2.0),
    "m4": (0.30, 0.60, 2.0),
    "m5": (0.30, 0.60, 2.0),
    "tm1": (0.0, 0.0, 15.0),
    "tm2": (0.0, 0.0, 16.0),
    "poly": (0.0, 0.0, 1.2),
}
CUT_LIMITS_MA = {"cont": 0.3, "v1": 0.4, "v2": 0.4, "v3": 0.4, "v4": 0.4, "tv1": 1.4, "tv2": 10.0}

# Cuts closer than this, um, edge to edge, form one field (the drawn spaces are 0.29, 0.42 and 1.06 um)
FIELD_GAP_UM = {"cont": 0.35, "v1": 0.35, "v2": 0.35, "v3": 0.35, "v4": 0.35, "tv1": 0.5, "tv2": 1.2}

# The stage currents follow IREF one for one and the README states no IREF
# tolerance, so every simulated current is raised by 10% (IREF up to 110 uA).
MARGIN = 1.1

# Metal sought beside a piece for its cross-section, um, and the bucket size of the crossing search
REACH_UM = 10.0
BUCKET_UM = 2.0
# Shorter pieces, um, are joins between coincident nodes and are not judged
SHORTEST_UM = 0.01
# Terminals and pieces below this current, mA, are left out of the list
FLOOR_MA = 1e-3


def metal_capacity_ma(metal, width_um):
    """Largest current, mA, of one line of a metal (poly: an rppd body) of the given width."""
    if metal not in METAL_LIMITS:
        raise DrawnError(f"no current limit for layer {metal!r}")
    narrow_width, narrow_current, per_um = METAL_LIMITS[metal]
    if width_um <= 0:
        return 0.0
    if width_um <= narrow_width:
        return narrow_current
    return per_um * width_um


@dataclass
class Piece:
    """A metal piece or a cut field of one net, at its current from the network's solution."""
    net: str
    layer: str
    measure: str
    current_ma: float
    limit_ma: float
    where: tuple
    elements: list = field(default_factory=list)

    @property
    def ratio(self):
        if self.limit_ma <= 0:
            return math.inf
        return self.current_ma / self.limit_ma

    def text(self):
        return f"{self.measure} at ({self.where[0]:.2f}, {self.where[1]:.2f})"


# Measure the pieces

class Sections:
    """Cross-sections of one net's metal on one layer, each with the current through it.

    A piece is judged where a line across its direction meets it: the width is
    the run of drawn metal on that line around the piece, and the current is
    the sum over every element of the layer that crosses the run, so that
    parallel elements and stacked layers each count at their own share.
    """

    def __init__(self, network, layer, region, flows_ma, dbu):
        self.network, self.layer, self.region, self.flows, self.dbu = network, layer, region, flows_ma, dbu
        self.segments = []
        for index, element in enumerate(network.elements):
            if element.kind == "metal" and element.layer == layer and math.isfinite(flows_ma[index]):
                start = network.nodes[element.a]["box"].center()
                end = network.nodes[element.b]["box"].center()
                self.segments.append((start.x, start.y, end.x, end.y, flows_ma[index]))
        grid = {}
        for number, (x1, y1, x2, y2, _) in enumerate(self.segments):
            for column in range(math.floor(min(x1, x2) / BUCKET_UM), math.floor(max(x1, x2) / BUCKET_UM) + 1):
                for row in range(math.floor(min(y1, y2) / BUCKET_UM), math.floor(max(y1, y2) / BUCKET_UM) + 1):
                    grid.setdefault((column, row), []).append(number)
        self.grid = {cell: numpy.array(numbers) for cell, numbers in grid.items()}
        self.table = numpy.array(self.segments).reshape(-1, 5)
        self.cache = {}

    def run(self, along, position, across):
        """The run of metal on the line across `along` at position that holds or is nearest to across.

        Returns (low, high, first, last) in um: the run's ends, and the stretch of
        the line, out to halfway to the next runs, whose crossings it takes. An
        element is a straight line between its nodes, so it can cross the line
        beside the metal where its current turns a corner.
        """
        dbu = self.dbu
        if along == "x":
            line = kdb.DBox(position, across - REACH_UM, position + dbu, across + REACH_UM)
        else:
            line = kdb.DBox(across - REACH_UM, position, across + REACH_UM, position + dbu)
        runs = []
        for piece in (self.region & kdb.Region(line.to_itype(dbu))).each():
            box = piece.bbox().to_dtype(dbu)
            runs.append((box.bottom, box.top) if along == "x" else (box.left, box.right))
        if not runs:
            return None
        runs.sort()
        nearest = min(range(len(runs)), key=lambda k: 0.0 if runs[k][0] <= across <= runs[k][1]
                      else min(abs(runs[k][0] - across), abs(runs[k][1] - across)))
        low, high = runs[nearest]
        first = (runs[nearest - 1][1] + low) / 2 if nearest > 0 else across - REACH_UM
        last = (high + runs[nearest + 1][0]) / 2 if nearest + 1 < len(runs) else across + REACH_UM
        return low, high, first, last

    def current(self, along, position, low, high):
        """Current, mA, crossing the line across `along` at position between low and high."""
        key = (along, round(position, 4), round(low, 4), round(high, 4))
        if key in self.cache:
            return self.cache[key]
        here = math.floor(position / BUCKET_UM)
        span = range(math.floor(low / BUCKET_UM), math.floor(high / BUCKET_UM) + 1)
        cells = [(here, other) if along == "x" else (other, here) for other in span]
        found = [self.grid[cell] for cell in cells if cell in self.grid]
        total = 0.0
        if found:
            rows = self.table[numpy.unique(numpy.concatenate(found))]
            x1, y1, x2, y2, flow = rows.T
            a, b = (x1, x2) if along == "x" else (y1, y2)
            qa, qb = (y1, y2) if along == "x" else (x1, x2)
            crossing = (a - position) * (b - position) < 0
            a, b, qa, qb, flow = a[crossing], b[crossing], qa[crossing], qb[crossing], flow[crossing]
            cross = qa + (position - a) / (b - a) * (qb - qa)
            inside = (cross >= low) & (cross <= high)
            total = float(numpy.sum(numpy.where(b[inside] > a[inside], flow[inside], -flow[inside])))
        self.cache[key] = abs(total)
        return abs(total)

    def judge(self, start, end):
        """The worst (current mA, width um, position) of a piece between two points, or None for a join."""
        dx, dy = abs(end.x - start.x), abs(end.y - start.y)
        if max(dx, dy) < SHORTEST_UM:
            return None
        along = "x" if dx >= dy else "y"
        a, b = (start.x, end.x) if along == "x" else (start.y, end.y)
        qa, qb = (start.y, end.y) if along == "x" else (start.x, end.x)
        low, high = min(a, b), max(a, b)

        # Test the middle and every place where the drawn width may change
        window = (kdb.DBox(low, min(qa, qb) - REACH_UM, high, max(qa, qb) + REACH_UM) if along == "x"
                  else kdb.DBox(min(qa, qb) - REACH_UM, low, max(qa, qb) + REACH_UM, high))
        stops = {low, high}
        for polygon in (self.region & kdb.Region(window.to_itype(self.dbu))).each():
            for point in polygon.each_point_hull():
                value = (point.x if along == "x" else point.y) * self.dbu
                if low < value < high:
                    stops.add(value)
        stops = sorted(stops)
        places = [(lower + upper) / 2 for lower, upper in zip(stops, stops[1:]) if upper - lower > 2 * self.dbu]
        worst = None
        for place in places or [(low + high) / 2]:
            # Keep off the node coordinates, where a crossing would count twice
            place += 0.0007
            across = qa + (place - a) / (b - a) * (qb - qa) if b != a else qa
            extent = self.run(along, place, across)
            if extent is None:
                continue
            width = extent[1] - extent[0]
            current = self.current(along, place, *extent[2:])
            ratio = current / metal_capacity_ma(self.layer, width) if width > 0 else math.inf
            point = (place, across) if along == "x" else (across, place)
            if worst is None or ratio > worst[0]:
                worst = (ratio, current, width, point)
        return None if worst is None else worst[1:]


def cut_fields(network, flows_ma):
    """Cut elements grouped into fields: (layer, element indices, centre)."""
    by_layer = {}
    for index, element in enumerate(network.elements):
        if element.kind == "cut":
            by_layer.setdefault(element.layer, []).append(index)
    fields = []
    for layer, indices in by_layer.items():
        gap = FIELD_GAP_UM.get(layer, 0.35)
        boxes = [network.nodes[network.elements[index].a]["box"] for index in indices]
        joined = Groups(len(indices))

        # Join cuts whose boxes come within the gap, found through a coarse grid
        cell = max(gap, 1.0) * 2
        grid = {}
        for position, box in enumerate(boxes):
            key = (math.floor(box.center().x / cell), math.floor(box.center().y / cell))
            grid.setdefault(key, []).append(position)
        for position, box in enumerate(boxes):
            kx, ky = math.floor(box.center().x / cell), math.floor(box.center().y / cell)
            grown = box.enlarged(gap / 2, gap / 2)
            for nx in (kx - 1, kx, kx + 1):
                for ny in (ky - 1, ky, ky + 1):
                    for other in grid.get((nx, ny), []):
                        if other > position and grown.overlaps(boxes[other].enlarged(gap / 2, gap / 2)):
                            joined.join(other, position)
        groups = {}
        for position in range(len(indices)):
            groups.setdefault(joined.root(position), []).append(position)
        for members in groups.values():
            xs = [boxes[m].center().x for m in members]
            ys = [boxes[m].center().y for m in members]
            fields.append((layer, [indices[m] for m in members], (sum(xs) / len(xs), sum(ys) / len(ys))))
    return fields


def judge(name, network, regions, flows_ma, dbu):
    """Every metal piece and cut field of a net at its current, and the pieces that cannot be measured."""
    pieces, unmeasured, sections = [], [], {}
    for index, element in enumerate(network.elements):
        if element.kind != "metal":
            continue
        flow = abs(flows_ma[index])
        if not math.isfinite(flow) or flow < FLOOR_MA:
            continue
        if element.layer not in sections:
            sections[element.layer] = Sections(network, element.layer, regions[element.layer], flows_ma, dbu)
        start, end = network.nodes[element.a]["box"].center(), network.nodes[element.b]["box"].center()
        found = sections[element.layer].judge(start, end)
        if found is None:
            if element.ohm > 1e-6 and start.distance(end) >= SHORTEST_UM:
                unmeasured.append(f"{name}: no {element.layer} drawn along the piece from "
                                  f"({start.x:.2f}, {start.y:.2f}) to ({end.x:.2f}, {end.y:.2f})")
            continue
        current, width, where = found
        pieces.append(Piece(name, element.layer, f"{width:.2f} um {element.layer}", current,
                            metal_capacity_ma(element.layer, width), where, [index]))
    for layer, members, center in cut_fields(network, flows_ma):
        # Orient every cut from its lower to its upper metal and take the larger direction
        upward = downward = 0.0
        for index in members:
            element = network.elements[index]
            lower_first = network.nodes[element.a]["layer"] != network.nodes[element.b]["layer"] and \
                _metal_rank(network.nodes[element.a]["layer"]) < _metal_rank(network.nodes[element.b]["layer"])
            flow = flows_ma[index] if lower_first else -flows_ma[index]
            if not math.isfinite(flow):
                continue
            if flow > 0:
                upward += flow
            else:
                downward -= flow
        current = max(upward, downward)
        if current < FLOOR_MA:
            continue
        if layer not in CUT_LIMITS_MA:
            unmeasured.append(f"{name}: no current limit for cut layer {layer}")
            continue
        pieces.append(Piece(name, layer, f"{len(members)} {layer} cuts", current,
                            len(members) * CUT_LIMITS_MA[layer], center, members))
    return pieces, unmeasured


def _metal_rank(layer):
    return METALS.index(layer) if layer in METALS else -1


# Ports and their currents

@dataclass
class Port:
    name: str
    layer: str
    polygon: object
    current_ma: float
    direction: str  # into the device from the net: "in", "out" or "either"


def dc_ports(drawing, table):
    """DC-carrying terminal ports of every net, and the terminals whose class the table lacks."""
    pins = {pin.net: name for name, group in drawing.pins.items() for pin in group}
    label = lambda net: pins.get(net, "-")
    devices = {}
    for terminal in drawing.terminals:
        devices.setdefault(terminal.instance, []).append(terminal)
    ports, missing = {}, []
    for instance, terminals in devices.items():
        kind = terminals[0].kind
        if kind not in ("npn13G2", "rppd", "pmos", "nmos"):
            continue
        carriers = [t for t in terminals if not t.role.startswith("gate")]
        nets = {t.net for t in carriers}
        # A device with every terminal on one net (a dummy) carries nothing
        if len(nets) < 2 or None in nets:
            if None in nets:
                missing.append(f"{instance}: a terminal is on no net")
            continue
        for terminal in carriers:
            if kind == "npn13G2":
                by_role = {t.role: t.net for t in carriers}
                others = tuple(by_role.get(role) for role in ("collector", "base", "emitter"))
                key = class_key(kind, terminal.role, terminal.net, others, label)
                share = 1
            else:
                role = "head" if kind == "rppd" else "diffusion"
                others = tuple(sorted({t.net for t in carriers if t.net != terminal.net}))
                key = class_key(kind, role, terminal.net, others, label)
                share = sum(1 for t in carriers if t.net == terminal.net)
            if key not in table:
                missing.append(f"{terminal.name} on {terminal.net} (class {' / '.join(key)}) is not in the current table")
                continue
            current, direction = table[key]
            ports.setdefault(terminal.net, []).append(
                Port(terminal.name, terminal.layer, terminal.polygon, MARGIN * current / share, direction))
    return ports, missing


def injections(ports, has_pin):
    """Currents into the network, mA, by port, and the reference port of an internal net."""
    known = sum((port.current_ma if port.direction == "out" else -port.current_ma)
                for port in ports if port.direction != "either")
    either = [port for port in ports if port.direction == "either"]
    reference = None
    if not has_pin:
        pool = either or ports
        reference = max(pool, key=lambda port: port.current_ma).name
    currents = {}
    for port in ports:
        if port.name == reference:
            continue
        if port.direction == "out":
            currents[port.name] = port.current_ma
        elif port.direction == "in":
            currents[port.name] = -port.current_ma
        elif has_pin:
            # Unknown directions on a supply net flow like the rest, which bounds the pin's share
            currents[port.name] = port.current_ma if known >= 0 else -port.current_ma
        else:
            # On an inner net they balance what the others draw
            currents[port.name] = -port.current_ma if known > 0 else port.current_ma
    return currents, reference


# Trace each terminal's path

def adjacency(network, flows):
    """Each node's elements as (element, other node, current leaving the node through it, other node's place)."""
    adjacent = {}
    for index, element in enumerate(network.elements):
        places = [network.nodes[end]["box"].center() for end in (element.a, element.b)]
        adjacent.setdefault(element.a, []).append((index, element.b, flows[index], places[1]))
        adjacent.setdefault(element.b, []).append((index, element.a, -flows[index], places[0]))
    return adjacent


def trace(adjacent, node, ends, downstream):
    """Elements from a node to the first of the ends, following the largest current along the flow.

    The extractor numbers its nodes differently from run to run, so equal currents
    are told apart by rounding and then by place, not by number.
    """
    path, seen = [], {node}
    while not path or node not in ends:
        choices = [(round(flow if downstream else -flow, 9), round(place.x, 4), round(place.y, 4), index, other)
                   for index, other, flow, place in adjacent.get(node, [])
                   if other not in seen and math.isfinite(flow)]
        choices = [choice for choice in choices if choice[0] > 0]
        if not choices:
            return path, False
        *_, index, node = max(choices)
        seen.add(node)
        path.append(index)
    return path, True


# The check

def worst_on_paths(network, currents, reference, flows_ma, pieces):
    """Each port's worst piece on its path: {port: (current mA, worst piece or None, path found)}.

    A terminal's path ends where its current leaves the net (the reference or a
    port that draws current) or, traced upstream, where it enters.
    """
    piece_of = {}
    for piece in pieces:
        for index in piece.elements:
            piece_of[index] = piece
    adjacent = adjacency(network, flows_ma)
    ground = network.ports[reference]
    sinks = {ground} | {network.ports[port] for port, value in currents.items() if value < 0}
    sources = {ground} | {network.ports[port] for port, value in currents.items() if value > 0}
    found = {}
    for port, value in currents.items():
        downstream = value > 0
        path, reached = trace(adjacent, network.ports[port], sinks if downstream else sources, downstream)
        judged = [piece_of[index] for index in path if index in piece_of]
        worst = max(judged, key=lambda piece: piece.ratio) if judged else None
        found[port] = (abs(value), worst, reached)
    return found


def solve_net(drawing, name, ports):
    """The net's network, port currents (mA into the network), reference, element currents (mA) and pieces."""
    net = drawing.net(name)
    pin_names = sorted({pin.name for pin in net.pins})
    port_shapes = {port.name: [(port.layer, port.polygon)] for port in ports}
    for pin in net.pins:
        port_shapes.setdefault(pin.name, []).append((pin.layer, pin.polygon))
    currents, reference = injections(ports, bool(pin_names))
    reference = reference or pin_names[0]

    network = drawing.network(name, port_shapes)
    _, flows = network.solve({port: value * 1e-3 for port, value in currents.items()}, reference)
    flows_ma = flows * 1e3
    regions = {layer: drawing.shapes(name, layer) for layer in SHEET_OHM}
    pieces, unmeasured = judge(name, network, regions, flows_ma, drawing.dbu)
    return network, currents, reference, flows_ma, pieces, unmeasured


def check_net(drawing, name, ports, out):
    """Solve one net, print its terminals' paths, and return (pieces, failures)."""
    network, currents, reference, flows_ma, pieces, unmeasured = solve_net(drawing, name, ports)
    failures = len(unmeasured)
    for text in unmeasured:
        print(f"{name:6s} cannot be measured: {text}", file=out)

    # Print each terminal with the worst piece on its path
    paths = worst_on_paths(network, currents, reference, flows_ma, pieces)
    for port in ports:
        if port.name == reference:
            current = abs(sum(currents.values()))
            if current >= FLOOR_MA:
                print(f"{name:6s} {port.name:46s} {current:8.3f}  the net's reference, no path of its own", file=out)
            continue
        current, worst, reached = paths[port.name]
        if current < FLOOR_MA:
            continue
        if not reached or worst is None:
            reason = "no path out of it" if not reached else "no piece on its path"
            print(f"{name:6s} {port.name:46s} {current:8.3f}  cannot be measured: {reason}", file=out)
            failures += 1
            continue
        verdict = "" if worst.ratio <= 1 else "  over the limit"
        print(f"{name:6s} {port.name:46s} {current:8.3f}  {worst.current_ma:8.3f} in {worst.text():40s} "
              f"{worst.limit_ma:8.3f} {worst.ratio:6.2f}{verdict}", file=out)
    return pieces, failures


def check(gds, table_path=TABLE, out=None):
    """Print every DC terminal's path and the pieces over the limit; return the number of failures."""
    out = out or sys.stdout
    table = read_table(table_path)
    print(f"density: tracing {gds}", file=out, flush=True)
    drawing = Drawing(gds)
    ports, missing = dc_ports(drawing, table)
    failures = 0
    for text in missing:
        print(f"{'':6s} cannot be measured: {text}", file=out)
        failures += 1
    if not ports:
        raise DrawnError(f"{gds}: no device terminal carries DC")
    print(f"density: currents from {table_path}, raised by {MARGIN:g}", file=out)
    print(f"{'net':6s} {'terminal':46s} {'mA':>8s}  {'worst piece on its path, mA, measure':52s} "
          f"{'limit mA':>8s} {'ratio':>6s}", file=out)
    everything = []
    for name in sorted(ports):
        try:
            pieces, count = check_net(drawing, name, ports[name], out)
        except DrawnError as error:
            print(f"{name:6s} cannot be measured: {error}", file=out)
            failures += 1
            continue
        everything += pieces
        failures += count
    over = sorted((piece for piece in everything if piece.ratio > 1),
                  key=lambda piece: (-round(piece.ratio, 6), piece.net, piece.layer, piece.where))
    print(f"density: {len(everything)} pieces and cut fields judged on {len(ports)} nets, {len(over)} over the limit",
          file=out)
    for piece in over:
        print(f"over   {piece.net:6s} {piece.current_ma:8.3f} mA in {piece.text():40s} {piece.limit_ma:8.3f} "
              f"{piece.ratio:6.2f}", file=out)
    return failures + len(over)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m goodmatch.density",
                                     description="Check the current density of the core's DC paths.")
    parser.add_argument("gds", help="drawn core, top cell core")
    parser.add_argument("--currents", default=str(TABLE), help="table of terminal currents (benches/dc_currents.csv)")
    arguments = parser.parse_args(argv)
    print(f"density: {arguments.gds}", flush=True)
    try:
        failures = check(arguments.gds, arguments.currents)
    except (DrawnError, CurrentError) as error:
        print(f"density: FAIL, {error}")
        return 1
    if failures:
        print(f"density: FAIL, {failures} piece(s) over the limit or not measured")
        return 1
    print("density: PASS, every piece at or below the kit's limit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
