# ESD strings layout

import math
import os
import tempfile
import warnings
from pathlib import Path

import gdstk

# cell counts
PRI_UP_CELLS = 140
PRI_UP_ROWS = 7
PRI_UP_OUTER_CELLS = 24
PRI_UP_OUTER_COLUMNS = 6
PRI_LO_CELLS = 40
PRI_LO_COLUMNS = 8
SEC_UP_CELLS = 30
SEC_UP_ROWS = 2
SEC_UP_OUTER_CELLS = 4
SEC_UP_OUTER_COLUMNS = 2
SEC_LO_CELLS = 4
GPAD_UP_CELLS = 24
GPAD_UP_COLUMNS = 6

# drawn pw2nd diodes as (fingers, finger width, finger length) in um
PRI_LO_OUTER = (7, 2.0, 10.0)
SEC_LO_OUTER = (1, 2.0, 10.0)
GPAD_LO = (7, 2.0, 6.0)
FINGER_TAP = 2.0
FINGER_GAP = 0.5

# resistors, res_high_po_5p73 of 499.8 ohm at 27 C
RES_W = 5.73
RES_L = 7.54
RES_HEAD = 2.08

# ESD current paths
# Magic extracts capacitance only, so the sign-off never sees a thin wire on a zap path. Every
# wire that carries zap current is drawn to 50 mA/um of summed metal width for the 150 ns HBM
# pulse, the project's own rule, because the kit publishes no pulse rating for its metals.
# A full 2 kV zap is 1.33 A (26.6 um), and a path fed through one 500 ohm resistor is taken at
# 0.1 A, which is 50 V across it.
METAL_A_PER_UM = 0.05
ZAP_A = 1.33
FEED_A = 0.1

KIT = "sky130_fd_pr__"
PAD_PNP = KIT + "rf_pnp_05v5_W0p68L0p68"
BIG_PNP = KIT + "rf_pnp_05v5_W3p40L3p40"
PRI_NPN = KIT + "rf_npn_05v5_W1p00L2p00"
SEC_NPN = KIT + "rf_npn_05v5_W1p00L1p00"
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
OUTPUT = Path("build/gds/esd_strings.gds")

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "diode": (81, 23),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# cut size, pitch and the enclosure kept on the layers around it
CUTS = {"licon": (0.17, 0.34, 0.12), "mcon": (0.17, 0.36, 0.06), "via1": (0.15, 0.32, 0.085),
        "via2": (0.2, 0.4, 0.085), "via3": (0.2, 0.4, 0.09)}
CUT_BETWEEN = {("li1", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}

# rings and clearances
# A wire over 3 um wide keeps 0.28 um from other met1 and met2 and 0.4 um from other met3 and
# met4 (m1.3b, m2.3b, m3.3d, met4.5b), so wide wires keep 0.5 um everywhere. N-wells keep 4.5 um
# from the npn cells' deep N-wells (nwell.7), which the band gap holds, and the cells keep 6 um
# apart, because their deep N-wells sit 0.4 um inside them and need 6.3 um (dnwell.3).
RING = 0.41
RING_GAP = 0.6
FINGER_MARGIN = 0.5
WIDE_GAP = 0.5
BAND_GAP = 9.0
NPN_GAP = 1.0
NPN_PITCH_GAP = 6.0
STRAP = 0.3
STREET = 1.0

# kit cell terminals in cell coordinates
PAD_PNP_SIZE = 3.98
PAD_PNP_EMITTER = (1.575, 1.575, 2.405, 2.405)
PAD_PNP_BASE = (0.85, 1.6, 1.40, 2.98)
BIG_PNP_SIZE = 6.7
BIG_PNP_EMITTER = (1.825, 1.825, 4.875, 4.875)
BIG_PNP_BASE = (1.305, 0.945, 5.395, 1.305)
NPN_EMITTER = {PRI_NPN: (3.805, 3.945, 4.815, 5.675), SEC_NPN: (3.805, 3.805, 4.815, 4.815)}
NPN_COLLECTOR_BOTTOM = 0.94
NPN_BRIDGE = (3.6, 0.65, 5.0, 2.95)

# The base bus of a pnp row keeps 0.28 um from the emitter metal above it and from the row
# below (m1.3b), whose base contacts join PAD in the planted swap of emitter and base.
BASE_BUS_TOP = 1.29
BIG_BASE_BUS_TOP = 1.545

kit = gdstk.read_rawcells(str(KIT_GDS))
top = gdstk.Cell("esd_strings")
ring_tops = []


def snap(value):
    """Round up to the 5 nm grid."""
    return math.ceil(round(value * 1000, 3) / 5) * 5 / 1000


def width_for(current, layers=1):
    """Metal width a layer of a stack needs for a zap current."""
    return snap(current / METAL_A_PER_UM / layers)


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))
    return (x0, y0, x1, y1)


def label(layer, text, x, y):
    top.add(gdstk.Label(text, (x, y), layer=LABELS[layer][0], texttype=LABELS[layer][1]))


def cut_array(kind, x0, y0, x1, y1):
    """Centred array of cuts on the 5 nm grid, a margin inside the rectangle."""
    size, pitch, margin = (round(value * 1000) for value in CUTS[kind])
    x0, y0, x1, y1 = (round(value * 1000) for value in (x0, y0, x1, y1))
    x0, y0, x1, y1 = x0 + margin, y0 + margin, x1 - margin, y1 - margin
    if x1 - x0 < size or y1 - y0 < size:
        raise ValueError(f"no room for a {kind} in ({x0 / 1000}, {y0 / 1000}, {x1 / 1000}, {y1 / 1000}) um")
    columns = (x1 - x0 - size) // pitch + 1
    rows = (y1 - y0 - size) // pitch + 1
    left = (x0 + x1 - size - (columns - 1) * pitch) // 10 * 5
    bottom = (y0 + y1 - size - (rows - 1) * pitch) // 10 * 5
    left, bottom = max(left, -(-x0 // 5) * 5), max(bottom, -(-y0 // 5) * 5)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(kind, x / 1000, y / 1000, (x + size) / 1000, (y + size) / 1000)


def overlap(first, second):
    return (max(first[0], second[0]), max(first[1], second[1]), min(first[2], second[2]), min(first[3], second[3]))


def stack(rect, lower, upper):
    """Draw a rectangle on every metal from lower to upper, with the cuts between them."""
    names = ["li1", "met1", "met2", "met3", "met4"]
    layers = names[names.index(lower):names.index(upper) + 1]
    for layer in layers:
        box(layer, *rect)
    for below, above in zip(layers, layers[1:]):
        cut_array(CUT_BETWEEN[(below, above)], *rect)
    return rect


def join(first, second, layer_pair):
    """Cuts between two rectangles where they overlap."""
    cut_array(CUT_BETWEEN[layer_pair], *overlap(first, second))


def check(name, width, current, layers=1):
    """Stop the build on a zap wire drawn under the width rule."""
    need = current / METAL_A_PER_UM / layers
    if width < need - 1e-6:
        raise ValueError(f"{name}: {width:.2f} um of metal a layer, {need:.2f} um needed for {current * 1000:.0f} mA")


def shift(rect, x, y):
    return (rect[0] + x, rect[1] + y, rect[2] + x, rect[3] + y)


def centre_y(rect):
    return (rect[1] + rect[3]) / 2


def centre_x(rect):
    return (rect[0] + rect[2]) / 2


def ring(x0, y0, x1, y1, bars=()):
    """P+ substrate ring inside (x0, y0, x1, y1) grown outwards, with vertical bars at the given x."""
    sides = [(x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
             (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)]
    sides += [(x - RING / 2, y0, x + RING / 2, y1) for x in bars]
    for number, side in enumerate(sides):
        box("tap", *side)
        box("li1", *side)
        box("psdm", side[0] - 0.13, side[1] - 0.13, side[2] + 0.13, side[3] + 0.13)
        if number < 2:
            cut_array("licon", *side)
        else:
            cut_array("licon", side[0], side[1] + 0.1, side[2], side[3] - 0.1)
    ring_tops.append(sides[1])
    return sides


def place(name, x, y):
    top.add(gdstk.Reference(kit[name], (x, y)))


def drop(patch, bus):
    """Join a met1 patch to the met2 above it."""
    cut_array("via1", *overlap(patch, bus))


def strap_down(patch, bus, width=STRAP):
    """Run met1 from a patch down to a met1 bus below it."""
    middle = (patch[0] + patch[2]) / 2
    box("met1", middle - width / 2, bus[1], middle + width / 2, patch[3])


def merge_collectors(edges, y, height):
    """Fill the 0.26 um gap between the collector taps of abutted pnp cells, under the 0.27 um tap spacing."""
    for edge in edges:
        box("tap", edge - 0.13, y + 0.13, edge + 0.13, y + height - 0.13)
        box("li1", edge - 0.13, y + 0.13, edge + 0.13, y + height - 0.13)


def pnp_rows(x0, y_top, count, rows, current):
    """Pad-side W0p68L0p68 cells abutted in rows under y_top, each row with its base bus below it.

    Returns the cells as (emitter, base contact, base bus) and the outline of the cells."""
    per_row = math.ceil(count / rows)
    bus_width = width_for(current * per_row / count)
    strap = max(STRAP, width_for(current / count))
    check("pnp base strap", min(strap, 0.55), current / count)
    pitch = snap(max(PAD_PNP_SIZE + 0.42, bus_width + PAD_PNP_BASE[3] + 0.28 - BASE_BUS_TOP))
    cells, buses = [], []
    right = x0
    for row in range(rows):
        in_row = min(per_row, count - row * per_row)
        y = y_top - PAD_PNP_SIZE - row * pitch
        for index in range(in_row):
            place(PAD_PNP, x0 + index * PAD_PNP_SIZE, y)
        merge_collectors([x0 + index * PAD_PNP_SIZE for index in range(1, in_row)], y, PAD_PNP_SIZE)
        bus = (x0 + 0.85, y + BASE_BUS_TOP - bus_width, None, y + BASE_BUS_TOP)
        buses.append(bus)
        for index in range(in_row):
            x = x0 + index * PAD_PNP_SIZE
            base = box("met1", *shift(PAD_PNP_BASE, x, y))
            cut_array("mcon", base[0] + 0.095, base[1], base[2] - 0.095, base[3])
            cells.append((shift(PAD_PNP_EMITTER, x, y), base, len(buses) - 1, strap))
        right = max(right, x0 + in_row * PAD_PNP_SIZE)
    bottom = min(y_top - PAD_PNP_SIZE - (rows - 1) * pitch, buses[-1][1])
    return cells, buses, (x0, bottom, right, y_top)


def finger_diode(x_ring, y_ring_top, size, current):
    """pw2nd of N+ fingers between P+ taps, under a ring whose outer top left corner is given.

    The fingers leave on met1 and met2 to the left and the taps to the right. Returns both sets
    of strips and the outline of the ring."""
    fingers, width, length = size
    check("pw2nd finger", width, current / fingers, 2)
    check("pw2nd tap", FINGER_TAP, current / fingers, 2)
    inset = RING + RING_GAP + FINGER_MARGIN
    x = x_ring + inset
    y = y_ring_top - inset
    diodes, taps = [], []
    for index in range(2 * fingers + 1):
        height = FINGER_TAP if index % 2 == 0 else width
        rect = (x, y - height, x + length, y)
        if index % 2 == 0:
            box("tap", *rect)
            taps.append(rect)
            implant = "psdm"
        else:
            box("diff", *rect)
            box("diode", *rect)
            diodes.append(rect)
            implant = "nsdm"
        box(implant, *grow(rect, 0.125))
        cut_array("licon", *rect)
        box("li1", *rect)
        cut_array("mcon", *rect)
        stack(rect, "met1", "met2")
        y -= height + FINGER_GAP
    x0, y0, x1, y1 = x, y + FINGER_GAP, x + length, y_ring_top - inset
    outline = (x_ring, y0 - inset, x1 + inset, y_ring_top)
    ring(*grow(outline, -RING))

    # carry the fingers out to the edges of the outline
    left = [extend(rect, outline[0], rect[0]) for rect in diodes]
    right = [extend(rect, rect[2], outline[2]) for rect in taps]
    return left, right, outline


def outer_pnp_rows(x_ring, y_ring_top, count, columns, current):
    """W3p40L3p40 cells in rows inside a ring whose outer top left corner is given, each row with
    its base bus below it. Returns the emitters, the buses and the outline of the ring."""
    rows = math.ceil(count / columns)
    bus_width = width_for(current * min(columns, count) / count)
    pitch = snap(max(BIG_PNP_SIZE + 0.42, bus_width + BIG_PNP_EMITTER[3] + 0.28 - BIG_BASE_BUS_TOP))
    x0 = x_ring + RING + RING_GAP
    y_top = y_ring_top - RING - RING_GAP
    right = x0 + min(columns, count) * BIG_PNP_SIZE
    emitters, buses = [], []
    for row in range(rows):
        y = y_top - BIG_PNP_SIZE - row * pitch
        in_row = min(columns, count - row * columns)
        for column in range(in_row):
            x = x0 + column * BIG_PNP_SIZE
            place(BIG_PNP, x, y)
            cut_array("mcon", *shift(BIG_PNP_BASE, x, y))
            emitters.append(shift(BIG_PNP_EMITTER, x, y))
        merge_collectors([x0 + column * BIG_PNP_SIZE for column in range(1, in_row)], y, BIG_PNP_SIZE)
        buses.append(box("met1", x0 + BIG_PNP_BASE[0], y + BIG_BASE_BUS_TOP - bus_width, right, y + BIG_BASE_BUS_TOP))
    bottom = min(buses[-1][1], y_top - BIG_PNP_SIZE - (rows - 1) * pitch)
    outline = (x_ring, bottom - RING_GAP - RING, right + RING_GAP + RING, y_ring_top)
    ring(*grow(outline, -RING))
    return emitters, buses, outline


def grow(rect, margin):
    return (rect[0] - margin, rect[1] - margin, rect[2] + margin, rect[3] + margin)


def frame(outer, inner):
    """Bottom, top, left and right sides of a frame between two rectangles."""
    return [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
            (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])]


def extend(strip, x0, x1):
    """Carry a strip along x on met1 and met2, without cuts."""
    rect = (min(x0, x1), strip[1], max(x0, x1), strip[3])
    box("met1", *rect)
    box("met2", *rect)
    return (min(rect[0], strip[0]), rect[1], max(rect[2], strip[2]), rect[3])


def resistor(cx, cy, horizontal):
    """res_high_po_5p73 body and heads; returns the head met1 on the positive side, then the negative."""
    head = RES_HEAD
    half_w, half_l = RES_W / 2, RES_L / 2

    def local(layer, x0, y0, x1, y1):
        if horizontal:
            return box(layer, cx + y0, cy + x0, cx + y1, cy + x1)
        return box(layer, cx + x0, cy + y0, cx + x1, cy + y1)

    local("poly", -half_w, -half_l - head, half_w, half_l + head)
    local("polyres", -half_w, -half_l, half_w, half_l)
    local("psdm", -half_w - 0.11, -half_l - head - 0.11, half_w + 0.11, half_l + head + 0.11)
    local("npc", -half_w - 0.095, -half_l - head - 0.095, half_w + 0.095, half_l + head + 0.095)
    local("rpm", -half_w - 0.2, -half_l - head - 0.2, half_w + 0.2, half_l + head + 0.2)
    slots = int((RES_W - 2 * 0.265 - 0.19) / 0.71) + 1
    first = -((slots - 1) * 0.71 + 0.19) / 2
    heads = []
    for sign in (1, -1):
        near, far = sign * (half_l - 0.08), sign * (half_l + head)
        for slot in range(slots):
            start, end = sign * half_l, sign * (half_l + 2.0)
            left = round(first + slot * 0.71, 3)
            local("licon", left, min(start, end), left + 0.19, max(start, end))
        local("li1", -half_w, min(near, far), half_w, max(near, far))
        inner, outer = sign * (half_l - 0.025), sign * (half_l + 2.02)
        metal = local("met1", -half_w + 0.02, min(inner, outer), half_w - 0.02, max(inner, outer))
        cut_array("mcon", *metal)
        heads.append(metal)
    return heads


def well_outline(name):
    """Width and height of a kit npn cell's N-well ring, which covers its deep N-well."""
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / "cell.gds"
        library = gdstk.Library()
        library.add(kit[name])
        library.write_gds(str(copy))

        # Silence stderr and warnings while reading, because gdstk complains once for every NODE
        # record in the kit's cells.
        saved = os.dup(2)
        with open(os.devnull, "w") as sink, warnings.catch_warnings():
            warnings.simplefilter("ignore", RuntimeWarning)
            os.dup2(sink.fileno(), 2)
            try:
                cell = gdstk.read_gds(str(copy)).cells[0]
            finally:
                os.dup2(saved, 2)
                os.close(saved)
    nwell = [polygon.bounding_box() for polygon in cell.get_polygons(layer=LAYERS["nwell"][0], datatype=LAYERS["nwell"][1])]
    deep = [polygon.bounding_box() for polygon in cell.get_polygons(layer=LAYERS["dnwell"][0], datatype=LAYERS["dnwell"][1])]
    low = (min(b[0][0] for b in nwell), min(b[0][1] for b in nwell))
    high = (max(b[1][0] for b in nwell), max(b[1][1] for b in nwell))
    for (dx0, dy0), (dx1, dy1) in deep:
        assert low[0] <= dx0 and low[1] <= dy0 and dx1 <= high[0] and dy1 <= high[1], f"{name}: deep N-well outside the ring"
    return round(high[0] - low[0], 4), round(high[1] - low[1], 4)


def deep_well_junctions():
    """(instance, net, area in um2, perimeter in um) of each drawn npn cell's deep-N-well junction."""
    junctions = []
    for prefix, net, name, count in (("XDpri_lo", "CPL", PRI_NPN, PRI_LO_CELLS), ("XDsec_lo", "CSL", SEC_NPN, SEC_LO_CELLS)):
        width, height = well_outline(name)
        for index in range(count):
            junctions.append((f"{prefix}{index + 1}", net, round(width * height, 4), round(2 * (width + height), 4)))
    return junctions


def npn_rows(x0, y_top, count, columns, current):
    """Pad-side npn cells in rows under y_top, each row with its collector bus below it.

    Returns the emitters, the row buses, the bar positions between columns and the outline."""
    width, height = well_outline(PRI_NPN)
    rows = math.ceil(count / columns)
    bus_width = width_for(current * columns / count)
    emitters, buses = [], []
    for row in range(rows):
        y = y_top - height - row * (height + NPN_PITCH_GAP)
        in_row = min(columns, count - row * columns)
        for column in range(in_row):
            x = x0 + column * (width + NPN_PITCH_GAP)
            place(PRI_NPN, x, y)
            box("met1", *shift(NPN_BRIDGE, x, y))
            emitters.append(shift(NPN_EMITTER[PRI_NPN], x, y))
        top_y = y + NPN_COLLECTOR_BOTTOM
        buses.append((x0 + 1.0, top_y - bus_width, None, top_y))
    right = x0 + min(columns, count) * (width + NPN_PITCH_GAP) - NPN_PITCH_GAP
    bars = [x0 + column * (width + NPN_PITCH_GAP) - NPN_PITCH_GAP / 2 for column in range(1, min(columns, count))]
    bottom = min(buses[-1][1], y_top - rows * height - (rows - 1) * NPN_PITCH_GAP)
    return emitters, buses, bars, (x0, bottom, right, y_top)


def trunk(x0, y0, x1, y1, current):
    """Vertical trunk on met1 and met2, checked against the width rule."""
    check(f"trunk at x = {x0:.2f} um", x1 - x0, current, 2)
    return stack((x0, y0, x1, y1), "met1", "met2")


def guard_feed(centre, y):
    """Guard resistor under a centre trunk, its right head joined to the trunk.

    Returns the stack on its left head, which a met3 strip joins to the GUARD spine."""
    cx = centre[0] + 2.5 - (RES_L / 2 + 2.02)
    centre_head, guard_head = resistor(cx, y, horizontal=True)
    check("guard resistor head", centre_head[3] - centre_head[1], FEED_A)
    box("met1", centre_head[0], centre_head[1], centre_head[2], centre[1] + 0.5)
    box("met2", guard_head[0], guard_head[1], guard_head[2], guard_head[3])
    box("met3", guard_head[0], guard_head[1], guard_head[2], guard_head[3])
    cut_array("via1", *guard_head)
    cut_array("via2", *guard_head)
    return guard_head


def join_guard(head, spine):
    box("met3", spine[0], head[1], head[2], head[3])


def emitter_plate(emitters, x_left, current):
    """Join the emitters of an outer pnp block on a met2 plate that reaches x_left."""
    plate = box("met2", x_left, min(e[1] for e in emitters) - 1.5, max(e[2] for e in emitters) + 1.0,
                max(e[3] for e in emitters) + 1.5)
    check("emitter plate", plate[3] - plate[1], current)
    for emitter in emitters:
        drop(emitter, plate)
    return plate


def vdd_exit(buses, x_start, x_column, column_width):
    """Carry the base buses of an outer pnp block from x_start to the VDD column on met3 and met4."""
    for bus in buses:
        box("met1", bus[2] - WIDE_GAP, bus[1], x_column - WIDE_GAP, bus[3])
        rise = box("met2", x_start, bus[1], x_column - WIDE_GAP, bus[3])
        cut_array("via1", *rise)
        cut_array("via2", x_column - 3.0, bus[1], x_column - WIDE_GAP, bus[3])
    plate = (x_column - 3.0, min(bus[1] for bus in buses), x_column + column_width, max(bus[3] for bus in buses))
    box("met3", *plate)
    box("met4", *plate)
    cut_array("via3", *plate)


def vss_entry(strips, x_column, column_width):
    """Run the substrate taps of a pw2nd into the VSS column on met1 and met2."""
    for strip in strips:
        extend(strip, strip[2], x_column + column_width)
        cut_array("via1", x_column, strip[1], x_column + column_width, strip[3])


def build():
    full = width_for(ZAP_A, 2)
    feed = max(2.0, width_for(FEED_A, 2))
    spine_width = width_for(5 * FEED_A, 2)

    # left columns: the GUARD spine, then PAD, IN and GPAD
    x_pad = (-1.0 - WIDE_GAP - full, -1.0 - WIDE_GAP)
    x_guard = (x_pad[0] - WIDE_GAP - spine_width, x_pad[0] - WIDE_GAP)
    x_in = ((x_pad[0] + x_pad[1] - feed) / 2, (x_pad[0] + x_pad[1] + feed) / 2)

    # place the primary upper string
    y_a = 0.0
    cells_a, buses_a, array_a = pnp_rows(RING + RING_GAP, y_a - RING - RING_GAP, PRI_UP_CELLS, PRI_UP_ROWS, ZAP_A)
    ring(*grow(array_a, RING_GAP))
    pad_plate = box("met2", x_pad[1] - WIDE_GAP, array_a[1], array_a[2] - 1.0, array_a[3])
    cpu_x = (array_a[2] + RING_GAP + RING + WIDE_GAP, array_a[2] + RING_GAP + RING + WIDE_GAP + full)
    outer_a, vdd_a, outline_up = outer_pnp_rows(cpu_x[1] + WIDE_GAP, y_a, PRI_UP_OUTER_CELLS, PRI_UP_OUTER_COLUMNS, ZAP_A)
    cpu_plate = emitter_plate(outer_a, cpu_x[1] - WIDE_GAP, ZAP_A)

    # wire the primary pad-side cells
    for emitter, base, row, strap in cells_a:
        drop(emitter, pad_plate)
        strap_down(base, buses_a[row], strap)

    # run CPU from the rows to the outer diode
    bottom_a = min(array_a[1] - RING_GAP - RING, outline_up[1])
    cpu = trunk(cpu_x[0], bottom_a, cpu_x[1], max(bus[3] for bus in buses_a + [cpu_plate]), ZAP_A)
    for bus in buses_a:
        box("met1", bus[0], bus[1], cpu_x[0] + WIDE_GAP, bus[3])
    guard_pri_up = guard_feed(cpu, bottom_a - 4.0)

    # place the primary lower string
    y_b = bottom_a - BAND_GAP
    emitters_b, buses_b, bars_b, array_b = npn_rows(RING + NPN_GAP, y_b - RING - NPN_GAP, PRI_LO_CELLS, PRI_LO_COLUMNS, ZAP_A)
    ring(RING, array_b[1] - NPN_GAP, array_b[2] + NPN_GAP, y_b - RING, bars_b)
    pad_plate_b = box("met2", x_pad[1] - WIDE_GAP, array_b[1], array_b[2] - 3.0, array_b[3])
    for emitter in emitters_b:
        drop(emitter, pad_plate_b)
    cpl_x = (array_b[2] + NPN_GAP + RING + WIDE_GAP, array_b[2] + NPN_GAP + RING + WIDE_GAP + full)
    cathodes_b, vss_b, outline_lo = finger_diode(cpl_x[1] + WIDE_GAP, y_b, PRI_LO_OUTER, ZAP_A)

    # run CPL from the rows to the outer diode
    bottom_b = min(array_b[1] - NPN_GAP - RING, outline_lo[1])
    cpl = trunk(cpl_x[0], bottom_b, cpl_x[1], max(strip[3] for strip in buses_b + cathodes_b), ZAP_A)
    for bus in buses_b:
        box("met1", bus[0], bus[1], cpl_x[0] + WIDE_GAP, bus[3])
    for strip in cathodes_b:
        extend(strip, cpl_x[1] - WIDE_GAP, strip[0])
    guard_pri_lo = guard_feed(cpl, bottom_b - 4.0)
    pad = trunk(x_pad[0], bottom_b - 1.0, x_pad[1], y_a - RING, ZAP_A)

    # draw the series resistor under the PAD trunk
    pad_head, in_head = resistor(centre_x(pad), pad[1] - RES_L / 2 - 1.5, horizontal=False)
    check("series resistor head", pad_head[2] - pad_head[0], FEED_A)
    box("met1", pad_head[0], pad_head[1], pad_head[2], pad[1] + WIDE_GAP)

    # place the secondary upper string
    y_s = min(bottom_b - BAND_GAP, in_head[1] - 2.0)
    cells_s, buses_s, array_s = pnp_rows(RING + RING_GAP, y_s - RING - RING_GAP, SEC_UP_CELLS, SEC_UP_ROWS, FEED_A)
    ring(*grow(array_s, RING_GAP))
    in_plate = box("met2", x_in[0], array_s[1], array_s[2] - 1.0, array_s[3])
    csu_x = (array_s[2] + RING_GAP + RING + WIDE_GAP, array_s[2] + RING_GAP + RING + WIDE_GAP + feed)
    outer_s, vdd_s, outline_up_s = outer_pnp_rows(csu_x[1] + WIDE_GAP, y_s, SEC_UP_OUTER_CELLS, SEC_UP_OUTER_COLUMNS, FEED_A)
    csu_plate = emitter_plate(outer_s, csu_x[1] - WIDE_GAP, FEED_A)

    # wire the secondary pad-side cells
    for emitter, base, row, strap in cells_s:
        drop(emitter, in_plate)
        strap_down(base, buses_s[row], strap)

    # run CSU from the rows to the outer diode
    bottom_s = min(array_s[1] - RING_GAP - RING, outline_up_s[1])
    csu = trunk(csu_x[0], bottom_s, csu_x[1], max(bus[3] for bus in buses_s + [csu_plate]), FEED_A)
    for bus in buses_s:
        box("met1", bus[0], bus[1], csu_x[0] + WIDE_GAP, bus[3])
    guard_sec_up = guard_feed(csu, bottom_s - 4.0)

    # place the secondary lower string
    y_s2 = bottom_s - BAND_GAP
    npn_width, npn_height = well_outline(SEC_NPN)
    origins = [RING + NPN_GAP + index * (npn_width + NPN_PITCH_GAP) for index in range(SEC_LO_CELLS)]
    npn_y = y_s2 - RING - NPN_GAP - npn_height
    for x in origins:
        place(SEC_NPN, x, npn_y)
    npn_end = origins[-1] + npn_width
    bars = [x + npn_width + NPN_PITCH_GAP / 2 for x in origins[:-1]]
    ring(RING, npn_y - NPN_GAP, npn_end + NPN_GAP, y_s2 - RING, bars)
    csl_x = (npn_end + NPN_GAP + RING + WIDE_GAP, npn_end + NPN_GAP + RING + WIDE_GAP + feed)
    cathodes_s2, vss_s2, outline_lo_s = finger_diode(csl_x[1] + WIDE_GAP, y_s2, SEC_LO_OUTER, FEED_A)
    csl_bus_top = npn_y - NPN_GAP - RING - WIDE_GAP
    csl_bus = box("met1", origins[0] + 3.0, csl_bus_top - feed, csl_x[0] + WIDE_GAP, csl_bus_top)
    for x in origins:
        bridge = box("met1", *shift(NPN_BRIDGE, x, npn_y))
        strap_down(bridge, csl_bus, 1.4)
    bottom_s2 = min(csl_bus[1], outline_lo_s[1])
    csl = trunk(csl_x[0], bottom_s2, csl_x[1], max(strip[3] for strip in cathodes_s2), FEED_A)
    for strip in cathodes_s2:
        extend(strip, csl_x[1] - WIDE_GAP, strip[0])
    guard_sec_lo = guard_feed(csl, bottom_s2 - 4.0)

    # run IN from the series resistor to the secondary strings
    emitter_s = NPN_EMITTER[SEC_NPN]
    in_bus = box("met2", x_in[0], npn_y + emitter_s[1], npn_end - 3.0, npn_y + emitter_s[3])
    for x in origins:
        drop(shift(emitter_s, x, npn_y), in_bus)
    in_trunk = trunk(x_in[0], in_bus[1], x_in[1], in_head[3], FEED_A)

    # place the guard pad's double diode
    y_g = bottom_s2 - BAND_GAP
    outer_g, vdd_g, outline_g_up = outer_pnp_rows(0.0, y_g, GPAD_UP_CELLS, GPAD_UP_COLUMNS, ZAP_A)
    gpad_plate = emitter_plate(outer_g, x_pad[1] - WIDE_GAP, ZAP_A)
    y_g2 = outline_g_up[1] - BAND_GAP
    gpads_lo, vss_g, outline_g_lo = finger_diode(0.0, y_g2, GPAD_LO, ZAP_A)
    gpad = trunk(x_pad[0], outline_g_lo[1], x_pad[1], gpad_plate[3], ZAP_A)
    for strip in gpads_lo:
        extend(strip, x_pad[1] - WIDE_GAP, strip[0])
    gpad_head, guard_gpad_head = resistor(centre_x(gpad), gpad[1] - RES_L / 2 - 2.5, horizontal=False)
    check("guard pad resistor head", gpad_head[2] - gpad_head[0], FEED_A)
    box("met1", gpad_head[0], gpad_head[1], gpad_head[2], gpad[1] + WIDE_GAP)
    guard_gpad = guard_gpad_head
    for layer in ("met2", "met3"):
        box(layer, *guard_gpad)
    cut_array("via1", *guard_gpad)
    cut_array("via2", *guard_gpad)

    # run the VDD and VSS column, VSS on met1 and met2 and VDD on met3 and met4
    outlines = (outline_up, outline_lo, outline_up_s, outline_lo_s, outline_g_up, outline_g_lo)
    x_column = max(outline[2] for outline in outlines) + 3.0 + WIDE_GAP
    full_column = width_for(ZAP_A, 2)
    column = (x_column, guard_gpad[1], x_column + full_column, y_a)
    check("VDD and VSS column", full_column, ZAP_A, 2)
    for layer in ("met1", "met2", "met3", "met4"):
        box(layer, *column)
    for buses, outline in ((vdd_a, outline_up), (vdd_s, outline_up_s), (vdd_g, outline_g_up)):
        vdd_exit(buses, outline[2] + WIDE_GAP, x_column, full_column)
    for strips in (vss_b, vss_s2, vss_g):
        vss_entry(strips, x_column, full_column)

    # tie each band's rings to VSS along its top
    for y_top in (y_a, y_b, y_s, y_s2, y_g, y_g2):
        street = box("met1", 0.0, y_top - RING, x_column + WIDE_GAP, y_top - RING + STREET)
        for side in ring_tops:
            if abs(side[3] - y_top) < 1e-6:
                cut_array("mcon", *overlap(street, side))

    # join the GUARD feeds to the spine
    spine = (x_guard[0], guard_gpad[1], x_guard[1], y_a)
    check("GUARD spine", spine[2] - spine[0], 5 * FEED_A, 2)
    stack(spine, "met2", "met3")
    join_guard(guard_pri_up, spine)
    join_guard(guard_pri_lo, spine)
    join_guard(guard_sec_up, spine)
    join_guard(guard_sec_lo, spine)
    join_guard(guard_gpad, spine)

    # shield PAD and IN with GUARD on met3
    box("met3", spine[0], in_bus[1] - WIDE_GAP, x_pad[1] + WIDE_GAP, y_a - RING)
    box("met3", spine[0], array_a[1], array_a[2] + RING_GAP, array_a[3])
    box("met3", spine[0], array_b[1], array_b[2], array_b[3])
    box("met3", spine[0], array_s[1], array_s[2] + RING_GAP, array_s[3])
    box("met3", spine[0], in_bus[1] - WIDE_GAP, in_bus[2] + WIDE_GAP, in_bus[3] + WIDE_GAP)

    # label the ports
    label("met2", "PAD", centre_x(pad), centre_y(pad))
    label("met2", "IN", centre_x(in_trunk), centre_y(in_bus))
    label("met3", "GUARD", centre_x(spine), centre_y(spine))
    label("met2", "GPAD", centre_x(gpad), centre_y(gpad))
    label("met1", "CPL", centre_x(cpl), centre_y(cpl))
    label("met1", "CSL", centre_x(csl), centre_y(csl))
    label("met3", "VDD", centre_x(column), y_a - 5.0)
    label("met1", "VSS", centre_x(column), y_a - 5.0)


def write():
    build()
    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {OUTPUT}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    write()
