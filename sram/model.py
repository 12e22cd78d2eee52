"""Model bench: block runs at the corner, the real-number model in Icarus, one transistor read."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from sram import measure, sequence

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
CASE = ROOT / "tests" / "cases" / "model.seq"
COLUMNS = 16
BL_STEP = 0.2            # volts, the bitline step of column_loads.sp
SPLIT_SMALL = 0.1        # shares of vdd for the two senses of column_sense.sp
SPLIT_LARGE = 0.6
CORE_FEED_F = 2.6e-15    # estimated feed of each control line from the timing block to the array

RESULT = re.compile(r"^(\w+) = (\S+)$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class ModelError(RuntimeError):
    pass


def parse_results(text, names):
    """name = value lines of a deck's result file; every name must be there with a number."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise ModelError(f"unreadable result line: {line!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ModelError(f"not a number: {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"missing results: {', '.join(missing)}")
    return values


def defined_cells(netlist):
    """Names of the subcircuits that a netlist defines, in lower case."""
    if not Path(netlist).is_file():
        raise ModelError(f"the sign-off's netlist {netlist} is missing")
    text = Path(netlist).read_text(errors="replace")
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def flatten(path, header, netlist, given=None):
    """The deck with the project's own includes inlined and the sign-off's files named in full.

    A schematic under cells/ that the sign-off's netlist already defines is left out, so that the
    extracted core, not its structural netlist, is simulated."""
    if given is None:
        given = defined_cells(netlist)
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
        line = line.replace("$ROOT", str(ROOT))
        match = INCLUDE.match(line)
        if match:
            # model_parameters.inc is not in the project: it is written beside the deck
            target = Path(match.group(1))
            if not target.is_absolute():
                target = Path(path).parent / target
            target = target.resolve()
            if target.exists() and ROOT in target.parents:
                if target.parent == ROOT / "cells" and target.stem.lower() in given:
                    lines.append(f"* {target.stem}: from the sign-off's netlist")
                    continue
                if target.suffix == ".inc":
                    lines.append(flatten(target, header, netlist, given))
                    continue
                line = f".include {target}"
        lines.append(line)
    return "\n".join(lines)


def run_deck(name, folder, names, parameters=None):
    """Run one deck of benches/model in the run folder and return its results."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if parameters is not None:
        text = "".join(f".param {key}={value:.6g}\n" for key, value in parameters.items())
        (folder / "model_parameters.inc").write_text(text)
    deck = folder / f"{name}.sp"
    deck.write_text(flatten(DECKS / f"{name}.sp", header, netlist) + "\n")
    result = folder / f"{name}.txt"
    result.unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if run.returncode != 0 or re.search(r"^\s*error", log_text, re.IGNORECASE | re.MULTILINE):
        raise ModelError(f"ngspice failed on {name}.sp, see {name}.log")
    if not names:
        return {}
    if not result.exists():
        raise ModelError(f"{name}.sp wrote no results")
    return parse_results(result.read_text(), names)


def column_figures(loads, vdd):
    """Per-column loads and the cell's read current from column_loads.sp."""
    return {
        "c_wordline": abs(loads["q_wordline"]) / vdd,
        "c_sae": abs(loads["q_sae"]) / vdd,
        "c_pre_n": abs(loads["q_pre_n"]) / vdd,
        "c_wen": abs(loads["q_wen"]) / vdd,
        "c_bitline": abs(loads["q_bitline"]) / BL_STEP,
        "i_cell": (abs(loads["i_cell_full"]) + abs(loads["i_cell_half"])) / 2,
    }


def front_loads(column):
    """The loads of the front deck: sixteen columns and the core's feeds."""
    return {
        "c_wordline": COLUMNS * column["c_wordline"],
        "c_sae": COLUMNS * column["c_sae"] + CORE_FEED_F,
        "c_pre_n": COLUMNS * column["c_pre_n"] + CORE_FEED_F,
        "c_wen": COLUMNS * column["c_wen"] + CORE_FEED_F,
    }


def model_parameters(column, front, sense, vdd):
    """The model's plusargs, in ns, kohm, fF, uA and mV."""
    c_wordline = COLUMNS * column["c_wordline"]
    slope = front["wordline_double"] - front["wordline_single"]
    if slope <= 0:
        raise ModelError("the wordline was not slower into twice its load")
    resistance = slope / (math.log(2) * c_wordline)
    wordline = max(front["wlen_wl_rise"], front["wlen_wl_fall"])
    small = max(sense["sense_small_fall"], sense["sense_small_rise"])
    large = max(sense["sense_large_fall"], sense["sense_large_rise"])
    return {
        "vdd": vdd,
        "t_clock_tick_ns": max(front["clock_tick_rise"], front["clock_tick_fall"]) * 1e9,
        "t_tick_wlen_ns": max(front["tick_wlen_rise"], front["tick_wlen_fall"]) * 1e9,
        "t_decode_ns": (wordline - math.log(2) * resistance * c_wordline) * 1e9,
        "r_wordline_kohm": resistance * 1e-3,
        "c_wordline_ff": c_wordline * 1e15,
        "t_replica_ns": max(front["wlen_sae_rise"], front["wlen_sae_fall"]) * 1e9,
        "i_cell_ua": column["i_cell"] * 1e6,
        "c_bitline_ff": column["c_bitline"] * 1e15,
        "t_sense_ns": large * 1e9,
        "tau_sense_ns": (small - large) / math.log(SPLIT_LARGE / SPLIT_SMALL) * 1e9,
        "v_sense_ref_mv": SPLIT_LARGE * vdd * 1e3,
    }


def check_sense_levels(sense, vdd):
    """Each sense must have left dout where its split points."""
    expected = {"dout_set": 1, "dout_small_fall": 0, "dout_small_rise": 1,
                "dout_large_fall": 0, "dout_large_rise": 1}
    for name, level in expected.items():
        if abs(sense[name] - level * vdd) > 0.1 * vdd:
            raise ModelError(f"{name}: dout at {sense[name]:.3f} V, expected {level * vdd:.2f} V")


def stimulus(cycles):
    """Lines of model_tb.sv: time in ps, rst_n en we test addr din, as the d_source vectors."""
    def line(time_ns, rst_n, cycle):
        return (f"{round(time_ns * 1000)} {rst_n} {cycle.en} {cycle.we} {cycle.test} "
                f"{cycle.addr:x} {cycle.din:04x}")

    lines = [line(0.0, 0, cycles[0]), line(sequence.RESET_RELEASE_NS, 1, cycles[0])]
    for index, cycle in enumerate(cycles[1:], 1):
        time_ns = sequence.FIRST_EDGE_NS + index * sequence.PERIOD_NS - sequence.PERIOD_NS / 2
        lines.append(line(time_ns, int(not cycle.reset), cycle))
    return "\n".join(lines) + "\n"


def parse_model_output(text):
    """dout changes (ps, word), the model's split and the end marker of model_tb.sv."""
    changes, split, ended = [], None, False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "dout" and len(fields) == 3:
            word = None if "x" in fields[2].lower() or "z" in fields[2].lower() else int(fields[2], 16)
            changes.append((int(fields[1]), word))
        elif fields[0] == "split_mv" and len(fields) == 2:
            split = float(fields[1])
        elif fields[0] == "end" and len(fields) == 2:
            ended = True
        else:
            raise ModelError(f"unreadable model line: {line!r}")
    if not ended:
        raise ModelError("the model run did not reach its end")
    if split is None:
        raise ModelError("the model printed no split")
    return changes, split


def model_access(cycles, changes):
    """Worst clock-to-dout of the user reads that move dout, each checked against the last word written."""
    written, held, worst = {}, None, None
    for index, cycle in enumerate(cycles):
        edge_ps = round((sequence.FIRST_EDGE_NS + index * sequence.PERIOD_NS) * 1000)
        window = [(at, word) for at, word in changes
                  if edge_ps <= at < edge_ps + round(sequence.PERIOD_NS * 1000)]
        if cycle.en and cycle.we:
            written[cycle.addr] = cycle.din
        elif cycle.en:
            expected = written.get(cycle.addr)
            if expected is None:
                raise ModelError(f"cycle {index}: read of a word that holds nothing known")
            if expected == held and not window:
                continue
            if not window:
                raise ModelError(f"cycle {index}: the model's dout did not change in a read")
            at, word = window[-1]
            if word != expected:
                raise ModelError(f"cycle {index}: the model read {word} for word {cycle.addr}")
            held = word
            access = (at - edge_ps) / 1000
            worst = access if worst is None else max(worst, access)
    if worst is None:
        raise ModelError("no user read moved dout")
    return worst


def run_model(folder, parameters, cycles):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ModelError(f"{tool} is not installed")
    (folder / "model_stimulus.txt").write_text(stimulus(cycles))
    image = folder / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(image),
                    str(ROOT / "rtl/flip_ctrl.sv"), str(ROOT / "rtl/sram16x16_model.sv"),
                    str(DECKS / "model_tb.sv")], check=True, stdout=sys.stderr)
    arguments = [f"+{key}={value:.6g}" for key, value in parameters.items()]
    run = subprocess.run(["vvp", "-n", str(image), "+stimulus=model_stimulus.txt", *arguments],
                         cwd=folder, capture_output=True, text=True)
    (folder / "model_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError("the model run failed, see model_tb.log")
    changes, split = parse_model_output(run.stdout)
    return model_access(cycles, changes), split


def transistor_access(folder, vdd):
    """Wrong bits of the transistor read, and its access time when there are none."""
    run = measure.Run(folder / "model_read.raw", CASE, vdd)
    errors, wrong = measure.read_errors(run)
    if errors:
        print(f"note: the transistor read was wrong in cycles {wrong}, so no access time is given",
              file=sys.stderr)
        return errors, None
    _, access = measure.dout_crossings(run)
    if not access:
        raise ModelError("no dout crossing in the transistor read")
    return 0, max(last - run.edges[index] for index, last in access.items()) * 1e9


def main():
    folder, vdd = measure.environment()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise ModelError(f"{name} is not set")
    cycles = sequence.load(CASE)

    # blocks at the corner
    loads = run_deck("column_loads", folder, ["i_cell_full", "i_cell_half", "q_bitline", "q_wordline",
                                              "q_sae", "q_pre_n", "q_wen"])
    column = column_figures(loads, vdd)
    front = run_deck("front", folder, ["clock_tick_rise", "clock_tick_fall", "tick_wlen_rise", "tick_wlen_fall",
                                       "wlen_wl_rise", "wlen_wl_fall", "wlen_sae_rise", "wlen_sae_fall",
                                       "sae_rise_2080", "wordline_single", "wordline_double"],
                     front_loads(column))
    sense = run_deck("column_sense", folder,
                     ["sense_small_fall", "sense_small_rise", "sense_large_fall", "sense_large_rise",
                      "dout_set", "dout_small_fall", "dout_small_rise", "dout_large_fall",
                      "dout_large_rise"],
                     {"split_small": SPLIT_SMALL * vdd, "split_large": SPLIT_LARGE * vdd,
                      "sae_rise_2080": front["sae_rise_2080"]})
    check_sense_levels(sense, vdd)
    parameters = model_parameters(column, front, sense, vdd)
    for key, value in parameters.items():
        print(f"note: {key} {value:.4g}", file=sys.stderr)

    # the model, then the transistors
    model_ns, split_mv = run_model(folder, parameters, cycles)
    print(f"t_access_model_ns = {model_ns:.6g}")
    print(f"bl_split_model_mv = {split_mv:.6g}")
    sys.stdout.flush()
    run_deck("read", folder, [])
    errors, transistor_ns = transistor_access(folder, vdd)
    print(f"read_errors = {errors}")
    if transistor_ns is not None:
        print(f"t_access_ns = {transistor_ns:.6g}")
        print(f"access_error_pct = {abs(model_ns - transistor_ns) / transistor_ns * 100:.6g}")

if __name__ == "__main__":
    try:
        main()
    except (ModelError, measure.MeasureError, subprocess.CalledProcessError) as error:
        sys.exit(f"model bench: {error}")
