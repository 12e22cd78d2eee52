#!/usr/bin/env python3
"""Layout of sram_timing: one row of n and p strips, its stages left to right in signal order."""

import klayout.db as db

from layout_kit import *

# Device sizes (w, l), as in cells/sram_timing.sp. A resize is one line here and one there.
TICK_DELAY1 = {"n": (0.84, 0.15), "p": (1.68, 0.15)}
TICK_DELAY2 = {"n": (0.84, 0.15), "p": (1.68, 0.15)}
TICK_N = {"n": (0.42, 0.3), "p": (1.68, 0.2)}
TICK_DELAY3 = {"n": (0.42, 0.25), "p": (0.42, 0.25)}
TICK_DELAY4 = {"n": (0.42, 0.25), "p": (0.42, 0.25)}
TICK_DELAY5 = {"n": (0.84, 0.15), "p": (1.26, 0.15)}
TICK_DELAY6 = {"n": (0.84, 0.15), "p": (1.26, 0.15)}
START = 2.5
WLEN_PULL_UP_START = 8.0
WLEN_PULL_UP_ACTIVE = 2.0
WLEN_STACK = 4.0
ACTIVE_N_PULL_UP = 1.26
ACTIVE_N_STACK = 2.0
SAE_N = {"n": (0.84, 0.15), "p": (1.68, 0.15)}
RD_N = {"n": (0.84, 0.15), "p": (1.68, 0.15)}
RWL_PASS_N = 2.0
RWL_PASS_P = 4.0
RWL_CLAMP = 0.42
PRE_PULL_UP = 1.5
PRE_PULL_DOWN = 1.0
PRE_N_PULL_UP_START = 6.0
PRE_N_PULL_UP_PRE = 3.0
PRE_N_STACK = 3.0
WLEN_N = {"n": (0.84, 0.15), "p": (0.84, 0.15)}
HOLD_WEN = {"n": (0.42, 1.0), "p": (0.84, 0.15)}
HOLD_MIDDLE = {"n": (0.84, 0.15), "p": (0.42, 0.35)}
HOLD_PRE = {"n": (0.42, 0.35), "p": (0.84, 0.15)}
WEN_N_PULL_UP = 2.0
WEN_N_STACK = 3.0
WEN = {"n": (4.0, 0.15), "p": (8.0, 0.15)}
WINDOW_FIRST = {"n": (0.42, 0.15), "p": (0.42, 0.15)}
WINDOW = {"n": (0.42, 3.5), "p": (0.42, 0.15)}

# Row frame. Both strips take the widest finger (4 um), devices sit against the gap, and the
# gap holds the gate pads, the output joins and every pin.
STRIP = 4.0
OUTER = 0.85
GAP = 2.0
VSS_Y = 0.0
N_EDGE = VSS_Y + OUTER + STRIP
CENTRE = N_EDGE + GAP / 2
P_EDGE = N_EDGE + GAP
VDD_Y = P_EDGE + STRIP + OUTER
RAIL_HALF = 0.24
TAP_HALF = 0.205
IMPLANT_HALF = 0.33
NPC_HALF = 0.5

# levels in the gap, as offsets from its centre toward the parallel side of a gate
JOIN = 0.7
PAD_INNER = 0.27
BAR = GAP / 2 - 0.15
STAGE_SPACE = 0.3

# n channels from this length stand across their strip; the end cap that carries the strap
STANDING = 1.0
STRAP_ENDCAP = 0.225

# met3 tracks above (+) and below (-) the gap; ports leave on met2 at the top or bottom edge
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.33
PIN_SPACE = 0.42
TOP_EDGE = VDD_Y + TAP_HALF + 0.18
BOTTOM_EDGE = VSS_Y - IMPLANT_HALF


def track_y(index):
    side = 1 if index > 0 else -1
    return snap(CENTRE + side * (0.8 + TRACK_PITCH * abs(index)))


# The start path takes the tracks next to the gap. Nets share a track where they do not
# overlap along the row; connect() checks every track.
TRACKS = {
    "tick_delay2": 1, "start_n": 1, "rd_n": 1, "sae_n": 1, "wen_n": 1,
    "tick": -1, "tick_delay5": -1, "wlen": -1, "hold_wen": -1,
    "tick_delay6": 2, "active_n": 2, "timeout_n": 2,
    "tick_n": -2, "pre": -2, "rd": -2, "wlen_n": -2,
    "hold_pre": 3,
}
# neighbours' output and input joined on li1 along the gap's centre
LOCAL = {"tick_delay1", "tick_delay3", "tick_delay4", "window1", "window2", "window3", "window4",
         "window5", "hold_middle"}
PORTS = {"tick": "bottom", "rd": "bottom", "sae": "top", "wr": "top", "wlen": "bottom",
         "rwl": "top", "pre_n": "top", "wen": "top"}


def strip_y(kind, w):
    """Centre of a device of width w against the gap."""
    if kind == "nfet":
        return snap(N_EDGE - w / 2)
    return snap(P_EDGE + w / 2)


def level(side, offset):
    return snap(CENTRE + side * offset)


def centre_x(box):
    return snap(box.center().x)


def to_rail(cell, kind, box):
    """li1 from a terminal to its strip's rail."""
    x = centre_x(box)
    if kind == "nfet":
        vline(cell, "li1", x, box.top, VSS_Y, LI_WIDTH)
    else:
        vline(cell, "li1", x, box.bottom, VDD_Y, LI_WIDTH)


def to_level(cell, box, y):
    """li1 from a terminal into the gap as far as y."""
    x = centre_x(box)
    vline(cell, "li1", x, box.center().y, y, LI_WIDTH)
    return x


def pin_stack(cell, x, y, along=False):
    """li1 up to met2, the pads 0.26 wide in x; along keeps the li1 pad on a horizontal join."""
    mcon(cell, x, y, vertical=not along)
    via1(cell, x, y)


def gate_to(cell, gate, y):
    """Poly from a gate's end cap on the gap side to y."""
    if gate.center().y < CENTRE:
        rect(cell, "poly", gate.left, gate.top - 0.01, gate.right, y)
    else:
        rect(cell, "poly", gate.left, y, gate.right, gate.bottom + 0.01)


def bar(cell, x1, x2, y, height=0.33):
    rect(cell, "poly", min(x1, x2), y - height / 2, max(x1, x2), y + height / 2)


class Stage:
    """One logic gate in a cell of its own, drawn in the row's y frame from x = 0."""

    def __init__(self, layout, name):
        self.cell = layout.create_cell(f"sram_timing_{name}")
        self.pins = []

    def pin(self, net, x, y, poly=False, along=False):
        if net in LOCAL:
            if poly:
                licon(self.cell, "poly", x, y)
        elif poly:
            pad_stack(self.cell, x, y)
        else:
            pin_stack(self.cell, x, y, along)
        self.pins.append((net, x, y))

    def device(self, kind, w, l, x, fingers=1, **options):
        return fet(self.cell, kind, w, l, x, strip_y(kind, w), fingers, **options)


def inverter(layout, name, size, source, target, fingers=1, flip=False):
    """Drains on one column crossing the gap, gate pad on the source side (the left, or the
    right when flipped). A single finger may have different lengths in its two devices;
    their drains are then aligned."""
    stage = Stage(layout, name)
    cell = stage.cell
    (wn, ln), (wp, lp) = size["n"], size["p"]
    side = -1 if flip else 1
    if fingers == 1 and ln >= STANDING:
        return standing_inverter(stage, size, source, target, side)
    if fingers == 1:
        n = stage.device("nfet", wn, ln, -side * (ln / 2 + CONTACT_OFFSET), mirror=flip)
        p = stage.device("pfet", wp, lp, -side * (lp / 2 + CONTACT_OFFSET), mirror=flip)
    else:
        assert fingers == 2 and ln == lp
        n = stage.device("nfet", wn / fingers, ln, 0.0, fingers)
        p = stage.device("pfet", wp / fingers, lp, 0.0, fingers)
    for device, kind in ((n, "nfet"), (p, "pfet")):
        for box in device.source:
            to_rail(cell, kind, box)
    drain = centre_x(n.drain[0])
    assert abs(drain - centre_x(p.drain[0])) < 1e-6
    vline(cell, "li1", drain, n.drain[0].center().y, p.drain[0].center().y, LI_WIDTH)

    # Gates joined across the gap by a strap as wide as the shorter gate at the drain end, so
    # a long gate adds no poly in the gap. The pad is one contacted pitch from the drain.
    gates = n.gates + p.gates
    left = min(box.left for box in gates)
    right = max(box.right for box in gates)
    if fingers == 1 and side > 0:
        left = max(box.left for box in gates)
    elif fingers == 1:
        right = min(box.right for box in gates)
    rect(cell, "poly", left, N_EDGE + 0.075, right, P_EDGE - 0.075)
    pad = snap(drain - side * 0.43)
    bar(cell, pad, right if side > 0 else left, CENTRE)
    stage.pin(source, pad, CENTRE, poly=True)
    stage.pin(target, drain, CENTRE)
    return stage


def standing_inverter(stage, size, source, target, side):
    """An inverter whose n channel is too long to lie along the row. The n device stands
    across its strip with the drain at the top, and its gate comes up beside the drain on a
    strap from a wider end cap."""
    cell = stage.cell
    (wn, ln), (wp, lp) = size["n"], size["p"]
    p = stage.device("pfet", wp, lp, -side * (lp / 2 + CONTACT_OFFSET), mirror=side < 0)
    height = ln + 2 * (CONTACT_OFFSET + CUT / 2 + DIFF_ENCLOSURE)
    endcaps = (GATE_ENDCAP, STRAP_ENDCAP) if side > 0 else (STRAP_ENDCAP, GATE_ENDCAP)
    n = fet(cell, "nfet", wn, ln, 0.0, snap(N_EDGE - height / 2), rotation=90, endcaps=endcaps)
    to_rail(cell, "nfet", n.source[0])
    to_rail(cell, "pfet", p.source[0])
    drain = centre_x(p.drain[0])
    assert abs(drain - centre_x(n.drain[0])) < 1e-6
    vline(cell, "li1", drain, n.drain[0].center().y, p.drain[0].center().y, LI_WIDTH)

    inner, outer = -side * (wn / 2 + 0.075), -side * (wn / 2 + STRAP_ENDCAP)
    rect(cell, "poly", min(inner, outer), n.gates[0].top - 0.01, max(inner, outer), CENTRE)
    gate_to(cell, p.gates[0], CENTRE)
    pad = snap(drain - side * 0.43)
    bar(cell, pad, p.gates[0].right if side > 0 else p.gates[0].left, CENTRE)
    stage.pin(source, pad, CENTRE, poly=True)
    stage.pin(target, drain, CENTRE)
    return stage


def parallel_device(stage, kind, w, x, fingers, side):
    """A parallel device of a NAND or NOR: one finger with its output column on the side
    given (+1 right), or two fingers around a middle output column. Returns the device,
    its output column and the x of the gate that drops to the pad."""
    if fingers == 1:
        device = stage.device(kind, w, 0.15, x)
        rail, out = (device.terminals[0], device.terminals[1]) if side > 0 else \
            (device.terminals[1], device.terminals[0])
        to_rail(stage.cell, kind, rail)
        return device, out, centre_x(device.gates[0])
    assert fingers == 2
    device = stage.device(kind, w / 2, 0.15, x, 2)
    for box in device.source:
        to_rail(stage.cell, kind, box)
    gates = device.gates
    y = level(-1 if kind == "nfet" else 1, BAR)
    bar(stage.cell, gates[0].left, gates[-1].right, y, 0.15)
    for box in gates:
        gate_to(stage.cell, box, y)
    drop = gates[-1] if side > 0 else gates[0]
    return device, device.drain[0], centre_x(drop)


def complementary(layout, name, inputs, target, stack_width, series):
    """NAND (series = "nfet") or NOR (series = "pfet") of two or three inputs.

    inputs run from the output end of the series stack to its rail end, each as
    (net, parallel width, parallel fingers). The stack's output column rises through the gap
    to a join on the parallel side; the outer inputs reach their pads beside the stack on
    the near level, a middle input straight over its stack gate on the far level."""
    stage = Stage(layout, name)
    cell = stage.cell
    side = 1 if series == "nfet" else -1
    parallel = "pfet" if series == "nfet" else "nfet"
    count = len(inputs)
    stack = stage.device(series, stack_width, 0.15, 0.0, count,
                         contacted=[True] + [False] * (count - 1) + [True])
    to_rail(cell, series, stack.terminals[-1])
    join_y = level(side, JOIN)
    outputs = [to_level(cell, stack.terminals[0], join_y)]
    stack_out = outputs[0]
    near, far = level(side, -PAD_INNER), level(side, PAD_INNER)

    gates = [centre_x(box) for box in stack.gates]
    for index, (net, width, fingers) in enumerate(inputs):
        gate = stack.gates[index]
        if index == 0:
            # left of the stack's output column
            drop = snap(stack_out - 0.45)
            x = drop - (0.215 if fingers == 2 else 0.0)
            pad_y, where = near, -1
        elif index == count - 1:
            drop = snap(gates[index] + (0.65 if count == 3 else 0.5))
            x = drop + (0.215 if fingers == 2 else 0.0)
            pad_y, where = near, 1
        else:
            drop = gates[index]
            x = drop
            pad_y, where = far, 1
        device, out, drop = parallel_device(stage, parallel, width, x, fingers, -where)
        outputs.append(to_level(cell, out, join_y))
        gate_to(cell, gate, pad_y)
        drop_box = min(device.gates, key=lambda box: abs(box.center().x - drop))
        gate_to(cell, drop_box, pad_y)
        bar(cell, min(gate.left, drop - 0.075), max(gate.right, drop + 0.075), pad_y)
        stage.pin(net, drop, pad_y, poly=True)
    hline(cell, "li1", min(outputs) - LI_WIDTH / 2, max(outputs) + LI_WIDTH / 2, join_y, LI_WIDTH)
    stage.pin(target, stack_out, join_y, along=True)
    return stage


def and_or_invert(layout):
    """start_n = AOI22(tick_delay2, tick_delay5, tick_n, tick_delay6): a pair of parallel
    pull-ups and a series stack under each half."""
    stage = Stage(layout, "start_n")
    cell = stage.cell
    halves = (0.0, 1.6)
    join_y = level(1, JOIN)
    near = level(1, -PAD_INNER)
    outputs, pull_ups = [], []
    for half, x in enumerate(halves):
        stack = stage.device("nfet", START, 0.15, x, 2, contacted=[True, False, True])
        pair = stage.device("pfet", START, 0.15, x, 2)
        if half == 0:
            # n: start_n, stack, vss; p: pull-up node, vdd, pull-up node
            nets = ("tick_delay2", "tick_delay5")
            out, rail = stack.terminals[0], stack.terminals[2]
            to_rail(cell, "pfet", pair.terminals[1])
            pull_ups += [pair.terminals[0], pair.terminals[2]]
            pads = (snap(centre_x(out) - 0.43), snap(x + 0.5))
        else:
            # n: vss, stack, start_n; p: pull-up node, start_n, pull-up node
            nets = ("tick_delay6", "tick_n")
            rail, out = stack.terminals[0], stack.terminals[2]
            outputs.append(to_level(cell, pair.terminals[1], join_y))
            pull_ups += [pair.terminals[0], pair.terminals[2]]
            pads = (snap(x - 0.5), snap(centre_x(out) + 0.43))
        to_rail(cell, "nfet", rail)
        outputs.append(to_level(cell, out, join_y))
        for n_gate, p_gate, pad, net in zip(stack.gates, pair.gates, pads, nets):
            left = min(n_gate.left, p_gate.left)
            right = max(n_gate.right, p_gate.right)
            rect(cell, "poly", left, N_EDGE + 0.075, right, P_EDGE - 0.075)
            bar(cell, min(left, pad - 0.075), max(right, pad + 0.075), near)
            stage.pin(net, pad, near, poly=True)

    # pull-up middle node on met1 over the p strip
    y = snap(strip_y("pfet", START))
    for box in pull_ups:
        mcon(cell, centre_x(box), y)
    metal(cell, "met1", [(centre_x(pull_ups[0]), y), (centre_x(pull_ups[-1]), y)], 0.26)
    hline(cell, "li1", min(outputs) - LI_WIDTH / 2, max(outputs) + LI_WIDTH / 2, join_y, LI_WIDTH)
    stage.pin("start_n", halves[1], join_y, along=True)
    return stage


def replica_enable(layout):
    """rwl: transmission gate from wlen, rd on the n gate and rd_n on the p gate, and the
    clamp that holds rwl low in writes."""
    stage = Stage(layout, "rwl")
    cell = stage.cell
    n = stage.device("nfet", RWL_PASS_N, 0.15, 0.0)
    p = stage.device("pfet", RWL_PASS_P, 0.15, 0.0)
    wlen_x, rwl_x = centre_x(n.terminals[0]), centre_x(n.terminals[1])
    for x in (wlen_x, rwl_x):
        vline(cell, "li1", x, n.terminals[0].center().y, p.terminals[0].center().y, LI_WIDTH)

    # rd under the gap's centre to a pad right of rwl, rd_n over it to a pad left of wlen
    low, high = level(1, -PAD_INNER), level(1, PAD_INNER)
    gate_to(cell, n.gates[0], low)
    bar(cell, -0.075, 0.775, low)
    stage.pin("rd", 0.7, low, poly=True)
    gate_to(cell, p.gates[0], high)
    bar(cell, -0.775, 0.075, high)
    stage.pin("rd_n", -0.7, high, poly=True)

    clamp_x = 1.3
    clamp = stage.device("nfet", RWL_CLAMP, 0.15, clamp_x)
    to_rail(cell, "nfet", clamp.terminals[1])
    join_y = level(-1, JOIN)
    to_level(cell, clamp.terminals[0], join_y)
    vline(cell, "li1", rwl_x, join_y, n.terminals[1].center().y, LI_WIDTH)
    hline(cell, "li1", rwl_x - LI_WIDTH / 2, centre_x(clamp.terminals[0]) + LI_WIDTH / 2, join_y, LI_WIDTH)
    pad = snap(clamp_x + 0.21)
    gate_to(cell, clamp.gates[0], low)
    bar(cell, clamp.gates[0].left, pad + 0.075, low)
    stage.pin("rd_n", pad, low, poly=True)

    stage.pin("wlen", wlen_x, CENTRE)
    stage.pin("rwl", rwl_x, CENTRE)
    return stage


def stages(layout):
    """Every stage, in its place along the row. The start path (tick chain, start_n, wlen) is
    kept short, and the window chain runs backwards so that timeout_n sits by its NAND3. The
    row's long nets, wlen_n and hold_pre, only time the write window and the release holds."""
    yield inverter(layout, "tick_delay1", TICK_DELAY1, "tick", "tick_delay1")
    yield inverter(layout, "tick_delay2", TICK_DELAY2, "tick_delay1", "tick_delay2")
    yield inverter(layout, "tick_n", TICK_N, "tick", "tick_n")
    yield inverter(layout, "tick_delay3", TICK_DELAY3, "tick_delay2", "tick_delay3")
    yield inverter(layout, "tick_delay4", TICK_DELAY4, "tick_delay3", "tick_delay4")
    yield inverter(layout, "tick_delay5", TICK_DELAY5, "tick_delay4", "tick_delay5")
    yield inverter(layout, "tick_delay6", TICK_DELAY6, "tick_delay5", "tick_delay6")
    yield and_or_invert(layout)

    # start_n into precharge and the latch
    yield complementary(layout, "pre_n", [("start_n", PRE_N_PULL_UP_START, 2), ("pre", PRE_N_PULL_UP_PRE, 1)],
                        "pre_n", PRE_N_STACK, "nfet")
    yield complementary(layout, "wlen", [("start_n", WLEN_PULL_UP_START, 2), ("active_n", WLEN_PULL_UP_ACTIVE, 1)],
                        "wlen", WLEN_STACK, "nfet")
    yield complementary(layout, "pre", [("wlen", PRE_PULL_DOWN, 1), ("hold_pre", PRE_PULL_DOWN, 1)],
                        "pre", PRE_PULL_UP, "pfet")
    yield replica_enable(layout)
    yield inverter(layout, "rd_n", RD_N, "rd", "rd_n")
    yield inverter(layout, "wlen_n", WLEN_N, "wlen", "wlen_n")
    yield complementary(layout, "active_n", [("wlen", ACTIVE_N_PULL_UP, 1), ("sae_n", ACTIVE_N_PULL_UP, 1),
                                             ("timeout_n", ACTIVE_N_PULL_UP, 1)],
                        "active_n", ACTIVE_N_STACK, "nfet")
    yield inverter(layout, "sae_n", SAE_N, "sae", "sae_n")

    # long-channel window, backwards from timeout_n, and the release holds beside it
    chain = ["wlen_n", "window1", "window2", "window3", "window4", "window5", "timeout_n"]
    for index in reversed(range(len(chain) - 1)):
        yield inverter(layout, chain[index + 1], WINDOW_FIRST if index == 0 else WINDOW, chain[index], chain[index + 1],
                       flip=True)
    yield inverter(layout, "hold_wen", HOLD_WEN, "wlen_n", "hold_wen")
    yield inverter(layout, "hold_middle", HOLD_MIDDLE, "hold_wen", "hold_middle")
    yield inverter(layout, "hold_pre", HOLD_PRE, "hold_middle", "hold_pre")

    # write enable
    yield complementary(layout, "wen_n", [("hold_wen", WEN_N_PULL_UP, 1), ("wr", WEN_N_PULL_UP, 1)],
                        "wen_n", WEN_N_STACK, "nfet")
    yield inverter(layout, "wen", WEN, "wen_n", "wen", fingers=2)


def rail(cell, y, net, width):
    tap(cell, "ntap" if net == "vdd" else "ptap", 0.25, y - TAP_HALF, width - 0.25, y + TAP_HALF,
        implant=False, well=False)
    rect(cell, "li1", 0.0, y - LI_WIDTH / 2, width, y + LI_WIDTH / 2)
    rect(cell, "met1", 0.0, y - RAIL_HALF, width, y + RAIL_HALF)
    x = 0.5
    while x < width - 0.4:
        centred(cell, "mcon", x, y, CUT, CUT)
        x += 0.5


def frame(cell, width):
    """Rails, taps, well, implants and the npc band over the gate pads."""
    rail(cell, VSS_Y, "vss", width)
    rail(cell, VDD_Y, "vdd", width)
    rect(cell, "nwell", 0.0, CENTRE, width, VDD_Y + TAP_HALF + 0.18)
    rect(cell, "psdm", 0.0, CENTRE, width, VDD_Y - IMPLANT_HALF)
    rect(cell, "nsdm", 0.0, VDD_Y - IMPLANT_HALF, width, VDD_Y + IMPLANT_HALF)
    rect(cell, "nsdm", 0.0, VSS_Y + IMPLANT_HALF, width, CENTRE)
    rect(cell, "psdm", 0.0, VSS_Y - IMPLANT_HALF, width, VSS_Y + IMPLANT_HALF)
    rect(cell, "npc", 0.0, CENTRE - NPC_HALF, width, CENTRE + NPC_HALF)


def connect(cell, pins, width):
    """Each pin on met2 to its net's met3 track, and a port's first pin on to its edge."""
    xs = sorted(x for _, x, _ in pins)
    for first, second in zip(xs, xs[1:]):
        assert second - first >= PIN_SPACE - 1e-6, f"pins at {first} and {second}"
    for net in LOCAL:
        (x1, y1), (x2, y2) = [(px, py) for name, px, py in pins if name == net]
        assert y1 == y2 == CENTRE
        hline(cell, "li1", min(x1, x2), max(x1, x2), CENTRE, LI_WIDTH)
    spans = {}
    for net, x, y in pins:
        if net in TRACKS:
            y_track = track_y(TRACKS[net])
            vline(cell, "met2", x, y, y_track, MET2_WIDTH)
            centred(cell, "via2", x, y_track, VIA2, VIA2)
            centred(cell, "met2", x, y_track, *VIA2_PAD)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        hline(cell, "met3", low - TRACK_WIDTH / 2, high + TRACK_WIDTH / 2, track_y(TRACKS[net]), TRACK_WIDTH)
    for index in set(TRACKS.values()):
        used = sorted(spans[net] for net in spans if TRACKS[net] == index)
        for (_, end), (start, _) in zip(used, used[1:]):
            assert start - end >= TRACK_WIDTH + 0.3 - 1e-6, f"track {index} crowded at {end}"

    for net, edge in PORTS.items():
        x, y = min((px, py) for name, px, py in pins if name == net)
        end = TOP_EDGE if edge == "top" else BOTTOM_EDGE
        if net in TRACKS:
            y = track_y(TRACKS[net])
            assert (end - y) * (y - CENTRE) > 0, f"{net} leaves across the gap"
        vline(cell, "met2", x, y, end, MET2_WIDTH)
        label(cell, "met2", net, x, end - 0.1 if edge == "top" else end + 0.1)


def draw(layout):
    top = layout.create_cell("sram_timing")
    pins = []
    x = 0.6
    for stage in stages(layout):
        box = stage.cell.dbbox()
        shift = snap(x - box.left)
        top.insert(db.DCellInstArray(stage.cell.cell_index(), db.DTrans(db.DVector(shift, 0))))
        pins += [(net, snap(px + shift), py) for net, px, py in stage.pins]
        x = box.right + shift + STAGE_SPACE
    width = round(x + 0.3, 1)
    frame(top, width)
    connect(top, pins, width)
    label(top, "met1", "vss", 0.3, VSS_Y)
    label(top, "met1", "vdd", 0.3, VDD_Y)
    return top


if __name__ == "__main__":
    write_cell(draw, __doc__)
