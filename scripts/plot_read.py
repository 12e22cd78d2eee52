#!/usr/bin/env python3
"""Plots one user read of a read-bench run: python3 scripts/plot_read.py RUN_FOLDER OUT.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sram import rawfile, waves  # noqa: E402

CYCLE = 7           # read of word 3 after a read of word 6 in tests/cases/read.seq
TRACES = [("clk", "clk"), ("tick", "tick"), ("xcore.wlen", "wlen"), ("xcore.wl3", "wl3"),
          ("xcore.sae", "sae"), ("xcore.bl0", "bl0"), ("xcore.blb0", "blb0"), ("dout0", "dout0")]


def main(folder, target):
    data = rawfile.read(Path(folder) / "read.raw")
    time = rawfile.vector(data, "time")
    vdd = rawfile.vector(data, "clk").max()
    edge = waves.crossings(time, rawfile.vector(data, "clk"), vdd / 2, "rise")[CYCLE]
    keep = (time >= edge - 0.5e-9) & (time <= edge + 5e-9)

    figure, axes = plt.subplots(len(TRACES), 1, sharex=True, figsize=(6, 7))
    for axis, (node, label) in zip(axes, TRACES):
        axis.plot((time[keep] - edge) * 1e9, rawfile.vector(data, node)[keep], linewidth=1)
        axis.set_ylabel(label, rotation=0, labelpad=18)
        axis.set_ylim(-0.1, vdd + 0.1)
        axis.set_yticks([])
    axes[-1].set_xlabel("time from the clock edge (ns)")
    figure.suptitle("user read of word 3 after word 6, tt_27C_1v80, schematic")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
