#!/usr/bin/env python3
"""Types out cells/sram16x16_core.sp, the structural netlist of the macro's core: devices only, since its
wiring comes from the assembled layout's extraction."""

import sys
from pathlib import Path

BITS = 16
WORDS = 16

BUFFERED = ["wb", "inv", "load_dout", "load_flip"]
INPUTS = ["tick", "row0", "row1", "row2", "row3"]
TICK_DELAY = 3


def netlist():
    wordlines = " ".join(f"wl{row}" for row in range(WORDS))
    ports = ["tick", "row0", "row1", "row2", "row3", "rd", "wr"] + BUFFERED
    ports += [f"wdata{bit}" for bit in range(BITS)] + [f"dout{bit}" for bit in range(BITS)]
    ports += ["vdd", "vss"]

    tick = [f"tick_late{stage}" for stage in range(1, TICK_DELAY + 1)]
    lines = [
        "* sram16x16_core: typed out by scripts/gen_core.py, do not edit by hand",
        f".subckt sram16x16_core {' '.join(ports)}",
        "",
        "* input buffers, and three tick delay stages that cover the decoder's buffer and predecode",
    ]
    lines += [f"xin_{name} {name} {name}_b vdd vss sram_ctrl_buf" for name in INPUTS]
    chain = ["tick_b"] + tick
    lines += [f"x{net} {source} {net} vdd vss sram_ctrl_buf" for source, net in zip(chain, tick)]
    lines += [
        "",
        "* timing, decoder, replica",
        f"xtiming {chain[-1]} rd wr sae pre_n wlen wen rwl vdd vss sram_timing",
        f"xrowdec row0_b row1_b row2_b row3_b wlen {wordlines} vdd vss sram_rowdec",
        "xreplica rwl pre_n sae vdd vss sram_replica",
        "",
        "* control buffers",
    ]
    lines += [f"xbuf_{name} {name} {name}_b vdd vss sram_ctrl_buf" for name in BUFFERED]
    lines += ["", "* columns"]
    for bit in range(BITS):
        lines.append(f"xcol{bit} {wordlines} bl{bit} blb{bit} pre_n wen wb_b wdata{bit} sae inv_b "
                     f"load_dout_b load_flip_b dout{bit} vdd vss sram_column")
    lines += [".ends sram16x16_core", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "cells/sram16x16_core.sp")
    target.write_text(netlist())
