"""Rules of the sky130A layers that the drawing scripts use, and the one transistor-drawing function."""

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
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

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
