# ESD strings layout

import os
import tempfile
import warnings
from pathlib import Path

import gdstk

# cell counts
PRI_UP_CELLS = 20
SEC_UP_CELLS = 4
PRI_LO_CELLS = 4
SEC_LO_CELLS = 1
GPAD_UP_CELLS = 2

# device sizes in um
PRI_LO_DIODE = (10.0, 5.0)
SEC_LO_DIODE = (2.0, 2.0)
GPAD_DIODE = (5.0, 5.0)
RES_W = 2.85
RES_L = 3.13
RES_HEAD = 2.08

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
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "diode": (81, 23),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# cut size, pitch and the enclosure kept on the layers around it
CUTS = {"licon": (0.17, 0.34, 0.12), "mcon": (0.17, 0.36, 0.06), "via1": (0.15, 0.32, 0.085), "via2": (0.2, 0.4, 0.085)}
CUT_BETWEEN = {("li1", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2"}

# ring width and clearances
# Deep N-wells sit 0.4 um inside their cells, so a 6 um gap between npn cells keeps the 6.3 um
# deep N-well spacing (dnwell.3).
RING = 0.41
PNP_GAP = 0.6
NPN_GAP = 1.0
NPN_PITCH_GAP = 6.0
STRAP = 0.3

# kit cell terminals in cell coordinates
PAD_PNP_SIZE = 3.98
BIG_PNP_SIZE = 6.7
PAD_PNP_EMITTER = (1.575, 1.575, 2.405, 2.405)
BIG_PNP_EMITTER = (1.825, 1.825, 4.875, 4.875)
NPN_EMITTER = {PRI_NPN: (3.805, 3.945, 4.815, 5.675), SEC_NPN: (3.805, 3.805, 4.815, 4.815)}
NPN_BRIDGE = (3.6, 0.65, 5.0, 2.95)

kit = gdstk.read_rawcells(str(KIT_GDS))
top = gdstk.Cell("esd_strings")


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


def strap(lower, upper, rect):
    box(lower, *rect)
    box(upper, *rect)
    cut_array(CUT_BETWEEN[(lower, upper)], *rect)
    return rect


def overlap(first, second):
    return (max(first[0], second[0]), max(first[1], second[1]), min(first[2], second[2]), min(first[3], second[3]))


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
    return sides


def place(name, x, y):
    top.add(gdstk.Reference(kit[name], (x, y)))


def shift(rect, x, y):
    return (rect[0] + x, rect[1] + y, rect[2] + x, rect[3] + y)


def drop(patch, bus):
    """Join a met1 patch to the met2 bus above it."""
    cut_array("via1", *overlap(patch, bus))


def strap_down(patch, bus, width=STRAP):
    """Run met1 from a patch down to a met1 bus below it."""
    middle = (patch[0] + patch[2]) / 2
    box("met1", middle - width / 2, bus[1], middle + width / 2, patch[3])


def strap_up(patch, top_y, width=STRAP):
    middle = (patch[0] + patch[2]) / 2
    box("met1", middle - width / 2, patch[1], middle + width / 2, top_y)


def pnp_base_side(x, y):
    """Base contact on the left side of a W0p68L0p68 cell's base ring."""
    cut_array("mcon", x + 0.945, y + 1.0, x + 1.305, y + 2.98)
    return box("met1", x + 0.85, y + 1.0, x + 1.40, y + 2.98)


def pnp_base_top(x, y, size):
    """Base contact on the top side of a pnp cell's base ring."""
    inner = size - 0.945 - 0.36
    cut_array("mcon", x + size / 2 - 0.9, y + inner, x + size / 2 + 0.9, y + inner + 0.36)
    return box("met1", x + size / 2 - 0.9, y + inner + 0.035, x + size / 2 + 0.9, y + inner + 0.325)


def merge_collectors(edges, y, height):
    """Fill the 0.26 um gap between the collector taps of abutted pnp cells, under the 0.27 um tap spacing."""
    for edge in edges:
        box("tap", edge - 0.13, y + 0.13, edge + 0.13, y + height - 0.13)
        box("li1", edge - 0.13, y + 0.13, edge + 0.13, y + height - 0.13)


def pnp_row(cells, outer, y):
    """Pad-side W0p68L0p68 cells abutted in a row, then the outer cell."""
    for index in range(cells):
        place(PAD_PNP, index * PAD_PNP_SIZE, y)
    outer_x = cells * PAD_PNP_SIZE
    place(outer, outer_x, y)

    merge_collectors([index * PAD_PNP_SIZE for index in range(1, cells + 1)], y, PAD_PNP_SIZE)
    return outer_x


def npn_row(name, count, y):
    width, height = well_outline(name)
    origins = [index * (width + NPN_PITCH_GAP) for index in range(count)]
    for x in origins:
        place(name, x, y)
    return origins, width, height


def diode(x, y, width, length):
    body = box("diff", x, y, x + width, y + length)
    box("diode", *body)
    box("nsdm", x - 0.125, y - 0.125, x + width + 0.125, y + length + 0.125)
    cut_array("licon", *body)
    return strap("li1", "met1", body)


def resistor(cx, cy, horizontal):
    """res_high_po_2p85 body and heads; returns the head met1 on the positive side, then the negative."""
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
    heads = []
    for sign in (1, -1):
        near, far = sign * (half_l - 0.08), sign * (half_l + head)
        for slot in (-1.16, -0.45, 0.26, 0.97):
            start, end = sign * half_l, sign * (half_l + 2.0)
            local("licon", slot, min(start, end), slot + 0.19, max(start, end))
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


def centre_y(rect):
    return (rect[1] + rect[3]) / 2


def build():
    # Bands are spaced for the 4.5 um between N-well and deep N-well (nwell.7).
    y_a = 0.0
    y_b = y_a - 14.5
    res_half = RES_L / 2 + RES_HEAD + 0.2
    y_series = y_b - 3.5 - res_half
    y_s = y_series - res_half - 1.3 - (PAD_PNP_SIZE + PNP_GAP + RING)
    y_s2 = y_s - 13.0
    y_g = y_s2 - 13.0
    bus_left = -4.0
    spine = (3.9, 4.7)

    # place the primary upper string
    outer_x = pnp_row(PRI_UP_CELLS, BIG_PNP, y_a)
    ring_a = ring(-PNP_GAP, y_a - PNP_GAP, outer_x + BIG_PNP_SIZE + PNP_GAP, y_a + BIG_PNP_SIZE + PNP_GAP)
    pad_bus = box("met2", 0.5, y_a + 1.575, (PRI_UP_CELLS - 1) * PAD_PNP_SIZE + 3.0, y_a + 2.405)
    cpu_bus = box("met1", bus_left, y_a - 2.0, outer_x + 4.0, y_a - 1.5)
    for index in range(PRI_UP_CELLS):
        x = index * PAD_PNP_SIZE
        emitter = shift(PAD_PNP_EMITTER, x, y_a)
        base = pnp_base_side(x, y_a)
        drop(emitter, pad_bus)
        strap_down(base, cpu_bus)
    strap_down(shift(BIG_PNP_EMITTER, outer_x, y_a), cpu_bus)
    vdd_stubs = [(outer_x + 2.0, y_a + 8.21, y_a + 8.71)]
    strap_up(pnp_base_top(outer_x, y_a, BIG_PNP_SIZE), y_a + 8.71)

    # place the primary lower string
    origins, npn_width, npn_height = npn_row(PRI_NPN, PRI_LO_CELLS, y_b)
    npn_end = origins[-1] + npn_width
    diode_x = npn_end + NPN_PITCH_GAP
    width, length = PRI_LO_DIODE
    diode_y = y_b + centre_y(NPN_EMITTER[PRI_NPN]) - length / 2
    bars = [x + npn_width + NPN_PITCH_GAP / 2 for x in origins]
    ring_b = ring(-NPN_GAP, y_b - NPN_GAP, diode_x + width + PNP_GAP, y_b + npn_height + NPN_GAP, bars)
    pad_bus_b = box("met2", 0.5, y_b + 4.0, npn_end - 0.5, y_b + 5.6)
    cpl_bus = box("met1", bus_left, y_b - 2.4, diode_x + width, y_b - 1.9)
    for x in origins:
        drop(shift(NPN_EMITTER[PRI_NPN], x, y_b), pad_bus_b)
        bridge = box("met1", *shift(NPN_BRIDGE, x, y_b))
        strap_down(bridge, cpl_bus, 1.4)
    strap_down(diode(diode_x, diode_y, width, length), cpl_bus, 1.0)

    # draw the series resistor and the PAD spine
    pad_head, in_head = resistor(4.3, y_series, horizontal=False)
    pad_spine = box("met2", spine[0], pad_head[1], spine[1], pad_bus[3])
    drop(pad_head, pad_spine)

    # place the secondary upper string
    outer_s = pnp_row(SEC_UP_CELLS, PAD_PNP, y_s)
    ring_s = ring(-PNP_GAP, y_s - PNP_GAP, outer_s + PAD_PNP_SIZE + PNP_GAP, y_s + PAD_PNP_SIZE + PNP_GAP)
    in_bus = box("met2", 0.5, y_s + 1.575, (SEC_UP_CELLS - 1) * PAD_PNP_SIZE + 3.0, y_s + 2.405)
    csu_bus = box("met1", bus_left, y_s - 2.0, outer_s + 3.0, y_s - 1.5)
    for index in range(SEC_UP_CELLS):
        x = index * PAD_PNP_SIZE
        emitter = shift(PAD_PNP_EMITTER, x, y_s)
        base = pnp_base_side(x, y_s)
        drop(emitter, in_bus)
        strap_down(base, csu_bus)
    strap_down(shift(PAD_PNP_EMITTER, outer_s, y_s), csu_bus)
    vdd_stubs.append((outer_s + 1.5, y_s + 5.5, y_s + 6.0))
    strap_up(pnp_base_top(outer_s, y_s, PAD_PNP_SIZE), y_s + 6.0)

    # place the secondary lower string
    origins_s, npn_width_s, npn_height_s = npn_row(SEC_NPN, SEC_LO_CELLS, y_s2)
    npn_end_s = origins_s[-1] + npn_width_s
    diode_xs = npn_end_s + NPN_PITCH_GAP
    width_s, length_s = SEC_LO_DIODE
    bars_s = [x + npn_width_s + NPN_PITCH_GAP / 2 for x in origins_s]
    ring_s2 = ring(-NPN_GAP, y_s2 - NPN_GAP, diode_xs + width_s + PNP_GAP, y_s2 + npn_height_s + NPN_GAP, bars_s)
    csl_bus = box("met1", bus_left, y_s2 - 2.4, diode_xs + width_s, y_s2 - 1.9)
    for x in origins_s:
        bridge = box("met1", *shift(NPN_BRIDGE, x, y_s2))
        strap_down(bridge, csl_bus, 1.4)
    strap_down(diode(diode_xs, y_s2 + centre_y(NPN_EMITTER[SEC_NPN]) - length_s / 2, width_s, length_s), csl_bus, 1.0)

    # run IN from the series resistor to the secondary strings
    emitter_s = NPN_EMITTER[SEC_NPN]
    in_bus_s2 = box("met2", 0.5, y_s2 + emitter_s[1], npn_end_s - 0.5, y_s2 + emitter_s[3])
    in_spine = box("met2", spine[0], in_bus_s2[1], spine[1], in_head[3])
    drop(in_head, in_spine)
    for x in origins_s:
        drop(shift(emitter_s, x, y_s2), in_bus_s2)

    # place the guard pad's double diode
    for index in range(GPAD_UP_CELLS):
        place(BIG_PNP, index * BIG_PNP_SIZE, y_g)
    merge_collectors([index * BIG_PNP_SIZE for index in range(1, GPAD_UP_CELLS)], y_g, BIG_PNP_SIZE)
    pnp_end = GPAD_UP_CELLS * BIG_PNP_SIZE
    width_g, length_g = GPAD_DIODE
    bar_g = pnp_end + PNP_GAP + RING / 2
    diode_xg = bar_g + RING / 2 + PNP_GAP
    ring_g = ring(-PNP_GAP, y_g - PNP_GAP, diode_xg + width_g + PNP_GAP, y_g + BIG_PNP_SIZE + PNP_GAP, [bar_g])
    gpad_bus = box("met1", bus_left, y_g - 2.0, diode_xg + width_g, y_g - 1.5)
    vdd_stubs.append((2.0, y_g + 8.2, y_g + 8.7))
    for index in range(GPAD_UP_CELLS):
        x = index * BIG_PNP_SIZE
        strap_down(shift(BIG_PNP_EMITTER, x, y_g), gpad_bus)
        strap_up(pnp_base_top(x, y_g, BIG_PNP_SIZE), y_g + 8.7)
    strap_down(diode(diode_xg, y_g + BIG_PNP_SIZE / 2 - length_g / 2, width_g, length_g), gpad_bus, 1.0)

    # draw the guard feeds with GUARD on their far heads
    x_res = bus_left + 1.0 - (RES_L / 2 + 2.02)
    cpu_head, guard_pri_up = resistor(x_res, centre_y(cpu_bus), horizontal=True)
    cpl_head, guard_pri_lo = resistor(x_res, centre_y(cpl_bus), horizontal=True)
    csu_head, guard_sec_up = resistor(x_res, centre_y(csu_bus), horizontal=True)
    csl_head, guard_sec_lo = resistor(x_res, centre_y(csl_bus), horizontal=True)
    gpad_head, guard_gpad = resistor(x_res, centre_y(gpad_bus), horizontal=True)
    guard_spine = box("met2", guard_gpad[0] + 0.17, guard_gpad[1], guard_gpad[0] + 1.67, ring_a[0][3] + 3.0)
    drop(guard_pri_up, guard_spine)
    drop(guard_pri_lo, guard_spine)
    drop(guard_sec_up, guard_spine)
    drop(guard_sec_lo, guard_spine)
    drop(guard_gpad, guard_spine)

    # shield PAD and IN with GUARD on met3
    shield = box("met3", *guard_spine)
    cut_array("via2", *guard_spine)
    box("met3", guard_spine[0], pad_bus[1] - 0.5, pad_bus[2] + 0.5, pad_bus[3] + 0.5)
    box("met3", guard_spine[0], pad_bus_b[1] - 0.5, pad_bus_b[2] + 0.5, pad_bus_b[3] + 0.5)
    box("met3", guard_spine[0], in_bus[1] - 0.5, in_bus[2] + 0.5, in_bus[3] + 0.5)
    box("met3", spine[0] - 0.6, pad_spine[1] - 0.5, spine[1] + 0.6, pad_bus[3] + 0.5)
    box("met3", spine[0] - 0.6, in_spine[1] - 0.5, spine[1] + 0.6, in_spine[3] + 0.5)
    box("met3", in_bus_s2[0] - 0.5, in_bus_s2[1] - 0.5, in_bus_s2[2] + 0.5, in_bus_s2[3] + 0.5)

    # run the supply and substrate spines
    rings = (ring_a, ring_b, ring_s, ring_s2, ring_g)
    x_vdd = max(sides[3][2] for sides in rings) + 1.7
    x_vss = x_vdd + 3.0
    vdd_spine = box("met2", x_vdd, min(stub[1] for stub in vdd_stubs), x_vdd + 1.0, max(stub[2] for stub in vdd_stubs))
    for x, bottom, top_y in vdd_stubs:
        drop(box("met1", x, bottom, x_vdd + 1.0, top_y), vdd_spine)
    vss_spine = box("met1", x_vss, ring_g[0][1], x_vss + 1.0, ring_a[1][3])
    for sides in rings:
        right = sides[3]
        middle = centre_y(right)
        tie = (right[0], middle - 0.5, right[2], middle + 0.5)
        strap("li1", "met1", tie)
        box("met1", right[0], middle - 0.5, vss_spine[2], middle + 0.5)

    # label the ports
    label("met2", "PAD", 2.0, centre_y(pad_bus))
    label("met2", "IN", 2.0, centre_y(in_bus))
    label("met3", "GUARD", (shield[0] + shield[2]) / 2, centre_y(shield))
    label("met1", "GPAD", 1.0, centre_y(gpad_bus))
    label("met1", "CPL", 1.0, centre_y(cpl_bus))
    label("met1", "CSL", 1.0, centre_y(csl_bus))
    label("met2", "VDD", x_vdd + 0.5, y_a)
    label("met1", "VSS", x_vss + 0.5, y_a)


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
