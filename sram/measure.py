"""Figures of the whole-macro benches, from the raw file that each deck writes.

Run by signoff after the deck, from the project root, as
`python3 -m sram.measure BENCH`; the run folder is $SIGNOFF_DIR and the
supply $SIGNOFF_VDD. Every figure is printed as `name = value`.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import rawfile, sequence, snm, waves
from .flipmodel import MASK, WORDS, FlipModel

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
SAMPLE_NS = 18.0          # dout and done are read this long after the clock edge
ACCESS_WINDOW_NS = 10.0   # control and stage crossings are looked for in this window


class MeasureError(RuntimeError):
    pass


def bits(word):
    return [(word >> bit) & 1 for bit in range(16)]


class Run:
    """One simulated sequence: its waveforms, clock edges and reference."""

    def __init__(self, raw_path, case_path, vdd):
        self.vdd = vdd
        self.half = vdd / 2
        self.waves = rawfile.read(raw_path)
        self.time = rawfile.vector(self.waves, "time")
        self.cycles = sequence.load(case_path)
        self.edges = waves.crossings(self.time, self.node("clk"), self.half, "rise")
        if len(self.edges) < len(self.cycles):
            raise MeasureError(f"{len(self.edges)} clock edges simulated, {len(self.cycles)} cycles in the case")
        if self.time[-1] < self.edges[len(self.cycles) - 1] + SAMPLE_NS * 1e-9:
            raise MeasureError("the simulation stops before the last cycle is sampled")
        self.accesses = []
        model = FlipModel()
        for cycle in self.cycles:
            self.accesses.append(model.step(cycle.en, cycle.we, cycle.addr, cycle.din, cycle.test))
        self.model = model

    def node(self, name):
        return rawfile.vector(self.waves, name)

    def window(self, index, length_ns=None):
        start = self.edges[index]
        stop = start + (length_ns if length_ns else sequence.PERIOD_NS) * 1e-9
        return start, stop

    def word_at(self, prefix, at):
        """Digital word from nodes prefix0..prefix15 sampled at a time; None if any bit is mid-rail."""
        word = 0
        for bit in range(16):
            value = waves.sample(self.time, self.node(f"{prefix}{bit}"), at)
            if abs(value - self.half) < 0.25 * self.vdd:
                return None
            word |= int(value > self.half) << bit
        return word

    def level_at(self, name, at):
        value = waves.sample(self.time, self.node(name), at)
        if abs(value - self.half) < 0.25 * self.vdd:
            return None
        return int(value > self.half)


def expected_reads(run):
    """Expected dout of each user read: the last word written in normal mode, or the case's own expectation."""
    written = [None] * WORDS
    expected = {}
    for index, (cycle, access) in enumerate(zip(run.cycles, run.accesses)):
        if cycle.en and cycle.we:
            written[cycle.addr] = cycle.din
        elif cycle.en:
            if cycle.expect is not None:
                expected[index] = cycle.expect
            elif cycle.test:
                expected[index] = access.dout
            else:
                expected[index] = written[cycle.addr]
            if expected[index] is None:
                raise MeasureError(f"case line {cycle.line}: read of a word that holds nothing known")
    return expected


def read_errors(run):
    """Wrong bits at the end of every cycle: a user read must give its word, and dout must hold it after."""
    expected = expected_reads(run)
    errors, held = 0, None
    wrong_cycles = []
    for index in range(len(run.cycles)):
        if index in expected:
            held = expected[index]
        if held is None:
            continue
        word = run.word_at("dout", run.edges[index] + SAMPLE_NS * 1e-9)
        if word is None:
            errors += 16
            wrong_cycles.append(index)
        elif word != held:
            errors += bin(word ^ held).count("1")
            wrong_cycles.append(index)
    return errors, wrong_cycles


def done_errors(run):
    errors = 0
    for index, cycle in enumerate(run.cycles):
        if cycle.expect_done and run.level_at("done", run.edges[index] + SAMPLE_NS * 1e-9) != 1:
            errors += 1
    return errors


def dout_crossings(run):
    """Crossings that should not be there, and the access time of each user read.

    A user read may move each dout bit once, towards its new value; every other
    cycle must leave dout alone.
    """
    expected = expected_reads(run)
    extra, access = 0, {}
    held = None
    for index in range(len(run.cycles)):
        start, stop = run.window(index)
        new = expected.get(index, held)
        last = None
        for bit in range(16):
            times = waves.crossings(run.time, run.node(f"dout{bit}"), run.half, "both", start, stop)
            if held is None:
                # dout is not known before the first read, which may move it once
                changes = index in expected
                extra += max(0, len(times) - 1) if index in expected else 0
            else:
                changes = ((held ^ new) >> bit) & 1 if index in expected else 0
                extra += abs(len(times) - changes)
            if len(times) and changes:
                last = times[-1] if last is None else max(last, times[-1])
        if index in expected and last is not None:
            access[index] = last
        held = new
    return extra, access


def bitline_split(run):
    """Least |bl - blb| over columns at every rising sae."""
    rises = waves.crossings(run.time, run.node("xcore.sae"), run.half, "rise")
    reads = [i for i, a in enumerate(run.accesses) if a.kind in ("read", "flip_read")]
    if len(rises) < len(reads):
        raise MeasureError(f"{len(rises)} sense enables for {len(reads)} reads")
    least = None
    for at in rises:
        for column in range(16):
            split = abs(waves.sample(run.time, run.node(f"xcore.bl{column}"), at)
                        - waves.sample(run.time, run.node(f"xcore.blb{column}"), at))
            least = split if least is None else min(least, split)
    return least


def first_after(run, name, start, stop, edge="rise"):
    times = waves.crossings(run.time, run.node(name), run.half, edge, start, stop)
    if not len(times):
        raise MeasureError(f"{name} has no {edge} between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return times[0]


def stage_times(run):
    """Worst of each stage over the user reads, and the least control-to-wlen margin over all accesses."""
    stages = {"t_clk_tick_ns": [], "t_tick_wlen_ns": [], "t_wlen_wl_ns": [],
              "t_wl_sae_ns": [], "t_sae_dout_ns": []}
    margins = []
    controls = ["row0", "row1", "row2", "row3", "rd", "wr"]
    _, access = dout_crossings(run)
    for index, item in enumerate(run.accesses):
        if item.kind == "none":
            continue
        start, stop = run.window(index, ACCESS_WINDOW_NS)
        tick = first_after(run, "tick", start, stop, "both")
        wlen = first_after(run, "xcore.wlen", tick, stop)
        settled = [t for name in controls
                   for t in waves.crossings(run.time, run.node(name), run.half, "both", start, wlen + 1e-9)]
        if settled:
            margins.append(wlen - max(settled))
        if item.kind != "read":
            continue
        wordline = first_after(run, f"xcore.wl{item.row}", wlen, stop)
        sae = first_after(run, "xcore.sae", wordline, stop)
        stages["t_clk_tick_ns"].append(tick - start)
        stages["t_tick_wlen_ns"].append(wlen - tick)
        stages["t_wlen_wl_ns"].append(wordline - wlen)
        stages["t_wl_sae_ns"].append(sae - wordline)
        if index in access:
            stages["t_sae_dout_ns"].append(access[index] - sae)
    worst = {name: max(values) * 1e9 for name, values in stages.items() if values}
    if not margins:
        raise MeasureError("no control edge found before any wlen")
    return worst, min(margins) * 1e9


def stored_errors(run, path):
    """Cells whose stored bit differs from the reference at the end of the run."""
    expected = run.model.stored
    seen = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: expected 'column row volts'")
        try:
            seen[(int(fields[0]), int(fields[1]))] = float(fields[2])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: garbled line") from error
    errors = 0
    for row in range(WORDS):
        if expected[row] is None:
            raise MeasureError(f"word {row} holds nothing known at the end of the case")
        for column in range(16):
            if (column, row) not in seen:
                raise MeasureError(f"{path}: cell {column},{row} missing")
            volts = seen[(column, row)]
            bit = (expected[row] >> column) & 1
            if abs(volts - run.half) < 0.25 * run.vdd or int(volts > run.half) != bit:
                errors += 1
    return errors


def environment():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    return Path(folder), float(vdd)


def bench_read(folder, vdd):
    run = Run(folder / "read.raw", CASES / "read.seq", vdd)
    errors, wrong = read_errors(run)
    extra, access = dout_crossings(run)
    stages, margin = stage_times(run)
    figures = {"read_errors": errors, "dout_extra_crossings": extra,
               "bl_split_mv": bitline_split(run) * 1e3, "ctrl_wlen_margin_ns": margin}
    figures.update(stages)
    if errors == 0:
        if not access:
            raise MeasureError("no dout crossing in any user read")
        figures["t_access_ns"] = max(last - run.edges[index] for index, last in access.items()) * 1e9
    else:
        print(f"note: wrong reads in cycles {wrong}, so no access time is given", file=sys.stderr)
    return figures


def bench_sweep(folder, vdd, name):
    run = Run(folder / f"{name}.raw", CASES / f"{name}.seq", vdd)
    wrong_reads, _ = read_errors(run)
    wrong_cells = stored_errors(run, folder / "stored.txt")
    figures = {"read_bit_errors": wrong_reads, "stored_bit_errors": wrong_cells}
    total = wrong_reads + wrong_cells
    if name == "test_sweep":
        figures["done_errors"] = done_errors(run)
        total += figures["done_errors"]
    figures["bit_errors"] = total
    return figures


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m sram.measure read|sweep|test_sweep|snm")
    folder, vdd = environment()
    bench = argv[1]
    if bench == "read":
        figures = bench_read(folder, vdd)
    elif bench in ("sweep", "test_sweep"):
        figures = bench_sweep(folder, vdd, bench)
    elif bench == "snm":
        figures = snm.figures(folder)
    else:
        sys.exit(f"unknown bench {bench}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
