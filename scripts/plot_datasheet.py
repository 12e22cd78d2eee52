#!/usr/bin/env python3
"""Datasheet plots from sign-off run folders: access time, one read, the SNM butterfly, the offsets.

python3 scripts/plot_datasheet.py OUTPUT --extracted NAME FOLDER...
    [--schematic NAME FOLDER...] [--model NAME FOLDER...]
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sram import rawfile, snm, waves  # noqa: E402

CORNERS = ("tt_27C_1v80", "ss_n40C_1v62", "ff_125C_1v98", "sf_125C_1v62", "fs_n40C_1v62")
RUN_NAME = re.compile(r"(?P<corner>[a-z]{2}_n?\d+C_\d+v\d+)(?:_sample_(?P<sample>\d+))?")
LIMIT_NS = 5.0
DPI = 80

# read of word 3 after a read of word 6 in tests/cases/read.seq
READ_CYCLE = 7
READ_TRACES = [("clk", ["clk"]), ("tick", ["tick"]), ("wlen", ["xcore.wlen"]), ("wl3", ["xcore.wl3"]),
               ("sae", ["xcore.sae"]), ("bl0, blb0", ["xcore.bl0", "xcore.blb0"]), ("dout0", ["dout0"])]


class PlotError(RuntimeError):
    pass


def bench_runs(folders, bench):
    """{(corner, sample): folder} of every run of a bench under the given sign-off output folders."""
    runs = {}
    for folder in folders:
        folder = Path(folder)
        if not (folder / "spec").is_dir():
            raise PlotError(f"{folder} holds no spec folder of a sign-off run")
        for path in sorted((folder / "spec" / bench).glob("*")):
            match = RUN_NAME.fullmatch(path.name)
            if path.is_dir() and match:
                sample = int(match["sample"]) if match["sample"] else None
                key = (match["corner"], sample)
                if key in runs:
                    raise PlotError(f"{bench} {key} found twice: {runs[key]} and {path}")
                runs[key] = path
    if not runs:
        raise PlotError(f"no {bench} run under {', '.join(map(str, folders))}")
    return runs


def figure_of(path, name, separator=" = "):
    """The last 'name = value' line of a log; a missing one fails."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    pattern = rf"^{re.escape(name + separator)}(\S+)\s*$"
    found = re.findall(pattern, path.read_text(errors="replace"), re.M)
    if not found:
        raise PlotError(f"{path} prints no {name}")
    return float(found[-1])


def ordered(corners):
    return [corner for corner in CORNERS if corner in corners] + sorted(set(corners) - set(CORNERS))


# access time per corner

def read_access(folders):
    runs = bench_runs(folders, "read")
    access = {corner: figure_of(run / "post.log", "t_access_ns") for (corner, _), run in runs.items()}
    return access


def model_access(folders):
    runs = bench_runs(folders, "model")
    model, transistor = {}, {}
    for (corner, _), run in runs.items():
        log = run / "command.log"
        model[corner] = figure_of(log, "t_access_model_ns")
        transistor[corner] = figure_of(log, "t_access_ns")
    return model, transistor


def plot_access(series, target):
    corners = ordered({corner for _, values, _ in series for corner in values})
    figure, axis = plt.subplots(figsize=(7, 3.6))
    positions = np.arange(len(corners))
    width = 0.8 / len(series)
    for index, (label, values, marker) in enumerate(series):
        shift = positions - 0.4 + width * (index + 0.5)
        axis.plot([shift[corners.index(corner)] for corner in values], list(values.values()),
                  marker, markersize=7, linestyle="none", label=label)
    axis.axhline(LIMIT_NS, color="red", linewidth=1)
    axis.text(len(corners) - 0.5, LIMIT_NS - 0.05, "limit 5 ns", color="red", ha="right", va="top")
    axis.set_xticks(positions, corners)
    axis.set_xlim(-0.5, len(corners) - 0.5)
    axis.set_ylim(0, LIMIT_NS + 0.5)
    axis.set_ylabel("clk to dout (ns)")
    axis.grid(axis="y", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


# read waveform

def plot_read(folders, label, target, corner="tt_27C_1v80"):
    runs = bench_runs(folders, "read")
    if (corner, None) not in runs:
        raise PlotError(f"no read run at {corner}")
    run = runs[(corner, None)]
    data = rawfile.read(run / "read.raw")
    time = rawfile.vector(data, "time")
    clock = rawfile.vector(data, "clk")
    vdd = clock.max()
    rises = waves.crossings(time, clock, vdd / 2, "rise")
    if len(rises) <= READ_CYCLE:
        raise PlotError(f"{run / 'read.raw'} holds {len(rises)} clock edges")
    edge = rises[READ_CYCLE]
    keep = (time >= edge - 0.5e-9) & (time <= edge + 6e-9)
    dout = waves.crossings(time, rawfile.vector(data, "dout0"), vdd / 2, "both", edge, edge + 10e-9)
    if len(dout) != 1:
        raise PlotError(f"dout0 crosses vdd/2 {len(dout)} times in the read")
    access = (dout[0] - edge) * 1e9

    figure, axes = plt.subplots(len(READ_TRACES), 1, sharex=True, figsize=(6, 6.5))
    for axis, (name, nodes) in zip(axes, READ_TRACES):
        for node in nodes:
            axis.plot((time[keep] - edge) * 1e9, rawfile.vector(data, node)[keep], linewidth=1)
        axis.set_ylabel(name, rotation=0, ha="right", va="center")
        axis.set_ylim(-0.1, vdd + 0.1)
        axis.set_yticks([])
        for at in (0.0, access):
            axis.axvline(at, color="grey", linewidth=0.5, linestyle="--")
    axes[-1].annotate(f"{access:.2f} ns", (access, vdd / 2), xytext=(6, -4), textcoords="offset points",
                      fontsize=8)
    axes[-1].set_xlabel("time from the clock edge (ns)")
    figure.suptitle(f"read of word 3 after word 6, {corner}, the core extracted whole\n"
                    f"{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


# read SNM butterfly

def snm_samples(folders):
    samples = {}
    for (corner, sample), run in bench_runs(folders, "snm").items():
        if sample is None:
            raise PlotError(f"{run}: snm run without a sample number")
        samples.setdefault(corner, {})[sample] = snm.load(run / snm.DATA_FILE)
    return samples


def plot_butterfly(folders, label, target):
    samples = snm_samples(folders)
    margins = {}
    for corner, curves in samples.items():
        values = [snm.read_snm(*curve) * 1e3 for curve in curves.values()]
        if len(values) < 2:
            raise PlotError(f"{corner}: {len(values)} snm sample")
        margins[corner] = statistics.mean(values) - 3 * statistics.stdev(values)
    corner = min(margins, key=margins.get)
    sample = min(samples[corner], key=lambda number: snm.read_snm(*samples[corner][number]))
    vin, left, right = samples[corner][sample]
    upper, lower = snm.lobes(vin, left, right)

    figure, axis = plt.subplots(figsize=(4.6, 4.8))
    axis.plot(vin, left, linewidth=1.2, label="left half-cell")
    axis.plot(right, vin, linewidth=1.2, label="right half-cell, mirrored")
    for above, side, color in ((True, upper, "tab:green"), (False, lower, "tab:purple")):
        corner_x, corner_y = square(vin, left, right, above)
        axis.add_patch(plt.Rectangle((corner_x, corner_y), side, side, fill=False, color=color,
                                     linewidth=1))
        axis.text(corner_x + side / 2, corner_y + side / 2, f"{side * 1e3:.0f} mV", ha="center",
                  va="center", fontsize=8, color=color)
    axis.set_xlabel("V(q) (V)")
    axis.set_ylabel("V(qb) (V)")
    axis.set_aspect("equal")
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title(f"read butterfly, {corner}, sample {sample} of {len(samples[corner])}\n"
                   f"schematic bitcell, {label}\n"
                   f"mean minus 3 sigma at this corner {margins[corner]:.0f} mV", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def square(vin, left, right, above):
    """Lower left corner of the largest square in one lobe, found as in sram.snm.lobes."""
    root = np.sqrt(0.5)
    u_left, v_left = (vin - left) * root, (vin + left) * root
    u_right, v_right = (right - vin) * root, (right + vin) * root
    order_left, order_right = np.argsort(u_left), np.argsort(u_right)
    low, high = max(u_left.min(), u_right.min()), min(u_left.max(), u_right.max())
    u = np.union1d(u_left, u_right)
    u = u[(u >= low) & (u <= high)]
    top = np.interp(u, u_left[order_left], v_left[order_left])
    bottom = np.interp(u, u_right[order_right], v_right[order_right])
    if above:
        pick = np.argmax(np.where(u <= 0, top - bottom, -np.inf))
        v_low = bottom[pick]
    else:
        pick = np.argmax(np.where(u >= 0, bottom - top, -np.inf))
        v_low = top[pick]
    return (u[pick] + v_low) * root, (v_low - u[pick]) * root


# sense-amplifier offset

def plot_offsets(folders, label, target):
    offsets = {}
    for (corner, sample), run in bench_runs(folders, "sa_offset").items():
        offsets.setdefault(corner, []).append(figure_of(run / "run.log", "offset_mv"))
    corners = ordered(offsets)
    figure, axis = plt.subplots(figsize=(7, 3.4))
    generator = np.random.default_rng(1)
    for position, corner in enumerate(corners):
        values = np.array(offsets[corner])
        if len(values) < 2:
            raise PlotError(f"{corner}: {len(values)} offset sample")
        spread = generator.uniform(-0.15, 0.15, len(values))
        axis.plot(position + spread, values, "o", markersize=3.5, alpha=0.7)
        mean, sigma = values.mean(), values.std(ddof=1)
        axis.errorbar(position + 0.3, mean, yerr=3 * sigma, fmt="_", color="black", capsize=3)
        axis.text(position + 0.36, mean, f"{sigma:.2f} mV", fontsize=7, va="center")
    axis.axhline(0, color="grey", linewidth=0.5)
    names = [f"{corner}\n{len(offsets[corner])} samples" for corner in corners]
    axis.set_xticks(range(len(corners)), names, fontsize=8)
    axis.set_xlim(-0.5, len(corners) - 0.1)
    axis.set_ylabel("offset (mV)")
    axis.set_title(f"sense-amplifier offset, extracted column, {label}\n"
                   "bar: mean and 3 sigma, figure: sigma (limit 12 mV)", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    parser.add_argument("--extracted", nargs="+", required=True, metavar=("NAME", "FOLDER"),
                        help="name of a sign-off run with the core extracted whole, then its output folders")
    parser.add_argument("--schematic", nargs="+", metavar=("NAME", "FOLDER"),
                        help="name of schematic read runs, then their output folders")
    parser.add_argument("--model", nargs="+", metavar=("NAME", "FOLDER"),
                        help="name of model bench runs, then their output folders")
    arguments = parser.parse_args()
    for option in ("extracted", "schematic", "model"):
        given = getattr(arguments, option)
        if given is not None and len(given) < 2:
            parser.error(f"--{option} needs a name and at least one folder")

    label, folders = arguments.extracted[0], arguments.extracted[1:]
    arguments.output.mkdir(parents=True, exist_ok=True)

    series = []
    if arguments.schematic:
        series.append((f"every block schematic, {arguments.schematic[0]}", read_access(arguments.schematic[1:]), "s"))
    series.append((f"the core extracted whole, {label}", read_access(folders), "o"))
    if arguments.model:
        model, transistor = model_access(arguments.model[1:])
        series.append((f"the model bench's transistor read, {arguments.model[0]}", transistor, "D"))
        series.append((f"model, {arguments.model[0]}", model, "x"))

    plot_access(series, arguments.output / "datasheet_access.png")
    plot_read(folders, label, arguments.output / "datasheet_read.png")
    plot_butterfly(folders, label, arguments.output / "datasheet_snm.png")
    plot_offsets(folders, label, arguments.output / "datasheet_offset.png")
    for name, values, _ in series:
        print(name + ": " + ", ".join(f"{corner} {values[corner]:.3f}" for corner in ordered(values)))


if __name__ == "__main__":
    try:
        main()
    except (PlotError, rawfile.RawFileError, snm.SnmError) as error:
        sys.exit(f"plot_datasheet: {error}")
