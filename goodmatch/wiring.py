"""Series resistance and inductance of the core's RF wires and ground straps"""

import argparse
import math
import sys
from pathlib import Path

from goodmatch.drawn import (CUT_OHM, SHEET_OHM, SHEET_TC1, THICKNESS_UM, DrawnError, Layout, bottom_um,
                             cuts_between, read_sidecar, sidecar_path, top_um)
from goodmatch.values import F0_HZ

MU0 = 4e-7 * math.pi
LIGHT_M_S = 299792458.0
ETA0_OHM = MU0 * LIGHT_M_S

# Width samples along a segment, and filaments across a bar
SAMPLE_STEP_UM = 0.5
FILAMENTS_ACROSS = 12
FILAMENTS_THROUGH = 3

# Smallest element values, so that wiring=0 leaves no zero element
FLOOR_OHM = 1e-6
FLOOR_H = 1e-15

INCLUDE = "benches/wiring.inc"

# Each link pin's wire ends at the L_ce spiral's terminal, where its collector wire ends too
OUTER_NODES = {"a1l": "a1c_x", "a2l": "a2c_x", "b1l": "b1c_x", "b2l": "b2c_x"}


# Inductance of straight filaments and bars

def _second_integral(u, d):
    return u * math.asinh(u / d) - math.hypot(u, d)


def filament_mutual_h(start1, end1, start2, end2, distance_um):
    """Mutual inductance of two parallel filaments, positions along their common axis in um."""
    d = distance_um
    value = (_second_integral(end1 - start2, d) - _second_integral(start1 - start2, d)
             - _second_integral(end1 - end2, d) + _second_integral(start1 - end2, d))
    return MU0 / (4 * math.pi) * value * 1e-6


def _filaments(width_um, thickness_um, z_bottom_um):
    """Cross-section positions (across, height) of a bar's filaments and their own mean distance."""
    step_w, step_t = width_um / FILAMENTS_ACROSS, thickness_um / FILAMENTS_THROUGH
    points = [((i + 0.5) * step_w - width_um / 2, z_bottom_um + (j + 0.5) * step_t)
              for i in range(FILAMENTS_ACROSS) for j in range(FILAMENTS_THROUGH)]
    return points, 0.2235 * (step_w + step_t)


def bar_inductance_h(length_um, width_um, thickness_um, z_bottom_um=0.0, plane_um=None):
    """Partial self-inductance of a straight bar, less its mutual with its image in a return plane at plane_um."""
    points, own = _filaments(width_um, thickness_um, z_bottom_um)
    total = 0.0
    for across1, height1 in points:
        for across2, height2 in points:
            distance = math.hypot(across1 - across2, height1 - height2) or own
            total += filament_mutual_h(0, length_um, 0, length_um, distance)
            if plane_um is not None:
                image = 2 * plane_um - height2
                total -= filament_mutual_h(0, length_um, 0, length_um, math.hypot(across1 - across2, height1 - image))
    return total / len(points) ** 2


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

def skin_factor(metal, frequency_hz=F0_HZ):
    """Resistance at frequency_hz over that at DC, with the current in both faces of a wide line."""
    thickness = THICKNESS_UM[metal] * 1e-6
    resistivity = SHEET_OHM[metal] * thickness
    depth = math.sqrt(resistivity / (math.pi * frequency_hz * MU0))
    ratio = thickness / (2 * depth)
    return max(1.0, ratio / (1 - math.exp(-ratio)))


# One wire from the sidecar

class Wire:
    def __init__(self, layout, entry, kind):
        if not isinstance(entry, dict):
            raise DrawnError(f"{kind} entry is not an object: {entry!r}")
        self.kind = kind
        self.pin = entry.get("pin")
        if not isinstance(self.pin, str) or not self.pin.isidentifier():
            raise DrawnError(f"{kind} entry has no usable pin: {entry.get('pin')!r}")
        layers = entry.get("layer")
        self.layers = [layers] if isinstance(layers, str) else layers
        if not isinstance(self.layers, list) or not self.layers or any(m not in SHEET_OHM for m in self.layers):
            raise DrawnError(f"{self.pin}: layer is not a metal or a list of metals: {layers!r}")
        path = entry.get("path")
        try:
            self.path = [(float(x), float(y)) for x, y in path]
        except (TypeError, ValueError):
            raise DrawnError(f"{self.pin}: path is not a list of [x, y] points: {path!r}") from None
        if len(self.path) < 2:
            raise DrawnError(f"{self.pin}: a path needs two points or more")
        self.vias = entry.get("vias", [])
        if not isinstance(self.vias, list):
            raise DrawnError(f"{self.pin}: vias is not a list")
        self.plane = entry.get("return")
        if self.plane is not None:
            if self.plane not in SHEET_OHM:
                raise DrawnError(f"{self.pin}: return is not a metal: {self.plane!r}")
            if self.plane in self.layers:
                raise DrawnError(f"{self.pin}: the return {self.plane} is a layer of the wire itself")
        self.layout = layout
        self.segments = self._segments()
        self.r_metal_ohm, self.r_rf_metal_ohm, self.length_um = self._metal_resistance()
        self.r_via_ohm, self.via_text, self.l_via_h = self._vias()
        self.l_h = self._inductance() + self.l_via_h

    @property
    def r_dc_ohm(self):
        return self.r_metal_ohm + self.r_via_ohm

    @property
    def r_rf_ohm(self):
        return self.r_rf_metal_ohm + self.r_via_ohm

    @property
    def tc1(self):
        """Temperature coefficient of the whole series resistance; the cuts are taken as constant."""
        share = self.r_metal_ohm / self.r_dc_ohm
        return share * sum(SHEET_TC1[m] for m in self.layers) / len(self.layers)

    def _via_layers(self):
        """Layers that the path may continue on after one of its via stacks."""
        names = []
        for via in self.vias:
            for key in ("from", "to"):
                name = via.get(key) if isinstance(via, dict) else None
                if name in SHEET_OHM and name not in self.layers and name not in names:
                    names.append(name)
        return names

    def _widths_at(self, x, y, axis):
        """Width of each layer that carries the path at (x, y): the wire's own, or else a layer its vias lead to."""
        widths = {metal: self.layout.extent_across(metal, x, y, axis) for metal in self.layers}
        if all(widths.values()):
            return widths
        for metal in self._via_layers():
            width = self.layout.extent_across(metal, x, y, axis)
            if width:
                return {metal: width}
        return None

    def _on_metal(self, x, y):
        return self._widths_at(x, y, "x") is not None

    def _manhattan(self):
        """The path with each slanted step turned into an x run and a y run, whichever corner lies on the metal."""
        points = [self.path[0]]
        for (x1, y1), (x2, y2) in zip(self.path, self.path[1:]):
            if x1 != x2 and y1 != y2:
                corners = [corner for corner in ((x2, y1), (x1, y2)) if self._on_metal(*corner)]
                if not corners:
                    raise DrawnError(f"{self.pin}: step ({x1}, {y1}) to ({x2}, {y2}) has no corner on {self.layers}")
                points.append(corners[0])
            points.append((x2, y2))
        return points

    def _segments(self):
        """Straight pieces of the path: (start, end, axis, width of each layer)."""
        segments = []
        path = self._manhattan()
        for (x1, y1), (x2, y2) in zip(path, path[1:]):
            if x1 == x2 and y1 == y2:
                continue
            axis = "x" if y1 == y2 else "y"
            length = abs(x2 - x1) + abs(y2 - y1)
            count = max(5, math.ceil(length / SAMPLE_STEP_UM))
            samples = []
            for index in range(count):
                share = (index + 0.5) / count
                x, y = x1 + share * (x2 - x1), y1 + share * (y2 - y1)
                widths = self._widths_at(x, y, axis)
                if widths is None:
                    raise DrawnError(f"{self.pin}: the path leaves {'+'.join(self.layers)} at ({x:.2f}, {y:.2f})")
                samples.append(widths)
            layers = sorted(samples[len(samples) // 2], key=bottom_um)
            segments.append(dict(start=(x1, y1), end=(x2, y2), axis=axis, length=length, samples=samples,
                                 layers=layers))
        if not segments:
            raise DrawnError(f"{self.pin}: the path has no length")
        return segments

    def _metal_resistance(self):
        direct, rf, length = 0.0, 0.0, 0.0
        for segment in self.segments:
            piece = segment["length"] / len(segment["samples"])
            for widths in segment["samples"]:
                direct += piece / sum(width / SHEET_OHM[m] for m, width in widths.items())
                rf += piece / sum(width / (SHEET_OHM[m] * skin_factor(m)) for m, width in widths.items())
            length += segment["length"]
        return direct, rf, length

    def _vias(self):
        resistance, texts, inductance = 0.0, [], 0.0
        for via in self.vias:
            try:
                low, high, box = via["from"], via["to"], via["box"]
            except (KeyError, TypeError):
                raise DrawnError(f"{self.pin}: a via needs box, from and to: {via!r}") from None
            counts = []
            for cut in cuts_between(low, high):
                count = self.layout.cut_count(cut, box)
                if count == 0:
                    raise DrawnError(f"{self.pin}: no {cut} cut in the via box {box}")
                resistance += CUT_OHM[cut] / count
                counts.append(f"{count} {cut}")
            texts.append(", ".join(counts))
            # A via stack is a vertical bar as wide as its box, with no return under it
            x1, y1, x2, y2 = (float(value) for value in box)
            lower, upper = sorted((low, high), key=bottom_um)
            height = top_um(upper) - bottom_um(lower)
            inductance += bar_inductance_h(height, x2 - x1, y2 - y1)
        return resistance, "; ".join(texts), inductance

    @staticmethod
    def mean_width_um(segment):
        """Mean width of one of the segment's layers."""
        widths = [sum(w.values()) / len(w) for w in segment["samples"]]
        return sum(widths) / len(widths)

    @staticmethod
    def cross_section(layers):
        """Thickness and lower face of a wire, parallel layers taken as one bar."""
        lowest = min(layers, key=bottom_um)
        highest = max(layers, key=top_um)
        return top_um(highest) - bottom_um(lowest), bottom_um(lowest)

    def plane_um(self, layers):
        """Height of the return's face toward the wire, which may lie above the wire or under it."""
        if self.plane is None:
            return None
        thickness, bottom = self.cross_section(layers)
        if top_um(self.plane) <= bottom:
            return top_um(self.plane)
        if bottom_um(self.plane) >= bottom + thickness:
            return bottom_um(self.plane)
        raise DrawnError(f"{self.pin}: the return {self.plane} lies between the wire's layers {self.layers}")

    def gap_um(self, layers):
        thickness, bottom = self.cross_section(layers)
        plane = self.plane_um(layers)
        return bottom - plane if plane <= bottom else plane - bottom - thickness

    def _inductance(self):
        total = 0.0
        for index, segment in enumerate(self.segments):
            thickness, bottom = self.cross_section(segment["layers"])
            plane = self.plane_um(segment["layers"])
            centre = bottom + thickness / 2
            width = min(self.mean_width_um(segment), 60.0)
            total += bar_inductance_h(segment["length"], width, thickness, bottom, plane)
            # Parallel segments couple along their common axis
            for other in self.segments[index + 1:]:
                if other["axis"] != segment["axis"]:
                    continue
                total += 2 * self._pair_mutual_h(segment, other, centre, plane, width, thickness)
        return total

    @staticmethod
    def _pair_mutual_h(first, second, centre, plane, width, thickness):
        along = 0 if first["axis"] == "x" else 1
        across = 1 - along
        s1, e1 = first["start"][along], first["end"][along]
        s2, e2 = second["start"][along], second["end"][along]
        sign = 1.0 if (e1 - s1) * (e2 - s2) > 0 else -1.0
        if sign < 0:
            s2, e2 = e2, s2
        offset = abs(first["start"][across] - second["start"][across])
        distance = max(offset, 0.2235 * (width + thickness))
        value = filament_mutual_h(s1, e1, s2, e2, distance)
        if plane is not None:
            value -= filament_mutual_h(s1, e1, s2, e2, math.hypot(offset, 2 * (centre - plane)))
        return sign * value


def wires(layout, data):
    found = []
    for kind in ("rf", "straps"):
        entries = data.get(kind)
        if not isinstance(entries, list) or not entries:
            raise DrawnError(f"the sidecar has no {kind} list")
        found += [Wire(layout, entry, kind) for entry in entries]
    pins = [wire.pin for wire in found]
    repeated = sorted({pin for pin in pins if pins.count(pin) > 1})
    if repeated:
        raise DrawnError(f"pins listed twice: {', '.join(repeated)}")
    return found


# Cross-check on one wire

def cross_check(wire_list):
    """Partial-inductance method against the microstrip formula on the longest straight piece over a return."""
    best = None
    for wire in wire_list:
        if wire.plane is None:
            continue
        for segment in wire.segments:
            if best is None or segment["length"] > best[1]["length"]:
                best = (wire, segment)
    if best is None:
        raise DrawnError("no wire has a return under it, so the inductance cannot be cross-checked")
    wire, segment = best
    thickness, bottom = wire.cross_section(segment["layers"])
    width = wire.mean_width_um(segment)
    height = wire.gap_um(segment["layers"])
    partial = bar_inductance_h(segment["length"], width, thickness, bottom, wire.plane_um(segment["layers"]))
    strip = microstrip_inductance_h(segment["length"], width, thickness, height)
    return dict(pin=wire.pin, length=segment["length"], width=width, thickness=thickness, height=height,
                partial=partial, strip=strip)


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


def include_text(wire_list, gds, sidecar):
    lines = [
        f"* Generated by python3 -m goodmatch.wiring from {gds} and {sidecar} (make wiring), do not edit",
        "* Series R and L of every RF wire and ground strap of the drawn core, pin to pin_x;",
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
            f"* {pin}: {wire.length_um:.1f} um of {'+'.join(wire.layers)}, return {wire.plane or 'none'}, "
            f"R {wire.r_dc_ohm * 1e3:.1f} mohm at DC and {wire.r_rf_ohm * 1e3:.1f} mohm at 24.125 GHz, "
            f"L {wire.l_h * 1e12:.2f} pH",
            f"rwire_{pin} {pin} {pin}_m {_value(wire.r_dc_ohm, FLOOR_OHM)} tc1={wire.tc1:.3e}",
            f"rskin_{pin} {pin}_m {pin}_s {_value(max(skin_r, FLOOR_OHM), FLOOR_OHM)}",
            f"lskin_{pin} {pin}_m {pin}_s {_value(max(skin_l, FLOOR_H), FLOOR_H)}",
            f"lwire_{pin} {pin}_s {OUTER_NODES.get(pin, pin + '_x')} {_value(wire.l_h, FLOOR_H)}",
        ]
    return "\n".join(lines) + "\n"


def table(wire_list):
    rows = [f"{'pin':6s} {'kind':6s} {'layer':10s} {'length um':>9s} {'return':>6s} {'R dc mohm':>9s} "
            f"{'R rf mohm':>9s} {'of it cuts':>10s} {'L pH':>7s}  cuts"]
    for wire in wire_list:
        rows.append(f"{wire.pin:6s} {wire.kind:6s} {'+'.join(wire.layers):10s} {wire.length_um:9.1f} "
                    f"{wire.plane or '-':>6s} {wire.r_dc_ohm * 1e3:9.1f} {wire.r_rf_ohm * 1e3:9.1f} "
                    f"{wire.r_via_ohm * 1e3:10.1f} {wire.l_h * 1e12:7.2f}  {wire.via_text or '-'}")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m goodmatch.wiring",
                                     description="Estimate the core's wire R and L and write the bench include.")
    parser.add_argument("gds", nargs="?", default="build/core.gds", help="drawn core (default build/core.gds)")
    parser.add_argument("--sidecar", help="wire list (default: the GDS path with .wires.json)")
    parser.add_argument("--out", default=INCLUDE, help=f"include to write (default {INCLUDE})")
    arguments = parser.parse_args(argv)
    sidecar = arguments.sidecar or str(sidecar_path(arguments.gds))
    print(f"wiring: {arguments.gds} with {sidecar}", flush=True)
    try:
        layout = Layout(arguments.gds)
        wire_list = wires(layout, read_sidecar(sidecar))
        check = cross_check(wire_list)
    except DrawnError as error:
        print(f"wiring: FAIL, {error}")
        return 1
    print(table(wire_list))
    print(f"cross-check on {check['pin']}, {check['length']:.1f} um straight, {check['width']:.2f} um wide, "
          f"{check['thickness']:.2f} um thick, {check['height']:.2f} um over its return: "
          f"partial inductances {check['partial'] * 1e12:.2f} pH, microstrip formula {check['strip'] * 1e12:.2f} pH, "
          f"ratio {check['partial'] / check['strip']:.3f}")
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(include_text(wire_list, arguments.gds, sidecar))
    print(f"wiring: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
