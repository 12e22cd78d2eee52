#!/usr/bin/env python3
"""Layout of sram_ctrl_buf, one row of the column's periphery."""


from layout_kit import *

# device sizes, as in cells/sram_ctrl_buf.sp (the last stage in two fingers)
MID_N = 0.75
MID_P = 1.5
OUT_N = 3.0
OUT_P = 6.0
OUT_FINGERS = 2

MID_X = 1.2
OUT_X = 3.0


def draw(layout):
    cell = layout.create_cell("sram_ctrl_buf")
    finger_n, finger_p = OUT_N / OUT_FINGERS, OUT_P / OUT_FINGERS
    row = Row(cell, 0.0, finger_n, finger_p, p_up=True)
    row.frame()

    # first stage, input pad on the left
    mid, in_pad = inverter(row, MID_X, MID_N, MID_P, row.n_level)

    # last stage: sources on the middle column, out on the outer ones
    row.pfet(OUT_X, finger_p, fingers=OUT_FINGERS)
    row.nfet(OUT_X, finger_n, fingers=OUT_FINGERS)
    row.to_vdd(OUT_X)
    row.to_vss(OUT_X)
    outer = (snap(OUT_X - 0.43), snap(OUT_X + 0.43))
    for x in outer:
        row.output(x)
    li(cell, [(outer[0], row.n_level), (outer[1], row.n_level)])
    for x in (OUT_X - 0.215, OUT_X + 0.215):
        vline(cell, "poly", x, row.n_edge, row.p_edge, 0.15)
    rect(cell, "poly", OUT_X - 0.29, row.p_level - 0.135, OUT_X + 0.29, row.p_level + 0.135)
    poly_contact(cell, OUT_X, row.p_level)

    # mid across to the last stage's gates on met1
    mcon(cell, mid, row.p_level)
    mcon(cell, OUT_X, row.p_level, vertical=False)
    metal(cell, "met1", [(mid, row.p_level), (OUT_X, row.p_level)], 0.26)

    # in from the left edge, out to the right edge, both on met1
    left = EDGE_CLEARANCE["met1"] + 0.13
    right = PITCH - left
    mcon(cell, in_pad, row.n_level, vertical=False)
    metal(cell, "met1", [(left, row.n_level), (in_pad, row.n_level)], 0.26)
    out_y = row.n_y(finger_n)
    mcon(cell, outer[1], out_y)
    metal(cell, "met1", [(outer[1], out_y), (right, out_y)], 0.26)

    label(cell, "met1", "in", left, row.n_level)
    label(cell, "met1", "out", right, out_y)
    label(cell, "met1", "vdd", left, row.vdd)
    label(cell, "met1", "vss", left, row.vss)
    return cell


if __name__ == "__main__":
    write_cell(draw, __doc__)
