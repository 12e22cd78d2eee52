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
        if any(cycle.reset for cycle in self.cycles):
            raise MeasureError("the cycle model does not follow a reset inside a case")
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


PREDECODE_LINES = [f"{group}{line}" for group in ("low", "high") for line in range(4)]


def existing_node(run, names, what):
    """The first of names that the run saved."""
    for name in names:
        try:
            run.node(name)
            return name
        except rawfile.RawFileError:
            continue
    raise MeasureError(f"{what} has none of {', '.join(names)}")


def settling(run, signal, start, stop):
    """Times at which a signal comes within 10 % of the rail it goes to."""
    return (list(waves.crossings(run.time, signal, 0.9 * run.vdd, "rise", start, stop))
            + list(waves.crossings(run.time, signal, 0.1 * run.vdd, "fall", start, stop)))


def decoder_node(run, name):
    """A node inside the decoder, as the core's schematic (xrowdec.low0) or extraction
    (xrowdec_low0) names it."""
    return existing_node(run, (f"xcore.xrowdec.{name}", f"xcore.xrowdec_{name}"), "the decoder")


ACCESSES = ("read", "write", "flip_read", "flip_write")


def least_margin(run, kinds, event, settled_times):
    """Least time from the last of settled_times(start, stop) to the first rise of event after
    tick, over the accesses of the kinds given; None when nothing settles in any of them."""
    least = None
    for index, item in enumerate(run.accesses):
        if item.kind not in kinds:
            continue
        start, stop = run.window(index, ACCESS_WINDOW_NS)
        tick = first_after(run, "tick", start, stop, "both")
        at = first_after(run, event, tick, stop)
        settled = settled_times(start, stop)
        if settled:
            margin = at - max(settled)
            least = margin if least is None else min(least, margin)
    return least


def decode_margin(run):
    """Least time from the decoder's predecode lines settling to wlen rising, over all accesses.

    The predecode lines are the decoder's outputs into its row gates, so this margin holds the
    controller's row outputs, their pin loads and the decoder's own delay from its pins. A line
    counts as settled within 10 % of the rail it goes to. An access whose row leaves every line
    where it was has no settling edge and is passed over.
    """
    lines = [run.node(decoder_node(run, name)) for name in PREDECODE_LINES]
    least = least_margin(run, ACCESSES, "xcore.wlen",
                         lambda start, stop: [t for line in lines for t in settling(run, line, start, stop)])
    if least is None:
        raise MeasureError("no predecode line settles in any access of the case")
    return least


DATA_PINS = [f"wdata{bit}" for bit in range(16)] + ["wb", "inv"]


def data_margin(run):
    """Least time from the core's data pins (wdata, wb and inv) settling to wen rising, over the
    writes. A pin counts as settled at its last vdd/2 crossing of the cycle."""
    pins = [run.node(name) for name in DATA_PINS]
    least = least_margin(run, ("write", "flip_write"), "xcore.wen",
                         lambda start, stop: [t for pin in pins for t in
                                              waves.crossings(run.time, pin, run.half, "both", start, stop)])
    if least is None:
        raise MeasureError("no data pin moves in any write of the case")
    return least


def column_node(run, column, schematic, extracted):
    """A node inside a column, as the schematic (xdout.open), the column's extraction (xdout_open)
    or the core's extraction (xcol3_xdout_open in the core) names it."""
    names = (f"xcore.xcol{column}.{schematic}", f"xcore.xcol{column}.{extracted}",
             f"xcore.xcol{column}_{extracted}")
    return existing_node(run, names, f"column {column}")


def latch_margin(run):
    """Least time from the inputs of a latch settling to that latch opening, over the reads.

    A user read opens the dout latch, which passes raw or raw_n by the word's polarity, so the
    later of the two counts. A flip read opens the flip latch, which takes raw alone. A signal
    counts as settled within 10 % of the rail it goes to. A read that leaves a column's raw where
    it was has no settling edge there and is passed over.
    """
    least = None
    for index, item in enumerate(run.accesses):
        if item.kind == "read":
            inputs, latch = ("raw", "raw_n"), ("xdout.open", "xdout_open")
        elif item.kind == "flip_read":
            inputs, latch = ("raw",), ("xwd.load", "xwd_load")
        else:
            continue
        start, stop = run.window(index, ACCESS_WINDOW_NS)
        for column in range(16):
            settled = [t for name in inputs
                       for t in settling(run, run.node(column_node(run, column, name, name)), start, stop)]
            if not settled:
                continue
            opened = first_after(run, column_node(run, column, *latch), start, stop)
            margin = opened - max(settled)
            least = margin if least is None else min(least, margin)
    if least is None:
        raise MeasureError("raw and raw_n settle in no read of the case")
    return least


def spans_above(time, signal, level, start, stop):
    """(begin, end) pairs inside [start, stop) during which signal is above level."""
    high = waves.sample(time, signal, start) > level
    begin = start if high else None
    spans = []
    for at in waves.crossings(time, signal, level, "both", start, stop):
        if high:
            spans.append((begin, at))
        else:
            begin = at
        high = not high
    if high:
        spans.append((begin, stop))
    return spans


def overlap(first, second):
    total = 0.0
    for begin, end in first:
        for other_begin, other_end in second:
            total += max(0.0, min(end, other_end) - max(begin, other_begin))
    return total


def write_ratios(run):
    """Least ratio of write window to flip time, over every write and every cell it flips.

    The window of a write is the time in its cycle during which the selected wordline and
    wen are both above vdd/2. The flip time of a cell is from the wordline's first rise
    through vdd/2 to the cell's q crossing vdd/2 towards its new bit for the last time in the
    cycle. A cell flips when q at the clock edge of the write lies on the other side of its
    new bit, and a flip write inverts every cell. Every cell of a written word must be on its
    new side SAMPLE_NS after the edge, with the same margin as a read of dout.

    The operating point at power-up can leave cells near vdd/2. Such a cell has no old state,
    so its first write is checked for the new bit but gives no flip time. Near vdd/2 before a
    later write it counts as a failed cell.

    Returns the least ratio (None if no cell flipped), the failed cells as (cycle, row,
    column) and the worst case as (cycle, row, column, window, flip time).
    """
    wen = run.node("xcore.wen")
    least, worst, failed = None, None, []
    written = set()
    for index, access in enumerate(run.accesses):
        if access.kind not in ("write", "flip_write"):
            continue
        start, stop = run.window(index)
        wordline = run.node(f"xcore.wl{access.row}")
        window = overlap(spans_above(run.time, wordline, run.half, start, stop),
                         spans_above(run.time, wen, run.half, start, stop))
        rises = waves.crossings(run.time, wordline, run.half, "rise", start, stop)
        for column in range(16):
            name = column_node(run, column, f"xb{access.row}.q", f"xb{access.row}_q")
            old = run.level_at(name, start)
            if access.data is not None:
                new = (access.data >> column) & 1
            elif old is not None:
                new = 1 - old
            else:
                failed.append((index, access.row, column))
                continue
            if run.level_at(name, start + SAMPLE_NS * 1e-9) != new or (old is None and access.row in written):
                failed.append((index, access.row, column))
                continue
            if old is None or old == new:
                continue
            edge = "rise" if new else "fall"
            times = waves.crossings(run.time, run.node(name), run.half, edge, rises[0], stop) if len(rises) else []
            if not len(times):
                failed.append((index, access.row, column))
                continue
            flip = times[-1] - rises[0]
            ratio = window / flip
            if least is None or ratio < least:
                least, worst = ratio, (index, access.row, column, window, flip)
        written.add(access.row)
    return least, failed, worst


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


def write_level(time, wordline, node, swept, vdd):
    """Level in volts of the swept bitline at which the cell lets its node on that side fall.

    Each pass of the write margin deck has two wordline pulses. The first writes a 1 on the
    swept side, and in the second the bench holds that bitline and lowers it slowly. The level
    is the swept bitline at the last fall of the cell's node on the same side (q for bl, qb
    for blb) through vdd/2 inside the second pulse. At the end of that pulse the node must
    still be low, and 1 ns into it the node must be high with the bitline above 3/4 of vdd,
    so that the sweep began above the trip point.
    """
    half = vdd / 2
    pulses = spans_above(time, wordline, half, time[0], time[-1])
    if len(pulses) != 2:
        raise MeasureError(f"{len(pulses)} wordline pulses, a write margin pass makes 2")
    begin, end = pulses[1]
    early = begin + 1e-9
    if waves.sample(time, node, early) < 0.75 * vdd:
        raise MeasureError("the cell does not hold a 1 on the swept side when the sweep begins")
    if waves.sample(time, swept, early) < 0.75 * vdd:
        raise MeasureError("the swept bitline starts below 3/4 of vdd")
    falls = waves.crossings(time, node, half, "fall", begin, end)
    if not len(falls) or waves.sample(time, node, end) > 0.25 * vdd:
        raise MeasureError("the cell is not written while the bitline is lowered")
    return float(waves.sample(time, swept, falls[-1]))


def bench_write_margin(folder, vdd):
    levels = {}
    for side, node in (("bl", "xcell.q"), ("blb", "xcell.qb")):
        data = rawfile.read(folder / f"write_margin_{side}.raw")
        names = ("time", "wl", node, side)
        levels[side] = write_level(*(rawfile.vector(data, name) for name in names), vdd)
    return {"wm_bl_mv": levels["bl"] * 1e3, "wm_blb_mv": levels["blb"] * 1e3,
            "wm_mv": min(levels.values()) * 1e3}


def settle_time(time, supply, signals, vdd):
    """Time in seconds from the supply reaching 98 % of vdd until every signal stays below 10 % of vdd.

    signals maps names to waveforms that must end low (every wordline, wen and pre_n). Returns
    the time, 0 if all are already low at the 98 % point, or None with the names of those that
    are still high at the end of the run.
    """
    ready = waves.crossings(time, supply, 0.98 * vdd, "rise")
    if not len(ready):
        raise MeasureError("the supply never reaches 98 % of its level")
    start, stop = ready[0], time[-1]
    if stop < start + 2 * sequence.PERIOD_NS * 1e-9:
        raise MeasureError("the run ends less than two cycles after the supply ramp")
    latest, stuck = 0.0, []
    for name, signal in signals.items():
        spans = spans_above(time, signal, 0.1 * vdd, start, stop)
        if spans and spans[-1][1] >= stop:
            stuck.append(name)
        elif spans:
            latest = max(latest, spans[-1][1] - start)
    return (None, stuck) if stuck else (latest, [])


def bench_startup(folder, vdd):
    data = rawfile.read(folder / "startup.raw")
    names = [f"xcore.wl{row}" for row in range(WORDS)] + ["xcore.wen", "xcore.pre_n"]
    signals = {name: rawfile.vector(data, name) for name in names}
    settle, stuck = settle_time(rawfile.vector(data, "time"), rawfile.vector(data, "vdd"), signals, vdd)
    if settle is None:
        print(f"note: {', '.join(stuck)} still above 10 % of vdd at the end, so no settling time is given",
              file=sys.stderr)
        return {}
    return {"settle_ns": settle * 1e9}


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
               "bl_split_mv": bitline_split(run) * 1e3, "ctrl_wlen_margin_ns": margin,
               "latch_margin_ns": latch_margin(run) * 1e9,
               "decode_wlen_margin_ns": decode_margin(run) * 1e9,
               "data_wen_margin_ns": data_margin(run) * 1e9}
    figures.update(stages)
    ratio, failed, worst = write_ratios(run)
    if failed:
        print(f"note: cells that did not take their write (cycle, row, column): {failed}, "
              "so no write ratio is given", file=sys.stderr)
    elif ratio is None:
        print("note: no write in the case flips a cell, so no write ratio is given", file=sys.stderr)
    else:
        figures["write_ratio_min"] = ratio
        index, row, column, window, flip = worst
        print(f"note: least write ratio in cycle {index}, row {row}, column {column}: "
              f"window {window * 1e9:.3f} ns, flip {flip * 1e9:.3f} ns", file=sys.stderr)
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
        sys.exit("usage: python3 -m sram.measure read|sweep|test_sweep|snm|write_margin|startup")
    folder, vdd = environment()
    bench = argv[1]
    if bench == "read":
        figures = bench_read(folder, vdd)
    elif bench in ("sweep", "test_sweep"):
        figures = bench_sweep(folder, vdd, bench)
    elif bench == "write_margin":
        figures = bench_write_margin(folder, vdd)
    elif bench == "startup":
        figures = bench_startup(folder, vdd)
    elif bench == "snm":
        figures = snm.figures(folder)
    else:
        sys.exit(f"unknown bench {bench}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
