"""Current density of the core's DC paths against the kit's limits"""

import argparse
import math
import sys
from pathlib import Path

from goodmatch.drawn import DrawnError, Layout, read_sidecar, sidecar_path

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


def _number(entry, key):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DrawnError(f"{key} is not a positive number: {value!r}")
    return float(value)


def check_path(layout, entry):
    """Measure one "dc" entry and return (measure text, capacity mA, current mA)."""
    if not isinstance(entry, dict):
        raise DrawnError(f"entry is not an object: {entry!r}")
    current = _number(entry, "current_ma")
    if "box" not in entry:
        raise DrawnError("no box")
    has_metal, has_cut = "metal" in entry, "cut" in entry
    if has_metal == has_cut:
        raise DrawnError("give exactly one of metal and cut")
    if has_cut:
        cut = entry["cut"]
        if cut not in CUT_LIMITS_MA:
            raise DrawnError(f"no current limit for cut layer {cut!r}")
        count = layout.cut_count(cut, entry["box"])
        if count == 0:
            raise DrawnError(f"no {cut} cut inside the box {entry['box']}")
        return f"{count} {cut} cuts", count * CUT_LIMITS_MA[cut], current
    metals = entry["metal"]
    if isinstance(metals, str):
        metals = [metals]
    if not isinstance(metals, list) or not metals:
        raise DrawnError(f"metal is not a layer or a list of layers: {entry['metal']!r}")
    across = entry.get("across")
    parts, capacity = [], 0.0
    for metal in metals:
        width = layout.least_cross_section(metal, entry["box"], across)
        if width == 0:
            raise DrawnError(f"no {metal} crosses the slice {entry['box']}")
        parts.append(f"{width:.2f} um {metal}")
        capacity += metal_capacity_ma(metal, width)
    return " + ".join(parts), capacity, current


def check(gds, sidecar=None, out=None):
    """Print every path's figures and return the number of paths that fail or cannot be measured."""
    out = out or sys.stdout
    layout = Layout(gds)
    data = read_sidecar(sidecar or sidecar_path(gds))
    paths = data.get("dc")
    if not isinstance(paths, list) or not paths:
        raise DrawnError("the sidecar has no dc list")
    failures = 0
    print(f"{'path':36s} {'current mA':>10s}  {'measured':28s} {'limit mA':>9s} {'ratio':>6s}", file=out)
    for index, entry in enumerate(paths):
        name = entry.get("name", f"entry {index}") if isinstance(entry, dict) else f"entry {index}"
        try:
            measure, capacity, current = check_path(layout, entry)
        except DrawnError as error:
            print(f"{name:36s} cannot be measured: {error}", file=out)
            failures += 1
            continue
        ratio = current / capacity
        verdict = "" if ratio <= 1 else "  over the limit"
        print(f"{name:36s} {current:10.2f}  {measure:28s} {capacity:9.2f} {ratio:6.2f}{verdict}", file=out)
        failures += ratio > 1
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m goodmatch.density",
                                     description="Check the current density of the core's DC paths.")
    parser.add_argument("gds", help="drawn core, top cell core")
    parser.add_argument("--sidecar", help="wire list (default: the GDS path with .wires.json)")
    arguments = parser.parse_args(argv)
    print(f"density: {arguments.gds}", flush=True)
    try:
        failures = check(arguments.gds, arguments.sidecar)
    except DrawnError as error:
        print(f"density: FAIL, {error}")
        return 1
    if failures:
        print(f"density: FAIL, {failures} path(s) over the limit or not measured")
        return 1
    print("density: PASS, every path at or below the kit's limit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
