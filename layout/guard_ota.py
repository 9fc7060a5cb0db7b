#!/usr/bin/env python3
# Guard OTA layout

from pathlib import Path

import gdstk

# device sizes, um
PAIR_W = {"INP": 12.0, "INN": 12.0}
PAIR_L = 8.0
MIRROR_W, MIRROR_L = 13.0, 8.0
TAIL_W, TAIL_L = 10.0, 2.0
TAIL_UNITS = 4
DUMMY_L = 2.0

# layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# pitches and clearances, um
CUT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
VIA_CUT = 0.15
SD = 0.29
TAP_WIDTH = 0.41
GAP = 0.3
STUB = 0.32
BUS = 0.32
BUS_PITCH = 0.6
GATE_CLEAR = 0.3
CONTACT_RISE = 0.3
WELL_MARGIN = 0.3
IMPLANT_MARGIN = 0.15
LVTN_MARGIN = 0.18

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "guard_ota.gds"

cell = gdstk.Cell("guard_ota")


def grid(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((grid(x0), grid(y0)), (grid(x1), grid(y1)), layer=layer[0], datatype=layer[1]))


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (grid(x), grid(y)), layer=layer[0], texttype=layer[1]))


def cuts(layer, pitch, x0, y0, x1, y1, size=CUT):
    """Square cuts centred in a box, at least one each way; returns their bounding box."""
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            rect(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
    return left, bottom, left + (columns - 1) * pitch + size, bottom + (rows - 1) * pitch + size


def contact_array(x0, y0, x1, y1):
    """Licon, li and mcon over a diffusion or tap box; returns the met1 box that covers them."""
    lx0, ly0, lx1, ly1 = cuts(LICON, LICON_PITCH, x0, y0, x1, y1)
    rect(LI, lx0, ly0 - 0.08, lx1, ly1 + 0.08)
    mx0, my0, mx1, my1 = cuts(MCON, MCON_PITCH, lx0, ly0, lx1, ly1)
    return mx0 - 0.075, my0 - 0.06, mx1 + 0.075, my1 + 0.06


def finger_row(x, y, islands, kind, tap_strip=False):
    """One row of islands, bottom-aligned, with the gate contacts in a band above the tallest.

    An island is ("tap", net), or (width, columns) with columns ("sd", net) and ("gate", net, length)
    alternating from left to right. Returns the met1 stubs as (net, x centre, y bottom), the row's
    right edge and the top of its gate contacts.
    """
    height = max(island[0] for island in islands if island[0] != "tap")
    top = y + height
    contact_bottom = top + CONTACT_RISE
    contact_top = contact_bottom + CUT
    implant, well_implant = (PSDM, NSDM) if kind == "p" else (NSDM, PSDM)
    stubs, taps, diffusion = [], [], []
    cursor = x
    for index, island in enumerate(islands):
        if index:
            cursor += GAP

        # tap column
        if island[0] == "tap":
            rect(TAP, cursor, y, cursor + TAP_WIDTH, top)
            rect(well_implant, cursor - IMPLANT_MARGIN, y - IMPLANT_MARGIN, cursor + TAP_WIDTH + IMPLANT_MARGIN,
                 top + IMPLANT_MARGIN)
            box = contact_array(cursor + 0.12, y + 0.06, cursor + TAP_WIDTH - 0.12, top - 0.06)
            stubs.append((island[1], cursor + TAP_WIDTH / 2, box[1]))
            taps.append((cursor, cursor + TAP_WIDTH))
            cursor += TAP_WIDTH
            continue

        # fingers sharing one diffusion
        width, columns = island
        left = cursor
        for column in columns:
            if column[0] == "sd":
                box = contact_array(cursor + 0.06, y + 0.06, cursor + SD - 0.06, y + width - 0.06)
                stubs.append((column[1], cursor + SD / 2, box[1]))
                cursor += SD
                continue
            length = column[2]
            rect(POLY, cursor, y - 0.13, cursor + length, contact_top + 0.08)
            lx0, ly0, lx1, ly1 = cuts(LICON, LICON_PITCH, cursor + GATE_CLEAR + 0.06, contact_bottom,
                                      cursor + length - GATE_CLEAR - 0.06, contact_top)
            rect(LI, lx0 - 0.08, ly0 - 0.08, lx1 + 0.08, ly1 + 0.08)
            mx0, my0, mx1, my1 = cuts(MCON, MCON_PITCH, lx0, ly0, lx1, ly1)
            rect(MET1, mx0 - 0.06, my0 - 0.06, mx1 + 0.06, my1 + 0.06)
            stubs.append((column[1], cursor + length / 2, my0 - 0.06))
            cursor += length
        rect(DIFF, left, y, cursor, y + width)
        rect(implant, left - IMPLANT_MARGIN, y - IMPLANT_MARGIN, cursor + IMPLANT_MARGIN, y + width + IMPLANT_MARGIN)
        diffusion.append((left, cursor))

    # threshold marker and poly contact implant over every island
    left, right = diffusion[0][0], diffusion[-1][1]
    rect(LVTN, left - IMPLANT_MARGIN, y - LVTN_MARGIN, right + IMPLANT_MARGIN, top + LVTN_MARGIN)
    rect(NPC, left, contact_bottom - 0.1, right, contact_top + 0.1)

    # Join the end taps by a strip under the row, because no diffusion may lie more than 15 um from a tap.
    if tap_strip:
        left, right = taps[0][0], taps[-1][1]
        strip_top = y - GAP
        strip_bottom = strip_top - TAP_WIDTH
        rect(TAP, left, strip_bottom, right, strip_top)
        rect(well_implant, left - IMPLANT_MARGIN, strip_bottom - IMPLANT_MARGIN, right + IMPLANT_MARGIN,
             y - IMPLANT_MARGIN)
        box = contact_array(left + 0.06, strip_bottom + 0.12, right - 0.06, strip_top - 0.12)
        rect(MET1, left, box[1], right, box[3])
        centres = [(a + b) / 2 for a, b in taps]
        stubs = [(net, centre, box[1] if any(abs(centre - tap) < 1e-6 for tap in centres) else bottom)
                 for net, centre, bottom in stubs]
    return stubs, cursor, contact_top + 0.08


def strap(stubs, nets, base, trunks):
    """Met2 buses above a row, one a net, with vias down to the stubs and to the trunks."""
    levels = {}
    for index, net in enumerate(nets):
        y = base + index * BUS_PITCH
        levels[net] = y + BUS / 2
        xs = [centre for name, centre, _ in stubs if name == net]
        for name, centre, bottom in stubs:
            if name == net:
                rect(MET1, centre - STUB / 2, bottom, centre + STUB / 2, y + BUS)
        if net in trunks:
            xs.append(trunks[net])
        rect(MET2, min(xs) - 0.25, y, max(xs) + 0.25, y + BUS)
        for centre in xs:
            rect(VIA, centre - VIA_CUT / 2, y + (BUS - VIA_CUT) / 2, centre + VIA_CUT / 2, y + (BUS + VIA_CUT) / 2)
    return levels, base + len(nets) * BUS_PITCH


def pair_island(net, mirrored):
    """One pair device with its dummy on the outer side; the source faces the row's centre."""
    drain = "MIRROR" if net == "INP" else "OUT"
    columns = [("sd", drain), ("gate", drain, DUMMY_L), ("sd", drain), ("gate", net, PAIR_L), ("sd", "TAIL")]
    return PAIR_W[net], columns[::-1] if mirrored else columns


# trunks on the left edge
TRUNK_NETS = ["MIRROR", "OUT", "TAIL", "INP", "INN"]
trunks = {net: 0.5 + index * 0.9 for index, net in enumerate(TRUNK_NETS)}
X0 = max(trunks.values()) + 1.0
levels = {net: [] for net in TRUNK_NETS}


def connect(row_levels):
    for net, level in row_levels.items():
        if net in levels:
            levels[net].append(level)


# mirror: dummy, D O O D, dummy, on a p-tap U tied to VSS
mirror = [("sd", "MIRROR"), ("gate", "MIRROR", DUMMY_L), ("sd", "MIRROR"), ("gate", "MIRROR", MIRROR_L),
          ("sd", "VSS"), ("gate", "MIRROR", MIRROR_L), ("sd", "OUT"), ("gate", "MIRROR", MIRROR_L),
          ("sd", "VSS"), ("gate", "MIRROR", MIRROR_L), ("sd", "MIRROR"), ("gate", "MIRROR", DUMMY_L),
          ("sd", "MIRROR")]
islands = [("tap", "VSS"), (MIRROR_W, mirror), ("tap", "VSS")]
stubs, mirror_right, contact_top = finger_row(X0, 0.0, islands, "n", tap_strip=True)
print(f"drew the mirror row, {mirror_right - X0:.2f} um wide")
mirror_levels, y = strap(stubs, ["VSS", "MIRROR", "OUT"], contact_top + 0.4, trunks)
connect(mirror_levels)

# input pair: B A under A B, own N-well tied to TAIL
y += 1.0
pair_bottom = y
for order in [("INN", "INP"), ("INP", "INN")]:
    islands = [("tap", "TAIL"), pair_island(order[0], False), pair_island(order[1], True), ("tap", "TAIL")]
    stubs, pair_right, contact_top = finger_row(X0, y, islands, "p")
    pair_top = y + max(PAIR_W.values())
    row_levels, y = strap(stubs, ["TAIL", "MIRROR", "OUT", "INP", "INN"], contact_top + 0.4, trunks)
    connect(row_levels)
    y += 0.6
rect(NWELL, X0 - WELL_MARGIN, pair_bottom - WELL_MARGIN, pair_right + WELL_MARGIN, pair_top + WELL_MARGIN)
print(f"drew the input pair, {pair_right - X0:.2f} um wide, INP {PAIR_W['INP']:g} um and INN {PAIR_W['INN']:g} um")

# dummy, bias diode and tail units in one row, N-well tied to VDD
tail = [("sd", "IB"), ("gate", "IB", TAIL_L), ("sd", "IB"), ("gate", "IB", TAIL_L)]
for unit in range(TAIL_UNITS):
    tail += [("sd", "VDD" if unit % 2 == 0 else "TAIL"), ("gate", "IB", TAIL_L)]
tail += [("sd", "VDD"), ("gate", "VDD", TAIL_L), ("sd", "VDD")]
y += 1.0
stubs, tail_right, contact_top = finger_row(X0, y, [("tap", "VDD"), (TAIL_W, tail), ("tap", "VDD")], "p")
rect(NWELL, X0 - WELL_MARGIN, y - WELL_MARGIN, tail_right + WELL_MARGIN, y + TAIL_W + WELL_MARGIN)
tail_levels, y = strap(stubs, ["IB", "VDD", "TAIL"], contact_top + 0.4, trunks)
print(f"drew the tail row, {tail_right - X0:.2f} um wide")
connect(tail_levels)

# trunks between the rows
for net, centre in trunks.items():
    rect(MET1, centre - STUB / 2, min(levels[net]) - 0.3, centre + STUB / 2, max(levels[net]) + 0.3)

# port labels
for net in ["INP", "INN", "OUT"]:
    label(MET1_LABEL, net, trunks[net], max(levels[net]))
label(MET2_LABEL, "VSS", X0 + 1.0, mirror_levels["VSS"])
label(MET2_LABEL, "IB", X0 + 1.0, tail_levels["IB"])
label(MET2_LABEL, "VDD", X0 + 1.0, tail_levels["VDD"])

# write the cell
GDS.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library()
library.add(cell)
library.write_gds(GDS)
(x0, y0), (x1, y1) = cell.bounding_box()
print(f"wrote {GDS.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
