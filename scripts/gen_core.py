#!/usr/bin/env python3
"""Types out cells/sram16x16_core.sp, the structural netlist of the macro's core."""

import sys
from pathlib import Path

BITS = 16
WORDS = 16
COLUMN_UM = 6.0
FEED_UM = 20.0
WIRE_FF_PER_UM = 0.13

BUFFERED = ["wb", "inv", "load_dout", "load_flip"]
ACROSS = ["pre_n", "wen", "sae"] + [f"{name}_b" for name in BUFFERED]


def netlist():
    wordlines = " ".join(f"wl{row}" for row in range(WORDS))
    ports = ["tick", "row0", "row1", "row2", "row3", "rd", "wr"] + BUFFERED
    ports += [f"wdata{bit}" for bit in range(BITS)] + [f"dout{bit}" for bit in range(BITS)]
    ports += ["vdd", "vss"]
    feed_ff = FEED_UM * WIRE_FF_PER_UM

    lines = [
        "* sram16x16_core: typed out by scripts/gen_core.py, do not edit by hand",
        f".subckt sram16x16_core {' '.join(ports)}",
        "",
        "* timing, decoder, replica",
        "xtiming tick rd wr sae pre_n wlen wen rwl vdd vss sram_timing",
        f"xrowdec row0 row1 row2 row3 wlen {wordlines} vdd vss sram_rowdec",
        "xreplica rwl pre_n sae vdd vss sram_replica",
        "",
        "* control buffers",
    ]
    lines += [f"xbuf_{name} {name} {name}_b vdd vss sram_ctrl_buf" for name in BUFFERED]
    rwl_um = BITS * COLUMN_UM + FEED_UM
    lines += [
        "",
        f"* feeds between the blocks, {FEED_UM:.0f} um at {WIRE_FF_PER_UM} fF/um",
        "* Each drawn block carries its own wiring, the columns their crossing of every control,",
        "* so only the feeds from the timing block and buffers to the array and the decoder are",
        "* added here. Every estimated wire load scales with wire_scale, as the crossings ask.",
    ]
    lines += [f"Cw_{name} {name} vss {{{feed_ff:.1f}f*wire_scale}}" for name in ACROSS + ["wlen"]]
    lines += [
        f"* rwl crosses the array to the replica column beside its last column, {rwl_um:.0f} um",
        f"Cw_rwl rwl vss {{{rwl_um * WIRE_FF_PER_UM:.1f}f*wire_scale}}",
    ]
    lines += ["", "* columns"]
    for bit in range(BITS):
        lines.append(f"xcol{bit} {wordlines} bl{bit} blb{bit} pre_n wen wb_b wdata{bit} sae inv_b "
                     f"load_dout_b load_flip_b dout{bit} vdd vss sram_column")
    lines += [".ends sram16x16_core", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "cells/sram16x16_core.sp")
    target.write_text(netlist())
