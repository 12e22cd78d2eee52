#!/usr/bin/env python3
"""Layout of sram_rowdec: address inverters, predecode and 16 row gates at the array's row pitch."""

import klayout.db as db

from layout_kit import *

# Row frame, as in the array: vss boundary at y = 0, vdd boundary at ROW_HEIGHT, odd rows
# mirrored. The nfets hang from N_TOP and the pfets stand on P_BOT. The gap between them holds
# one row of poly contacts, 0.19 from the n diffusion and 0.24 from the p diffusion, whose psdm
# starts at PSDM_Y, clear of the contacts by licon.9. No nfet comes within 0.24 of a boundary,
# so that the gate end caps of two mirrored rows keep the poly spacing.
N_TOP = 1.44
P_BOT = 2.04
GAP_Y = 1.715
WELL_Y = 1.8
PSDM_Y = 1.915
GATE_REACH = GAP_Y + 0.075
STRAP_Y = 2.6
PREDECODE_OUT_Y = 0.6
ADDRESS_OUT_Y = 1.23
JUMPER_Y = 0.84
SECOND_INPUT_Y = 0.95
STACK_Y = 1.02
RAIL_HALF = 0.17
TAP_HALF = (0.35, 0.205)

# met2 columns
VSS_STRAP = (0.3, 0.7)
VDD_STRAP = (0.9, 1.3)
TAP_X = (1.1, 9.4)

# predecode units
INVERTER_X = 2.6
GROUP_A_X = 2.6
GROUP_B_X = 4.9
DRIVER_X = 6.65

# The address lines run over the predecode units. Those of the even bits, which feed the first
# NAND2 input, stay left of the second input's contact, and those of the odd bits right of it.
ADDRESS_LINES = {"a0": 1.6, "a0_n": 2.0, "a2": 3.2, "a2_n": 3.6,
                 "a1": 5.6, "a1_n": 6.0, "a3": 6.4, "a3_n": 6.8}

# row gate: NAND3 of wlen, low and high, then the wordline driver
WLEN_GATE_X = 10.6
LOW_GATE_X = 12.0
HIGH_GATE_X = 13.8
WL_DRIVER_X = 15.3
WLEN_X = WLEN_GATE_X + 0.3
LOW_LINES = [LOW_GATE_X + offset for offset in (-0.6, -0.2, 0.2, 0.6)]
HIGH_LINES = [HIGH_GATE_X + offset for offset in (-0.6, -0.2, 0.2, 0.6)]
PITCH_GATE = 0.43
WIDTH = snap(WL_DRIVER_X + 3 * PITCH_GATE + 0.36 + 0.3)
HEIGHT = ROWS * ROW_HEIGHT


def nfet(cell, x, w, fingers=1):
    """nfet hanging from N_TOP, its gates running up into the gap to meet the pfet's."""
    top = GATE_REACH - N_TOP
    return fet(cell, "nfet", w, 0.15, x, snap(N_TOP - w / 2), fingers, endcaps=(GATE_ENDCAP, top))


def pfet(cell, x, w, fingers=1):
    bottom = P_BOT - (GAP_Y - 0.075)
    return fet(cell, "pfet", w, 0.15, x, snap(P_BOT + w / 2), fingers, endcaps=(bottom, GATE_ENDCAP))


def columns(device):
    return [snap(box.center().x) for box in device.terminals]


def to_vss(cell, x, device):
    vline(cell, "li1", x, device.diffusion.bottom + 0.1, 0.0, LI_WIDTH)
    mcon(cell, x, 0.0)


def to_vdd(cell, x, device):
    vline(cell, "li1", x, device.diffusion.top - 0.1, ROW_HEIGHT, LI_WIDTH)
    mcon(cell, x, ROW_HEIGHT)


def across(cell, x):
    """li1 from an n column across the gap to the p column above it."""
    vline(cell, "li1", x, N_TOP - 0.1, P_BOT + 0.1, LI_WIDTH)


def gap_contact(cell, x, top="met1"):
    """Poly pad in the gap, up to top."""
    via_stack(cell, x, GAP_Y, "poly", top, vertical=False)


def gate_bar(cell, left, right):
    """Poly along the gap as tall as a contact pad, so that no notch is left beside a pad."""
    rect(cell, "poly", left, GAP_Y - POLY_PAD[0] / 2, right, GAP_Y + POLY_PAD[0] / 2)


def strap_contact(cell, x, device):
    """mcon on a p column at STRAP_Y, the li1 stretched up to it."""
    vline(cell, "li1", x, device.diffusion.center().y, STRAP_Y, LI_WIDTH)
    mcon(cell, x, STRAP_Y)


def inverter(cell, x, wn, wp, n_fingers, p_fingers):
    """Inverter of p_fingers pfets over n_fingers nfets on the middle gates, one gate bar in the
    gap and its contact 0.35 left of the first gate. Returns (output columns, input pad x)."""
    p = pfet(cell, x, wp, p_fingers)
    # with an odd difference in fingers the nfets move half a pitch left, under two pfet gates
    n = nfet(cell, snap(x - PITCH_GATE / 2 * ((p_fingers - n_fingers) % 2)), wn, n_fingers)
    p_columns, n_columns = columns(p), columns(n)
    gates = [snap(box.center().x) for box in p.gates]
    pad = snap(gates[0] - 0.35)
    gate_bar(cell, pad, gates[-1] + 0.075)
    gap_contact(cell, pad)
    for index, column in enumerate(p_columns):
        if index % 2 == 0:
            to_vdd(cell, column, p)
    outputs = p_columns[1::2]
    for column in n_columns:
        if column in outputs:
            across(cell, column)
        else:
            to_vss(cell, column, n)
    # an output column with no nfet under it is carried down to the n side's height on li1
    for column in outputs:
        if column not in n_columns:
            vline(cell, "li1", column, P_BOT + 0.1, n.diffusion.bottom, LI_WIDTH)
    return outputs, pad


def draw_frame(layout):
    """Rails, taps, well and implants of one row across the whole width."""
    cell = layout.create_cell("sram_rowdec_frame")
    for y in (0.0, ROW_HEIGHT):
        rect(cell, "met1", 0.0, y - RAIL_HALF, WIDTH, y + RAIL_HALF)
    half_x, half_y = TAP_HALF
    ptaps, ntaps = [], []
    for x in TAP_X:
        ptaps.append(db.DBox(x - half_x, -half_y, x + half_x, half_y))
        ntaps.append(db.DBox(x - half_x, ROW_HEIGHT - half_y, x + half_x, ROW_HEIGHT + half_y))
        tap(cell, "ptap", x - half_x, -half_y, x + half_x, half_y, implant=False)
        tap(cell, "ntap", x - half_x, ROW_HEIGHT - half_y, x + half_x, ROW_HEIGHT + half_y,
            implant=False, well=False)
        mcon(cell, x, 0.0)
        mcon(cell, x, ROW_HEIGHT)
    rect(cell, "nwell", 0.0, WELL_Y, WIDTH, ROW_HEIGHT)
    implants(cell, db.DBox(0.0, PSDM_Y, WIDTH, ROW_HEIGHT), ptaps, ntaps,
             db.DBox(0.0, 0.0, WIDTH, ROW_HEIGHT))
    return cell


def draw_row_gate(layout):
    """NAND3 (wlen at the output end of the stack) and the wordline driver. The low and high
    inputs stop at their pads; the top cell runs each to its predecode line."""
    cell = layout.create_cell("sram_rowdec_gate")

    # nfet stack, one device a gate, joined on li1
    stack = [nfet(cell, x, 1.2) for x in (WLEN_GATE_X, LOW_GATE_X, HIGH_GATE_X)]
    for left, right in zip(stack, stack[1:]):
        li(cell, [(columns(left)[1], JUMPER_Y), (columns(right)[0], JUMPER_Y)])
    to_vss(cell, columns(stack[2])[1], stack[2])

    # parallel pfets: wlen wide because it closes the row, the predecoded inputs narrow
    p_wlen = pfet(cell, WLEN_GATE_X, 0.84)
    p_low = pfet(cell, LOW_GATE_X, 0.42)
    p_high = pfet(cell, HIGH_GATE_X, 0.42)
    output = columns(stack[0])[0]
    across(cell, output)
    to_vdd(cell, columns(p_wlen)[1], p_wlen)
    to_vdd(cell, columns(p_low)[0], p_low)
    to_vdd(cell, columns(p_high)[1], p_high)
    strap_contact(cell, output, p_wlen)
    strap_contact(cell, columns(p_low)[1], p_low)
    strap_contact(cell, columns(p_high)[0], p_high)

    # wlen pad jogs right, off the output column, onto the wlen spine
    gate_bar(cell, WLEN_GATE_X - 0.075, WLEN_X)
    gap_contact(cell, WLEN_X, "met2")
    gap_contact(cell, LOW_GATE_X)
    gap_contact(cell, HIGH_GATE_X)

    # wordline driver 3/1.5: four 0.75 pfets over two 0.75 nfets
    outputs, pad = inverter(cell, snap(WL_DRIVER_X + 1.5 * PITCH_GATE), 0.75, 0.75, 2, 4)
    metal(cell, "met1", [(output, STRAP_Y), (pad, STRAP_Y), (pad, GAP_Y)])
    for x in outputs:
        mcon(cell, x, WORDLINE_Y)
    rect(cell, "met1", outputs[0] - 0.13, WORDLINE_Y - 0.165, WIDTH, WORDLINE_Y + 0.165)
    return cell


def draw_address_inverter(layout):
    """1.68/0.84 inverter; the top cell runs its input pad and output to the address lines."""
    cell = layout.create_cell("sram_rowdec_address")
    outputs, pad = inverter(cell, INVERTER_X, 0.42, 0.84, 2, 2)
    mcon(cell, outputs[0], ADDRESS_OUT_Y)
    return cell


def draw_predecode(layout):
    """NAND2 and its 4/2 line driver. Input A (the even address bit) is at the output end of
    the stack, B at vss. Each input is two 0.84 nfets under four 0.5 pfets."""
    cell = layout.create_cell("sram_rowdec_predecode")
    groups = []
    for x in (GROUP_A_X, GROUP_B_X):
        p = pfet(cell, x, 0.5, 4)
        n = nfet(cell, x, 0.84, 2)
        gates = [snap(box.center().x) for box in p.gates]
        gate_bar(cell, gates[0] - 0.075, gates[-1] + 0.075)
        groups.append((p, n))
        for column in columns(p)[0::2]:
            to_vdd(cell, column, p)
    (p_a, n_a), (p_b, n_b) = groups

    # A: out | s | out, B: s | vss | s, stack node joined on met1
    out_a = columns(n_a)[0::2]
    for x in out_a:
        across(cell, x)
    to_vss(cell, columns(n_b)[1], n_b)
    stack_columns = [columns(n_a)[1]] + columns(n_b)[0::2]
    for x in stack_columns:
        mcon(cell, x, STACK_Y)
    metal(cell, "met1", [(stack_columns[0], STACK_Y), (stack_columns[-1], STACK_Y)])
    gap_contact(cell, GROUP_A_X)
    gap_contact(cell, GROUP_B_X, "met3")

    # line driver 4/2: five 0.8 pfets over two 1.0 nfets
    outputs, pad = inverter(cell, snap(DRIVER_X + 2 * PITCH_GATE), 1.0, 0.8, 2, 5)
    outs = [columns(p_a)[1], columns(p_a)[3], columns(p_b)[1], columns(p_b)[3]]
    for x in outs:
        mcon(cell, x, STRAP_Y)
    metal(cell, "met1", [(outs[0], STRAP_Y), (pad, STRAP_Y), (pad, GAP_Y)])
    for x in outputs:
        mcon(cell, x, PREDECODE_OUT_Y)
    metal(cell, "met1", [(outputs[0], PREDECODE_OUT_Y), (outputs[-1], PREDECODE_OUT_Y)])
    return cell, outputs[0]


def row_transform(row):
    if row % 2 == 0:
        return db.DTrans(db.DVector(0, row * ROW_HEIGHT))
    return db.DTrans(db.DTrans.M0, db.DVector(0, (row + 1) * ROW_HEIGHT))


def row_y(row, y):
    return row * ROW_HEIGHT + y if row % 2 == 0 else (row + 1) * ROW_HEIGHT - y


def stub(cell, x_from, x_to, y, top="met1", y_to=None):
    """met1 (or met3) from a pad to a met2 line, with the via down onto the line. A met3 stub
    drops to y_to first, to keep its via clear of the met1 stub's in the same row."""
    if top == "met3":
        metal(cell, "met3", [(x_from, y), (x_from, y_to), (x_to, y_to)], MET3_WIDTH)
        via2(cell, x_to, y_to)
    else:
        # as tall as the via pad, so that a short stub leaves no notch between the pads
        metal(cell, "met1", [(x_from, y), (x_to, y)], VIA_PAD[0])
        via1(cell, x_to, y, vertical=False)


def draw(layout):
    top = layout.create_cell("sram_rowdec")
    frame = draw_frame(layout)
    gate = draw_row_gate(layout)
    address = draw_address_inverter(layout)
    predecode, predecode_out = draw_predecode(layout)
    for row in range(ROWS):
        for cell in (frame, gate):
            top.insert(db.DCellInstArray(cell.cell_index(), row_transform(row)))

    # address inverters in rows 0 to 3
    pad = snap(INVERTER_X - PITCH_GATE / 2 - 0.35)
    for bit in range(4):
        top.insert(db.DCellInstArray(address.cell_index(), row_transform(bit)))
        stub(top, pad, ADDRESS_LINES[f"a{bit}"], row_y(bit, GAP_Y))
        stub(top, INVERTER_X, ADDRESS_LINES[f"a{bit}_n"], row_y(bit, ADDRESS_OUT_Y))

    # predecode: low lines from a1 a0 in rows 4 to 7, high lines from a3 a2 in rows 8 to 11
    for index in range(8):
        row = 4 + index
        top.insert(db.DCellInstArray(predecode.cell_index(), row_transform(row)))
        code = index % 4
        even, odd = (0, 1) if index < 4 else (2, 3)
        first = f"a{even}" if code & 1 else f"a{even}_n"
        second = f"a{odd}" if code & 2 else f"a{odd}_n"
        stub(top, GROUP_A_X, ADDRESS_LINES[first], row_y(row, GAP_Y))
        stub(top, GROUP_B_X, ADDRESS_LINES[second], row_y(row, GAP_Y), "met3",
             row_y(row, SECOND_INPUT_Y))
        line = (LOW_LINES if index < 4 else HIGH_LINES)[code]
        stub(top, predecode_out, line, row_y(row, PREDECODE_OUT_Y))

    # row gates to their predecode lines
    for row in range(ROWS):
        y = row_y(row, GAP_Y)
        stub(top, LOW_GATE_X, LOW_LINES[row % 4], y)
        stub(top, HIGH_GATE_X, HIGH_LINES[row // 4], y)

    # met2 lines and supply straps
    bottom, ceiling = 0.3, HEIGHT - 0.3
    address_top = 12 * ROW_HEIGHT - 0.3
    for x in ADDRESS_LINES.values():
        vline(top, "met2", x, bottom, address_top, MET2_WIDTH)
    for x in [WLEN_X] + LOW_LINES + HIGH_LINES:
        vline(top, "met2", x, bottom, ceiling, MET2_WIDTH)
    for (left, right), net in ((VSS_STRAP, 0), (VDD_STRAP, 1)):
        rect(top, "met2", left, 0.0, right, HEIGHT)
        for boundary in range(net, ROWS + 1, 2):
            via1(top, (left + right) / 2, boundary * ROW_HEIGHT, vertical=False)

    # ports
    for bit in range(4):
        label(top, "met2", f"a{bit}", ADDRESS_LINES[f"a{bit}"], bottom + 0.1)
    label(top, "met2", "wlen", WLEN_X, bottom + 0.1)
    for row in range(ROWS):
        label(top, "met1", f"wl{row}", WIDTH - 0.2, wordline_y(row))
    label(top, "met1", "vss", 0.2, 0.0)
    label(top, "met1", "vdd", 0.2, ROW_HEIGHT)
    return top


if __name__ == "__main__":
    write_cell(draw, __doc__)
