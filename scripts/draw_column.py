#!/usr/bin/env python3
"""Layout of sram_column: bitcell array, precharge and the periphery below them."""

import argparse
import pathlib

import klayout.db as db

from layout_kit import *


def place_periphery(layout, column, top):
    """Place the periphery cell under the precharge, its top edge at y = top, and label the
    ports that start in it."""
    periphery = draw_periphery(layout)
    box = periphery.dbbox()
    assert abs(box.left) < 1e-6 and abs(box.width() - PITCH) < 1e-6, f"periphery box {box}"
    shift = db.DVector(0, top - box.top)
    for port, (metal, x, y) in PORT_LABELS.items():
        label(column, metal, port, x + shift.x, y + shift.y)
    sae_y = PORT_LABELS["sae"][2] + shift.y
    assert abs(sae_y - COLUMN_SAE_Y) < 1e-6, f"sae at y = {sae_y}, the replica drives it at {COLUMN_SAE_Y}"
    return column.insert(db.DCellInstArray(periphery.cell_index(), db.DTrans(shift)))


def draw_array(layout):
    """16 rows, odd rows mirrored so that neighbours share rails, taps and wells."""
    bitcell = draw_bitcell(layout)
    cell = layout.create_cell("sram_column_array")
    for row in range(ROWS):
        if row % 2 == 0:
            transform = db.DTrans(db.DVector(0, row * ROW_HEIGHT))
        else:
            transform = db.DTrans(db.DTrans.M0, db.DVector(0, (row + 1) * ROW_HEIGHT))
        cell.insert(db.DCellInstArray(bitcell.cell_index(), transform))

    # bitlines and supply straps over the whole array
    top = ROWS * ROW_HEIGHT
    for x in (BL_X, BLB_X):
        rect(cell, "met2", x - BITLINE_WIDTH / 2, 0.0, x + BITLINE_WIDTH / 2, top)
    for left, right in VSS_STRAPS:
        rect(cell, "met2", left, 0.0, right, top + RAIL_HALF)
    rect(cell, "met2", VDD_STRAP[0], 0.0, VDD_STRAP[1], top - ROW_HEIGHT)
    return cell


def label_ports(column):
    base = PRECHARGE_HEIGHT
    for row in range(ROWS):
        label(column, "met1", f"wl{row}", 0.3, base + wordline_y(row))
    top = base + ROWS * ROW_HEIGHT
    label(column, "met2", "bl", BL_X, top - 0.5)
    label(column, "met2", "blb", BLB_X, top - 0.5)
    label(column, "met1", "pre_n", 0.3, PRE_N_Y)
    label(column, "met1", "vdd", 0.3, base + ROW_HEIGHT)
    label(column, "met1", "vss", 0.3, base)


# periphery: write driver, sense amplifier, strobe chain and dout stage

PAD_OFFSET = 0.32
CONTROL_HALF = 0.15

# met2 tracks beside the straps: a track's vias sit a little inside it, clear of the strap
STRAP_EDGE = VSS_STRAPS[0][1]
TRACKS = {"dsel": STRAP_EDGE + 0.21, "sae": PITCH - STRAP_EDGE - 0.21}
TRACK_VIAS = {"dsel": STRAP_EDGE + 0.28, "sae": PITCH - STRAP_EDGE - 0.3}
RAW_X = 4.55
SAE_TRUNK = 1.0
BALANCE_FINGER = 1.2
RAW_N_X = 1.55


def mirror(x):
    return PITCH - x


def control(cell, y):
    """Horizontal control line on met3 across the column."""
    full_width(cell, "met3", y, CONTROL_HALF)


def cross(row, first, second, bridge=False):
    """Two split gates at x = first and second whose nets swap between the strips: net A on
    the p gate at first and the n gate at second, net B on the other two. B crosses the gap on
    met2 (or on met3 with bridge, where met2 would cut the vdd strap) and A underneath it on
    met1, so the outer pads of both strips can be reached on met2."""
    cell, s, c = row.cell, row.sign, row.centre
    near_p = snap(c + s * 0.3)
    middle = snap(c - s * (0.2 if bridge else 0.1))
    near_n = snap(c - s * (0.7 if bridge else 0.5))
    for x in (first, second):
        pad_stack(cell, x, row.p_pad)
        pad_stack(cell, x, row.n_pad)
    if bridge:
        metal(cell, "met2", [(second, row.p_pad), (second, middle)])
        metal(cell, "met2", [(first, middle), (first, row.n_pad)])
        via2(cell, second, middle)
        via2(cell, first, middle)
        metal(cell, "met3", [(second, middle), (first, middle)], 0.3)
    else:
        metal(cell, "met2", [(second, row.p_pad), (second, middle), (first, middle), (first, row.n_pad)])
    metal(cell, "met2", [(first, row.p_pad), (first, near_p)])
    metal(cell, "met2", [(second, near_n), (second, row.n_pad)])
    for x, y in ((first, near_p), (second, near_n)):
        centred(cell, "via", x, y, 0.15, 0.15)
        centred(cell, "met1", x, y, 0.26, 0.32)
        centred(cell, "met2", x, y, 0.26, 0.32)
    metal(cell, "met1", [(first, near_p), (first, near_n), (second, near_n)])


def pass_gate(row, x, wn, wp, l=0.15):
    """Transmission gate: n and p at x, their gates on pads beyond the strips, both sides
    crossing the gap on li1. Returns the two side columns and the two pad y."""
    n = row.nfet(x, wn, l)
    row.pfet(x, wp, l)
    left, right = column_x(n, 0), column_x(n, 1)
    row.output(left)
    row.output(right)
    return left, right, row.outer_gate(x, "pfet", wp, l), row.outer_gate(x, "nfet", wn, l)


def nand(row, x, flip=False, wn=None, wp=None):
    """NAND2 island, at the row's widths unless given: (pad A x, pad B x).

    p: vdd A y B vdd, n: y A stack B vss. Unflipped, A is on the left."""
    side = -1 if flip else 1
    row.pfet(x, wp or row.wp, fingers=2)
    row.nfet(x, wn or row.wn, fingers=2)
    pitch = 0.43
    left, right = snap(x - side * pitch), snap(x + side * pitch)
    row.to_vdd(left)
    row.to_vdd(right)
    row.to_vss(right)
    li(row.cell, [(x, row.p_y(row.wp)), (x, row.n_level), (left, row.n_level), (left, row.n_y(row.wn))])
    pad_a = snap(x - side * (pitch / 2 + 0.21))
    pad_b = snap(x + side * (pitch / 2 + 0.21))
    row.gate(snap(x - side * pitch / 2), pad_a, row.p_level)
    row.gate(snap(x + side * pitch / 2), pad_b, row.p_level)
    return pad_a, pad_b


def sense_amplifier(cell, top):
    """StrongARM latch, output buffers and set-reset latch below the vdd rail at top.

    Returns the bottom rail's y, the y where raw and raw_n reach their met2 tracks at RAW_X and
    RAW_N_X, and the y of the sae line."""
    p_top = snap(top - OUTER)
    p_bottom = snap(p_top - 1.5)
    n_top = snap(p_bottom - 1.2)
    n_bottom = snap(n_top - 3.0)
    in_top = snap(n_bottom - 0.9)
    in_bottom = snap(in_top - 3.0)
    tail_top = snap(in_bottom - 0.6)
    tail_bottom = snap(tail_top - 2.0)
    rail = snap(tail_bottom - 0.85)

    # reset devices either side, mirror images
    sae_y = snap(p_top + PAD_OFFSET)
    resets = [fet(cell, "pfet", 0.42, 0.15, x, p_top - 0.21, 2, mirror=flip, endcaps=(0.13, 0.3))
              for x, flip in ((1.43, False), (mirror(1.43), True))]

    # The p pair shares its vdd column on the axis, so each half is the other's mirror image.
    bar_y = snap(n_top + 0.3)
    latch_p = fet(cell, "pfet", 1.5, 0.3, CENTRE, p_bottom + 0.75, 2,
                  endcaps=(p_bottom - bar_y, 0.13))
    for x in (1.43, CENTRE, mirror(1.43)):
        vline(cell, "li1", x, p_top - 0.42, top, LI_WIDTH)
    vline(cell, "li1", CENTRE, p_bottom, top, LI_WIDTH)

    # sae to the four reset gates
    for device, x in zip(resets, (0.75, mirror(0.75))):
        left = min(device.gates[0].left, device.gates[1].left, x - 0.165)
        right = max(device.gates[0].right, device.gates[1].right, x + 0.165)
        rect(cell, "poly", left, sae_y - 0.135, right, sae_y + 0.135)
        poly_contact(cell, x, sae_y)
        mcon(cell, x, sae_y, vertical=False)
    # sae comes down two trunks that are mirror images, so that bl and blb couple to it alike
    metal(cell, "met1", [(0.75, sae_y), (mirror(0.75), sae_y)], 0.26)
    for x in (SAE_TRUNK, mirror(SAE_TRUNK)):
        via1(cell, x, sae_y, vertical=False)
        via2(cell, x, sae_y)
    control(cell, sae_y)

    # n pair, two fingers each side, mirror images about the axis
    latch_n = [fet(cell, "nfet", 3.0, 0.3, x, n_top - 1.5, 2, mirror=flip,
                   endcaps=(0.13, bar_y + 0.135 - n_top))
               for x, flip in ((2.14, False), (mirror(2.14), True))]

    # gate bars: each side's n gates with the p gate above them
    for side in (0, 1):
        xs = [latch_n[side].gates[0], latch_n[side].gates[1], latch_p.gates[side]]
        rect(cell, "poly", min(box.left for box in xs), bar_y - 0.135, max(box.right for box in xs), bar_y + 0.135)

    # drains of each side joined on li1
    join_y = snap(bar_y + 0.4)
    for side in (0, 1):
        flip = (lambda x: x) if side == 0 else mirror
        vline(cell, "li1", flip(1.86), p_top - 0.42, join_y, LI_WIDTH)
        vline(cell, "li1", flip(2.42), p_bottom, join_y, LI_WIDTH)
        vline(cell, "li1", flip(2.14), n_top, join_y, LI_WIDTH)
        li(cell, [(flip(1.86), join_y), (flip(2.42), join_y)])

    # Cross-coupling: out_bl reaches the right bar over the top and out_blb the left bar
    # underneath, so the two wires never cross.
    low_y = snap(n_top - 0.4)
    for x in (2.6, mirror(2.6)):
        poly_contact(cell, x, bar_y)
        mcon(cell, x, bar_y, vertical=False)
    mcon(cell, 2.14, join_y, vertical=False)
    metal(cell, "met1", [(2.14, join_y), (mirror(2.6), join_y), (mirror(2.6), bar_y)])
    mcon(cell, mirror(2.14), low_y)
    metal(cell, "met1", [(2.6, bar_y), (2.6, low_y), (mirror(2.14), low_y)])
    # out_blb's crossing runs over both sides' mid columns, so out_bl gets its mirror image as a
    # stub lower down, or the extra coupling to the falling mid nodes tilts the latch by 4 mV.
    stub_y = snap(low_y - 0.5)
    mcon(cell, 2.14, stub_y)
    metal(cell, "met1", [(2.14, stub_y), (mirror(2.6), stub_y)])
    via1(cell, 2.14, join_y, vertical=False)
    mcon(cell, mirror(2.14), join_y, vertical=False)
    via1(cell, mirror(2.14), join_y, vertical=False)

    # mid nodes: reset drain, both n-pair sources and both input-pair drains of each side
    mid_y = snap(n_top - 0.3)
    mid_low = snap(n_bottom + 0.4)
    in_mid = snap(in_top - 0.5)
    for flip in ((lambda x: x), mirror):
        li(cell, [(flip(1.0), p_top - 0.42), (flip(1.0), mid_y), (flip(1.56), mid_y)])
        for x in (1.56, 2.72):
            mcon(cell, flip(x), mid_low)
        for x in (1.41, 2.47):
            mcon(cell, flip(x), in_mid)
        metal(cell, "met1", [(flip(1.56), mid_low), (flip(2.72), mid_low)])
        metal(cell, "met1", [(flip(1.41), in_mid), (flip(2.6), in_mid), (flip(2.6), mid_low)])

    # Input pair: bl on the left four fingers, blb on the right four, mirror images with the
    # shared tail column on the axis. Dummy poly at both ends gives the outer fingers the same
    # neighbours as the inner ones.
    in_bar = snap(in_top + 0.3)
    pair = fet(cell, "nfet", 3.0, 0.25, CENTRE, in_top - 1.5, 8,
               endcaps=(0.13, in_bar + 0.135 - in_top))
    for gates, x in ((pair.gates[:4], BL_X), (pair.gates[4:], BLB_X)):
        rect(cell, "poly", gates[0].left, in_bar - 0.135, gates[-1].right, in_bar + 0.135)
        via_stack(cell, x, in_bar, "poly", "met2", vertical=False)
    for x in (0.555, mirror(0.555)):
        rect(cell, "poly", x - 0.105, in_bottom - 0.13, x + 0.105, in_bar + 0.135)

    # sae couples about 0.02 fF more into out_bl than into out_blb, which tilted the latch by 2 to
    # 4 mV without mismatch. A met2 finger beside the vdd strap evens it with static load on out_blb.
    finger_top = snap(in_bottom + 0.5 + BALANCE_FINGER)
    metal(cell, "met2", [(mirror(2.14), finger_top), (mirror(2.64), finger_top),
                         (mirror(2.64), snap(in_bottom + 0.5))])

    # tail: every other input-pair column, down to the tail device
    tail_y = snap(in_bottom - 0.3)
    tail_columns = [column_x(pair, index) for index in range(0, 9, 2)]
    for x in tail_columns:
        vline(cell, "li1", x, in_bottom, tail_y, LI_WIDTH)
    li(cell, [(tail_columns[0], tail_y), (tail_columns[-1], tail_y)])
    gate_y = snap(tail_bottom - 0.3)
    tail = fet(cell, "nfet", 2.0, 0.15, CENTRE, tail_top - 1.0, 2,
               endcaps=(tail_bottom - gate_y, 0.13))
    for index in (0, 2):
        vline(cell, "li1", column_x(tail, index), tail_top, tail_y, LI_WIDTH)
    vline(cell, "li1", CENTRE, tail_bottom, rail, LI_WIDTH)
    rect(cell, "poly", 2.135, gate_y - 0.135, mirror(2.135), gate_y + 0.135)
    for x in (2.3, mirror(2.3)):
        poly_contact(cell, x, gate_y)
        mcon(cell, x, gate_y, vertical=False)
    metal(cell, "met1", [(SAE_TRUNK, gate_y), (mirror(SAE_TRUNK), gate_y)], 0.26)
    for x in (SAE_TRUNK, mirror(SAE_TRUNK)):
        via1(cell, x, gate_y)
        vline(cell, "met2", x, sae_y, gate_y, 0.14)

    # rails, wells and implants
    supply_rail(cell, top, "vdd")
    supply_rail(cell, rail, "vss")
    well_bottom = snap(p_bottom - 0.3)
    rect(cell, "nwell", 0.0, well_bottom, PITCH, top + ROW_TAP_HALF + 0.18)
    rect(cell, "psdm", 0.0, well_bottom, PITCH, top - IMPLANT_HALF)
    rect(cell, "nsdm", 0.0, top - IMPLANT_HALF, PITCH, top + IMPLANT_HALF)
    rect(cell, "nsdm", 0.0, well_bottom, PITCH, rail + IMPLANT_HALF)
    rect(cell, "psdm", 0.0, rail + IMPLANT_HALF, PITCH, rail - IMPLANT_HALF)

    # bitlines end on the input pair, out_bl and out_blb go down to the buffers on met2
    for x in (BL_X, BLB_X):
        vline(cell, "met2", x, top, in_bar, BITLINE_WIDTH)
    for x in (2.14, mirror(2.14)):
        vline(cell, "met2", x, join_y, rail - 0.5, 0.14)

    # buffers, b1 and b3 outside, b2 and b4 inside
    buffers = Row(cell, rail, 0.84, 1.68, p_up=False)
    buffers.frame(rails=("vdd",))
    jog_y = snap(buffers.n_y(0.84))
    buffered = []
    for flip in ((lambda x: x), mirror):
        left = flip is not mirror
        first_out, first_pad = inverter(buffers, flip(1.35), 0.42, 0.84, buffers.p_level, left)
        second_out, second_pad = inverter(buffers, flip(2.35), 0.84, 1.68, buffers.p_level, left)
        li(cell, [(first_out, buffers.p_level), (second_pad, buffers.p_level)])
        via_stack(cell, first_pad, buffers.p_level, "li1", "met2", vertical=False)
        metal(cell, "met2", [(flip(2.14), rail), (flip(2.14), jog_y), (first_pad, jog_y), (first_pad, buffers.p_level)])
        via_stack(cell, second_out, buffers.centre, "li1", "met2")
        buffered.append(second_out)

    # Set-reset latch. raw crosses to the right gate over raw_n, both on met1 over the p
    # diffusion, so neither wire crosses the other.
    latch = Row(cell, buffers.vdd, 1.68, 1.68, p_up=True)
    latch.frame(rails=("vss",))
    set_a, set_b = nand(latch, 1.5, flip=True)
    reset_a, reset_b = nand(latch, mirror(1.5))
    for source, pad in zip(buffered, (set_a, reset_a)):
        via_stack(cell, pad, latch.p_level, "li1", "met2", vertical=False)
        metal(cell, "met2", [(source, buffers.centre), (source, latch.top - 0.6), (pad, latch.top - 0.6),
                             (pad, latch.p_level)])
    raw_y = snap(latch.p_edge + 0.45)
    raw_n_y = snap(latch.p_edge + 1.2)
    mcon(cell, 1.5, raw_y)
    mcon(cell, reset_b, latch.p_level, vertical=False)
    metal(cell, "met1", [(1.5, raw_y), (reset_b, raw_y), (reset_b, latch.p_level)])
    via1(cell, RAW_X, raw_y)
    mcon(cell, mirror(1.5), raw_n_y)
    mcon(cell, set_b, latch.p_level, vertical=False)
    metal(cell, "met1", [(mirror(1.5), raw_n_y), (set_b, raw_n_y), (set_b, latch.p_level)])
    via1(cell, RAW_N_X, raw_n_y)

    # set_n and reset_n go on down to the strobe chain's completion gate
    for pad in (set_a, reset_a):
        vline(cell, "met2", pad, latch.p_level, latch.vss, 0.14)

    # A vss wire mirrors the dsel track, so out_bl and out_blb see the same neighbours.
    vline(cell, "met2", mirror(TRACKS["dsel"]), top, latch.vss, 0.14)
    for y in (rail, latch.vss):
        rect(cell, "met2", mirror(TRACKS["dsel"]), y - 0.13, VSS_STRAPS[1][0], y + 0.13)
    return latch.vss, raw_y, raw_n_y, sae_y, (set_a, reset_a)


def strobe_chain(cell, top, set_x, reset_x):
    """Completion NAND2 of set_n and reset_n, then an inverter and the buffer that make strobe,
    below the vss rail at top. set_n and reset_n arrive on met2 at set_x and reset_x.

    Returns the bottom rail's y and where strobe is reached on met2."""
    upper = Row(cell, top, 0.42, 0.42, p_up=False)
    upper.frame(rails=("vdd",))
    gate = Row(cell, upper.vdd, 0.42, 0.84, p_up=True)
    gate.frame(rails=("vss",))

    # decided = set_n nand reset_n, clear of raw_n's track on the left
    reset_pad, set_pad = nand(upper, 2.1)
    metal(cell, "met2", [(set_x, top), (set_x, upper.top - 0.6), (set_pad, upper.top - 0.6),
                         (set_pad, upper.p_level)])
    via_stack(cell, set_pad, upper.p_level, "li1", "met2", vertical=False)
    reset_y = snap(upper.n_edge + 0.42)
    vline(cell, "met2", reset_x, top, reset_y, 0.14)
    via1(cell, reset_x, reset_y)
    mcon(cell, reset_pad, upper.p_level, vertical=False)
    metal(cell, "met1", [(reset_x, reset_y), (reset_pad, reset_y), (reset_pad, upper.p_level)])

    # decided_n, then the buffer
    decided_n, inverter_pad = inverter(gate, 2.31, 0.42, 0.42, gate.p_level)
    decided_y = upper.p_y(0.42)
    via_stack(cell, 2.1, decided_y, "li1", "met2")
    via_stack(cell, inverter_pad, gate.p_level, "li1", "met2", vertical=False)
    vline(cell, "met2", inverter_pad, decided_y, gate.p_level, 0.14)
    strobe, buffer_pad = inverter(gate, 3.5, 0.42, 0.84, gate.n_level)
    li(cell, [(decided_n, gate.n_level), (buffer_pad, gate.n_level)])
    via_stack(cell, strobe, gate.centre, "li1", "met2")
    return gate.vss, (strobe, gate.centre)


def dout_stage(cell, top, strobe_x):
    """Polarity gates, dout latch and pin driver below the vss rail at top. raw, raw_n and
    strobe arrive from above on met2 at RAW_X, RAW_N_X and strobe_x.

    Returns the bottom rail's y, the x of the dout, strobe and raw tracks and the y of the
    control lines."""
    raw_x, strobe_track, pol_x, open_n_x, open_x = PITCH - STRAP_EDGE - 0.21, 4.9, 4.35, 2.0, 3.815
    metal(cell, "met2", [(RAW_X, top + 0.6), (raw_x, top + 0.6)])
    metal(cell, "met2", [(strobe_x, top + 0.25), (strobe_track, top + 0.25)])

    # polarity: raw through pt and raw_n through pc, with inv and inv_n swapping between strips
    polarity = Row(cell, top, 1.5, 1.5, p_up=False, outer=0.9)
    polarity.frame(rails=("vdd",), pads=True)
    polarity.pfet(2.2, 1.5, fingers=2)
    polarity.nfet(2.2, 1.5, fingers=2)
    for x in (1.77, 2.2, 2.63):
        polarity.output(x)
    # The two gates are one contacted pitch apart, too close for two poly pads side by side,
    # so each pad is pushed 0.05 um away from the other.
    for x, pad in ((1.985, 1.935), (2.415, 2.465)):
        polarity.outer_gate(x, "pfet", 1.5, pad_x=pad)
        polarity.outer_gate(x, "nfet", 1.5, pad_x=pad)
    cross(polarity, 1.935, 2.465)
    control(cell, polarity.n_pad)
    via2(cell, 2.465, polarity.n_pad)

    # inv_n from its own inverter
    inv_n, inv_pad = inverter(polarity, 3.7, 0.42, 0.42, polarity.n_level)
    via_stack(cell, inv_pad, polarity.n_level, "li1", "met2", vertical=False)
    vline(cell, "met2", inv_pad, polarity.n_level, polarity.n_pad, 0.14)
    via2(cell, inv_pad, polarity.n_pad)
    band = polarity.p_y(1.5)
    mcon(cell, inv_n, band)
    metal(cell, "met1", [(inv_n, band), (2.465, band)])
    via1(cell, 2.465, band)

    # raw, raw_n and pol in and out on met1 across the strips
    near, far = snap(band + 0.45), snap(band - 0.5)
    via1(cell, raw_x - 0.06, near)
    mcon(cell, 1.77, near)
    metal(cell, "met1", [(1.77, near), (raw_x - 0.06, near)])
    vline(cell, "met2", raw_x, top + 0.6, polarity.bottom, 0.14)
    mcon(cell, 2.2, far)
    metal(cell, "met1", [(2.2, far), (pol_x, far)])
    via1(cell, pol_x, far)
    across = polarity.n_y(1.5)
    vline(cell, "met2", RAW_N_X, top, across, 0.14)
    via1(cell, RAW_N_X, across)
    mcon(cell, 2.63, across)
    metal(cell, "met1", [(RAW_N_X, across), (2.63, across)])

    # open_n = strobe nand load_dout, open after it
    enable = Row(cell, polarity.vdd, 0.42, 0.42, p_up=True)
    enable.frame(rails=("vss",))
    strobe_pad, load_pad = nand(enable, 2.0)
    via_stack(cell, load_pad, enable.p_level, "li1", "met3", vertical=False)
    control(cell, enable.p_level)
    lane = enable.n_y(0.42)
    via1(cell, strobe_track, lane)
    metal(cell, "met1", [(strobe_track, lane), (strobe_pad, lane), (strobe_pad, enable.p_level)])
    mcon(cell, strobe_pad, enable.p_level, vertical=False)
    opened, open_pad = inverter(enable, 3.6, 0.42, 0.42, enable.n_level)
    li(cell, [(2.0, enable.n_level), (open_pad, enable.n_level)])
    via_stack(cell, opened, enable.centre, "li1", "met2")
    via_stack(cell, 2.0, enable.p_y(0.42), "li1", "met2")

    # dout latch: pass gate from pol, clocked feedback inverter, open and open_n swapping strips
    latch = Row(cell, enable.vss, 1.5, 1.5, p_up=False, outer=0.9)
    latch.frame(rails=("vdd",), pads=True)
    pass_gate(latch, open_x, 1.5, 1.5)
    latch.pfet(1.71, 0.42, 0.3, fingers=2)
    latch.nfet(1.71, 0.42, 0.3, fingers=2)
    latch.to_vdd(1.13)
    latch.to_vss(1.13)
    latch.output(2.29)
    latch.gate(1.42, 1.42, latch.p_level, 0.3)
    latch.outer_gate(open_n_x, "pfet", 0.42, 0.3)
    latch.outer_gate(open_n_x, "nfet", 0.42, 0.3)
    cross(latch, open_x, open_n_x, bridge=True)
    vline(cell, "met2", open_n_x, enable.p_y(0.42), latch.n_pad, 0.14)
    vline(cell, "met2", open_x, enable.centre, latch.n_pad, 0.14)
    li(cell, [(2.29, latch.p_level), (3.6, latch.p_level)])
    held_y = snap(latch.p_level + latch.sign * 0.17)
    li(cell, [(2.45, latch.p_level), (2.45, held_y)])
    via_stack(cell, 2.45, held_y, "li1", "met2", vertical=False)
    li(cell, [(4.03, latch.n_level), (pol_x, latch.n_level)])
    via_stack(cell, pol_x, latch.n_level, "li1", "met2", vertical=False)
    vline(cell, "met2", pol_x, far, latch.n_level, 0.14)
    li_to_met2(cell, 1.42, latch.p_level)

    # held_n, and the pin driver in two fingers per strip
    driver = Row(cell, latch.vdd, 0.75, 1.5, p_up=True)
    driver.frame(rails=("vss",))
    held_n, held_pad = inverter(driver, 2.35, 0.6, 1.2, driver.n_level, source_left=False)
    li_to_met2(cell, held_pad, driver.n_level)
    metal(cell, "met2", [(2.45, held_y), (2.45, driver.top), (held_pad, driver.top), (held_pad, driver.n_level)])
    driver.pfet(1.135, 1.5, fingers=2)
    driver.nfet(1.135, 0.75, fingers=2)
    driver.to_vdd(1.135)
    driver.to_vss(1.135)
    for x in (0.705, 1.565):
        driver.output(x)
    for x in (0.92, 1.35):
        vline(cell, "poly", x, driver.n_edge, driver.p_edge, 0.15)
    rect(cell, "poly", 0.92 - 0.075, driver.p_level - 0.135, 1.35 + 0.075, driver.p_level + 0.135)
    poly_contact(cell, 1.135, driver.p_level)
    li(cell, [(0.705, driver.n_level), (1.565, driver.n_level)])
    lane = driver.p_y(1.5)
    mcon(cell, held_n, lane)
    metal(cell, "met1", [(held_n, lane), (1.135, lane), (1.135, driver.p_level)])
    mcon(cell, 1.135, driver.p_level, vertical=False)
    via1(cell, 1.5, lane)
    metal(cell, "met2", [(1.42, latch.p_level), (1.42, driver.top), (1.5, driver.top), (1.5, lane)])
    dout_x = 1.565
    via_stack(cell, dout_x, driver.n_y(0.75), "li1", "met2")
    vline(cell, "met2", dout_x, driver.n_y(0.75), driver.vss, 0.14)
    for x in (strobe_track, raw_x):
        vline(cell, "met2", x, top + 0.25, driver.vss, 0.14)
    return driver.vss, dout_x, strobe_track, raw_x, {"inv": polarity.n_pad, "load_dout": enable.p_level}


def flip_latch(cell, top, strobe_x, raw_x, dout_x):
    """Flip latch and data select of the write driver, below the vss rail at top. strobe and
    raw arrive on met2 at strobe_x and raw_x, dout passes through at dout_x.

    Returns the bottom rail's y, the dsel via, the wdata track and the control lines' y."""

    # load_n = strobe nand load_flip, load after it
    load = Row(cell, top, 0.42, 0.42, p_up=False)
    load.frame(rails=("vdd",))
    strobe_pad, flip_pad = nand(load, 3.9, flip=True)
    via_stack(cell, flip_pad, load.p_level, "li1", "met3", vertical=False)
    control(cell, load.p_level)
    via1(cell, strobe_x, load.p_level)
    metal(cell, "met1", [(strobe_x, load.p_level), (strobe_pad, load.p_level)])
    mcon(cell, strobe_pad, load.p_level, vertical=False)
    vline(cell, "met2", strobe_x, top, load.p_level, 0.14)
    loaded, load_pad = inverter(load, 2.3, 0.42, 0.42, load.n_level, source_left=False)
    li(cell, [(3.9, load.n_level), (load_pad, load.n_level)])
    via_stack(cell, loaded, load.centre, "li1", "met2")
    via_stack(cell, 4.33, load.n_y(0.42), "li1", "met2")

    # Flip latch: pass gate from raw and clocked feedback inverter sharing the flip column,
    # load and load_n swapping strips between their split gates.
    latch = Row(cell, load.vdd, 0.42, 0.42, p_up=True, outer=0.9)
    latch.frame(rails=("vss",), pads=True)
    raw_column = 5.2
    latch.pfet(raw_column - 0.215, 0.42)
    latch.nfet(raw_column - 0.215, 0.42)
    latch.pfet(raw_column - 1.01, 0.42, 0.3, fingers=2)
    latch.nfet(raw_column - 1.01, 0.42, 0.3, fingers=2)
    flip_column, rail_column = raw_column - 0.43, raw_column - 1.59
    for x in (raw_column, flip_column):
        latch.output(x)
    latch.to_vdd(rail_column)
    latch.to_vss(rail_column)
    pass_x, feedback_x = raw_column - 0.215, raw_column - 0.72
    latch.outer_gate(pass_x, "pfet", 0.42)
    latch.outer_gate(pass_x, "nfet", 0.42)
    latch.outer_gate(feedback_x, "pfet", 0.42, 0.3)
    latch.outer_gate(feedback_x, "nfet", 0.42, 0.3)
    cross(latch, pass_x, feedback_x)
    metal(cell, "met2", [(4.33, load.n_y(0.42)), (4.33, latch.top), (pass_x, latch.top), (pass_x, latch.p_pad)])
    lane = snap(latch.p_y(0.42))
    metal(cell, "met2", [(loaded, load.centre), (loaded, lane)])
    via1(cell, loaded, lane)
    metal(cell, "met1", [(loaded, lane), (feedback_x, lane)])
    via1(cell, feedback_x, lane)
    li(cell, [(raw_column, latch.n_level), (raw_x - 0.06, latch.n_level)])
    li_to_met2(cell, raw_x - 0.06, latch.n_level)
    vline(cell, "met2", raw_x, top, latch.n_level, 0.14)

    # flip_n from its inverter to the feedback gate
    flip_n, flip_pad = inverter(latch, 2.3, 0.42, 0.42, latch.n_level, source_left=False)
    li(cell, [(flip_column, latch.n_level), (flip_pad, latch.n_level)])
    latch.gate(raw_column - 1.3, raw_column - 1.3, latch.p_level, 0.3)
    li(cell, [(flip_n, latch.p_level), (raw_column - 1.3, latch.p_level)])
    flip_lane = snap(latch.n_y(0.42))
    via_stack(cell, flip_n, flip_lane, "li1", "met2")

    # data select: flip_n, dsel and wdata columns, wb and wb_n swapping strips
    select = Row(cell, latch.vss, 0.42, 0.42, p_up=False, outer=0.9)
    select.frame(rails=("vdd",), pads=True)
    centre = 4.6
    select.pfet(centre, 0.42, fingers=2)
    select.nfet(centre, 0.42, fingers=2)
    for x in (centre - 0.43, centre, centre + 0.43):
        select.output(x)
    for x, pad in ((centre - 0.215, centre - 0.265), (centre + 0.215, centre + 0.265)):
        select.outer_gate(x, "pfet", 0.42, pad_x=pad)
        select.outer_gate(x, "nfet", 0.42, pad_x=pad)
    cross(select, centre + 0.265, centre - 0.265)
    control(cell, select.p_pad)
    via2(cell, centre + 0.265, select.p_pad)

    # flip_n in on li1, dsel out on met1 and wdata on li1 to its track
    metal(cell, "met2", [(flip_n, flip_lane), (flip_n, select.n_level)])
    li_to_met2(cell, flip_n, select.n_level)
    li(cell, [(flip_n, select.n_level), (centre - 0.43, select.n_level)])
    lane = snap(select.p_y(0.42) + select.sign * 0.09)
    mcon(cell, centre, lane, vertical=False)
    metal(cell, "met1", [(centre, lane), (TRACK_VIAS["dsel"], lane)])
    via1(cell, TRACK_VIAS["dsel"], lane)
    wdata_x = 5.3
    li(cell, [(centre + 0.43, select.p_level), (wdata_x, select.p_level)])
    li_to_met2(cell, wdata_x, select.p_level)

    # wb_n from its own inverter in a last row, straight up to its pad
    last = Row(cell, select.vdd, 0.42, 0.42, p_up=True)
    last.frame(rails=("vss",))
    wb_n, wb_pad = inverter(last, 4.11, 0.42, 0.42, last.p_level)
    li_to_met2(cell, wb_pad, last.p_level)
    metal(cell, "met2", [(wb_pad, last.p_level), (wb_pad, select.p_pad)])
    via2(cell, wb_pad, select.p_pad)
    via_stack(cell, wb_n, last.n_y(0.42), "li1", "met2")
    metal(cell, "met2", [(wb_n, last.n_y(0.42)), (wb_n, last.top), (centre - 0.265, last.top),
                         (centre - 0.265, select.p_pad)])
    vline(cell, "met2", dout_x, top, last.bottom, 0.14)
    vline(cell, "met2", wdata_x, select.p_level, last.bottom, 0.14)
    return last.vss, (TRACK_VIAS["dsel"], lane), wdata_x, {"load_flip": load.p_level, "wb": select.p_pad}


def li_to_met2(cell, x, y):
    """Cuts from a horizontal li1 pad up to met2, with the met2 pad only 0.26 wide in x."""
    mcon(cell, x, y, vertical=False)
    via1(cell, x, y)


def gate_pad(cell, x, y):
    """Poly contact with a vertical li1 pad and a horizontal met1 pad, for tight gaps."""
    licon(cell, "poly", x, y, vertical=True)
    centred(cell, "mcon", x, y, 0.17, 0.17)
    centred(cell, "met1", x, y, 0.33, 0.26)


def bitline_driver(cell, top):
    """Write driver's bitline devices and the inverters that drive them, under the precharge.

    Returns the y of the vdd rail at the bottom, which the sense amplifier shares, and of the
    wen line."""
    p_top = snap(top - 1.1)
    p_bottom = snap(p_top - 1.26)
    upper = snap(p_bottom - 0.5)
    lower = snap(upper - 0.45)
    n_top = snap(p_bottom - 1.46)
    n_bottom = snap(n_top - 1.5)
    drive_y = snap(n_bottom - 0.4)
    enable_y = snap(n_bottom - 0.96)
    rail = snap(n_bottom - 1.52)

    # Each stack is the mirror image of the other about the axis, sharing its vdd or vss column
    # there, so bl and blb carry the same drain and gate loads.
    pull_up = fet(cell, "pfet", 1.26, 0.15, CENTRE, p_top - 0.63, 4)
    pull_down = fet(cell, "nfet", 1.5, 0.15, CENTRE, n_top - 0.75, 4)
    columns = [column_x(pull_up, index) for index in range(5)]
    gates = [snap(box.center().x) for box in pull_up.gates]

    # vdd and vss columns on the axis
    vline(cell, "li1", CENTRE, p_top, top - 0.17, LI_WIDTH)
    mcon(cell, CENTRE, top - 0.17, vertical=False)
    vline(cell, "li1", CENTRE, n_bottom, rail, LI_WIDTH)

    # wen_n on both middle pull-up gates, from above
    enable_n_y = snap(p_top + 0.51)
    rect(cell, "poly", 2.415, enable_n_y - 0.165, pull_up.gates[2].right, enable_n_y + 0.165)
    for box in pull_up.gates[1:3]:
        rect(cell, "poly", box.left, p_top, box.right, enable_n_y)
    via_stack(cell, 2.55, enable_n_y, "poly", "met2")

    # Cross-coupled gates: blb reaches the left pull-up gate on the lower track and bl the right
    # one on the upper track, each passing over its own bitline column.
    for x, y, gate in ((2.48, lower, pull_up.gates[0]), (mirror(2.48), upper, pull_up.gates[3])):
        rect(cell, "poly", gate.left, y, gate.right, p_bottom)
        rect(cell, "poly", min(gate.left, x - 0.135), y - 0.165, max(gate.right, x + 0.135), y + 0.165)
        gate_pad(cell, x, y)
    for x in (columns[0], columns[4]):
        vline(cell, "li1", x, p_bottom, n_top, LI_WIDTH)
    for x, y, bitline, pad in ((columns[0], upper, BL_X, mirror(2.48)), (columns[4], lower, BLB_X, 2.48)):
        centred(cell, "mcon", x, y, 0.17, 0.17)
        metal(cell, "met1", [(bitline, y), (pad, y)], 0.26)
        via1(cell, bitline, y, vertical=False)

    # pull-down gates: d_n and d on the outer ones, wen on a bar under the middle pair
    for box, x in ((pull_down.gates[0], gates[0]), (pull_down.gates[3], gates[3])):
        rect(cell, "poly", box.left, drive_y, box.right, n_bottom)
        via_stack(cell, x, drive_y, "poly", "met2")
    for box in pull_down.gates[1:3]:
        rect(cell, "poly", box.left, enable_y, box.right, n_bottom)
    rect(cell, "poly", pull_down.gates[1].left, enable_y - 0.135, 4.205, enable_y + 0.135)
    via_stack(cell, 4.07, enable_y, "poly", "met2")
    via2(cell, 4.07, enable_y)
    # the d and wen pads are closer than npc.2 allows, so one npc covers both
    rect(cell, "npc", gates[3] - 0.185, enable_y - 0.185, 4.07 + 0.185, drive_y + 0.185)
    control(cell, enable_y)

    # well, its taps beside the pull-ups, implants and the vss rail
    well_bottom = snap(p_bottom - 0.3)
    rect(cell, "nwell", 0.0, well_bottom, PITCH, top - EDGE_CLEARANCE["nwell"])
    for x in (0.9, mirror(0.9)):
        strip = tap(cell, "ntap", x - 0.205, p_bottom, x + 0.205, p_top, well=False)
        rect(cell, "nsdm", x - 0.33, well_bottom, x + 0.33, p_bottom)
        vline(cell, "li1", x, strip.top, top - 0.17, LI_WIDTH)
        mcon(cell, x, top - 0.17, vertical=False)
    rect(cell, "psdm", 1.3, p_bottom - 0.125, mirror(1.3), p_top + 0.125)
    rect(cell, "nsdm", 0.0, well_bottom, PITCH, rail + IMPLANT_HALF)
    rect(cell, "psdm", 0.0, rail + IMPLANT_HALF, PITCH, rail - IMPLANT_HALF)
    supply_rail(cell, rail, "vss")

    # inverters: dsel to d_n, d_n to d, wen to wen_n
    row = Row(cell, rail, 0.42, 0.84, p_up=False)
    row.frame(rails=("vdd",))
    d_n, dsel_pad = inverter(row, 2.14, 0.42, 0.84, row.n_level)
    d, d_pad = inverter(row, 3.43, 0.42, 0.84, row.p_level)
    wen_n, wen_pad = inverter(row, 5.0, 0.42, 0.84, row.p_level, source_left=False)
    li(cell, [(d_n, row.p_level), (d_pad, row.p_level)])
    for x in (d_n, d):
        via_stack(cell, x, row.centre, "li1", "met2")
        vline(cell, "met2", x, row.centre, drive_y, 0.14)

    # dsel comes in on its track at the left
    li(cell, [(1.0, row.n_level), (dsel_pad, row.n_level)])
    via_stack(cell, 1.0, row.n_level, "li1", "met2", vertical=False)
    metal(cell, "met2", [(TRACKS["dsel"], row.bottom), (TRACKS["dsel"], row.n_level), (1.0, row.n_level)])

    # wen down from its line, wen_n up to the pull-up gates on met2 at x = 2.0
    via_stack(cell, wen_pad, row.p_level, "li1", "met2", vertical=False)
    via2(cell, wen_pad, enable_y)
    vline(cell, "met2", wen_pad, enable_y, row.p_level, 0.14)
    across = snap(row.n_y(0.42))
    mcon(cell, wen_n, across)
    metal(cell, "met1", [(wen_n, across), (2.0, across)])
    via1(cell, 2.0, across)
    metal(cell, "met2", [(2.0, across), (2.0, enable_n_y), (2.55, enable_n_y)])
    return row.vdd, enable_y


def draw_periphery(layout):
    # The cell's top edge is its y = 0 and meets the precharge's bottom edge.
    cell = layout.create_cell("sram_column_periphery")
    rect(cell, "met1", 0.0, -VDD_RAIL_HALF, PITCH, 0.0)

    sense_top, wen_y = bitline_driver(cell, 0.0)
    sense_bottom, raw_y, raw_n_y, sae_y, (set_x, reset_x) = sense_amplifier(cell, sense_top)
    strobe_bottom, (strobe_x, strobe_y) = strobe_chain(cell, sense_bottom, set_x, reset_x)
    dout_bottom, dout_x, strobe_track, raw_x, dout_controls = dout_stage(cell, strobe_bottom, strobe_x)
    bottom, dsel, wdata_x, latch_controls = flip_latch(cell, dout_bottom, strobe_track, raw_x, dout_x)
    edge = snap(bottom - IMPLANT_HALF)

    # raw, raw_n, strobe and dsel between the blocks
    vline(cell, "met2", RAW_X, raw_y, strobe_bottom + 0.6, 0.14)
    vline(cell, "met2", RAW_N_X, raw_n_y, strobe_bottom, 0.14)
    vline(cell, "met2", strobe_x, strobe_y, strobe_bottom + 0.25, 0.14)
    vline(cell, "met2", TRACKS["dsel"], dsel[1], sense_top, 0.14)
    for x in (dout_x, wdata_x):
        vline(cell, "met2", x, bottom, edge, 0.14)

    # supply straps and bitlines from the top edge down
    for left, right in VSS_STRAPS:
        rect(cell, "met2", left, edge, right, 0.0)
    rect(cell, "met2", VDD_STRAP[0], edge, VDD_STRAP[1], 0.0)
    for x in (BL_X, BLB_X):
        vline(cell, "met2", x, 0.0, sense_top, BITLINE_WIDTH)

    PORT_LABELS.clear()
    PORT_LABELS.update({"sae": ("met3", CENTRE, sae_y), "wdata": ("met2", wdata_x, edge + 0.1),
                  "dout": ("met2", dout_x, edge + 0.1)})
    for name, y in {**dout_controls, **latch_controls, "wen": wen_y}.items():
        PORT_LABELS[name] = ("met3", CENTRE, y)
    return cell


# where the column's ports that start in the periphery can be labelled, as (layer, x, y) in the
# periphery's own frame, filled by draw_periphery
PORT_LABELS = {}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="build/gds/sram_column.gds")
    parser.add_argument("--no-periphery", action="store_true", help="array and precharge alone")
    arguments = parser.parse_args()
    layout = new_layout()
    column = layout.create_cell("sram_column")
    precharge = draw_precharge(layout)
    column.insert(db.DCellInstArray(precharge.cell_index(), db.DTrans()))
    array = draw_array(layout)
    column.insert(db.DCellInstArray(array.cell_index(), db.DTrans(db.DVector(0, PRECHARGE_HEIGHT))))
    if not arguments.no_periphery:
        place_periphery(layout, column, 0.0)
    label_ports(column)
    pathlib.Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(arguments.output)


if __name__ == "__main__":
    main()
