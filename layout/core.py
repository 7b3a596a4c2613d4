# ba24 core layout
import os

import pya

# Device sizes, um, from netlist/core.sp, stage.sp and mirror.sp
STAGES = {
    "1": dict(units=9, cin=14.1, cm=3.4, cd=25.8, cbb=25.8, cs=36.5,
              rbd=(20.0, 0.5), rsd=(10.0, 0.9), feed=(20.0, 0.5)),
    "2": dict(units=9, cin=36.1, cm=3.4, cd=25.8, cbb=25.8, cs=36.5,
              rbd=(10.0, 0.9), rsd=(10.0, 0.9), feed=(20.0, 1.305)),
}
BASE_FEED = (1.0, 1.485)
BASE_FEED_SEGMENTS = 2
REPLICA_FEED = (1.0, 1.485)
REPLICA_FEED_SEGMENTS = 9
DEQ = (5.5, 0.5)
DEQ_PLATE = 1.6
OUT_BLOCK = 25.8
VCC_DECOUPLING = 57.7

REFERENCE_UNITS = 4
MIRROR_UNITS = 4
REPLICA_UNITS = 2
DUMMY_COLUMNS = 1

PMOS_FINGER_W = 384.0
PMOS_L = 1.5
PMOS_FINGERS = 2
PMOS_OUTPUTS = 15
PMOS_UNIT_FINGERS = 2
SINK = (0.5, 80.0)

INVERTER_N = 1.0
INVERTER_P = 2.0
PULL_UP = (20.0, 4)
CLAMP = 4.0
SHORT_L = 0.13

# Layers
PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001

L = {name: ly.layer(*ld) for name, ld in dict(
    activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), psd=(14, 0), nwell=(31, 0),
    v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0), v3=(49, 0), m4=(50, 0),
    v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0), tv2=(133, 0),
    tm2=(134, 0)).items()}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
PIN = {m: ly.layer(ly.get_info(L[m]).layer, 2) for m in METALS}
# cut layer, size, space, enclosure below, enclosure above
CUTS = {"m1": ("v1", 0.19, 0.29, 0.05, 0.05), "m2": ("v2", 0.19, 0.29, 0.05, 0.05),
        "m3": ("v3", 0.19, 0.29, 0.05, 0.05), "m4": ("v4", 0.19, 0.29, 0.05, 0.05),
        "m5": ("tv1", 0.42, 0.42, 0.1, 0.42), "tm1": ("tv2", 0.9, 1.06, 0.5, 0.5)}
GRID = 0.005
# Space beside a line wider than 0.3 um (Metal1, M1.e) or 0.39 um (Metal2 to
# Metal5, Mn.e) over a run of more than 1 um
M1_WIDE_SPACE = 0.22
WIDE_SPACE = 0.24


# Primitives
def snap(v):
    return round(v / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                          snap(max(x1, x2)), snap(max(y1, y2))))
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    pitch = size + space
    nx = max(1, int((x2 - x1 + space + 1e-6) // pitch))
    ny = max(1, int((y2 - y1 + space + 1e-6) // pitch))
    x0 = snap((x1 + x2) / 2 - (nx * pitch - space) / 2)
    y0 = snap((y1 + y2) / 2 - (ny * pitch - space) / 2)
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, x0 + i * pitch, y0 + j * pitch,
                x0 + i * pitch + size, y0 + j * pitch + size)


def stack(cell, x1, y1, x2, y2, low, high):
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        box(cell, metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        cut, size, space, below, above = CUTS[metal]
        enclosure = max(below, above)
        cuts(cell, cut, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure,
             size, space)
    return (x1, y1, x2, y2)


def contacts(cell, x1, y1, x2, y2):
    box(cell, "m1", x1, y1, x2, y2)
    cuts(cell, "cont", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07, 0.16, 0.2)


def ptap(cell, x1, y1, x2, y2):
    box(cell, "activ", x1, y1, x2, y2)
    box(cell, "psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    contacts(cell, x1 + 0.03, y1 + 0.03, x2 - 0.03, y2 - 0.03)


def ntap(cell, x1, y1, x2, y2):
    box(cell, "activ", x1, y1, x2, y2)
    contacts(cell, x1 + 0.03, y1 + 0.03, x2 - 0.03, y2 - 0.03)


def place(cell, child, x, y, rotation=0, mirror=False):
    trans = pya.DTrans(rotation, mirror, pya.DVector(snap(x), snap(y)))
    cell.insert(pya.DCellInstArray(child.cell_index(), trans))
    return trans


def pcell(name, **params):
    return ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})


def um(value):
    return "%gu" % value


def layer_boxes(cell, layer, trans):
    region = pya.Region(cell.begin_shapes_rec(layer)).merged()
    return sorted([p.bbox().to_dtype(ly.dbu).transformed(trans) for p in region.each()],
                  key=lambda b: (b.left, b.bottom))


# Devices
kit = pya.Layout()
kit.read(PDK + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
npn_cell = ly.create_cell("npn13G2")
npn_cell.copy_tree(kit.cell("npn13G2"))
NPN_PITCH = 5.8

cmim_cells = {}
rppd_cells = {}
mos_cells = {}


ISLAND = (4.9, 8.0)
# centre line of the substrate ring's contact columns, and their width
RING = 2.9
RING_CONTACT_W = 0.4
# ring contacts stop short on the base side, to leave room for a wide base bus
RING_TRIM = 0.75


# Emitter stack of a wide unit, in unit coordinates with the base towards -y.
# The kit cell's eight Via1 cuts alone are 1.1 ohm, so a Metal1 bridge between
# the cell's base and collector strips carries more Via1 cuts out to a Metal2
# pad. Neither reaches past those strips, because emitter metal beside the base
# and collector wiring added tens of fF to the tanks' nodes. Bridge and pad are
# wide lines, so they keep the wide-line space from the ring stacks, and the
# pad's top from the ring rail above the upper row.
BRIDGE_X = RING - RING_CONTACT_W / 2 - M1_WIDE_SPACE
PAD_X = RING - RING_CONTACT_W / 2 - WIDE_SPACE
EMITTER_BRIDGE = (-BRIDGE_X, -0.785, BRIDGE_X, 0.77)
EMITTER_PAD = (-PAD_X, -0.785, PAD_X, 1.11)
EMITTER_V1_COLUMNS = [0.59, 1.07, 1.55, 2.03]
EMITTER_V1_ROWS = [-0.735 + 0.48 * j for j in range(0, 4)]
EMITTER_V2_FIELD = (-PAD_X + 0.05, -0.735, PAD_X - 0.05, 1.06)


def unit_box(x, y, area, flipped):
    x1, y1, x2, y2 = area
    return (x + x1, y - y2, x + x2, y - y1) if flipped else (x + x1, y + y1, x + x2, y + y2)


def inside(inner, outer, margin):
    return (inner[0] >= outer[0] + margin - 1e-6 and inner[1] >= outer[1] + margin - 1e-6 and
            inner[2] <= outer[2] - margin + 1e-6 and inner[3] <= outer[3] - margin + 1e-6)


def emitter_cuts():
    """Via1 cuts of a wide emitter, in unit coordinates, clear of the kit cell's own."""
    found = []
    for column in EMITTER_V1_COLUMNS:
        for left in (column, -column - 0.19):
            for bottom in EMITTER_V1_ROWS:
                cut = (left, bottom, left + 0.19, bottom + 0.19)
                if not inside(cut, EMITTER_PAD, 0.05):
                    continue
                if inside(cut, EMITTER_BRIDGE, 0.05):
                    found.append(cut)
    return found


def wide_emitter(cell, x, y, flipped):
    """Draw a wide emitter stack from the kit cell's Metal1 up to a Metal3 pad."""
    box(cell, "m1", *unit_box(x, y, EMITTER_BRIDGE, flipped))
    for cut in emitter_cuts():
        box(cell, "v1", *unit_box(x, y, cut, flipped))
    pad = unit_box(x, y, EMITTER_PAD, flipped)
    box(cell, "m2", *pad)
    box(cell, "m3", *pad)
    for cut in cut_boxes(*unit_box(x, y, EMITTER_V2_FIELD, flipped), 0.19, 0.29):
        box(cell, "v2", *cut)
    return pad


def npn(cell, x, y, emitter="m3", flipped=False, ring="m3", wide=False):
    """Place one unit npn13G2 with its substrate ring contacted on both sides.

    The emitter's own via stack ends on the Metal3 plane, or on a top metal strap.
    The ring contacts rise to the ring metal, the Metal3 plane where that is VSS.
    A flipped unit is mirrored about its centre line, base towards +y.
    """
    place(cell, npn_cell, x, y, 0, flipped)
    low, high = (-3.35, RING - RING_TRIM) if flipped else (-RING + RING_TRIM, 3.35)
    half = RING_CONTACT_W / 2
    for side in (-1, 1):
        contacts(cell, x + side * RING - half, y + low, x + side * RING + half, y + high)
        stack(cell, x + side * RING - half, y + low + 0.3, x + side * RING + half, y + high - 0.3,
              "m1", ring)
    if wide:
        wide_emitter(cell, x, y, flipped)
    else:
        e1, e2 = (-0.745, 0.76) if flipped else (-0.76, 0.745)
        stack(cell, x - 0.9, y + e1, x + 0.9, y + e2, "m2", "m3")
    if emitter != "m3":
        # a strap unit keeps the stage unit's emitter stack and rises from its own Metal3 island
        island = (x - ISLAND[0] / 2, y - ISLAND[1] / 2, x + ISLAND[0] / 2, y + ISLAND[1] / 2)
        stack(cell, *island, "m3", emitter)
        keep_out(cell, *island, 0.3)


def cmim(cell, side, x, y):
    """Place a square cap_cmim with its MIM corner at (x, y); return the MIM box."""
    if side not in cmim_cells:
        cmim_cells[side] = pcell("cmim", w=um(side), l=um(side))
    place(cell, cmim_cells[side], x, y)
    return (x, y, x + side, y + side)


def rppd(cell, w, l, x, y, rotation=0):
    """Place a straight rppd; return its two head boxes (Metal1) in cell coordinates."""
    key = (w, l)
    if key not in rppd_cells:
        rppd_cells[key] = pcell("rppd", w=um(w), l=um(l), b="0")
    trans = place(cell, rppd_cells[key], x, y, rotation)
    heads = layer_boxes(rppd_cells[key], ly.layer(8, 2), trans)
    return [(b.left, b.bottom, b.right, b.top) for b in heads]


def mos(cell, kind, w, l, ng, x, y):
    """Place a MOS PCell; return source/drain strips and gate fingers."""
    key = (kind, w, l, ng)
    if key not in mos_cells:
        mos_cells[key] = pcell(kind, w=um(w), l=um(l), ng=ng)
    trans = place(cell, mos_cells[key], x, y)
    strips = layer_boxes(mos_cells[key], L["m1"], trans)
    gates = layer_boxes(mos_cells[key], L["poly"], trans)
    active = layer_boxes(mos_cells[key], L["activ"], trans)[0]
    return dict(strips=strips, gates=gates, active=active)


def mos_active_width(kind, w, l, ng):
    key = (kind, w, l, ng)
    if key not in mos_cells:
        mos_cells[key] = pcell(kind, w=um(w), l=um(l), ng=ng)
    return layer_boxes(mos_cells[key], L["activ"], pya.DTrans())[0].width()


def gate_bar(cell, device, top=True):
    """Join the gate fingers with a contacted poly bar beyond the active; return its M1 box."""
    active = device["active"]
    x1 = min(g.left for g in device["gates"])
    x2 = max(g.right for g in device["gates"])
    if x2 - x1 < 0.4:
        middle = (x1 + x2) / 2
        x1, x2 = middle - 0.2, middle + 0.2
    if top:
        y1, y2 = active.top + 0.1, active.top + 0.6
    else:
        y1, y2 = active.bottom - 0.6, active.bottom - 0.1
    box(cell, "poly", x1, y1, x2, y2)
    middle = (y1 + y2) / 2
    cuts(cell, "cont", x1 + 0.07, middle - 0.08, x2 - 0.07, middle + 0.08, 0.16, 0.2)
    return box(cell, "m1", x1, middle - 0.155, x2, middle + 0.155)


ANTENNA_DIODE = (0.78, 0.78)
diode_cells = {}


def antenna_diode(cell, x, wire_y, y):
    """Place a dpantenna centred on x with its bottom at y, joined down to a pin-driven Metal1 wire at wire_y.

    Every gate input that a pin drives gets one, because the sign-off DRC runs no antenna rules.
    The caller's NWell must cover the diode and be tied to VCC.
    """
    w, l = ANTENNA_DIODE
    if "cell" not in diode_cells:
        diode_cells["cell"] = pcell("dpantenna", w=um(w), l=um(l))
    diode = diode_cells["cell"]
    place(cell, diode, x - w / 2, y)
    metal = layer_boxes(diode, L["m1"], pya.DTrans(pya.DVector(snap(x - w / 2), snap(y))))[0]
    # Metal1 0.05 um beyond the cell's own keeps M1.c1 at the contacts
    box(cell, "m1", metal.left - 0.05, metal.bottom - 0.05, metal.right + 0.05, metal.top + 0.05)
    box(cell, "m1", x - 0.25, wire_y, x + 0.25, metal.bottom)
    return (x - w / 2, y, x + w / 2, y + l)


def via1_pad(cell, x, y):
    box(cell, "m1", x - 0.145, y - 0.155, x + 0.145, y + 0.155)
    box(cell, "v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "m2", x - 0.145, y - 0.155, x + 0.145, y + 0.155)


def label(cell, metal, name, x, y, size=1.0):
    cell.shapes(PIN[metal]).insert(pya.DBox(snap(x - size / 2), snap(y - size / 2),
                                            snap(x + size / 2), snap(y + size / 2)))
    cell.shapes(PIN[metal]).insert(pya.DText(name, pya.DTrans(pya.DVector(snap(x), snap(y)))))


# Keep-outs of the Metal3 ground plane, per cell
keepouts = {}


def riser(cell, x1, y1, x2, y2, low, high):
    """Stack from low to high metal; cut the ground plane round it when it passes Metal3."""
    stack(cell, x1, y1, x2, y2, low, high)
    if METALS.index(low) < 2 < METALS.index(high):
        keepouts.setdefault(cell.name, []).append(
            tuple(snap(v) for v in (x1 - 1.0, y1 - 1.0, x2 + 1.0, y2 + 1.0)))
    return (x1, y1, x2, y2)


def keep_out(cell, x1, y1, x2, y2, margin):
    keepouts.setdefault(cell.name, []).append(
        tuple(snap(v) for v in (x1 - margin, y1 - margin, x2 + margin, y2 + margin)))


def strap_link(cell, strap_x, y, x_end, flip=1):
    """Join a Metal2 end at x_end to a PMOS array strap, crossing the array's bands on Metal4."""
    inner = x_end - flip * 1.6
    riser(cell, min(inner, x_end), y - 0.5, max(inner, x_end), y + 0.5, "m2", "m4")
    box(cell, "m4", strap_x, y - 0.5, inner, y + 0.5)
    stack(cell, strap_x, y - 0.5, strap_x + STRAP_W, y + 0.5, "m3", "m4")


def resistor(cell, w, l, x, y, segments=1):
    """Straight rppd segments in series, bodies along x, left end at x, centred on y."""
    ends = []
    cursor = x
    previous = None
    for k in range(segments):
        key = (w, l)
        if key not in rppd_cells:
            rppd_cells[key] = pcell("rppd", w=um(w), l=um(l), b="0")
        # rotate so the body runs along x
        trans = pya.DTrans(1, False, pya.DVector(0, 0))
        heads = layer_boxes(rppd_cells[key], ly.layer(8, 2), trans)
        left = min(b.left for b in heads)
        bottom = min(b.bottom for b in heads)
        top = max(b.top for b in heads)
        dx = cursor - left
        dy = y - (bottom + top) / 2
        heads = rppd(cell, w, l, dx, dy, 1)
        heads.sort()
        if previous is not None:
            box(cell, "m1", previous[0], previous[1], heads[0][2], heads[0][3])
        else:
            ends.append(heads[0])
        previous = heads[1]
        cursor = heads[1][2] + 0.9
    ends.append(previous)
    return ends


# Branch column: both stages of one branch, pins on the outer edge at x = 0
PAD = 4.5
STRAP_LOW = 12.0
STRAP_HIGH = 6.0
STRAP_W = 3.0
RES_X = 6.5
CAP_X = 16.0
ROW_GAP = 4.0
BOTTOM_STRAP = 6.0
TM2_SPACE = 2.0
# collector buses no wider than their DC needs, because their capacitance detunes the L_ce tanks
UPPER_BUS_W = 1.6
BASE_BUS_W = 2.4
LOWER_BUS_W = 1.2
COLLECTOR_LINK = (PAD + 0.25, PAD + 2.15)
LINK_LANE = (PAD + TM2_SPACE, PAD + TM2_SPACE + 4.5)
# risers beside the resistor rows stay clear of the plane under the link lane
RISER_X = LINK_LANE[1] + 1.0
STRIP_BOTTOM = 7.5
# pads with room beside them stack over more area, for fewer ohms in their TopVia2 cuts
TALL_PAD = 10.0
C_PAD_END = PAD


def link_tab(cell, y):
    """Tap a DC block's top plate near its lower edge and rise to the link lane on TopMetal2."""
    stack(cell, LINK_LANE[0], y + 1.0, CAP_X + 1.0, y + 1.0 + PAD, "tm1", "tm2")
    return (LINK_LANE[0], y + 1.0, LINK_LANE[1], y + 1.0 + PAD)


def pad(cell, pins, name, y, low, area=None):
    """Pin pad on TopMetal2 at the outer edge, labelled at y, stacked down to low over its area."""
    area = area or (0, y - PAD / 2, PAD, y + PAD / 2)
    riser(cell, *area, low, "tm2")
    pins[name] = (PAD / 2, y)
    return (area, low, "tm2")


def tall(y, height=TALL_PAD):
    return (0, y - height / 2, PAD, y + height / 2)


def plate_ring(cell, mim, side):
    """Return a decoupling cap's bottom plate to the plane along its lower and upper edges."""
    x1, y1, x2, y2 = mim
    for ya, yb in ((y1 - 2.2, y1 - 0.4), (y2 + 0.4, y2 + 2.2)):
        box(cell, "m5", x1 - 0.6, ya, x2 + 0.6, yb)
        stack(cell, x1, ya, x2, yb, "m3", "m5")


NPN_FIRST = 10.0
ROW_OFFSET = 4.15
# C_M beyond the last unit, with the base landing between them
CM_OFFSET = 8.15
LANDING_DEPTH = 10.85
LANDING_JOINT = 1.3
BUS_M3_START = 7.0
BUS_M3_HALF = 1.7
STRIP_SLOT = 1.4
COLLECTOR_M1_START = 9.0
RING_RAIL = (5.5, 7.0)
SPINE_GAP = 6.0


def npn_row(cell, units, y, spine_x):
    """Unit npn13G2 cells in two rows about a shared base bus at y; return the rows' right end.

    The emitters stack onto the stage's own Metal3 strip. The substrate ring contacts
    stop on Metal2 and reach the VSS spine at spine_x over a rail above the upper row,
    because the substrate is one node and a tap on the strip would short it to VSS.
    """
    upper = -(-units // 2)
    lower = units // 2
    for k in range(units):
        row = k % 2
        x = NPN_FIRST + (k // 2) * NPN_PITCH
        if row == 0:
            yu = y + ROW_OFFSET
            npn(cell, x, yu, ring="m2", wide=True)
            box(cell, "m1", x - 0.975, y + 0.5, x + 0.975, yu - 1.02)
            box(cell, "m1", x - 0.925, yu + 1.25, x + 0.925, yu + 4.1)
        else:
            yl = y - ROW_OFFSET
            npn(cell, x, yl, flipped=True, ring="m2", wide=True)
            box(cell, "m1", x - 0.975, yl + 1.02, x + 0.975, y - 0.5)
            box(cell, "m1", x - 0.925, yl - 4.1, x + 0.925, yl - 1.25)

    # substrate ties: ring columns up to the rail, then the rail to the spine. The columns
    # stop short of the base bus's Metal2, so the lower row's ring ties through the substrate.
    for k in range(lower + 1):
        x = NPN_FIRST - NPN_PITCH / 2 + k * NPN_PITCH
        box(cell, "m2", x - 0.2, y + BASE_BUS_W / 2 + 0.21, x + 0.2, y + ROW_OFFSET + 3.05)
        box(cell, "m2", x - 0.2, y - ROW_OFFSET - 3.05, x + 0.2, y - BASE_BUS_W / 2 - 0.21)
    box(cell, "m2", NPN_FIRST - NPN_PITCH / 2 - 0.2, y + RING_RAIL[0], spine_x + 3.0,
        y + RING_RAIL[1])
    stack(cell, spine_x + 0.5, y + RING_RAIL[0], spine_x + 3.0, y + RING_RAIL[1], "m2", "m3")
    return NPN_FIRST + (upper - 1) * NPN_PITCH + 3.15


def base_landing(cell, y, lower_right, plate_end, xm, cm, mim_top, cin_right):
    """Stack the base bus up to the input block's bottom plate and C_M's top plate.

    The landing sits at the end of the base bus beside the last units, below the bus
    and clear of the ground strap, so both plates reach the units through a full-width
    stack. Returns the landing's box and the left edge of its TopMetal1.
    """
    x1 = lower_right + 0.25
    x2 = xm - 1.5
    bottom = y - ROW_OFFSET - LANDING_DEPTH
    top = y + BASE_BUS_W / 2
    inner = plate_end + 1.0
    # Metal1 and Metal2 only beside the bus, where they face the substrate
    joint = y - BASE_BUS_W / 2 - LANDING_JOINT
    box(cell, "m1", x1, joint, inner + 2.0, y + BASE_BUS_W / 2)
    box(cell, "m2", x1, joint, x2, y + BASE_BUS_W / 2)
    cuts(cell, "v1", x1 + 0.05, joint + 0.05, inner + 1.95, y + BASE_BUS_W / 2 - 0.05, 0.19, 0.29)
    # Metal3 to Metal5 pillars inside a wide hole in the ground strip, clear of the strap
    # plates, to keep the base's capacitance to the emitter return small
    box(cell, "m3", inner, bottom, x2, top)
    keep_out(cell, x1 + 0.9, bottom, x2, top, 1.5)
    cuts(cell, "v2", inner + 0.05, joint + 0.05, x2 - 0.05, top - 0.05, 0.19, 0.29)
    # Metal3 neck from the pillar to the bus's Metal3 as tall as the joint
    box(cell, "m3", x1, joint, inner, top)
    cuts(cell, "v2", x1 + 0.05, joint + 0.05, inner - 0.05, top - 0.05, 0.19, 0.29)
    box(cell, "m4", inner, bottom, x2, top)
    box(cell, "m5", inner, min(bottom, mim_top - 1.0), x2, top)
    for cut in ("v3", "v4"):
        cuts(cell, cut, inner + 0.05, bottom + 0.05, x2 - 0.05, top - 0.05, 0.19, 0.29)
    if cin_right < x2:
        bridge = box(cell, "m5", cin_right - 2.0, mim_top - 6.0, inner + 1.0,
                     y - ROW_OFFSET - 3.6 - WIDE_SPACE)
        keep_out(cell, *bridge, 0.5)
        # Metal4 under the bridge halves its sheet resistance
        stack(cell, bridge[0], bridge[1], inner, bridge[3], "m4", "m5")
    # TopMetal1 for C_M, a TopMetal1 space from the strap plates and the input block
    tm1 = plate_end + 1.7
    tm1_bottom = mim_top + 2.2
    box(cell, "tm1", tm1, tm1_bottom, x2, top)
    cuts(cell, "tv1", tm1 + 0.42, tm1_bottom + 0.42, x2 - 0.42, top - 0.42, 0.42, 0.42)
    return (x1, bottom, tm1, top)


def damped_cap(cell, pins, pin, side, damping, y, level, area=None):
    """Draw a decoupling cap at y with its series damping rppd, pinned at level."""
    mim = cmim(cell, side, CAP_X, y)
    plate_ring(cell, mim, side)
    w, l = damping
    left, right = resistor(cell, w, l, RES_X + 0.5, level)
    if area is None:
        area = tall(level, max(w, PAD))
        area = (area[0], max(area[1], y + 3.5), area[2], area[3])
    box(cell, "m1", 0, area[1], left[2], area[3])
    pad(cell, pins, pin, level, "m1", area)
    box(cell, "m1", right[0], level - 1.5, RISER_X + 2.5, level + 1.5)
    riser(cell, RISER_X, level - 1.5, RISER_X + 2.5, level + 1.5, "m1", "tm1")
    box(cell, "tm1", RISER_X, level - 1.5, CAP_X + 1.0, level + 1.5)


def stage(cell, pins, sizes, name, y, order, link_x):
    """Draw one stage's rows from y upwards; return the next free y and attach points."""
    points = {}
    units = sizes["units"]
    cm = sizes["cm"]
    for row in order:
        if row == "cbb":
            side = sizes["cbb"]
            middle = y + side / 2
            damped_cap(cell, pins, name + "bb", side, sizes["rbd"], y, middle)
            # base feed from the bias bus, joined to the bb pin under the plane
            feed = resistor(cell, BASE_FEED[0], BASE_FEED[1], CAP_X + side + 2.0,
                            y + 3.0, BASE_FEED_SEGMENTS)
            fx = feed[0][0]
            stack(cell, fx, y + 2.0, fx + 0.6, y + 4.0, "m1", "m2")
            box(cell, "m2", 1.0, y + 2.0, fx + 0.6, y + 2.8)
            box(cell, "m2", 1.0, y + 2.0, 2.0, middle)
            gx = feed[-1][2]
            points["bias"] = riser(cell, gx - 0.6, y + 1.5, gx + 1.4, y + 4.5, "m1", "m4")
            y += side + ROW_GAP + 2.0
        elif row == "cin":
            side = sizes["cin"]
            mim = cmim(cell, side, CAP_X, y)
            keep_out(cell, *mim, 2.0)
            middle = y + side / 2
            if name.endswith("1"):
                box(cell, "tm1", 0, middle - TALL_PAD / 2, CAP_X + 1.0, middle + TALL_PAD / 2)
                pad(cell, pins, "in", middle, "tm1", tall(middle))
            else:
                points["in"] = link_tab(cell, y)
            # bottom plate reaches the C_M riser of the row above
            points["base_tab"] = y + side + 0.6
            points["cin_right"] = CAP_X + side
            y += side + 0.6 + 10.25
        elif row == "npn":
            # two rows of units about a shared base bus
            assert units % 2, "the base landing sits past the shorter lower row"
            row_right = npn_row(cell, units, y, link_x + SPINE_GAP)
            lower_right = NPN_FIRST + (units // 2 - 1) * NPN_PITCH + 3.15
            top_bus = y + ROW_OFFSET + 4.1
            bottom_bus = y - ROW_OFFSET - 4.1
            plate_end = row_right - 2.5
            xm = row_right + CM_OFFSET
            landing = base_landing(cell, y, lower_right, plate_end, xm, cm,
                                   points["base_tab"] - 0.6, points["cin_right"])
            # base bus on Metal1 and Metal2, clear of the lower-row collector link
            box(cell, "m1", 0, y - BASE_BUS_W / 2, landing[0] + 0.5, y + BASE_BUS_W / 2)
            bus_start = COLLECTOR_LINK[1] + WIDE_SPACE
            box(cell, "m2", bus_start, y - BASE_BUS_W / 2, landing[0] + 0.5, y + BASE_BUS_W / 2)
            cuts(cell, "v1", bus_start + 0.05, y - BASE_BUS_W / 2 + 0.05,
                 landing[0] - 0.35, y + BASE_BUS_W / 2 - 0.05, 0.19, 0.29)
            # Metal3 of the bus in a slot of the strip, with no strap Metal4 above it (below),
            # because the emitter's Metal3 or Metal4 right beside it adds several fF to the base
            keep_out(cell, bus_start, y - BUS_M3_HALF, landing[0], y + BUS_M3_HALF,
                     STRIP_SLOT)
            box(cell, "m3", BUS_M3_START, y - BUS_M3_HALF, plate_end + 1.5, y + BUS_M3_HALF)
            cuts(cell, "v2", BUS_M3_START + 0.05, y - BASE_BUS_W / 2 + 0.05, landing[0] - 0.35,
                 y + BASE_BUS_W / 2 - 0.05, 0.19, 0.29)
            # collector buses on Metal1 and Metal2, the lower row joined at the pad end.
            # Metal2 is wider than Metal1 where the current is largest, so that Metal1's
            # share by conductance stays within its limit without adding Metal1 capacitance.
            bus_end = link_x + PAD if name == "1" else xm + cm - 0.6
            upper_bus = (0, top_bus, bus_end, top_bus + UPPER_BUS_W)
            lower_bus = (COLLECTOR_LINK[0], bottom_bus - LOWER_BUS_W, lower_right, bottom_bus)
            first_unit = NPN_FIRST + 1.0
            upper_m2 = (0, top_bus, first_unit, top_bus + UPPER_BUS_W + 1.0)
            lower_m2 = (COLLECTOR_LINK[0], lower_bus[1] - 0.2, first_unit,
                        y - ROW_OFFSET - 3.05 - 0.21)
            # no Metal1 between the pad and the first unit, where Metal1's share of the
            # whole stage current would pass its limit
            for area in (upper_bus, lower_bus):
                box(cell, "m1", COLLECTOR_M1_START, area[1], area[2], area[3])
                box(cell, "m2", *area)
            box(cell, "m2", *upper_m2)
            box(cell, "m2", *lower_m2)
            box(cell, "m2", first_unit, top_bus, NPN_FIRST + 2 * NPN_PITCH + 1.0,
                top_bus + UPPER_BUS_W + 0.4)
            box(cell, "m2", first_unit, lower_bus[1] - 0.2, lower_right, lower_bus[3])
            cuts(cell, "v1", COLLECTOR_M1_START + 0.05, upper_bus[1] + 0.05, xm - 1.0,
                 upper_bus[3] - 0.05, 0.19, 0.29)
            cuts(cell, "v1", COLLECTOR_M1_START + 0.05, lower_bus[1] + 0.05, lower_bus[2] - 0.05,
                 lower_bus[3] - 0.05, 0.19, 0.29)
            box(cell, "m2", COLLECTOR_LINK[0], lower_m2[1], COLLECTOR_LINK[1], upper_bus[3])
            pad(cell, pins, name + "b", y, "m1")
            pad(cell, pins, name + "c", y + 12.0, "m1",
                      (0, y + 12.0 - PAD / 2, C_PAD_END, y + 12.0 + PAD / 2))
            # ground strap: plates from Metal4 to TopMetal2 over both rows, down to the strip
            # at every point, reaching the edge at both VSS pads
            inner = PAD + TM2_SPACE
            upper_plate = (0, y + PAD / 2 + TM2_SPACE, plate_end, y + 12.0 - PAD / 2 - TM2_SPACE)
            lower_plate = (0, y - upper_plate[3] + y, plate_end, y - upper_plate[1] + y)
            middle_plate = (inner, lower_plate[3], plate_end, upper_plate[1])
            # no Metal4 over the bus's Metal3, so that the base faces the strap on Metal5
            slot = (inner, y - BUS_M3_HALF - STRIP_SLOT, plate_end, y + BUS_M3_HALF + STRIP_SLOT)
            strap_plate(cell, [upper_plate, lower_plate, middle_plate], slot)
            points["strap"] = lower_plate
            pins[name + "e"] = (PAD / 2, y + 6.0)
            pins[name + "e/lower"] = (PAD / 2, y - 6.0)
            # C_M: the collector drops onto its bottom plate from the bus above, so no
            # base wire runs under the cap, and the top plate joins the landing on TopMetal1
            mim = cmim(cell, cm, xm, y - cm / 2)
            keep_out(cell, *mim, 2.0)
            box(cell, "tm1", landing[2], y - 1.5, xm + cm - 0.5, y + 1.2)
            box(cell, "tm1", landing[2], y - cm / 2 - 1.0, xm - 1.3, y + cm / 2 + 1.0)
            riser(cell, xm + 0.6, top_bus, xm + cm - 0.6, top_bus + 1.0, "m1", "m5")
            box(cell, "m5", xm + 0.6, y + cm / 2, xm + cm - 0.6, top_bus + 1.0)
            if name == "1":
                # the de-Q resistor reaches the collector at the inner end of the bus
                riser(cell, link_x, top_bus, link_x + PAD, top_bus + 4.5, "m1", "tm2")
                points["col"] = (link_x, top_bus + 2.25)
            points["link_pad"] = y + 12.0 + PAD + TM2_SPACE
            # landing of the replica's ground strap, beside the emitter rows
            points["landing"] = (xm + cm + 1.7, y - 8.0, link_x + PAD, y - 3.0)
            points["cd_tab"] = y + 13.0
            y += 16.25
        elif row == "cd":
            side = sizes["cd"]
            mim = cmim(cell, side, CAP_X, y)
            keep_out(cell, *mim, 2.0)
            box(cell, "m5", 0.5, points["cd_tab"], CAP_X + 6.0, y)
            middle = y + side / 2
            box(cell, "tm1", 0, middle - TALL_PAD / 2, CAP_X + 1.0, middle + TALL_PAD / 2)
            pad(cell, pins, name + "d", middle, "tm1", tall(middle))
            y += side + ROW_GAP
        elif row == "out":
            side = OUT_BLOCK
            mim = cmim(cell, side, CAP_X, y)
            keep_out(cell, *mim, 2.0)
            middle = y + side / 2
            points["out"] = link_tab(cell, y)
            box(cell, "m5", 0.5, middle - 2.25, CAP_X, middle + 2.25)
            pad(cell, pins, "out", middle, "m5")
            y += side + ROW_GAP
        elif row == "cs":
            side = sizes["cs"]
            upper = y + side - 6.0
            lower = y + 12.0
            # the supply pad runs down the edge beside both resistor heads
            area = (0, lower - sizes["feed"][0] / 2, PAD, upper + sizes["rsd"][0] / 2)
            damped_cap(cell, pins, name + "s", side, sizes["rsd"], y, upper, area)
            # supply feed from the VCC bus, under the decoupling cap
            w, l = sizes["feed"]
            left, right = resistor(cell, w, l, RES_X + 0.5, lower)
            # both heads fed along their whole length: a plate to the pin, a stack to Metal4
            box(cell, "m1", 0, left[1], left[2], upper + 1.0)
            box(cell, "m2", 0, left[1], left[2], upper + 1.0)
            cuts(cell, "v1", PAD + 0.3, left[1] + 0.05, left[2] - 0.05, upper - PAD / 2 - 0.3,
                 0.19, 0.29)
            box(cell, "m1", right[0], right[1], RISER_X + 2.5, right[3])
            points["vcc"] = riser(cell, RISER_X, right[1], RISER_X + 2.5, right[3], "m1", "m4")
            points["sup"] = (left[0], upper)
            y += side + ROW_GAP + 2.0
    return y, points


def branch():
    """One branch column, drawn for branch A; branch B is its mirror image."""
    cell = ly.create_cell("branch")
    pins = {}
    first, second = STAGES["1"], STAGES["2"]
    widest = max(CAP_X + max(first["cs"], second["cs"], OUT_BLOCK) + 0.6,
                 NPN_FIRST + (-(-max(first["units"], second["units"]) // 2) - 1) * NPN_PITCH
                 + 3.15 + CM_OFFSET + max(first["cm"], second["cm"]) + 0.6,
                 CAP_X + max(first["cbb"], second["cbb"]) + 9.0)
    link_x = widest + 2.0
    vcc_x = link_x + 6.5
    bias_x = link_x + 11.0
    width = bias_x + 1.5 + 1.0

    y = 10.0
    # stage 1's supply row goes first, so its interstage block sits two rows above its collectors
    y, one = stage(cell, pins, first, "1", y, ["cs", "cbb", "cin", "npn", "cd"], link_x)
    split = y - 3.0
    y, two = stage(cell, pins, second, "2", y, ["cin", "npn", "cd", "out", "cbb", "cs"], link_x)
    top = y

    # interstage and output links on TopMetal2, each from its pad beside the collector pin
    for pin, pad_y, tab in (("1l", one["link_pad"], two["in"]), ("2l", two["link_pad"], two["out"])):
        pad(cell, pins, pin, pad_y, "tm2")
        box(cell, "tm2", 0, pad_y - PAD / 2, tab[2], pad_y + PAD / 2)
        box(cell, "tm2", tab[0], pad_y - PAD / 2, tab[2], tab[3])

    # de-Q resistor from the first collector link to the first supply node
    sup_x, sup_y = one["sup"]
    ydq = sup_y + 3.0
    w, l = DEQ
    left, right = resistor(cell, w, l, link_x - 1.2, ydq)
    # both heads fed along their whole length: the collector side by its riser, the
    # supply side by a Metal1 and Metal2 plate beside the head
    riser(cell, right[0], right[1], link_x + PAD, right[3], "m1", "tm2")
    box(cell, "tm2", link_x + 1.0, one["col"][1] - 2.25, link_x + 3.5, ydq + 1.2)
    head = (left[0] - DEQ_PLATE, left[1], left[2], left[3])
    box(cell, "m1", *head)
    box(cell, "m2", *head)
    cuts(cell, "v1", head[0] + 0.05, head[1] + 0.05, left[0] - 0.05, head[3] - 0.05, 0.19, 0.29)
    box(cell, "m2", sup_x - 1.2, ydq - 0.5, head[0] + 0.1, ydq + 0.5)
    stack(cell, sup_x - 1.2, ydq - 0.5, sup_x + 0.3, ydq + 0.5, "m1", "m2")

    # supply and bias buses in the channel
    vcc_rises = [one["vcc"], two["vcc"]]
    for x1, y1, x2, y2 in vcc_rises:
        box(cell, "m4", x1, y1, vcc_x + 3.0, y2)
        stack(cell, vcc_x, y1, vcc_x + 3.0, y2, "m4", "tm1")
    box(cell, "tm1", vcc_x, min(r[1] for r in vcc_rises), vcc_x + 3.0, top)
    for x1, y1, x2, y2 in (one["bias"], two["bias"]):
        box(cell, "m4", x1, y1, bias_x + 1.5, y2)
    box(cell, "m4", bias_x, 2.0, bias_x + 1.5, max(one["bias"][3], two["bias"][3]))

    # replica ground strap lands on the last stage's strip beside its emitter rows
    lx1, ly1, lx2, ly2 = two["landing"]
    stack(cell, lx1, ly1, lx2, ly2, "m3", "tm2")
    ly0 = (ly1 + ly2) / 2
    box(cell, "tm2", lx1, ly0 - STRAP_LOW, width, ly0 + STRAP_HIGH)
    # and joins the stage's own strap plate on TopMetal2, beside the C_M riser
    plate = two["strap"]
    box(cell, "tm2", plate[2] - 1.0, plate[1], lx1 + 1.0, plate[3])

    # Metal3 pieces: each stage's strip, and the VSS spine along the channel
    spine = link_x + SPINE_GAP
    pieces = [(0, STRIP_BOTTOM, spine - 1.0, split - 0.4), (0, split + 0.4, spine - 1.0, top),
              (spine, 4.0, width, top)]
    return cell, pins, width, top, dict(vcc=(vcc_x, vcc_x + 3.0), bias=(bias_x, bias_x + 1.5),
                                        landing=(lx1, ly0), pieces=pieces)


def plane(cell, pieces):
    """Metal3 plane pieces over a cell's area, less its keep-outs, slotted on one common grid."""
    area = pya.Region()
    for x1, y1, x2, y2 in pieces:
        area += pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(ly.dbu))
    x1, y1, x2, y2 = (min(p[0] for p in pieces), min(p[1] for p in pieces),
                      max(p[2] for p in pieces), max(p[3] for p in pieces))
    for k in keepouts.get(cell.name, []):
        area -= pya.Region(pya.DBox(*k).to_itype(ly.dbu))
    # drop slivers the cuts leave between close keep-outs
    area = area.sized(-500).sized(500)
    metal = slotted(area, x1, y1, x2, y2)
    cell.shapes(L["m3"]).insert(metal)
    # Via3 fields onto the plane go in last, and only where the slots left Metal3 under a cut
    for field in plane_vias.get(cell.name, []):
        placed = pya.Region()
        for cut in cut_boxes(*field, 0.19, 0.29):
            placed.insert(pya.DBox(*cut).to_itype(ly.dbu))
        inside = placed.inside(metal.sized(-50))
        cell.shapes(L["v3"]).insert(inside)


def cut_boxes(x1, y1, x2, y2, size, space):
    pitch = size + space
    nx = max(1, int((x2 - x1 + space + 1e-6) // pitch))
    ny = max(1, int((y2 - y1 + space + 1e-6) // pitch))
    x0 = snap((x1 + x2) / 2 - (nx * pitch - space) / 2)
    y0 = snap((y1 + y2) / 2 - (ny * pitch - space) / 2)
    return [(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
            for i in range(nx) for j in range(ny)]


plane_vias = {}


def strap_plate(cell, areas, slot=None):
    """Stack Metal4 to TopMetal2 over the given boxes, each with its own cut fields, onto the plane.

    The boxes must not overlap. Each cut field keeps half a space from its box's edges,
    so fields of neighbouring boxes keep their spacing across the joint. Metal4, its
    Via4 cuts and the plane leave out the slot box.
    """
    hole = pya.Region()
    if slot:
        hole.insert(pya.DBox(*slot).to_itype(ly.dbu))
        keep_out(cell, *slot, 0.0)
    for x1, y1, x2, y2 in areas:
        plate = pya.Region(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)).to_itype(ly.dbu))
        cell.shapes(L["m4"]).insert(plate - hole)
        for metal in ("m5", "tm1", "tm2"):
            box(cell, metal, x1, y1, x2, y2)
        for metal in ("m4", "m5", "tm1"):
            cut, size, space, below, above = CUTS[metal]
            inset = max(below, above, space / 2 + 0.01)
            for cut_box in cut_boxes(x1 + inset, y1 + inset, x2 - inset, y2 - inset, size, space):
                if metal == "m4" and not hole.interacting(
                        pya.Region(pya.DBox(*cut_box).enlarged(below, below).to_itype(ly.dbu))).is_empty():
                    continue
                box(cell, cut, *cut_box)
        plane_vias.setdefault(cell.name, []).append((x1 + 0.16, y1 + 0.16, x2 - 0.16, y2 - 0.16))


def slotted(region, x1, y1, x2, y2):
    """Cut slots into a plane where it is wider than 30 um, and only there."""
    fat = region.sized(-14900).sized(14900)
    slots = pya.Region()
    x = x1 + 24.0
    while x < x2 - 4.0:
        y = y1 + 2.0
        while y < y2 - 4.0:
            slot = pya.Region(pya.DBox(x, y, x + 1.0, min(y + 20.0, y2 - 2.0)).to_itype(ly.dbu))
            # clip a slot that runs out of the wide part, and keep it if still 4 um long
            for piece in (slot & fat.sized(-1000)).each():
                if piece.bbox().height() >= 4000 and piece.bbox().width() == 1000:
                    slots.insert(piece)
            y += 24.0
        x += 25.0
    return region - slots


# Mirror PMOS array of one branch: tall units side by side, the diode unit in the middle
BAND_PITCH = 40.0
TAP_GAP = 0.6


def pmos_array(cell, x0, y0):
    """Draw branch A's PMOS array with its left edge at x0 and first row at y0; return straps."""
    units = 1 + PMOS_OUTPUTS
    rows = PMOS_FINGERS // PMOS_UNIT_FINGERS
    diode = PMOS_OUTPUTS // 2
    unit_w = PMOS_FINGER_W * PMOS_UNIT_FINGERS
    row_pitch = PMOS_FINGER_W + 6.0
    bands = []
    right = x0
    for row in range(rows):
        oy = y0 + row * row_pitch
        # supply, bias and gate bands every BAND_PITCH along the fingers
        levels = [oy + BAND_PITCH / 2 + k * BAND_PITCH
                  for k in range(max(1, int(PMOS_FINGER_W // BAND_PITCH)))]
        x = x0
        for k in range(units):
            # well tie beside every unit keeps LU.a
            box(cell, "activ", x, oy, x + 0.5, oy + PMOS_FINGER_W)
            contacts(cell, x + 0.09, oy + 0.1, x + 0.41, oy + PMOS_FINGER_W - 0.1)
            for level in levels:
                via1_pad(cell, x + 0.25, level - 3.0)
            x += 0.5 + TAP_GAP
            device = mos(cell, "pmos", unit_w, PMOS_L, PMOS_UNIT_FINGERS, x, oy)
            for end in (True, False):
                bar = gate_bar(cell, device, top=end)
                middle = (bar[1] + bar[3]) / 2
                for g in device["gates"]:
                    via1_pad(cell, g.center().x, middle)
            for index, strip in enumerate(device["strips"]):
                sx = strip.center().x
                for level in levels:
                    if index % 2 == 0:
                        via1_pad(cell, sx, level - 3.0)
                    elif k == diode:
                        via1_pad(cell, sx, level + 3.0)
                    else:
                        via1_pad(cell, sx, level)
            right = device["active"].right
            x = right + TAP_GAP
        box(cell, "activ", x, oy, x + 0.5, oy + PMOS_FINGER_W)
        contacts(cell, x + 0.09, oy + 0.1, x + 0.41, oy + PMOS_FINGER_W - 0.1)
        for level in levels:
            via1_pad(cell, x + 0.25, level - 3.0)
        right = x + 0.5
        for level in levels:
            bands += [("vcc", level - 4.25, level - 1.75), ("bias", level - 1.25, level + 1.25),
                      ("gate", level + 1.75, level + 4.25)]
        top = oy + PMOS_FINGER_W
        bands += [("gate", oy - 0.9, oy + 0.15), ("gate", top - 0.15, top + 0.9)]
    strap_x = right + 1.5
    straps = dict(vcc=strap_x, gate=strap_x + 4.0, bias=strap_x + 8.0)
    for net, b1, b2 in bands:
        box(cell, "m2", x0 - 0.5, b1, strap_x + 11.0, b2)
        sx = straps[net]
        cuts(cell, "v2", sx + 0.05, b1 + 0.05, sx + STRAP_W - 0.05, b2 - 0.05, 0.19, 0.29)
    top = y0 + (rows - 1) * row_pitch + PMOS_FINGER_W + 1.0
    box(cell, "nwell", x0 - 0.8, y0 - 1.5, right + 0.8, top + 0.5)
    return straps, right, top


# Reference, mirror and replica npn13G2 units with dummies at the row ends
COLLECTOR_TRACKS = ["gatea", "gateb", "biasa", "biasb"]
BASE_TRACKS = ["iref", "basea", "baseb"]
TRACK_PITCH = 1.1
BIAS_TRACK_W = TRACK_PITCH - WIDE_SPACE
GROUP_ROW_PITCH = 19.0


def group_plan():
    """Common-centroid grid of unit names, dummies in the outer columns."""
    counts = {"ref": REFERENCE_UNITS, "mira": MIRROR_UNITS, "mirb": MIRROR_UNITS,
              "repa": REPLICA_UNITS, "repb": REPLICA_UNITS}
    total = sum(counts.values())
    rows = 1 if total <= 7 else 2
    columns = -(-total // rows)
    if rows == 1:
        # one unit each: branch A left of the reference, branch B its mirror image
        order = ["repa", "mira", "ref", "mirb", "repb"]
        grid = [[name for name in order if counts[name]]]
        for name in counts:
            for extra in range(counts[name] - 1):
                grid[0].append(name)
        columns = len(grid[0])
    else:
        grid = [[None] * columns for _ in range(rows)]
        cells = sorted(((r, c) for r in range(rows) for c in range(columns)),
                       key=lambda rc: (abs(rc[1] - (columns - 1) / 2), rc[0]))
        pending = dict(counts)
        names = ["ref", "mira", "mirb", "repa", "repb"]
        for r, c in cells:
            if grid[r][c] is not None:
                continue
            partner = (rows - 1 - r, columns - 1 - c)
            for name in sorted(names, key=lambda n: -pending[n]):
                if partner != (r, c) and pending[name] >= 2:
                    grid[r][c] = grid[partner[0]][partner[1]] = name
                    pending[name] -= 2
                    break
                if partner == (r, c) and pending[name] % 2 == 1:
                    grid[r][c] = name
                    pending[name] -= 1
                    break
            else:
                name = max(names, key=lambda n: pending[n])
                if pending[name]:
                    grid[r][c] = name
                    pending[name] -= 1
        for row in grid:
            for c, name in enumerate(row):
                if name is None:
                    row[c] = "dummy"
    return [["dummy"] * DUMMY_COLUMNS + row + ["dummy"] * DUMMY_COLUMNS for row in grid]


UNIT_NETS = {"ref": ("iref", "iref"), "mira": ("gatea", "iref"), "mirb": ("gateb", "iref"),
             "repa": ("biasa", "basea"), "repb": ("biasb", "baseb")}


def npn_group(cell, y_top, straps_a, straps_b):
    """Draw the group with its first row at y_top, centred on x = 0; return track ends and units."""
    plan = group_plan()
    columns = len(plan[0])
    width = columns * NPN_PITCH
    x_left = -width / 2 + NPN_PITCH / 2
    group_left = -width / 2 - 0.35
    group_right = width / 2 + 0.35
    ends = {}
    replicas = {}
    y = y_top
    rows_y = []
    for r, row in enumerate(plan):
        rows_y.append(y)
        collector_y = {net: y + 4.9 + k * TRACK_PITCH for k, net in enumerate(COLLECTOR_TRACKS)}
        base_y = {net: y - 4.9 - k * TRACK_PITCH for k, net in enumerate(BASE_TRACKS)}
        for c, name in enumerate(row):
            x = x_left + c * NPN_PITCH
            if name in ("repa", "repb"):
                # lower row's branch-B replicas rise to TopMetal1 only, to pass under branch A's strap
                layer = "tm1" if (name == "repb" and r % 2 == 1) else "tm2"
                npn(cell, x, y, layer, wide=True)
                replicas.setdefault(name, []).append((x, y, r))
            else:
                npn(cell, x, y)
            if name == "dummy":
                box(cell, "m1", x - 3.1, y + 1.01, x + 3.1, y + 1.25)
                box(cell, "m1", x - 3.1, y - 1.26, x + 3.1, y - 1.02)
                continue
            collector, base = UNIT_NETS[name]
            if name == "ref":
                # diode connection beside the emitter
                box(cell, "m1", x + 0.9, y - 1.26, x + 1.6, y + 1.25)
            else:
                cy = collector_y[collector]
                box(cell, "m1", x - 0.925, y + 1.25, x + 0.925, cy + 0.155)
                if name in ("repa", "repb"):
                    # three cuts carry the replica's 0.8 mA within the Via1 limit
                    box(cell, "m1", x - 0.625, cy - 0.155, x + 0.625, cy + 0.155)
                    cuts(cell, "v1", x - 0.575, cy - 0.095, x + 0.575, cy + 0.095, 0.19, 0.29)
                else:
                    via1_pad(cell, x, cy)
            by = base_y[base]
            box(cell, "m1", x - 0.975, by - 0.155, x + 0.975, y - 1.02)
            via1_pad(cell, x, by)
        # tracks run out to the straps of their branch
        for net, ty in list(collector_y.items()) + list(base_y.items()):
            if net == "iref":
                x1, x2 = group_left - 1.5, group_right
            elif net.endswith("a"):
                x1, x2 = group_left - 3.4, group_right
            else:
                x1, x2 = group_left, group_right + 3.4
            if net in ("gatea", "biasa"):
                x1 = -CENTRE_HALF + 1.0
                strap_link(cell, straps_a[net[:-1]], ty, x1, -1)
            if net in ("gateb", "biasb"):
                x2 = CENTRE_HALF - 1.0
                strap_link(cell, straps_b[net[:-1]], ty, x2, 1)
            half_width = BIAS_TRACK_W / 2 if net in ("biasa", "biasb") else 0.3
            box(cell, "m2", x1, ty - half_width, x2, ty + half_width)
            ends.setdefault(net, []).append((x1, x2, ty))
        y -= GROUP_ROW_PITCH
    return ends, rows_y, (group_left, group_right), replicas


# Branch enable: inverter, buffer, mirror gate pull-up and replica clamp
def enable_block(cell, x0, y0, straps):
    """Draw branch A's enable logic with its lower left corner near (x0, y0); return pin stub."""
    yn = y0 + 6.0
    yp = yn + 3.0
    columns = {}
    x = x0 + 2.0
    # inverter, pull-up and clamp, buffer from left to right
    for key, pw, png, nw in (("inv", INVERTER_P, 1, INVERTER_N), ("pull", PULL_UP[0], PULL_UP[1], CLAMP),
                             ("buf", INVERTER_P, 1, INVERTER_N)):
        p = mos(cell, "pmos", pw, SHORT_L, png, x, yp)
        n = mos(cell, "nmos", nw, SHORT_L, 1, x, yn - nw)
        columns[key] = (p, n, gate_bar(cell, p, top=False), gate_bar(cell, n, top=True))
        x = max(p["active"].right, n["active"].right) + 3.0
    right = x - 3.0
    p_top = max(c[0]["active"].top for c in columns.values())
    n_bottom = min(c[1]["active"].bottom for c in columns.values())

    # supply rails and well and substrate taps
    ntap(cell, x0 + 1.0, p_top + 0.6, right + 1.0, p_top + 1.1)
    cuts(cell, "v1", x0 + 1.2, p_top + 0.755, right + 0.8, p_top + 0.945, 0.19, 0.29)
    box(cell, "m2", x0 - 1.0, p_top + 0.35, right + 1.0, p_top + 1.35)
    strap_link(cell, straps["vcc"], p_top + 0.85, x0 - 1.0, -1)
    box(cell, "nwell", x0 + 0.5, yp - 0.75, right + 1.5, p_top + 1.5)
    ptap(cell, x0 + 1.0, n_bottom - 1.6, right + 1.0, n_bottom - 1.1)
    cuts(cell, "v1", x0 + 1.2, n_bottom - 1.445, right + 0.8, n_bottom - 1.255, 0.19, 0.29)
    box(cell, "m2", x0 + 1.0, n_bottom - 1.75, right + 1.0, n_bottom - 0.95)
    stack(cell, right - 1.0, n_bottom - 1.75, right + 1.0, n_bottom - 0.95, "m2", "m3")

    # sources to the rails
    for key, (p, n, pbar, nbar) in columns.items():
        for index, strip in enumerate(p["strips"]):
            if index % 2 == 0:
                box(cell, "m1", strip.left, strip.top, strip.right, p_top + 0.9)
        for index, strip in enumerate(n["strips"]):
            if index % 2 == 0:
                box(cell, "m1", strip.left, n_bottom - 1.3, strip.right, strip.bottom)

    def drains(device, level):
        xs = [s.center().x for i, s in enumerate(device["strips"]) if i % 2 == 1]
        for sx in xs:
            via1_pad(cell, sx, level)
        return xs

    # inverter and buffer outputs joined by Metal2 beside the devices
    outputs = {}
    for key in ("inv", "buf"):
        p, n, pbar, nbar = columns[key]
        box(cell, "m1", pbar[0], nbar[1], pbar[2], pbar[3])
        px = drains(p, yp + 0.35)[0]
        nx = drains(n, yn - 0.35)[0]
        lane = px + 0.8
        box(cell, "m2", px - 0.145, yp + 0.2, lane + 0.3, yp + 0.5)
        box(cell, "m2", nx - 0.145, yn - 0.5, lane + 0.3, yn - 0.2)
        box(cell, "m2", lane, yn - 0.5, lane + 0.3, yp + 0.5)
        outputs[key] = lane

    gap = (yn + yp) / 2
    inv_p, inv_n, inv_pbar, inv_nbar = columns["inv"]
    pull_p, pull_n, pull_pbar, pull_nbar = columns["pull"]
    buf_p, buf_n, buf_pbar, buf_nbar = columns["buf"]
    # off signal to the buffer gate and the clamp gate
    box(cell, "m2", outputs["inv"], inv_nbar[1], buf_pbar[0] + 0.3, inv_nbar[3])
    via1_pad(cell, (pull_nbar[0] + pull_nbar[2]) / 2, (pull_nbar[1] + pull_nbar[3]) / 2)
    via1_pad(cell, buf_pbar[0] + 0.15, (inv_nbar[1] + inv_nbar[3]) / 2)
    box(cell, "m1", buf_pbar[0], inv_nbar[1], buf_pbar[2], inv_nbar[3])
    # buffer output to the pull-up gate
    box(cell, "m2", (pull_pbar[0] + pull_pbar[2]) / 2 - 0.2, pull_pbar[1], outputs["buf"] + 0.3,
        pull_pbar[3])
    via1_pad(cell, (pull_pbar[0] + pull_pbar[2]) / 2, (pull_pbar[1] + pull_pbar[3]) / 2)

    # pull-up drains to the gate strap, clamp drain to the bias strap
    level = yp + pull_p["active"].height() - 0.6
    xs = drains(pull_p, level)
    box(cell, "m2", x0 - 1.0, level - 0.3, max(xs) + 0.145, level + 0.3)
    strap_link(cell, straps["gate"], level, x0 - 1.0, -1)
    level = yn - pull_n["active"].height() + 0.6
    xs = drains(pull_n, level)
    box(cell, "m2", x0 - 1.0, level - 0.3, max(xs) + 0.145, level + 0.3)
    strap_link(cell, straps["bias"], level, x0 - 1.0, -1)

    # enable input from the inverter gate, down on Metal4
    gx = (inv_pbar[0] + inv_pbar[2]) / 2
    box(cell, "m1", inv_pbar[0], inv_nbar[1], inv_pbar[2], inv_pbar[3])
    box(cell, "m1", x0 - 1.5, gap - 0.3, gx, gap + 0.3)
    riser(cell, x0 - 2.5, gap - 1.0, x0 - 0.5, gap + 1.0, "m1", "m5")

    # antenna diode above the riser, in the block's NWell widened to the left
    diode = antenna_diode(cell, x0 - 1.5, gap + 0.9, gap + 1.5)
    box(cell, "nwell", diode[0] - 0.5, yp - 0.75, x0 + 1.0, diode[3] + 0.5)
    return (x0 - 2.5, x0 - 0.5, gap - 1.0), (n_bottom - 1.75, p_top + 1.5), right + 1.5


# Floorplan: branch A on the left, its mirror half, the shared centre, then the mirror images
CENTRE_HALF = 40.0
RAIL = 6.0
STRAP_BOTTOM = 8.5

print("Drawing the branch column")
branch_cell, branch_pins, COLUMN_W, COLUMN_TOP, branch_buses = branch()
half = ly.create_cell("mirror_half")
centre = ly.create_cell("centre")
top = ly.create_cell("core")

# PMOS array of branch A, its straps ending at the centre region
print("Drawing the PMOS mirror array")
units = 1 + PMOS_OUTPUTS
unit_active = mos_active_width("pmos", PMOS_FINGER_W * PMOS_UNIT_FINGERS, PMOS_L, PMOS_UNIT_FINGERS)
row_width = units * unit_active + (units + 1) * 0.5 + 2 * units * TAP_GAP
array_x0 = -CENTRE_HALF - 12.5 - row_width
straps_a, array_right, array_top = pmos_array(half, array_x0, 12.0)
straps_b = {net: -(x + STRAP_W) for net, x in straps_a.items()}
HEIGHT = max(array_top, COLUMN_TOP) + 2.0 + RAIL
HALF_W = -(array_x0 - 0.8 - 3.0 - COLUMN_W)
column_x = -HALF_W

# npn group and supply decoupling in the centre
print("Drawing the npn group, replica straps and enable logic")
side = VCC_DECOUPLING
cvcc = cmim(centre, side, -side / 2, HEIGHT - RAIL - 2.0 - side)
plate_ring(centre, cvcc, side)
for k in range(3):
    x = -side / 2 + 2.0 + k * (side - 4.0) / 3
    box(centre, "tm1", x, cvcc[3] - 1.0, x + (side - 4.0) / 3 - 2.0, HEIGHT)
    cuts(centre, "tv2", x + 0.5, HEIGHT - RAIL + 0.5, x + (side - 4.0) / 3 - 2.5, HEIGHT - 0.5,
         0.9, 1.06)
landing_y = branch_buses["landing"][1]
ends, group_rows, (group_left, group_right), replicas = npn_group(centre, landing_y + 5.0,
                                                                  straps_a, straps_b)

# replica ground straps: top rows up, lower rows down, out to a vertical on each side
upper = group_rows[0] + 10.5
lower = group_rows[-1] - 9.5
spine = CENTRE_HALF - 5.0
for name, flip in (("repa", -1), ("repb", 1)):
    bottom = upper
    for x, y, r in replicas[name]:
        if r == 0:
            box(centre, "tm2", x - 1.1, y, x + 1.1, upper + 2.0)
            box(centre, "tm2", x, upper - 2.0, flip * (spine + 3.0), upper + 2.0)
        elif name == "repa":
            box(centre, "tm2", x - 1.1, lower - 2.0, x + 1.1, y)
            box(centre, "tm2", x, lower - 2.0, flip * (spine + 3.0), lower + 2.0)
            bottom = min(bottom, lower - 2.0)
        else:
            box(centre, "tm1", x - 1.0, lower - 7.5, x + 1.0, y)
            stack(centre, x - 2.0, lower - 9.5, x + 2.0, lower - 5.5, "tm1", "tm2")
            box(centre, "tm2", x, lower - 9.5, flip * (spine + 3.0), lower - 5.5)
            bottom = min(bottom, lower - 9.5)
    box(centre, "tm2", flip * spine, bottom, flip * (spine + 3.0), upper + 2.0)
    box(centre, "tm2", flip * (spine + 1.5), landing_y - STRAP_LOW, flip * (HALF_W - COLUMN_W),
        landing_y + STRAP_HIGH)
iref_y = ends["iref"][-1][2]
riser(centre, -1.0, iref_y - 0.3, 1.0, iref_y + 0.3, "m2", "m4")
box(centre, "m4", -1.0, 9.0, 1.0, iref_y + 0.3)
if len(ends["iref"]) > 1:
    x = group_left - 1.35
    for x1, x2, ty in ends["iref"]:
        via1_pad(centre, x, ty)
    box(centre, "m1", x - 0.15, iref_y, x + 0.15, ends["iref"][0][2])

# replica resistor from the bias strap to the replica base tracks
basea_y = ends["basea"][-1][2]
rep_y = basea_y - 5.0
left, right = resistor(half, REPLICA_FEED[0], REPLICA_FEED[1], group_left - 3.3, rep_y,
                       REPLICA_FEED_SEGMENTS)
for net, flip in (("basea", 1), ("baseb", -1)):
    for x1, x2, ty in ends[net]:
        via1_pad(centre, flip * (left[0] + 0.15), ty)
    x = flip * (left[0] + 0.15)
    box(centre, "m1", x - 0.15, rep_y, x + 0.15, max(e[2] for e in ends[net]))
stack(half, right[0], rep_y - 0.3, right[2], rep_y + 0.3, "m1", "m2")
box(half, "m2", -CENTRE_HALF + 1.0, rep_y - 0.3, right[2], rep_y + 0.3)
strap_link(half, straps_a["bias"], rep_y, -CENTRE_HALF + 1.0, -1)

# sink from the bias node down to the plane, hanging below the bias wire
sink_x = -CENTRE_HALF + 6.0
w, l = SINK
low, high = sorted(rppd(half, w, l, sink_x - w / 2, rep_y - 3.0 - l))
box(half, "m1", sink_x - 0.25, high[1], sink_x + 0.25, rep_y + 0.155)
via1_pad(half, sink_x, rep_y)
box(half, "m1", sink_x - 0.5, low[1] - 1.0, sink_x + 0.5, low[3])
stack(half, sink_x - 0.5, low[1] - 1.0, sink_x + 0.5, low[1], "m1", "m3")

# enable logic of branch A
ena_riser, enable_span, _ = enable_block(half, -CENTRE_HALF + 3.0, 16.0, straps_a)
ex1, ex2, ey = ena_riser
ena_x = (ex1 + ex2) / 2
box(half, "m5", ex1, 9.0, ex2, ey + 2.0)

# straps of branch A's array
for net, bottom in (("vcc", 10.3), ("gate", 10.3), ("bias", STRAP_BOTTOM)):
    box(half, "m3", straps_a[net], bottom, straps_a[net] + STRAP_W,
        HEIGHT if net == "vcc" else array_top)
stack(half, straps_a["bias"], STRAP_BOTTOM, straps_a["bias"] + STRAP_W, STRAP_BOTTOM + 1.5, "m3", "m4")
box(half, "m4", column_x + branch_buses["bias"][0], STRAP_BOTTOM, straps_a["bias"] + STRAP_W,
    STRAP_BOTTOM + 1.5)
stack(half, straps_a["vcc"], HEIGHT - RAIL, straps_a["vcc"] + STRAP_W, HEIGHT, "m3", "tm2")

# ground: stage strips and spines, centre plane, bottom strap
plane(branch_cell, branch_buses["pieces"])
centre_plane = pya.Region(pya.DBox(-CENTRE_HALF + 0.7, 2.0, CENTRE_HALF - 0.7,
                                   cvcc[1] - 0.4).to_itype(ly.dbu))
mirror = pya.DTrans(2, True, pya.DVector(0, 0))
for k in keepouts.get("centre", []) + keepouts.get("mirror_half", []):
    b = pya.DBox(*k)
    centre_plane -= pya.Region(b.to_itype(ly.dbu))
    if k in keepouts.get("mirror_half", []):
        centre_plane -= pya.Region(b.transformed(mirror).to_itype(ly.dbu))
centre_plane = centre_plane.sized(-500).sized(500)
top.shapes(L["m3"]).insert(slotted(centre_plane, -CENTRE_HALF + 0.7, 2.0, CENTRE_HALF - 0.7,
                                   cvcc[1] - 0.4))
box(top, "m3", -HALF_W, 2.0, HALF_W, BOTTOM_STRAP)

# supply rail
box(top, "tm2", -HALF_W, HEIGHT - RAIL, HALF_W, HEIGHT)
vx1, vx2 = branch_buses["vcc"]
box(branch_cell, "tm1", vx1, COLUMN_TOP - 2.0, vx2, HEIGHT)
cuts(branch_cell, "tv2", vx1 + 0.5, HEIGHT - RAIL + 0.5, vx2 - 0.5, HEIGHT - 0.5, 0.9, 1.06)

# place both branches
place(top, branch_cell, column_x, 0)
place(top, branch_cell, HALF_W, 0, 2, True)
place(top, half, 0, 0)
place(top, half, 0, 0, 2, True)
place(top, centre, 0, 0)

# pins
for side_name, flip in (("a", 1), ("b", -1)):
    for name, (x, y) in branch_pins.items():
        net = side_name + name.split("/")[0]
        label(top, "tm2", net, flip * (column_x + x), y)
for net, x in (("ena", ena_x), ("enb", -ena_x), ("iref", 0.0)):
    stack(top, x - 2.25, 9.0, x + 2.25, 13.5, "m4" if net == "iref" else "m5", "tm2")
    box(top, "tm2", x - 2.25, 0, x + 2.25, 13.5)
    label(top, "tm2", net, x, 2.25)
for x in (column_x + 30.0, -column_x - 30.0):
    stack(top, x - 2.25, 2.0, x + 2.25, 7.0, "m3", "tm2")
    box(top, "tm2", x - 2.25, 0, x + 2.25, 7.0)
    label(top, "tm2", "vss", x, 2.25)
label(top, "tm2", "vcc", 0, HEIGHT - RAIL / 2)

target = os.environ.get("GDS", "build/core.gds")
ly.write(target)
print("Wrote %s" % target)


# area, with the mirror counted as everything between the branch columns
area = 2 * HALF_W * HEIGHT
mirror_area = (2 * (-column_x - COLUMN_W - 3.0)) * HEIGHT
print("Core %.1f x %.1f um = %.0f um2, mirror %.0f um2 (%.0f%% of the core)"
      % (2 * HALF_W, HEIGHT, area, mirror_area, 100 * mirror_area / area))
