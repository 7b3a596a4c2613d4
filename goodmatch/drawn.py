"""Drawn core geometry and the kit's wiring figures"""

import os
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


class DrawnError(ValueError):
    """A layout that is missing, incomplete or does not fit the drawn geometry."""


def kit_klayout():
    """The kit's KLayout folder, which holds its DRC decks and rule values."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrawnError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"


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
