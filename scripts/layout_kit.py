"""sky130A layer rules, the one transistor-drawing function, and the array cells and rows that the blocks share."""

import argparse
import math
import pathlib

import klayout.db as db


# GDS layer and datatype, sky130A
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# design rules the primitives are built on (um)
CUT = 0.17
CUT_SPACE = 0.17
DIFF_ENCLOSURE = 0.06
TAP_ENCLOSURE = 0.12
CONTACT_TO_GATE = 0.055
GATE_ENDCAP = 0.13
POLY_SPACE = 0.21
DIFF_SPACE = 0.27
POLY_PAD = (0.27, 0.33)
NPC_ENCLOSURE = 0.1
IMPLANT_ENCLOSURE = 0.125
NWELL_ENCLOSURE = 0.18
NWELL_WIDTH = 0.84
LI_WIDTH = 0.17
LI_EXTENSION = 0.08
MET1_WIDTH = 0.14
MET2_WIDTH = 0.14
MET3_WIDTH = 0.3
MCON_PAD = (0.26, 0.33)
VIA = 0.15
VIA_PAD = (0.26, 0.32)
VIA2 = 0.2
VIA2_PAD = (0.28, 0.37)
MET3_PAD = 0.49
VIA3 = 0.2
VIA3_MET4_ENCLOSURE = 0.065
MET2_SPACE = 0.14
MET3_SPACE = 0.3
MET4_SPACE = 0.3

# Half of each same-layer spacing: shapes not meant to join a neighbour keep this
# far from the cell's edges.
EDGE_CLEARANCE = {
    "nwell": 0.635, "diff": 0.135, "tap": 0.135, "poly": 0.105, "npc": 0.135,
    "nsdm": 0.19, "psdm": 0.19, "li1": 0.085, "met1": 0.07, "met2": 0.07, "met3": 0.15,
}

# licon pitch, and licon centre to gate edge
CUT_PITCH = CUT + CUT_SPACE
CONTACT_OFFSET = CONTACT_TO_GATE + CUT / 2
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    """Rectangle on a drawing layer, corners in um in any order."""
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def centred(cell, name, x, y, width, height):
    return rect(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def wire(cell, name, points, width):
    """Manhattan path through points, ends extended by half the width."""
    path = db.DPath([db.DPoint(*point) for point in points], width, width / 2, width / 2)
    cell.shapes(layer(cell.layout(), name)).insert(path.polygon())


def label(cell, name, text, x, y):
    """Text on a metal's label purpose; the point must lie on that metal."""
    cell.shapes(cell.layout().layer(*LABELS[name])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def licon(cell, kind, x, y, vertical=True):
    """One licon to li1. kind "diff" or "tap" lands on existing diffusion; "poly" draws its own
    poly pad and npc. The li1 pad is 0.33 long in y, or in x when vertical is False."""
    centred(cell, "licon", x, y, CUT, CUT)
    long_side = CUT + 2 * LI_EXTENSION
    if vertical:
        centred(cell, "li1", x, y, LI_WIDTH, long_side)
    else:
        centred(cell, "li1", x, y, long_side, LI_WIDTH)
    if kind == "poly":
        width, height = POLY_PAD if vertical else POLY_PAD[::-1]
        centred(cell, "poly", x, y, width, height)
        npc = CUT + 2 * NPC_ENCLOSURE
        centred(cell, "npc", x, y, npc, npc)


def mcon(cell, x, y, vertical=True):
    """li1 to met1, with the li1 and met1 pads."""
    centred(cell, "mcon", x, y, CUT, CUT)
    long_side = CUT + 2 * LI_EXTENSION
    width, height = MCON_PAD if vertical else MCON_PAD[::-1]
    if vertical:
        centred(cell, "li1", x, y, LI_WIDTH, long_side)
    else:
        centred(cell, "li1", x, y, long_side, LI_WIDTH)
    centred(cell, "met1", x, y, width, height)


def via1(cell, x, y, vertical=True):
    """met1 to met2."""
    centred(cell, "via", x, y, VIA, VIA)
    width, height = VIA_PAD if vertical else VIA_PAD[::-1]
    centred(cell, "met1", x, y, width, height)
    centred(cell, "met2", x, y, width, height)


def via2(cell, x, y, vertical=True):
    """met2 to met3."""
    centred(cell, "via2", x, y, VIA2, VIA2)
    width, height = VIA2_PAD if vertical else VIA2_PAD[::-1]
    centred(cell, "met2", x, y, width, height)
    centred(cell, "met3", x, y, MET3_PAD, MET3_PAD)


STACK = ["li1", "met1", "met2", "met3"]


def via_stack(cell, x, y, bottom="li1", top="met2", vertical=True):
    """Cuts from bottom up to top at one point. bottom may be "diff", "tap" or "poly" to
    start with a licon; the met1 pad is made 0.32 square where a via sits on it (met1 area)."""
    if bottom in ("diff", "tap", "poly"):
        licon(cell, bottom, x, y, vertical)
        bottom = "li1"
    start, stop = STACK.index(bottom), STACK.index(top)
    for level in range(start, stop):
        if level == 0:
            mcon(cell, x, y, vertical)
        elif level == 1:
            via1(cell, x, y, vertical)
        elif level == 2:
            via2(cell, x, y, vertical)
    if start <= 1 < stop:
        centred(cell, "met1", x, y, 0.32, 0.32)


class Device:
    """Where a drawn transistor connects, in the parent's um.

    terminals are the li1 strips over the diffusion columns from left to right in the device's
    own frame (None where a column is not contacted), so sources are terminals[0::2] and drains
    terminals[1::2]. gates are the poly stripes including their end caps. diffusion is the
    active box, well the nwell box of a pfet (or None)."""

    def __init__(self, terminals, gates, diffusion, implant, well):
        self.terminals = terminals
        self.gates = gates
        self.diffusion = diffusion
        self.implant = implant
        self.well = well

    @property
    def source(self):
        return self.terminals[0::2]

    @property
    def drain(self):
        return self.terminals[1::2]


def contacts_along(width, enclosure=DIFF_ENCLOSURE):
    """Centres of the licons that fit across a diffusion of this width, centred on zero."""
    count = max(1, int(math.floor((width - 2 * enclosure - CUT) / CUT_PITCH + 1e-9)) + 1)
    return [(index - (count - 1) / 2) * CUT_PITCH for index in range(count)]


def transistor(cell, kind, w, l, x, y, fingers=1, rotation=0, mirror=False, contacted=None,
               endcaps=(GATE_ENDCAP, GATE_ENDCAP), implant=True, well=True):
    """Draw an nfet or pfet of fingers gates, each w by l, centred on (x, y).

    In the device's own frame the gates are vertical and the diffusion runs along x; rotation
    (degrees, a multiple of 90) and mirror (about the y axis, before rotation) place it.
    contacted lists, for each of the fingers + 1 diffusion columns, whether it gets licons; an
    uncontacted inner column is a series node at poly spacing. endcaps are the poly lengths
    below and above the diffusion in the own frame. implant draws nsdm or psdm around the
    diffusion and well draws nwell around a pfet; turn them off where a larger region is drawn."""
    assert kind in ("nfet", "pfet")
    if contacted is None:
        contacted = [True] * (fingers + 1)
    assert len(contacted) == fingers + 1
    assert contacted[0] and contacted[-1], "outer diffusion columns must be contacted"

    # columns along x: contacted ones are 2 * CONTACT_OFFSET wide between gates
    columns = [0.0]
    gates = []
    position = CONTACT_OFFSET
    for index in range(1, fingers + 1):
        gap = 2 * CONTACT_OFFSET if contacted[index] or index == fingers else POLY_SPACE
        gates.append(position + l / 2)
        columns.append(position + l + gap / 2)
        position += l + gap
    left = columns[0] - CUT / 2 - DIFF_ENCLOSURE
    right = columns[-1] + CUT / 2 + DIFF_ENCLOSURE
    shift = snap((left + right) / 2)
    left, right = left - shift, right - shift
    columns = [column - shift for column in columns]
    gates = [gate - shift for gate in gates]

    # KLayout mirrors about the x axis, so a turn of 180 degrees makes it a mirror about y
    transform = db.DCplxTrans(1.0, rotation + (180 if mirror else 0), mirror, x, y)
    layout = cell.layout()

    def put(name, box):
        box = transform * box
        cell.shapes(layer(layout, name)).insert(box)
        return box

    bottom = -snap(w / 2)
    top = bottom + w
    diffusion = put("diff", db.DBox(left, bottom, right, top))
    terminals = []
    for column, has_contacts in zip(columns, contacted):
        if not has_contacts:
            terminals.append(None)
            continue
        middle = snap((bottom + top) / 2)
        for offset in contacts_along(w):
            put("licon", db.DBox(column - CUT / 2, middle + offset - CUT / 2, column + CUT / 2, middle + offset + CUT / 2))
        strip = max(w, CUT + 2 * LI_EXTENSION)
        low = middle - snap(strip / 2)
        terminals.append(put("li1", db.DBox(column - LI_WIDTH / 2, low, column + LI_WIDTH / 2, low + strip)))
    gate_boxes = [put("poly", db.DBox(gate - l / 2, bottom - endcaps[0], gate + l / 2, top + endcaps[1]))
                  for gate in gates]

    implant_box = None
    if implant:
        implant_box = put("nsdm" if kind == "nfet" else "psdm",
                          db.DBox(left, bottom, right, top).enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
    well_box = None
    if kind == "pfet" and well:
        along = snap(max(NWELL_ENCLOSURE, (NWELL_WIDTH - (right - left)) / 2 + GRID / 2))
        across = snap(max(NWELL_ENCLOSURE, (NWELL_WIDTH - w) / 2 + GRID / 2))
        well_box = put("nwell", db.DBox(left - along, bottom - across, right + along, top + across))
    return Device(terminals, gate_boxes, diffusion, implant_box, well_box)


def tap(cell, kind, x1, y1, x2, y2, implant=True, well=True):
    """Substrate ("ptap") or well ("ntap") tap over the box, licons along its longer side, li1 over
    them. Returns the li1 box. The box must be at least 0.41 across for the licons."""
    box = rect(cell, "tap", x1, y1, x2, y2)
    horizontal = box.width() >= box.height()
    length = box.width() if horizontal else box.height()
    offsets = contacts_along(length, TAP_ENCLOSURE)
    centre = box.center()
    for offset in offsets:
        if horizontal:
            centred(cell, "licon", centre.x + offset, centre.y, CUT, CUT)
        else:
            centred(cell, "licon", centre.x, centre.y + offset, CUT, CUT)
    span = offsets[-1] - offsets[0] + CUT + 2 * LI_EXTENSION
    if horizontal:
        strip = centred(cell, "li1", centre.x, centre.y, span, LI_WIDTH)
    else:
        strip = centred(cell, "li1", centre.x, centre.y, LI_WIDTH, span)
    if implant:
        grown = box.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE)
        rect(cell, "psdm" if kind == "ptap" else "nsdm", grown.left, grown.bottom, grown.right, grown.top)
    if kind == "ntap" and well:
        along = snap(max(NWELL_ENCLOSURE, (NWELL_WIDTH - box.width()) / 2 + GRID / 2))
        across = snap(max(NWELL_ENCLOSURE, (NWELL_WIDTH - box.height()) / 2 + GRID / 2))
        grown = box.enlarged(along, across)
        rect(cell, "nwell", grown.left, grown.bottom, grown.right, grown.top)
    return strip


def hline(cell, name, x1, x2, y, width):
    return rect(cell, name, x1, y - width / 2, x2, y + width / 2)


def vline(cell, name, x, y1, y2, width):
    return rect(cell, name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def li(cell, points):
    """li1 path of minimum width through points."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(cell, "li1", min(x1, x2) - LI_WIDTH / 2, min(y1, y2) - LI_WIDTH / 2,
             max(x1, x2) + LI_WIDTH / 2, max(y1, y2) + LI_WIDTH / 2)


def metal(cell, name, points, width=0.14):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(cell, name, min(x1, x2) - width / 2, min(y1, y2) - width / 2,
             max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def poly_contact(cell, x, y):
    licon(cell, "poly", x, y, vertical=False)



def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write_cell(draw, description):
    """Command line of a drawing script: draw(layout) into the GDS file given by -o."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()
    layout = new_layout()
    draw(layout)
    pathlib.Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(arguments.output)


# column frame
PITCH = 6.0
BL_X = 1.5
BLB_X = 4.5
BITLINE_WIDTH = 0.3

# The precharge's bottom edge is the column's y = 0 and the periphery's top edge meets it.
# Only these cross that edge: bl and blb (met2), the vss straps (met2, both side edges, so
# neighbours share them) and the vdd rail (met1, VDD_RAIL_HALF on each side of the edge).
# Everything else keeps EDGE_CLEARANCE from it, as from the side edges.
VSS_STRAPS = ((0.0, 0.34), (PITCH - 0.34, PITCH))
VDD_STRAP = (2.85, 3.15)
VDD_RAIL_HALF = 0.24

# sae line, in the column's frame. The replica drives it at this height, and draw_column.py
# asserts that its periphery draws the line exactly there.
COLUMN_SAE_Y = -11.33


# bitcell rows, in a row's own frame: vss boundary at y = 0, vdd boundary at ROW_HEIGHT
ROW_HEIGHT = 3.2
ROWS = 16
PULL_DOWN = (1.2, 0.15)
PULL_UP = (0.42, 0.15)
PASS_GATE = (0.42, 0.15)
WELL_BOTTOM = 2.1
INVERTER_X = 2.0
PASS_X = 1.01
PULL_DOWN_Y = 0.95
PASS_Y = 0.56
PULL_UP_Y = 2.74
WORDLINE_Y = 1.2
Q_WIRE_Y = 1.85
QB_WIRE_Y = 2.2
GATE_CONTACT_X = 2.4
TAP_HALF = (0.35, 0.205)
RAIL_HALF = 0.17


def mirror_x(x):
    return PITCH - x


def full_width(cell, name, y, half):
    return rect(cell, name, 0.0, y - half, PITCH, y + half)


def implants(cell, well_box, ptaps, ntaps, extent):
    """nsdm outside the well and psdm inside it, with pockets of the other implant around taps."""
    dbu = cell.layout().dbu
    grow = round(IMPLANT_ENCLOSURE / dbu)

    def to_region(boxes):
        return db.Region([box.to_itype(dbu) for box in boxes])

    ptap_pockets = to_region(ptaps).sized(grow)
    ntap_pockets = to_region(ntaps).sized(grow)
    whole = to_region([extent])
    well = to_region([well_box])
    psdm = ((well & whole) - ntap_pockets) + ptap_pockets
    nsdm = ((whole - well) - ptap_pockets) + ntap_pockets
    cell.shapes(layer(cell.layout(), "psdm")).insert(psdm.merged())
    cell.shapes(layer(cell.layout(), "nsdm")).insert(nsdm.merged())


def draw_half(cell, side):
    """One inverter and its pass gate. side is +1 for the left (bl) half, -1 for the right."""
    at = (lambda x: x) if side > 0 else mirror_x
    flip = side < 0
    bitline = BL_X if side > 0 else BLB_X

    # one poly stripe gates both inverter devices
    pull_down_top = PULL_DOWN_Y + PULL_DOWN[0] / 2
    pull_up_bottom = PULL_UP_Y - PULL_UP[0] / 2
    pull_down = transistor(cell, "nfet", *PULL_DOWN, at(INVERTER_X), PULL_DOWN_Y, mirror=flip,
                           endcaps=(GATE_ENDCAP, pull_up_bottom - pull_down_top), implant=False)
    pull_up = transistor(cell, "pfet", *PULL_UP, at(INVERTER_X), PULL_UP_Y, mirror=flip,
                         implant=False, well=False)
    passgate = transistor(cell, "nfet", *PASS_GATE, at(PASS_X), PASS_Y, mirror=flip,
                          endcaps=(GATE_ENDCAP, WORDLINE_Y - PASS_Y - PASS_GATE[0] / 2), implant=False)

    # storage node: pull-down, pull-up and pass-gate drains
    out_x = pull_down.terminals[0].center().x
    rect(cell, "li1", out_x - LI_WIDTH / 2, pull_down.diffusion.bottom, out_x + LI_WIDTH / 2, pull_up.diffusion.top)
    pass_out = passgate.terminals[1]
    rect(cell, "li1", pass_out.left, PASS_Y - LI_WIDTH / 2, out_x, PASS_Y + LI_WIDTH / 2)

    # supplies
    vss_x = pull_down.terminals[1].center().x
    rect(cell, "li1", vss_x - LI_WIDTH / 2, -0.165, vss_x + LI_WIDTH / 2, PULL_DOWN_Y)
    mcon(cell, vss_x, 0.0)
    vdd_x = pull_up.terminals[1].center().x
    rect(cell, "li1", vdd_x - LI_WIDTH / 2, PULL_UP_Y, vdd_x + LI_WIDTH / 2, ROW_HEIGHT + 0.165)
    mcon(cell, vdd_x, ROW_HEIGHT)

    # bitline contact, jogged on met1 to the bitline
    bit_x = passgate.terminals[0].center().x
    mcon(cell, bit_x, PASS_Y)
    rect(cell, "met1", min(bit_x, bitline) - 0.13, PASS_Y - 0.165, max(bit_x, bitline) + 0.13, PASS_Y + 0.165)
    via1(cell, bitline, PASS_Y)

    # wordline gate up to its contact on the wordline rail
    gate_x = passgate.gates[0].center().x
    licon(cell, "poly", gate_x, WORDLINE_Y)
    mcon(cell, gate_x, WORDLINE_Y)
    return out_x


def draw_bitcell(layout):
    """One row of the array: both half-cells, their cross-coupling, rails, taps and wells."""
    cell = layout.create_cell("sram_column_bitcell")

    # halves are mirror images about the axis, so bl and blb see the same pass-gate junction and jog
    q_x = draw_half(cell, +1)
    qb_x = draw_half(cell, -1)

    # cross-coupling: q on li1 at Q_WIRE_Y to the right gate, qb at QB_WIRE_Y to the left gate
    for out_x, gate_x, contact_x, y in ((q_x, mirror_x(INVERTER_X), mirror_x(GATE_CONTACT_X), Q_WIRE_Y),
                                        (qb_x, INVERTER_X, GATE_CONTACT_X, QB_WIRE_Y)):
        rect(cell, "poly", gate_x, y - POLY_PAD[0] / 2, contact_x, y + POLY_PAD[0] / 2)
        licon(cell, "poly", contact_x, y, vertical=False)
        rect(cell, "li1", out_x, y - LI_WIDTH / 2, contact_x, y + LI_WIDTH / 2)

    # rails
    full_width(cell, "met1", 0.0, RAIL_HALF)
    full_width(cell, "met1", ROW_HEIGHT, RAIL_HALF)
    full_width(cell, "met1", WORDLINE_Y, 0.165)
    for left, right in VSS_STRAPS:
        via1(cell, (left + right) / 2, 0.0)
    via_stack(cell, PITCH / 2, ROW_HEIGHT, "li1", "met2")

    # taps in the middle of both boundaries, shared with the mirrored neighbour row
    half_x, half_y = TAP_HALF
    tap(cell, "ptap", PITCH / 2 - half_x, -half_y, PITCH / 2 + half_x, half_y, implant=False)
    tap(cell, "ntap", PITCH / 2 - half_x, ROW_HEIGHT - half_y, PITCH / 2 + half_x, ROW_HEIGHT + half_y,
               implant=False, well=False)
    mcon(cell, PITCH / 2, 0.0)

    well = rect(cell, "nwell", 0.0, WELL_BOTTOM, PITCH, ROW_HEIGHT)
    implants(cell, well, [db.DBox(PITCH / 2 - half_x, -half_y, PITCH / 2 + half_x, half_y)],
             [db.DBox(PITCH / 2 - half_x, ROW_HEIGHT - half_y, PITCH / 2 + half_x, ROW_HEIGHT + half_y)],
             db.DBox(0.0, 0.0, PITCH, ROW_HEIGHT))
    return cell


def wordline_y(row):
    """Wordline rail of a row in the array's frame."""
    if row % 2 == 0:
        return row * ROW_HEIGHT + WORDLINE_Y
    return (row + 1) * ROW_HEIGHT - WORDLINE_Y


# precharge, column frame: its bottom edge is y = 0 and the array starts at PRECHARGE_HEIGHT
PRECHARGE_HEIGHT = 2.9
PULL_UP_GATE_Y = 1.21
EQUALISER_Y = 1.76
PRE_N_Y = 2.35


def draw_precharge(layout):
    """Bitline pull-ups either side and the equaliser between them on the axis, all gated by pre_n."""
    cell = layout.create_cell("sram_column_precharge")

    # pull-ups are mirror images, so bl and blb see the same drain and gate load
    pull_ups = [transistor(cell, "pfet", 0.84, 0.15, x, PULL_UP_GATE_Y, rotation=90, implant=False, well=False)
                for x in (BL_X, BLB_X)]
    equaliser = transistor(cell, "pfet", 0.42, 0.15, PITCH / 2, EQUALISER_Y, implant=False, well=False,
                           endcaps=(EQUALISER_Y - 0.21 - (PULL_UP_GATE_Y - 0.075), PRE_N_Y - EQUALISER_Y - 0.21))
    left = pull_ups[0].gates[0].left
    right = pull_ups[1].gates[0].right
    rect(cell, "poly", left, PULL_UP_GATE_Y - 0.075, right, PULL_UP_GATE_Y + 0.075)
    licon(cell, "poly", PITCH / 2, PRE_N_Y)
    mcon(cell, PITCH / 2, PRE_N_Y)
    full_width(cell, "met1", PRE_N_Y, 0.165)

    # vdd rail on the bottom edge, pull-up sources and well taps down to it
    rect(cell, "met1", 0.0, 0.0, PITCH, VDD_RAIL_HALF)
    for device, bitline, terminal in zip(pull_ups, (BL_X, BLB_X), equaliser.terminals):
        source = device.terminals[0].center()
        mcon(cell, bitline, source.y, vertical=False)
        rect(cell, "met1", bitline - 0.13, 0.0, bitline + 0.13, source.y + 0.13)
        drain = device.terminals[1].center()
        mcon(cell, bitline, drain.y, vertical=False)
        via1(cell, bitline, drain.y, vertical=False)
        contact = terminal.center()
        mcon(cell, contact.x, contact.y)
        rect(cell, "met1", min(bitline, contact.x) - 0.13, drain.y - 0.13,
             max(bitline, contact.x) + 0.13, contact.y + 0.165)
    ntaps = []
    for x in (0.555, mirror_x(0.555)):
        box = db.DBox(x - 0.205, 0.9, x + 0.205, 1.52)
        ntaps.append(box)
        tap(cell, "ntap", box.left, box.bottom, box.right, box.top, implant=False, well=False)
        mcon(cell, x, box.center().y)
        rect(cell, "met1", x - 0.13, 0.0, x + 0.13, box.center().y + 0.165)
    via1(cell, PITCH / 2, 0.13, vertical=False)

    well = rect(cell, "nwell", 0.0, EDGE_CLEARANCE["nwell"], PITCH, PRE_N_Y)
    pockets = [box.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE) for box in ntaps]
    for box in pockets:
        rect(cell, "nsdm", box.left, box.bottom, box.right, box.top)
    rect(cell, "psdm", pockets[0].right, pull_ups[0].diffusion.bottom - IMPLANT_ENCLOSURE,
         pockets[1].left, PRECHARGE_HEIGHT)

    # bitlines and straps through to the bottom edge
    for x in (BL_X, BLB_X):
        rect(cell, "met2", x - BITLINE_WIDTH / 2, 0.0, x + BITLINE_WIDTH / 2, PRECHARGE_HEIGHT)
    for left_edge, right_edge in VSS_STRAPS:
        rect(cell, "met2", left_edge, 0.0, right_edge, PRECHARGE_HEIGHT)
    rect(cell, "met2", VDD_STRAP[0], 0.0, VDD_STRAP[1], PRECHARGE_HEIGHT)
    return cell


# rows at the column pitch

CENTRE = PITCH / 2

# row frame: diffusion to rail centre, and the gap between the n and p diffusions
OUTER = 0.85
GAP = 1.0
LEVEL = 0.18
ROW_RAIL_HALF = 0.24
ROW_TAP_HALF = 0.205
TAP_INSET = 0.25
IMPLANT_HALF = 0.33
NPC_HALF = 0.355
OUTER_PAD = 0.34


def fet(cell, kind, w, l, x, y, fingers=1, **options):
    """transistor() without its own implant and well, which the rows draw as bands.

    Where the licons reach the diffusion ends (w = 1.68 or 2.0) the li1 strips are lengthened,
    since transistor() stops them 0.065 past the last licon, short of li.5's 0.08."""
    device = transistor(cell, kind, w, l, x, y, fingers, implant=False, well=False, **options)
    short = max(w, CUT + 2 * LI_EXTENSION) / 2 - (contacts_along(w)[-1] + CUT / 2) < LI_EXTENSION
    for box in device.terminals:
        if box is not None and short:
            rect(cell, "li1", box.left, box.bottom - 0.03, box.right, box.top + 0.03)
    return device


def column_x(device, index):
    return snap(device.terminals[index].center().x)


class Row:
    """A pair of n and p diffusion strips between two rails.

    p_up puts the p strip above the gap. Devices are aligned on the gap side of their strip, so
    a strip's widest device sets where its rail is."""

    def __init__(self, cell, top, wn, wp, p_up, gap=GAP, outer=OUTER):
        self.cell = cell
        self.sign = 1 if p_up else -1
        self.gap = gap
        upper = wp if p_up else wn
        self.centre = snap(top - outer - upper - gap / 2)
        self.wn, self.wp = wn, wp
        s = self.sign
        self.vdd = snap(self.centre + s * (gap / 2 + wp + outer))
        self.vss = snap(self.centre - s * (gap / 2 + wn + outer))
        self.p_pad = snap(self.centre + s * (gap / 2 + wp + OUTER_PAD))
        self.n_pad = snap(self.centre - s * (gap / 2 + wn + OUTER_PAD))
        self.top = max(self.vdd, self.vss)
        self.bottom = min(self.vdd, self.vss)
        self.p_level = snap(self.centre + s * LEVEL)
        self.n_level = snap(self.centre - s * LEVEL)
        self.p_edge = snap(self.centre + s * gap / 2)
        self.n_edge = snap(self.centre - s * gap / 2)

    def p_y(self, w):
        return snap(self.centre + self.sign * (self.gap / 2 + w / 2))

    def n_y(self, w):
        return snap(self.centre - self.sign * (self.gap / 2 + w / 2))

    def pfet(self, x, w, l=0.15, fingers=1, flip=False, **options):
        return fet(self.cell, "pfet", w, l, x, self.p_y(w), fingers, mirror=flip, **options)

    def nfet(self, x, w, l=0.15, fingers=1, flip=False, **options):
        return fet(self.cell, "nfet", w, l, x, self.n_y(w), fingers, mirror=flip, **options)

    def to_vdd(self, x):
        """li1 from a p column to the vdd rail."""
        vline(self.cell, "li1", x, self.p_edge, self.vdd, LI_WIDTH)

    def to_vss(self, x):
        vline(self.cell, "li1", x, self.n_edge, self.vss, LI_WIDTH)

    def output(self, x):
        """li1 down a column from the p strip to the n strip across the gap."""
        li(self.cell, [(x, self.p_y(self.wp)), (x, self.n_y(self.wn))])

    def gate(self, x, pad_x=None, level=None, l=0.15):
        """Poly across the gap joining an n and a p gate at x, with a pad at pad_x on level."""
        pad_x = x if pad_x is None else pad_x
        level = self.centre if level is None else level
        vline(self.cell, "poly", x, self.n_edge, self.p_edge, l)
        poly_contact(self.cell, pad_x, level)
        if pad_x != x:
            hline(self.cell, "poly", x, pad_x, level, 0.27)

    def frame(self, rails=("vdd", "vss"), npc=True, pads=False):
        """Rails, taps, wells and implants of the row."""
        cell = self.cell
        for net in rails:
            y = self.vdd if net == "vdd" else self.vss
            supply_rail(cell, y, net)
        s = self.sign
        well_far = self.vdd + s * (ROW_TAP_HALF + 0.18)
        rect(cell, "nwell", 0.0, self.centre, PITCH, well_far)
        rect(cell, "psdm", 0.0, self.centre, PITCH, self.vdd - s * IMPLANT_HALF)
        rect(cell, "nsdm", 0.0, self.vdd - s * IMPLANT_HALF, PITCH, self.vdd + s * IMPLANT_HALF)
        rect(cell, "nsdm", 0.0, self.centre, PITCH, self.vss + s * IMPLANT_HALF)
        rect(cell, "psdm", 0.0, self.vss + s * IMPLANT_HALF, PITCH, self.vss - s * IMPLANT_HALF)
        if npc:
            full_width(cell, "npc", self.centre, NPC_HALF)
        if pads:
            for y in (self.p_pad, self.n_pad):
                full_width(cell, "npc", y, 0.185)

    def outer_gate(self, x, kind, w, l=0.15, pad_x=None):
        """Extend a gate beyond the far edge of its strip to a pad there: the pad's y."""
        if kind == "pfet":
            edge, pad = self.p_edge + self.sign * w, self.p_pad
        else:
            edge, pad = self.n_edge - self.sign * w, self.n_pad
        vline(self.cell, "poly", x, snap(edge), pad, l)
        licon(self.cell, "poly", x if pad_x is None else pad_x, pad, vertical=True)
        return pad


def supply_rail(cell, y, net):
    """met1 rail on a tap strip, tied to the vss straps at the edges or the vdd strap."""
    tap(cell, "ntap" if net == "vdd" else "ptap", TAP_INSET, y - ROW_TAP_HALF, PITCH - TAP_INSET, y + ROW_TAP_HALF,
        implant=False, well=False)
    full_width(cell, "li1", y, LI_WIDTH / 2)
    full_width(cell, "met1", y, ROW_RAIL_HALF)
    for index in range(11):
        x = 0.5 + 0.5 * index
        centred(cell, "mcon", x, y, 0.17, 0.17)
    if net == "vss":
        for left, right in VSS_STRAPS:
            via1(cell, (left + right) / 2, y, vertical=False)
    else:
        via1(cell, CENTRE, y, vertical=False)


def inverter(row, x, wn, wp, level, source_left=True, l=0.15, pad_in_gap=True):
    """Inverter island: (output column x, input pad x). The pad sits on the source side, and
    without pad_in_gap the gate only crosses the gap."""
    n = row.nfet(x, wn, l)
    p = row.pfet(x, wp, l)
    side = -1 if source_left else 1
    source = snap(x + side * (column_x(n, 1) - column_x(n, 0)) / 2)
    drain = snap(2 * x - source)
    row.to_vdd(source)
    row.to_vss(source)
    row.output(drain)
    if not pad_in_gap:
        vline(row.cell, "poly", x, row.n_edge, row.p_edge, l)
        return drain, None
    pad = snap(x + side * 0.21)
    row.gate(x, pad, level, l)
    return drain, pad


def pad_stack(cell, x, y):
    """Gate pad up to met2 with every pad 0.26 wide in x, so that two can sit one gate apart."""
    licon(cell, "poly", x, y, vertical=True)
    centred(cell, "mcon", x, y, 0.17, 0.17)
    centred(cell, "met1", x, y, 0.26, 0.33)
    centred(cell, "via", x, y, 0.15, 0.15)
    centred(cell, "met2", x, y, 0.26, 0.32)
