#!/usr/bin/env python3
"""Layout of sram_replica: replica column, wordline load column, replica wordline driver and sae driver."""

import argparse
import math
import pathlib

import klayout.db as db

from layout_kit import *

# sizes, w in um at l = 0.15, as in cells/sram_replica.sp
ACTIVE_CELLS = 8
GATE_P_RWL = 0.84
GATE_P_TIED = 0.42
GATE_N = 1.2
LINE_P, LINE_N = 3.0, 1.5
DETECT_P, DETECT_N = 2.0, 0.42
SAE_N_P, SAE_N_N = 3.0, 6.0
SAE_P, SAE_N = 24.0, 8.0

# widest finger; a wider device is split into equal fingers
FINGER_MAX = 3.0

LOAD_ROWS = ROWS - ACTIVE_CELLS
LOAD_X = PITCH
TRUNK_X = 3.815
DETECT_X = 2.015
SAE_N_X = 3.815
PERIPHERY_TOP = -1.1
NWELL_SPACING = 1.27
IMPLANT_SPACING = 0.38
ROW_GAP = 1.2
ROW_OUTER = 1.2


def fingers_for(*widths):
    return max(1, math.ceil(max(widths) / FINGER_MAX - 1e-9))


def finger_width(width, fingers):
    each = snap(width / fingers)
    assert abs(each * fingers - width) < 1e-6, f"{width} um does not split into {fingers} fingers on the grid"
    return each


# bitcell variants

def find_box(cell, name, test):
    found = [shape for shape in cell.shapes(layer(cell.layout(), name)).each()
             if shape.is_box() and test(shape.dbox)]
    assert len(found) == 1, f"{len(found)} {name} boxes matched"
    return found[0]


def near(a, b):
    return abs(a - b) < 1e-6


def draw_cells(layout):
    """The array's bitcell with its left gate on vdd, so q stays low: one with its own wordline
    and one with the wordline on vss."""
    bitcell = draw_bitcell(layout)
    forced = layout.create_cell("sram_replica_cell")
    forced.copy_shapes(bitcell)
    layout.delete_cell(bitcell.cell_index())

    # left gate from qb to vdd
    wire = find_box(forced, "li1", lambda box: near(box.left, GATE_CONTACT_X)
                    and near(box.center().y, QB_WIRE_Y) and box.width() > 1.0)
    wire.delete()
    vdd_x = INVERTER_X + CONTACT_OFFSET + PULL_UP[1] / 2
    vline(forced, "li1", vdd_x, QB_WIRE_Y - LI_WIDTH / 2, PULL_UP_Y, LI_WIDTH)

    # The wordline stops short of both side edges, a full spacing short of the left one, which
    # meets the wordlines of the array's last column.
    rail = find_box(forced, "met1", lambda box: near(box.center().y, WORDLINE_Y) and near(box.width(), PITCH))
    rail.delete()
    clearance = EDGE_CLEARANCE["met1"]
    rect(forced, "met1", 2 * clearance, WORDLINE_Y - 0.165, PITCH - clearance, WORDLINE_Y + 0.165)

    # held off: wordline to the vss rail
    held = layout.create_cell("sram_replica_cell_off")
    held.copy_shapes(forced)
    vline(held, "met1", PITCH / 2, 0.0, WORDLINE_Y, 0.26)
    return forced, held


def place_rows(top, x, rows, pick):
    """Rows as in the array: odd rows mirrored about their top edge, so neighbours share rails."""
    for row in range(rows):
        if row % 2 == 0:
            transform = db.DTrans(db.DVector(x, PRECHARGE_HEIGHT + row * ROW_HEIGHT))
        else:
            transform = db.DTrans(db.DTrans.M0, db.DVector(x, PRECHARGE_HEIGHT + (row + 1) * ROW_HEIGHT))
        top.insert(db.DCellInstArray(pick(row).cell_index(), transform))


def column_straps(top, x, bottom, rows):
    """Bitlines and supply straps of one column of rows, from bottom to the top of its rows."""
    end = PRECHARGE_HEIGHT + rows * ROW_HEIGHT
    for bitline in (BL_X, BLB_X):
        rect(top, "met2", x + bitline - BITLINE_WIDTH / 2, PRECHARGE_HEIGHT, x + bitline + BITLINE_WIDTH / 2, end)
    for left, right in VSS_STRAPS:
        rect(top, "met2", x + left, bottom, x + right, end + RAIL_HALF)
    rect(top, "met2", x + VDD_STRAP[0], bottom, x + VDD_STRAP[1], end - ROW_HEIGHT)


# periphery

def periphery_row(cell, top, p_up):
    """Row under the precharge or the load column. Both share their rails across the two
    columns, so both take the widest fingers of any device in them."""
    devices = [(DETECT_N, DETECT_P), (SAE_N_N, SAE_N_P), (LINE_N, LINE_P), (GATE_N, GATE_P_RWL)]
    wn = max(finger_width(n, fingers_for(n, p)) for n, p in devices)
    wp = max(finger_width(p, fingers_for(n, p)) for n, p in devices)
    return Row(cell, top, wn, wp, p_up=p_up, gap=ROW_GAP, outer=ROW_OUTER)


def inverter(row, x, wn, wp, pad_level, join_level, pad_right=False):
    """Inverter whose fingers share one gate bar at pad_level, with the input pad on the end
    column and the outputs joined on li1 at join_level. Returns the output columns and the pad."""
    fingers = fingers_for(wn, wp)
    n = row.nfet(x, finger_width(wn, fingers), fingers=fingers)
    p = row.pfet(x, finger_width(wp, fingers), fingers=fingers)
    columns = [column_x(n, index) for index in range(fingers + 1)]
    parity = fingers % 2 if pad_right else 0
    rails = [c for index, c in enumerate(columns) if index % 2 == parity]
    outputs = [c for index, c in enumerate(columns) if index % 2 != parity]
    for column in rails:
        row.to_vdd(column)
        row.to_vss(column)
    for column in outputs:
        row.output(column)
    gates = [snap(box.center().x) for box in p.gates]
    for gate in gates:
        vline(row.cell, "poly", gate, row.n_edge, row.p_edge, 0.15)
    pad = columns[-1] if pad_right else columns[0]
    hline(row.cell, "poly", min(gates + [pad]), max(gates + [pad]), pad_level, 0.27)
    poly_contact(row.cell, pad, pad_level)
    if len(outputs) > 1:
        li(row.cell, [(outputs[0], join_level), (outputs[-1], join_level)])
    return outputs, pad


def draw_sense(layout, sae_y):
    """Detector, sae_n inverter and sae driver in the replica column below the precharge."""
    cell = layout.create_cell("sram_replica_sense")

    # detector on rbl, clear of the well's setback from the left edge
    upper = periphery_row(cell, PERIPHERY_TOP, p_up=True)
    upper.frame()
    (detect,), pad = inverter(upper, DETECT_X, DETECT_N, DETECT_P, upper.p_level, upper.p_level)
    via_stack(cell, pad, upper.p_level, "li1", "met2", vertical=False)
    vline(cell, "met2", BL_X, 0.0, upper.p_level, BITLINE_WIDTH)
    hline(cell, "met2", BL_X, pad, upper.p_level, 0.26)

    # sae_n
    (sae_n,), pad = inverter(upper, SAE_N_X, SAE_N_N, SAE_N_P, upper.n_level, upper.n_level)
    li(cell, [(detect, upper.n_level), (pad, upper.n_level)])
    via_stack(cell, sae_n, upper.centre, "li1", "met2")

    # sae driver, its fingers growing to the left from the right strap
    fingers = fingers_for(SAE_N, SAE_P)
    lower = Row(cell, upper.vss, finger_width(SAE_N, fingers), finger_width(SAE_P, fingers),
                p_up=False, gap=ROW_GAP, outer=ROW_OUTER)
    lower.frame(rails=("vdd",))
    right = VSS_STRAPS[1][0] - 0.36 - CUT / 2 - DIFF_ENCLOSURE
    x = snap(right - fingers * (2 * CONTACT_OFFSET + 0.15) / 2)
    outputs, pad = inverter(lower, x, SAE_N, SAE_P, lower.p_level, lower.n_level, pad_right=True)
    via_stack(cell, pad, lower.p_level, "li1", "met2", vertical=False)
    metal(cell, "met2", [(sae_n, upper.centre), (sae_n, lower.p_level), (pad, lower.p_level)])

    # sae out on the columns' met3 line
    out_y = lower.n_y(lower.wn)
    via_stack(cell, outputs[-1], out_y, "li1", "met3")

    # supply straps
    bottom = lower.vdd
    for left, right in VSS_STRAPS:
        rect(cell, "met2", left, bottom, right, 0.0)
    rect(cell, "met2", VDD_STRAP[0], bottom, VDD_STRAP[1], 0.0)
    clear_left_edge(cell, -0.3)

    rect(cell, "met1", 0.0, -VDD_RAIL_HALF, PITCH, 0.0)
    metal(cell, "met3", [(outputs[-1], out_y), (outputs[-1], sae_y), (0.15, sae_y)], 0.3)
    return cell


def clear_left_edge(cell, below):
    """Keep every layer below y = below a full spacing from the left edge, where the column's
    periphery has its rails, wells and implants at other heights. The vss vias and tap contacts
    in that strip go."""
    layout = cell.layout()
    dbu = layout.dbu
    ntap_edge = NWELL_SPACING + NWELL_ENCLOSURE
    spacing = {"li1": 2 * EDGE_CLEARANCE["li1"], "met1": 2 * EDGE_CLEARANCE["met1"], "npc": 0.27,
               "nsdm": IMPLANT_SPACING, "psdm": IMPLANT_SPACING, "nwell": NWELL_SPACING, "tap": ntap_edge}
    for name, distance in spacing.items():
        index = layer(layout, name)
        region = db.Region(cell.shapes(index))
        strip = db.Region(db.DBox(-1.0, -1000.0, distance, below).to_itype(dbu))
        cell.shapes(index).clear()
        cell.shapes(index).insert((region - strip).merged())
    for name, limit in (("via", 0.4), ("licon", ntap_edge + TAP_ENCLOSURE + CUT / 2)):
        shapes = cell.shapes(layer(layout, name))
        for shape in list(shapes.each()):
            if shape.dbox.center().x < limit and shape.dbox.top < below:
                shape.delete()


def draw_driver(layout):
    """Replica wordline driver: the NAND3 and inverter of one decoder row, rwl in the wlen
    position and both predecode inputs tied high."""
    cell = layout.create_cell("sram_replica_driver")
    row = periphery_row(cell, PERIPHERY_TOP, p_up=True)
    row.frame()
    c = row.centre

    # NAND3 stack
    stack = row.nfet(1.3, GATE_N, fingers=3, contacted=[True, False, False, True])
    out_x, vss_x = column_x(stack, 0), column_x(stack, 3)
    rwl_gate, *tied_gates = [snap(box.center().x) for box in stack.gates]
    row.to_vss(vss_x)
    row.output(out_x)

    # rwl pull-up
    pull_up = row.pfet(rwl_gate, GATE_P_RWL)
    vdd_x = column_x(pull_up, 1)
    row.to_vdd(vdd_x)
    vline(cell, "poly", rwl_gate, row.n_edge, row.p_edge, 0.15)
    rwl_pad = snap(rwl_gate - 0.14)
    row.outer_gate(rwl_gate, "pfet", GATE_P_RWL, pad_x=rwl_pad)
    via_stack(cell, rwl_pad, row.p_pad, "li1", "met2")

    # tied stack gates to vdd
    bar_y = snap(c - 0.25)
    for x in tied_gates:
        vline(cell, "poly", x, row.n_edge, bar_y + 0.135, 0.15)
    hline(cell, "poly", tied_gates[0] - 0.075, tied_gates[-1] + 0.075, bar_y, 0.27)
    contact_x = snap((tied_gates[0] + tied_gates[-1]) / 2)
    poly_contact(cell, contact_x, bar_y)
    li(cell, [(contact_x, bar_y), (vdd_x, bar_y), (vdd_x, row.p_edge)])

    # tied pull-ups
    tied = row.pfet(2.2, GATE_P_TIED, fingers=2)
    for index in (0, 2):
        row.to_vdd(column_x(tied, index))
    tied_x = [snap(box.center().x) for box in tied.gates]
    tied_top = row.p_edge + GATE_P_TIED
    for x in tied_x:
        vline(cell, "poly", x, tied_top, row.p_pad, 0.15)
    hline(cell, "poly", tied_x[0] - 0.075, tied_x[-1] + 0.075, row.p_pad, 0.27)
    licon(cell, "poly", 2.2, row.p_pad, vertical=False)
    vline(cell, "li1", 2.2, row.p_pad, row.vdd, LI_WIDTH)

    # replica_wl_n to the line inverter
    lane = snap(row.p_y(GATE_P_TIED))
    for x in (out_x, 2.2):
        mcon(cell, x, lane)
    metal(cell, "met1", [(out_x, lane), (2.2, lane)], 0.26)
    (line,), pad = inverter(row, TRUNK_X - 0.215, LINE_N, LINE_P, row.n_level, row.n_level)
    li(cell, [(2.2, row.p_edge), (2.2, row.n_level), (pad, row.n_level)])
    via_stack(cell, line, c, "li1", "met3")
    return cell, row, (rwl_pad, row.p_pad), (line, c)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="build/gds/sram_replica.gds")
    arguments = parser.parse_args()

    layout = new_layout()
    top = layout.create_cell("sram_replica")
    forced, held = draw_cells(layout)

    # Replica column. Every cell keeps the array's pass gate and pull-down, orientation and row,
    # so its read current and leakage track the array's. The active cells take the top rows,
    # farthest from the detector like the worst row of a column and at the far end of
    # replica_wl like the last column of a row. The held-off cells leak into rbl as a column's
    # unselected cells do, and the column's own precharge gives rbl a column's wiring and pre_n
    # one more column's load.
    precharge = draw_precharge(layout)
    precharge.name = "sram_replica_precharge"
    top.insert(db.DCellInstArray(precharge.cell_index(), db.DTrans()))
    place_rows(top, 0.0, ROWS, lambda row: forced if row >= LOAD_ROWS else held)
    column_straps(top, 0.0, PRECHARGE_HEIGHT, ROWS)

    # Load column. Its cells complete the 32 access gates of a row, and their wordline rails with
    # the active rows' add up to 16 column widths, a real wordline's length. bl is tied to vss
    # and blb to vdd, the levels behind the pass gates, so the load cells draw no current.
    place_rows(top, LOAD_X, LOAD_ROWS, lambda row: forced)
    column_straps(top, LOAD_X, PERIPHERY_TOP, LOAD_ROWS)
    via1(top, LOAD_X + BL_X, PRECHARGE_HEIGHT)
    via1(top, LOAD_X + BLB_X, PRECHARGE_HEIGHT + ROW_HEIGHT)

    # periphery
    sense = draw_sense(layout, COLUMN_SAE_Y)
    top.insert(db.DCellInstArray(sense.cell_index(), db.DTrans()))
    driver, row, rwl, line = draw_driver(layout)
    top.insert(db.DCellInstArray(driver.cell_index(), db.DTrans(db.DVector(LOAD_X, 0.0))))
    for left, right in VSS_STRAPS:
        rect(top, "met2", LOAD_X + left, row.vss - 0.2, LOAD_X + right, PERIPHERY_TOP)

    # replica_wl trunk
    load_ys = [PRECHARGE_HEIGHT + wordline_y(r) for r in range(LOAD_ROWS)]
    active_ys = [PRECHARGE_HEIGHT + wordline_y(r) for r in range(LOAD_ROWS, ROWS)]
    trunk_x = LOAD_X + line[0]
    turn_y = active_ys[0]
    metal(top, "met3", [(trunk_x, line[1]), (trunk_x, turn_y), (TRUNK_X, turn_y), (TRUNK_X, active_ys[-1])], 0.3)
    for y in load_ys:
        via_stack(top, trunk_x, y, "met1", "met3")
    for y in active_ys:
        via_stack(top, TRUNK_X, y, "met1", "met3")

    # ports
    label(top, "met2", "rwl", LOAD_X + rwl[0], rwl[1])
    label(top, "met1", "pre_n", 0.3, PRE_N_Y)
    label(top, "met3", "sae", 0.3, COLUMN_SAE_Y)
    label(top, "met1", "vdd", 0.3, PRECHARGE_HEIGHT + ROW_HEIGHT)
    label(top, "met1", "vss", 0.3, PRECHARGE_HEIGHT)

    pathlib.Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(arguments.output)


if __name__ == "__main__":
    main()
