"""Drawn nets, device terminals and resistance networks"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import klayout.pex as kpex
import numpy
import scipy.sparse
import scipy.sparse.linalg

from goodmatch.drawn import CUT_OHM, CUTS, LAYERS, METALS, SHEET_OHM, TOP_CELL, DrawnError, read_layout

# Layers traced besides the metals and their cuts
EXTRA_LAYERS = {"mim": (36, 0), "vmim": (129, 0)}
PIN_TEXT = (134, 2)
STACK = ["poly", "cont", "m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5", "tv1", "tm1", "tv2", "tm2"]

# Kit device cells, as the PCells and the kit library name them
DEVICE_CELL = re.compile(r"^(npn13G2|cmim|rppd|pmos|nmos|dpantenna)(\$\d+)?$")
NPN_LABELS = (63, 0)
NPN_ROLES = {"E": "emitter", "B": "base", "C": "collector"}
# Kit cap_cmim, capacitance per area
CMIM_F_PER_UM2 = 1.5e-15
PIN_LAYERS = {"m1": (8, 2), "m2": (10, 2)}

# Elements below this are joins, not resistors
ZERO_OHM = 1e-6


@dataclass
class Terminal:
    kind: str
    instance: str
    role: str
    layer: str
    polygon: kdb.Polygon
    net: str = None
    value: float = None  # ohm of an rppd, farad of a cmim

    @property
    def name(self):
        return f"{self.instance}.{self.role}"

    def center_um(self, dbu):
        center = self.polygon.bbox().center()
        return center.x * dbu, center.y * dbu


@dataclass
class Pin:
    name: str
    layer: str
    polygon: kdb.Polygon
    net: str = None


@dataclass
class Net:
    name: str
    shapes: dict = field(default_factory=dict)
    terminals: list = field(default_factory=list)
    pins: list = field(default_factory=list)

    def terminals_of(self, kind=None, role=None):
        return [t for t in self.terminals
                if (kind is None or t.kind == kind) and (role is None or t.role == role)]


# Device terminals from the kit cells

def _interior_point(polygon):
    """A point inside a polygon (the centre of its first convex piece)."""
    center = polygon.bbox().center()
    if polygon.inside(center):
        return center
    for piece in polygon.decompose_convex():
        return piece.bbox().center()
    raise DrawnError(f"polygon {polygon} has no interior")


def _cell_shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _npn_terminals(layout, cell):
    labels = []
    index = layout.find_layer(*NPN_LABELS)
    if index is not None:
        labels = [(shape.text_string, shape.text.trans.disp) for shape in cell.shapes(index).each()
                  if shape.is_text() and shape.text_string in NPN_ROLES]
    if sorted(text for text, _ in labels) != ["B", "C", "E"]:
        raise DrawnError(f"npn13G2 cell {cell.name}: labels E, B and C not found")
    found = []
    for metal, layer in PIN_LAYERS.items():
        for polygon in _cell_shapes(layout, cell, layer).each():
            box = polygon.bbox()
            text = min(labels, key=lambda item: box.center().distance(kdb.Point(item[1])))[0]
            found.append((NPN_ROLES[text], metal, polygon))
    roles = sorted(role for role, _, _ in found)
    if roles != ["base", "collector", "emitter"]:
        raise DrawnError(f"npn13G2 cell {cell.name}: pins give {roles}, not one base, collector and emitter")

    # The kit's LVS deck ties the emitter window to Metal1, so the emitter's own Via1
    # cuts are wiring: take the Metal1 under the Metal2 pin as the terminal
    emitter = next(polygon for role, _, polygon in found if role == "emitter")
    under = [p for p in _cell_shapes(layout, cell, LAYERS["m1"]).each()
             if p.bbox().overlaps(emitter.bbox()) and not any(p == q for _, _, q in found)]
    if len(under) != 1:
        raise DrawnError(f"npn13G2 cell {cell.name}: {len(under)} Metal1 shapes under the emitter pin, not one")
    return [(role, metal, polygon) if role != "emitter" else (role, "m1", under[0])
            for role, metal, polygon in found]


def _cmim_terminals(layout, cell):
    bottom = list(_cell_shapes(layout, cell, LAYERS["m5"]).each())
    top = list(_cell_shapes(layout, cell, LAYERS["tm1"]).each())
    if len(bottom) != 1 or len(top) != 1:
        raise DrawnError(f"cmim cell {cell.name}: {len(bottom)} Metal5 and {len(top)} TopMetal1 plates, not one each")
    return [("bottom_plate", "m5", bottom[0]), ("top_plate", "tm1", top[0])]


def _rppd_terminals(layout, cell):
    heads = sorted(_cell_shapes(layout, cell, PIN_LAYERS["m1"]).each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    if len(heads) != 2:
        raise DrawnError(f"rppd cell {cell.name}: {len(heads)} Metal1 heads, not two")
    return [("head_1", "m1", heads[0]), ("head_2", "m1", heads[1])]


def _mos_terminals(layout, cell):
    strips = sorted(_cell_shapes(layout, cell, LAYERS["m1"]).each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    gates = list(_cell_shapes(layout, cell, LAYERS["poly"]).each())
    if len(strips) < 2 or not gates:
        raise DrawnError(f"MOS cell {cell.name}: {len(strips)} diffusion strips and {len(gates)} gates")
    found = [(f"diffusion_{number}", "m1", polygon) for number, polygon in enumerate(strips, 1)]
    found += [(f"gate_{number}", "poly", polygon) for number, polygon in enumerate(gates, 1)]
    return found


def _diode_terminals(layout, cell):
    anodes = list(_cell_shapes(layout, cell, LAYERS["m1"]).each())
    if len(anodes) != 1:
        raise DrawnError(f"dpantenna cell {cell.name}: {len(anodes)} Metal1 shapes, not one")
    return [("anode", "m1", anodes[0])]


def _rppd_ohm(layout, cell):
    index = layout.find_layer(*NPN_LABELS)
    for shape in ([] if index is None else cell.shapes(index).each()):
        match = re.search(r"\br=([0-9.eE+-]+)", shape.text_string) if shape.is_text() else None
        if match:
            return float(match.group(1))
    return None


def _cmim_farad(layout, cell):
    area = _cell_shapes(layout, cell, EXTRA_LAYERS["mim"]).area() * layout.dbu ** 2
    return area * CMIM_F_PER_UM2 if area > 0 else None


VALUE_OF = {"rppd": _rppd_ohm, "cmim": _cmim_farad}

TERMINALS_OF = {"npn13G2": _npn_terminals, "cmim": _cmim_terminals, "rppd": _rppd_terminals,
                "pmos": _mos_terminals, "nmos": _mos_terminals, "dpantenna": _diode_terminals}


def device_terminals(layout, top):
    """Every terminal of every kit device placed under top, in top coordinates."""
    templates = {}
    found = []

    def visit(cell, trans):
        for instance in cell.each_inst():
            child = instance.cell
            for each in instance.cell_inst.each_cplx_trans():
                placed = trans * each
                match = DEVICE_CELL.match(child.name)
                if match is None:
                    visit(child, placed)
                    continue
                kind = match.group(1)
                if child.cell_index() not in templates:
                    value = VALUE_OF[kind](layout, child) if kind in VALUE_OF else None
                    templates[child.cell_index()] = (TERMINALS_OF[kind](layout, child), value)
                origin = placed.disp
                instance_name = f"{kind}@{origin.x * layout.dbu:.3f},{origin.y * layout.dbu:.3f}"
                pieces, value = templates[child.cell_index()]
                for role, layer, polygon in pieces:
                    found.append(Terminal(kind, instance_name, role, layer, polygon.transformed(placed), value=value))

    visit(top, kdb.ICplxTrans())
    return found


class Groups:
    """Disjoint sets of the numbers 0 to count - 1; each set is named by its smallest member."""

    def __init__(self, count):
        self.parent = list(range(count))

    def root(self, number):
        while self.parent[number] != number:
            self.parent[number] = self.parent[self.parent[number]]
            number = self.parent[number]
        return number

    def join(self, first, second):
        a, b = self.root(first), self.root(second)
        if a != b:
            self.parent[max(a, b)] = min(a, b)


# Nets of the drawn core

class Drawing:
    """The drawn core's nets, traced with LayoutToNetlist over the flattened layout."""

    def __init__(self, path, top=TOP_CELL):
        self.path = Path(path)
        self.layout, cell = read_layout(path, top)
        self.dbu = self.layout.dbu
        self._cut_areas = None
        self.terminals = device_terminals(self.layout, cell)
        cell.flatten(-1, True)
        self.top = cell
        self._trace()
        self._assign()

    # Trace the nets
    def _trace(self):
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        numbers = dict(LAYERS, **EXTRA_LAYERS)
        self.regions = {name: self.l2n.make_layer(self.layout.layer(*numbers[name]), name) for name in numbers}
        pin_texts = self.l2n.make_text_layer(self.layout.layer(*PIN_TEXT), "pin_texts")
        for name in self.regions:
            self.l2n.connect(self.regions[name])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.regions[lower], self.regions[upper])
        self.l2n.connect(self.regions["mim"], self.regions["vmim"])
        self.l2n.connect(self.regions["vmim"], self.regions["tm1"])
        self.l2n.connect(self.regions["tm2"], pin_texts)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(self.top.name)
        if self.circuit is None:
            raise DrawnError(f"{self.path}: nothing traced in {self.top.name}")
        self._nets = {}
        for net in self.circuit.each_net():
            self._nets[net.name or net.expanded_name()] = net
        self.nets = {name: Net(name) for name in self._nets}

    def _net_at(self, layer, polygon):
        probe = self.l2n.probe_net(self.regions[layer], _interior_point(polygon))
        if probe is None:
            return None
        return probe.name or probe.expanded_name()

    # Put every pin and device terminal on its net
    def _assign(self):
        pins = {}
        index = self.layout.find_layer(*PIN_TEXT)
        if index is None:
            raise DrawnError(f"{self.path}: no pin layer {PIN_TEXT}")
        boxes = kdb.Region(self.top.shapes(index))
        for shape in self.top.shapes(index).each():
            if not shape.is_text():
                continue
            point = kdb.Point(shape.text.trans.disp)
            under = [p for p in boxes.each() if p.inside(point) or p.bbox().contains(point)]
            polygon = under[0] if under else kdb.Polygon(kdb.Box(point, point).enlarged(50, 50))
            pin = Pin(shape.text_string, "tm2", polygon, self._net_at("tm2", polygon))
            if pin.net is None:
                raise DrawnError(f"{self.path}: pin {pin.name} is not on TopMetal2")
            pins.setdefault(pin.name, []).append(pin)
        if not pins:
            raise DrawnError(f"{self.path}: no pin labels on {PIN_TEXT}")
        self.pins = pins
        for group in pins.values():
            for pin in group:
                self.nets[pin.net].pins.append(pin)
        for terminal in self.terminals:
            terminal.net = self._net_at(terminal.layer, terminal.polygon)
            if terminal.net is not None:
                self.nets[terminal.net].terminals.append(terminal)

    def net(self, name):
        if name not in self.nets:
            raise DrawnError(f"{self.path}: no net {name}")
        return self.nets[name]

    def shapes(self, name, layer):
        """Merged shapes of one net on one layer, in database units."""
        if layer not in self.regions:
            raise DrawnError(f"unknown layer {layer!r}")
        net = self.net(name)
        if layer not in net.shapes:
            net.shapes[layer] = self.l2n.shapes_of_net(self._nets[name], self.regions[layer], True).merged()
        return net.shapes[layer]

    def all_shapes(self, name):
        return {layer: self.shapes(name, layer) for layer in self.regions if not self.shapes(name, layer).is_empty()}

    def network(self, name, ports=None):
        """Resistance network of one net with a port at each pin and device terminal (or the ports given).

        ports maps a port name to a list of (layer, polygon); by default every pin of the
        net is a port under its name and every terminal under Terminal.name. The extractor
        puts a polygon port's node in the middle of its polygon, so the metal under a large
        port (a MIM plate) still counts from there to the wire.
        """
        if ports is None:
            ports = {}
            for pin in self.net(name).pins:
                ports.setdefault(pin.name, []).append((pin.layer, pin.polygon))
            for terminal in self.net(name).terminals:
                ports.setdefault(terminal.name, []).append((terminal.layer, terminal.polygon))
        geometry = {layer: self.shapes(name, layer) for layer in METALS + CUTS}
        if self._cut_areas is None:
            self._cut_areas = cut_areas(self.layout, self.top)
        return extract_network(geometry, ports, self.dbu, name, self._cut_areas)


# Resistance network

def cut_areas(layout, cell):
    """Area, um2, of one cut of each cut layer, the commonest drawn size."""
    areas = {}
    for cut in CUTS:
        index = layout.find_layer(*LAYERS[cut])
        if index is not None:
            area = commonest_area(kdb.Region(cell.begin_shapes_rec(index)).merged(), layout.dbu)
            if area:
                areas[cut] = area
    return areas


def commonest_area(region, dbu):
    """Area, um2, of the commonest polygon of a region, or None for an empty one."""
    counts = {}
    for polygon in region.each():
        counts[polygon.area()] = counts.get(polygon.area(), 0) + 1
    return max(counts, key=counts.get) * dbu ** 2 if counts else None


def technology(cut_area_um2):
    tech = kpex.RExtractorTech()
    tech.skip_simplify = True
    for number, metal in enumerate(METALS):
        conductor = kpex.RExtractorTechConductor()
        conductor.layer = number
        conductor.resistance = SHEET_OHM[metal]
        tech.add_conductor(conductor)
    for number, cut in enumerate(CUTS):
        if cut not in cut_area_um2:
            continue
        via = kpex.RExtractorTechVia()
        via.cut_layer = len(METALS) + number
        via.bottom_conductor = number
        via.top_conductor = number + 1
        via.resistance = CUT_OHM[cut] * cut_area_um2[cut]
        tech.add_via(via)
    return tech


@dataclass
class Element:
    a: int
    b: int
    ohm: float
    layer: str
    kind: str  # "metal", "cut" or "tie" (joins the polygons of one port)


class Network:
    """Resistors between nodes, with named ports; node 0 and up, locations in um."""

    def __init__(self, name, nodes, elements, ports):
        self.name = name
        self.nodes = nodes          # list of dict(layer, box (DBox), kind)
        self.elements = elements    # list of Element
        self.ports = ports          # port name -> node index

    def __repr__(self):
        return f"Network({self.name}, {len(self.nodes)} nodes, {len(self.elements)} elements, {len(self.ports)} ports)"

    def _node(self, port):
        if port not in self.ports:
            raise DrawnError(f"{self.name}: no port {port!r} (ports {', '.join(sorted(self.ports))})")
        return self.ports[port]

    def solve(self, currents, reference):
        """Node voltages, V, and element currents, A (from a to b), for currents in amperes into ports.

        The reference port is held at 0 V and returns the sum of the currents.
        Nodes that no port reaches are left at NaN.
        """
        ground = self._node(reference)
        sources = {}
        for port, value in currents.items():
            node = self._node(port)
            sources[node] = sources.get(node, 0.0) + float(value)
        reach = self._reach(ground)
        for port in list(currents) + [reference]:
            if self._node(port) not in reach:
                raise DrawnError(f"{self.name}: port {port} is not connected to {reference} in the drawing")
        order = [node for node in sorted(reach) if node != ground]
        index = {node: position for position, node in enumerate(order)}
        size = len(order)
        rows, columns, values = [], [], []
        for element in self.elements:
            if element.a not in reach:
                continue
            conductance = 1.0 / element.ohm
            for node, other in ((element.a, element.b), (element.b, element.a)):
                if node == ground:
                    continue
                rows.append(index[node])
                columns.append(index[node])
                values.append(conductance)
                if other != ground:
                    rows.append(index[node])
                    columns.append(index[other])
                    values.append(-conductance)
        rhs = numpy.zeros(size)
        for node, value in sources.items():
            if node != ground:
                rhs[index[node]] += value
        solved = numpy.zeros(0)
        if size:
            matrix = scipy.sparse.csc_matrix((values, (rows, columns)), shape=(size, size))
            solved = numpy.atleast_1d(scipy.sparse.linalg.spsolve(matrix, rhs))
        voltages = numpy.full(len(self.nodes), numpy.nan)
        voltages[ground] = 0.0
        for node, position in index.items():
            voltages[node] = solved[position]
        flows = numpy.array([(voltages[e.a] - voltages[e.b]) / e.ohm for e in self.elements])
        return voltages, numpy.nan_to_num(flows, nan=0.0)

    def _reach(self, start):
        neighbours = {}
        for element in self.elements:
            neighbours.setdefault(element.a, []).append(element.b)
            neighbours.setdefault(element.b, []).append(element.a)
        seen, stack = {start}, [start]
        while stack:
            for other in neighbours.get(stack.pop(), []):
                if other not in seen:
                    seen.add(other)
                    stack.append(other)
        return seen

    def resistance(self, source, sink):
        """Two-point resistance between two ports."""
        voltages, _ = self.solve({source: 1.0}, sink)
        return voltages[self._node(source)]

    def shared_resistance(self, shares, reference):
        """Resistance seen from reference into ports fed with the given shares of the current.

        The shares are normalised to 1 A in all, and the figure is the dissipated power
        per ampere squared, so it weights every element by the current it carries.
        """
        return self.feed(shares, reference)[0]

    def feed(self, shares, reference):
        """The shared resistance of shared_resistance, with the node voltages and element currents at 1 A."""
        total = sum(shares.values())
        if total <= 0:
            raise DrawnError(f"{self.name}: the shares sum to {total}")
        currents = {port: value / total for port, value in shares.items()}
        voltages, flows = self.solve(currents, reference)
        ohm = float(sum(value * voltages[self._node(port)] for port, value in currents.items()))
        return ohm, voltages, flows


def extract_network(geometry, ports, dbu, name="net", cut_area_um2=None):
    """Resistance network of one net from its shapes per layer (database units).

    geometry maps a metal or cut name to a Region; ports maps a port name to a list of
    (metal, polygon). cut_area_um2 gives the area of one cut of each cut layer.
    """
    if cut_area_um2 is None:
        cut_area_um2 = {}
        for cut in CUTS:
            if geometry.get(cut) is not None and not geometry[cut].is_empty():
                cut_area_um2[cut] = commonest_area(geometry[cut], dbu)
    for cut, region in geometry.items():
        if cut in CUTS and not region.is_empty() and cut not in cut_area_um2:
            raise DrawnError(f"{name}: no cut area known for {cut}")
    numbering = {metal: number for number, metal in enumerate(METALS)}
    numbering.update({cut: len(METALS) + number for number, cut in enumerate(CUTS)})
    layers = {numbering[layer]: region for layer, region in geometry.items()
              if layer in numbering and not region.is_empty()}
    polygon_ports, owners = {}, {}
    for port, pieces in ports.items():
        for metal, polygon in pieces:
            if metal not in METALS:
                continue
            number = numbering[metal]
            owners[(number, len(polygon_ports.get(number, [])))] = port
            polygon_ports.setdefault(number, []).append(polygon)
    for port, pieces in ports.items():
        if not any(metal in METALS for metal, _ in pieces):
            raise DrawnError(f"{name}: port {port} has no polygon on a metal")
    raw = kpex.RNetExtractor(dbu).extract(technology(cut_area_um2), layers, {}, polygon_ports)

    names = {number: layer for layer, number in numbering.items()}
    raw_nodes = list(raw.each_node())
    raw_elements = list(raw.each_element())
    position = {node.object_id(): number for number, node in enumerate(raw_nodes)}

    # Merge the nodes that the extractor joins with no resistance (within one via
    # field's landing), so that no loop of zero-ohm elements is left to the solver
    joined = Groups(len(raw_nodes))
    root = joined.root
    for element in raw_elements:
        if element.resistance() < ZERO_OHM:
            joined.join(position[element.a().object_id()], position[element.b().object_id()])
    nodes, node_of, port_nodes = [], {}, {}
    for number, node in enumerate(raw_nodes):
        top = root(number)
        if top not in node_of:
            node_of[top] = len(nodes)
            nodes.append(dict(layer=names[raw_nodes[top].layer()], box=kdb.DBox(raw_nodes[top].location()),
                              kind=str(raw_nodes[top].type())))
        merged = nodes[node_of[top]]
        merged["box"] = merged["box"] + node.location()
        if node.type() == kpex.RNodeType.PolygonPort:
            port = owners[(node.layer(), node.port_index())]
            if node_of[top] not in port_nodes.get(port, []):
                port_nodes.setdefault(port, []).append(node_of[top])
    elements = []
    for element in raw_elements:
        if element.resistance() < ZERO_OHM:
            continue
        a = node_of[root(position[element.a().object_id()])]
        b = node_of[root(position[element.b().object_id()])]
        if nodes[a]["layer"] == nodes[b]["layer"]:
            layer, kind = nodes[a]["layer"], "metal"
        else:
            low, high = sorted((nodes[a]["layer"], nodes[b]["layer"]), key=METALS.index)
            layer, kind = CUTS[METALS.index(low)], "cut"
        elements.append(Element(a, b, element.resistance(), layer, kind))

    # Join the pieces of one port with a tie far below any drawn resistance
    missing = sorted(set(ports) - set(port_nodes))
    if missing:
        raise DrawnError(f"{name}: ports {', '.join(missing)} touch none of the net's metal")
    port_of = {}
    for port, members in port_nodes.items():
        port_of[port] = members[0]
        for other in members[1:]:
            elements.append(Element(members[0], other, 1e-9, nodes[other]["layer"], "tie"))
    return Network(name, nodes, elements, port_of)


# RF pins of the core and the units they serve

RF_PINS = (["ain", "bin"]
           + [f"{branch}{stage}{suffix}" for stage in "12" for branch in "ab"
              for suffix in ("b", "bb", "d", "c", "s", "l", "e")]
           + ["aout", "bout"])
BASE_PIN = re.compile(r"^[ab][12]b$")


def stage_units(drawing):
    """Instances of the npn13G2 units whose base is on a stage's base pin."""
    units = set()
    for name, pins in drawing.pins.items():
        if BASE_PIN.match(name):
            for pin in pins:
                units |= {t.instance for t in drawing.net(pin.net).terminals_of("npn13G2", "base")}
    return units


def unit_terminals(drawing, net, units=None):
    """Terminals of stage units on a net."""
    units = stage_units(drawing) if units is None else units
    return [t for t in drawing.net(net).terminals if t.kind == "npn13G2" and t.instance in units]


def pin_net(drawing, pin):
    if pin not in drawing.pins:
        raise DrawnError(f"{drawing.path}: no pin {pin}")
    nets = {each.net for each in drawing.pins[pin]}
    if len(nets) != 1:
        raise DrawnError(f"{drawing.path}: pin {pin} lies on {len(nets)} nets ({', '.join(sorted(nets))})")
    return nets.pop()
