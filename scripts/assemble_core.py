#!/usr/bin/env python3
"""Layout of sram16x16_core: the drawn blocks placed side by side, with their feeds, supply straps and pins."""

import argparse
import pathlib

import klayout.db as db

from layout_kit import *

BITS = 16
BLOCKS = ["sram_column", "sram_replica", "sram_rowdec", "sram_timing", "sram_ctrl_buf"]
INPUTS = ["row3", "row2", "row1", "row0", "tick"]
TICK_DELAY = 3

# Plan frame: column 0's precharge corner at the origin. The GDS is shifted at the end so that
# its lower left corner is (0, 0), where the LEF puts the macro's origin.
LEFT, RIGHT = -31.8, 108.6
BOTTOM, TOP = -83.7, 59.6

# The decoder stands clear of column 0 by more than the nwell spacing, and its wordlines and rails
# cross the gap as drawn feeds.
DECODER_GAP = 1.3

# timing block, turned clockwise so that its outputs face the columns
TIMING_RIGHT = -6.5
TIMING_TOP = -2.3

# control buffers, stacked below the timing block, in the order of the controller's outputs
BUFFERS = ["wb", "inv", "load_dout", "load_flip"]
BUFFER_LEFT = -12.5
BUFFER_RAIL = -49.2

# Input buffers of tick and the row address, stacked at the left edge, and the tick delay below
# them. The delay stages alternate sides, so that each link is one short met2 run beside the stack.
INPUT_LEFT = -30.6
INPUT_RAIL = 52.0
INPUT_TRACKS = {"tick": -23.4, "row0": -22.8, "row1": -22.2, "row2": -21.6, "row3": -21.0}
CHAIN_TRACKS = (-31.2, -24.0)
TICK_CROSSING = -6.6

# feeds: met3 runs across, met2 runs up and down
RUN_WIDTH = {"met3": 0.34, "met2": 0.28}
EDGE = LEFT + RUN_WIDTH["met3"] / 2
PORT_STUB = 0.35

# tracks in the channel between the timing block and column 0, nearest the column first
CHANNEL = {"pre_n": -0.6, "rwl": -1.2, "wen": -1.8, "sae": -2.4, "wr": -3.0,
           "wb_b": -3.6, "inv_b": -4.2, "load_dout_b": -4.8, "load_flip_b": -5.4}

# left of the timing block, and below the decoder
TICK_X = -19.9
WLEN_X = -20.5
ADDRESS_Y = {"tick": 2.1, "row0": 1.4, "row1": 0.7, "row2": 0.0, "row3": -0.7, "wlen": -1.4}
RWL_Y = -3.0
WR_Y = -48.0

# supply bars on met3, joined to every strap of their net
BARS = {"VSS": [(55.0, 57.0), (-81.0, -79.0)], "VDD": [(57.6, 59.6), (-83.6, -81.6)]}
STRAP = 1.2
DROP_PITCH = 3.2

# A drop has two cuts of every via, 0.4 um apart along its strap, which halves its resistance.
CUTS = 2
CUT_STEP = 0.4
PAD2 = (VIA2_PAD[0], VIA2_PAD[1] + CUT_STEP)
PAD3 = (MET3_PAD, MET3_PAD + CUT_STEP)


def load_blocks(layout, folder):
    """Read each block's GDS into the core's layout, keep its port labels apart and remove them
    from the cells, so that only the core's own labels name nets."""
    cells, ports = {}, {}
    for name in BLOCKS:
        layout.read(str(pathlib.Path(folder) / f"{name}.gds"))
        cell = layout.cell(name)
        cells[name] = cell
        ports[name] = {}
        for metal, (number, datatype) in LABELS.items():
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    position = shape.text_dpos
                    ports[name].setdefault(shape.text_string, []).append((metal, db.DPoint(position.x, position.y)))
    for cell in layout.each_cell():
        for number, datatype in LABELS.values():
            index = layout.find_layer(number, datatype)
            if index is not None:
                cell.shapes(index).clear()
    return cells, ports


class Core:
    def __init__(self, layout, folder):
        self.layout = layout
        self.top = layout.create_cell("sram16x16_core")
        self.cells, self.ports = load_blocks(layout, folder)
        self.placed = {}

    def place(self, name, instance, trans):
        cell = self.cells[name]
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.placed[instance] = (name, trans)

    def port(self, instance, port, index=0):
        name, trans = self.placed[instance]
        metal, point = self.ports[name][port][index]
        return trans * point

    def box(self, name):
        return self.cells[name].dbbox()

    def shapes(self, metal):
        """Every shape on a metal so far, blocks and feeds, merged."""
        region = db.Region(self.top.begin_shapes_rec(layer(self.layout, metal)))
        region.merge()
        return region


def run(cell, points, ends=(None, None)):
    """A feed through points: level segments on met3, upright ones on met2, a via2 at every turn
    between them. ends names the metal that each end joins (its own layer if None)."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        metal_name = "met3" if abs(y1 - y2) < 1e-6 else "met2"
        width = RUN_WIDTH[metal_name]
        metal(cell, metal_name, [(x1, y1), (x2, y2)], width)
    kinds = ["met3" if abs(a[1] - b[1]) < 1e-6 else "met2" for a, b in zip(points, points[1:])]
    for index in range(1, len(points) - 1):
        if kinds[index - 1] != kinds[index]:
            turn(cell, *points[index], upright=True)
    for end, point, kind in ((ends[0], points[0], kinds[0]), (ends[1], points[-1], kinds[-1])):
        if end is not None and end != kind:
            step(cell, point, kind, end)


def turn(cell, x, y, upright=True):
    """via2 with its met2 pad long along a met2 run."""
    centred(cell, "via2", x, y, VIA2, VIA2)
    width, height = VIA2_PAD if upright else VIA2_PAD[::-1]
    centred(cell, "met2", x, y, width, height)
    centred(cell, "met3", x, y, RUN_WIDTH["met3"], RUN_WIDTH["met3"])


def step(cell, point, have, want):
    """From a feed's metal down or up to a port's metal at one point."""
    x, y = point
    order = ["met1", "met2", "met3"]
    low, high = sorted((order.index(have), order.index(want)))
    if low == 0:
        centred(cell, "via", x, y, VIA, VIA)
        centred(cell, "met1", x, y, 0.32, 0.26)
        centred(cell, "met2", x, y, 0.37, 0.28)
    if high == 2:
        centred(cell, "via2", x, y, VIA2, VIA2)
        centred(cell, "met2", x, y, 0.37, 0.28)
        centred(cell, "met3", x, y, RUN_WIDTH["met3"], RUN_WIDTH["met3"])


def place_blocks(core):
    column = core.box("sram_column")
    for bit in range(BITS):
        core.place("sram_column", f"column{bit}", db.DTrans(db.DVector(bit * PITCH, 0)))
    core.place("sram_replica", "replica", db.DTrans(db.DVector(BITS * PITCH, 0)))
    decoder = core.box("sram_rowdec")
    core.place("sram_rowdec", "decoder",
               db.DTrans(db.DVector(-decoder.right - DECODER_GAP, PRECHARGE_HEIGHT)))
    timing = core.box("sram_timing")
    core.place("sram_timing", "timing",
               db.DTrans(db.DTrans.R270, db.DVector(TIMING_RIGHT - timing.top, TIMING_TOP + timing.left)))
    # every other buffer mirrored, so that neighbours share a rail
    buffer = core.box("sram_ctrl_buf")
    rails = core.ports["sram_ctrl_buf"]
    vdd_y, vss_y = rails["vdd"][0][1].y, rails["vss"][0][1].y
    pitch = vdd_y - vss_y
    for index, name in enumerate(BUFFERS):
        upper = BUFFER_RAIL - index * pitch
        if index % 2 == 0:
            trans = db.DTrans(db.DVector(BUFFER_LEFT - buffer.left, upper - vdd_y))
        else:
            trans = db.DTrans(db.DTrans.M0, db.DVector(BUFFER_LEFT - buffer.left, upper + vss_y))
        core.place("sram_ctrl_buf", f"buffer_{name}", trans)

    # input stack: odd places mirrored top to bottom, and every other tick delay stage left to
    # right, so that tick's input buffer loads its pin exactly as a row's does
    stack = INPUTS + [f"tick_late{stage}" for stage in range(1, TICK_DELAY + 1)]
    for index, name in enumerate(stack):
        upper = INPUT_RAIL - index * pitch
        flipped = name.startswith("tick_late") and int(name[9:]) % 2 == 1
        if index % 2 == 0:
            trans = db.DTrans(db.DVector(0, upper - vdd_y))
        else:
            trans = db.DTrans(db.DTrans.M0, db.DVector(0, upper + vss_y))
        if flipped:
            trans = db.DTrans(db.DTrans.M90, db.DVector(buffer.left + buffer.right, 0)) * trans
        trans = db.DTrans(db.DVector(INPUT_LEFT - buffer.left, 0)) * trans
        core.place("sram_ctrl_buf", f"input_{name}", trans)
    return column


def timing_feeds(core):
    cell = core.top
    stub = TIMING_RIGHT + PORT_STUB

    # outputs and wr, through the channel
    for net, target_metal in (("pre_n", "met1"), ("wen", "met3"), ("sae", "met3")):
        port = core.port("timing", net)
        track = CHANNEL[net]
        target_y = core.port("column0", net).y
        metal(cell, "met2", [(TIMING_RIGHT - 0.1, port.y), (stub, port.y)], 0.26)
        if target_metal == "met1":
            run(cell, [(stub, port.y), (track, port.y), (track, target_y)], ends=("met2", None))
            step(cell, (track, target_y), "met2", "met1")
            metal(cell, "met1", [(track, target_y), (0.1, target_y)], 0.33)
        else:
            run(cell, [(stub, port.y), (track, port.y), (track, target_y), (0.1, target_y)],
                ends=("met2", None))

    # rwl across the array to the replica's wordline driver
    port = core.port("timing", "rwl")
    replica = core.port("replica", "rwl")
    metal(cell, "met2", [(TIMING_RIGHT - 0.1, port.y), (stub, port.y)], 0.26)
    run(cell, [(stub, port.y), (CHANNEL["rwl"], port.y), (CHANNEL["rwl"], RWL_Y), (replica.x, RWL_Y),
               (replica.x, replica.y)], ends=("met2", None))

    # wr from its pin, below the timing block
    port = core.port("timing", "wr")
    metal(cell, "met2", [(TIMING_RIGHT - 0.1, port.y), (stub, port.y)], 0.26)
    run(cell, [(stub, port.y), (CHANNEL["wr"], port.y), (CHANNEL["wr"], WR_Y), (EDGE, WR_Y)],
        ends=("met2", None))
    pin(cell, "wr", WR_Y)

    # tick, rd and wlen on the left side
    left = core.port("timing", "tick").x
    stub = left - PORT_STUB - 0.15
    port = core.port("timing", "tick")
    metal(cell, "met2", [(left + 0.1, port.y), (TICK_X, port.y)], 0.26)
    run(cell, [(TICK_X, port.y), (TICK_X, ADDRESS_Y["tick"]), (INPUT_TRACKS["tick"], ADDRESS_Y["tick"])])

    port = core.port("timing", "rd")
    metal(cell, "met2", [(left + 0.1, port.y), (stub, port.y)], 0.26)
    run(cell, [(stub, port.y), (EDGE, port.y)], ends=("met2", None))
    pin(cell, "rd", port.y)

    port = core.port("timing", "wlen")
    decoder = core.port("decoder", "wlen")
    metal(cell, "met2", [(left + 0.1, port.y), (stub, port.y)], 0.26)
    run(cell, [(stub, port.y), (WLEN_X, port.y), (WLEN_X, ADDRESS_Y["wlen"]),
               (decoder.x, ADDRESS_Y["wlen"]), (decoder.x, ADDRESS_Y["wlen"] + 0.5)], ends=("met2", None))
    address_line(cell, decoder, ADDRESS_Y["wlen"] + 0.5)


def address_line(cell, port, bottom):
    """Join a decoder input, a 0.14 um met2 line, from below at its own width."""
    metal(cell, "met2", [(port.x, bottom), (port.x, port.y)], 0.14)


def wordline_feeds(core):
    """Every wordline and every rail of the decoder across the gap to column 0, on met1."""
    cell = core.top
    for row in range(ROWS):
        start = core.port("decoder", f"wl{row}")
        end = core.port("column0", f"wl{row}")
        assert abs(start.y - end.y) < 1e-6, f"wl{row} at {start.y} and {end.y}"
        rect(cell, "met1", start.x, start.y - 0.165, end.x, end.y + 0.165)
    rail = core.port("decoder", "vss")
    edge = -DECODER_GAP
    for index in range(ROWS + 1):
        y = rail.y + index * ROW_HEIGHT
        rect(cell, "met1", edge - 0.2, y - 0.17, 0.2, y + 0.17)


def decoder_feeds(core):
    cell = core.top
    for index in range(4):
        net = f"row{index}"
        port = core.port("decoder", f"a{index}")
        y = ADDRESS_Y[net]
        run(cell, [(INPUT_TRACKS[net], y), (port.x, y), (port.x, y + 0.5)])
        address_line(cell, port, y + 0.5)


def buffer_feeds(core):
    cell = core.top
    for name in BUFFERS:
        instance = f"buffer_{name}"
        into = core.port(instance, "in")
        out = core.port(instance, "out")

        # input from the pin, down to the buffer's met1
        x = into.x + 0.4
        metal(cell, "met3", [(EDGE, into.y), (x, into.y)], RUN_WIDTH["met3"])
        step(cell, (x, into.y), "met3", "met1")
        pin(cell, name, into.y)

        # output up to met3 and along its track to the column's line
        x = out.x - 0.3
        step(cell, (x, out.y), "met1", "met3")
        track = CHANNEL[f"{name}_b"]
        target = core.port("column0", name).y
        run(cell, [(x, out.y), (track, out.y), (track, target), (0.1, target)])


def input_feeds(core):
    """Each input from its pin into its buffer, the tick delay from stage to stage, and each buffer
    out to the track that takes it down to the address channel."""
    cell = core.top
    for name in INPUTS:
        into = core.port(f"input_{name}", "in")
        x = into.x + (0.4 if into.x < core.port(f"input_{name}", "out").x else -0.4)
        metal(cell, "met3", [(EDGE, into.y), (x, into.y)], RUN_WIDTH["met3"])
        step(cell, (x, into.y), "met3", "met1")
        pin(cell, name, into.y)

    # tick delay, a link on the side where one stage's out meets the next one's in
    chain = ["tick"] + [f"tick_late{stage}" for stage in range(1, TICK_DELAY + 1)]
    for source, target in zip(chain, chain[1:]):
        out = core.port(f"input_{source}", "out")
        into = core.port(f"input_{target}", "in")
        inward = 1 if into.x < core.port(f"input_{target}", "out").x else -1
        track = CHAIN_TRACKS[0] if inward > 0 else CHAIN_TRACKS[1]
        start = (out.x + 0.3 * inward, out.y)
        end = (into.x + 0.4 * inward, into.y)
        step(cell, start, "met1", "met3")
        run(cell, [start, (track, out.y), (track, into.y), end], ends=(None, "met1"))

    # buffered tick and rows down to the address channel; a last delay stage that faces left
    # sends tick under the stack
    for name in INPUTS:
        source = chain[-1] if name == "tick" else name
        out = core.port(f"input_{source}", "out")
        track = INPUT_TRACKS[name]
        if out.x < core.port(f"input_{source}", "in").x:
            x = out.x + 0.3
            points = [(x, out.y), (CHAIN_TRACKS[0], out.y), (CHAIN_TRACKS[0], TICK_CROSSING),
                      (track, TICK_CROSSING), (track, ADDRESS_Y[name])]
        else:
            x = out.x - 0.3
            points = [(x, out.y), (track, out.y), (track, ADDRESS_Y[name])]
        step(cell, (x, out.y), "met1", "met3")
        run(cell, points)
        turn(cell, track, ADDRESS_Y[name])


def data_feeds(core, column):
    cell = core.top
    for bit in range(BITS):
        for name in ("wdata", "dout"):
            port = core.port(f"column{bit}", name)
            metal(cell, "met2", [(port.x, column.bottom + 0.2), (port.x, BOTTOM + 0.07)], 0.14)
            label(cell, "met2", f"{name}{bit}", port.x, BOTTOM + 0.1)


def pin(cell, net, y):
    label(cell, "met3", net, LEFT + 0.1, y)


def straps(core):
    """(net, (left, right), drops) of every met4 strap. A drop is (x, kind, where): on a met2 strap
    or a met1 rail anywhere in where = (bottom, top), or on the met2 pads at the heights listed."""
    decoder = core.placed["decoder"][1]
    timing = core.placed["timing"][1]
    timing_box = timing * core.box("sram_timing")
    timing_span = (timing_box.bottom, timing_box.top)
    vss_rail = (timing * db.DPoint(0.0, core.ports["sram_timing"]["vss"][0][1].y)).x
    vdd_rail = (timing * db.DPoint(0.0, core.ports["sram_timing"]["vdd"][0][1].y)).x
    decoder_box = decoder * core.box("sram_rowdec")
    decoder_span = (decoder_box.bottom + 0.33, decoder_box.top)
    decoder_vss = (decoder * db.DPoint(0.45, 0)).x
    decoder_vdd = (decoder * db.DPoint(1.15, 0)).x

    # the buffers' rails reach met2 in pads: vss at both side edges, vdd in the middle
    buffer_vss, buffer_vdd = [], []
    for name in BUFFERS:
        trans = core.placed[f"buffer_{name}"][1]
        buffer_vss.append(trans * db.DPoint(0.17, core.ports["sram_ctrl_buf"]["vss"][0][1].y))
        buffer_vdd.append(trans * db.DPoint(PITCH / 2, core.ports["sram_ctrl_buf"]["vdd"][0][1].y))
    vss_x, vdd_x = buffer_vss[0].x, buffer_vdd[0].x
    input_vss, input_vdd = [], []
    for instance, (name, trans) in core.placed.items():
        if instance.startswith("input_"):
            input_vss.append(trans * db.DPoint(0.17, core.ports["sram_ctrl_buf"]["vss"][0][1].y))
            input_vdd.append(trans * db.DPoint(PITCH / 2, core.ports["sram_ctrl_buf"]["vdd"][0][1].y))
    input_vss_x = INPUT_LEFT + 0.17
    input_vdd_x = INPUT_LEFT + PITCH / 2

    enclosed = VIA3 / 2 + VIA3_MET4_ENCLOSURE
    result = [
        ("VSS", (vss_rail - STRAP / 2, decoder_vss + enclosed),
         [(vss_rail, "rail", timing_span), (decoder_vss, "strap", decoder_span)]),
        ("VDD", (decoder_vdd - enclosed, decoder_vdd - enclosed + STRAP), [(decoder_vdd, "strap", decoder_span)]),
        ("VSS", (vss_x - STRAP / 2, vss_x + STRAP / 2), [(vss_x, "pad", sorted({p.y for p in buffer_vss}))]),
        ("VDD", (vdd_x - STRAP / 2, vdd_x + STRAP / 2), [(vdd_x, "pad", sorted({p.y for p in buffer_vdd}))]),
        ("VDD", (vdd_rail - STRAP / 2, vdd_rail + STRAP / 2), [(vdd_rail, "rail", timing_span)]),
        ("VSS", (input_vss_x - STRAP / 2, input_vss_x + STRAP / 2),
         [(input_vss_x, "pad", sorted({round(p.y, 3) for p in input_vss}))]),
        ("VDD", (input_vdd_x - STRAP / 2, input_vdd_x + STRAP / 2),
         [(input_vdd_x, "pad", sorted({round(p.y, 3) for p in input_vdd}))]),
    ]

    # columns and replica: vss straps on the column edges, vdd in the middle
    column = core.box("sram_column")
    replica = core.placed["replica"][1] * core.box("sram_replica")
    vss = [0.17] + [k * PITCH for k in range(1, BITS + 2)] + [(BITS + 2) * PITCH - 0.17]
    vdd = [k * PITCH + PITCH / 2 for k in range(BITS + 2)]
    for net, xs in (("VSS", vss), ("VDD", vdd)):
        for x in xs:
            span = (column.bottom, column.top) if x <= BITS * PITCH else (replica.bottom, replica.top)
            result.append((net, (x - STRAP / 2, x + STRAP / 2), [(x, "strap", span)]))
    return result


def inside(region, box):
    return (db.Region(box) - region).is_empty()


def clear(region, box, space):
    grown = box.enlarged(round(space * 1000), round(space * 1000))
    return (region & db.Region(grown)).is_empty()


def drop(cell, x, y, kind):
    """Stacked vias from a block's supply up to met4, two cuts of each along the strap."""
    span = (CUTS - 1) * CUT_STEP
    for cut in range(CUTS):
        cut_y = y - span / 2 + cut * CUT_STEP
        if kind == "rail":
            centred(cell, "via", x, cut_y, VIA, VIA)
        centred(cell, "via2", x, cut_y, VIA2, VIA2)
        centred(cell, "via3", x, cut_y, VIA3, VIA3)
    if kind == "rail":
        centred(cell, "met1", x, y, 0.26, 0.32 + span)
    centred(cell, "met2", x, y, *PAD2)
    centred(cell, "met3", x, y, *PAD3)


def box_at(x, y, width, height):
    scale = 1000
    return db.Box(round((x - width / 2) * scale), round((y - height / 2) * scale),
                  round((x + width / 2) * scale), round((y + height / 2) * scale))


def supply(core):
    cell = core.top
    met1, met2, met3 = core.shapes("met1"), core.shapes("met2"), core.shapes("met3")
    drops = 0
    for net, (left, right), points in straps(core):
        rect(cell, "met4", left, BOTTOM, right, TOP)
        label(cell, "met4", net, (left + right) / 2, TOP - 1.0)
        for x, kind, where in points:
            if kind == "pad":
                for y in where:
                    drop(cell, x, y, kind)
                    drops += 1
                continue
            # only the shapes near the strap's line matter, which keeps the search quick
            window = db.Region(box_at(x, (where[0] + where[1]) / 2, 3.0, where[1] - where[0] + 2.0))
            near1, near2, near3 = met1 & window, met2 & window, met3 & window
            y, last = where[0] + 0.3, None
            while y < where[1] - 0.3:
                pad2 = box_at(x, y, *PAD2)
                pad3 = box_at(x, y, *PAD3)
                if kind == "rail":
                    fits = (inside(near1, box_at(x, y, 0.26, 0.32 + CUT_STEP)) and clear(near2, pad2, MET2_SPACE)
                            and clear(near3, pad3, MET3_SPACE))
                else:
                    fits = inside(near2, pad2) and clear(near3, pad3, MET3_SPACE)
                if fits and (last is None or y - last >= DROP_PITCH):
                    drop(cell, x, y, kind)
                    for region in (met3, near3):
                        region.insert(pad3)
                    for region in (met2, near2):
                        region.insert(pad2)
                    last = y
                    drops += 1
                    y += DROP_PITCH
                else:
                    y += 0.05
        for bottom, top in BARS[net]:
            via_array(cell, left, bottom, right, top)
    for net, bars in BARS.items():
        for bottom, top in bars:
            rect(cell, "met3", LEFT, bottom, RIGHT, top)
    return drops


def via_array(cell, x1, y1, x2, y2):
    """via3 cuts over the crossing of a strap and a bar, 0.4 um apart."""
    margin = 0.15
    pitch = 0.4
    columns = int((x2 - x1 - 2 * margin - VIA3) / pitch) + 1
    rows = int((y2 - y1 - 2 * margin - VIA3) / pitch) + 1
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for i in range(columns):
        for j in range(rows):
            centred(cell, "via3", snap(x0 + i * pitch), snap(y0 + j * pitch), VIA3, VIA3)


def draw(layout, folder):
    core = Core(layout, folder)
    column = place_blocks(core)
    timing_feeds(core)
    wordline_feeds(core)
    decoder_feeds(core)
    buffer_feeds(core)
    input_feeds(core)
    data_feeds(core, column)
    drops = supply(core)
    core.top.transform(db.DTrans(db.DVector(-LEFT, -BOTTOM)))
    box = core.top.dbbox()
    assert abs(box.left) < 1e-6 and abs(box.bottom) < 1e-6, f"core box {box}"
    return core.top, drops


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--blocks", default="build/gds", help="folder of the blocks' GDS")
    arguments = parser.parse_args()
    layout = new_layout()
    top, drops = draw(layout, arguments.blocks)
    box = top.dbbox()
    print(f"sram16x16_core: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
          f"{drops} supply drops")
    pathlib.Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(arguments.output)


if __name__ == "__main__":
    main()
