"""Controller testbench and reset test in Icarus.

Run by signoff from the project root as `python3 -m sram.logic bench` or
`python3 -m sram.logic reset`. Figures go to stdout as `name = value`, and
everything else to stderr. Work files go to $SIGNOFF_DIR when it is set.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "flip_ctrl.sv"
MODEL = ROOT / "rtl" / "sram16x16_model.sv"
LOGIC_TB = ROOT / "tests" / "rtl" / "logic_tb.sv"
RESET_TB = ROOT / "tests" / "rtl" / "reset_tb.sv"

SEEDS = (1, 2, 3)
RANDOM_CYCLES = 20000
PERIODS = 256
FRAME_CYCLES = 1000000

BENCH_RUNS = [
    ["+part=cases"],
    *[["+part=random", f"+seed={seed}", f"+cycles={RANDOM_CYCLES}"] for seed in SEEDS],
    ["+part=periodic", f"+periods={PERIODS}"],
    ["+part=frame", f"+cycles={FRAME_CYCLES}"],
]
BENCH_FIGURES = ("duty_dev_64", "duty_dev_65", "frame_duty_min", "frame_duty_max")
RESET_CHECKS = ("asserted", "released")
OUTPUT_BITS = 28

FAIL_LINE = re.compile(r"FAIL (\S+) cycle (\d+): (.+)")
CASE_LINE = re.compile(r"CASE (\S+) checks (\d+) failures (\d+)")
FIGURE_LINE = re.compile(r"FIGURE (\w+) (\d+\.\d+)")
BENCH_END = re.compile(r"END logic_tb (\w+) failures (\d+) cycles (\d+)")
UNKNOWN_LINE = re.compile(r"UNKNOWN (\w+) (\w+(?:\[\d+\])?)")
CHECK_LINE = re.compile(r"CHECK (\w+) bits (\d+) unknown (\d+)")
RESET_END = "END reset_tb"


class LogicError(RuntimeError):
    pass


@dataclass
class BenchRun:
    part: str
    failures: int
    cycles: int
    cases: dict = field(default_factory=dict)      # name: (checks, failures)
    figures: dict = field(default_factory=dict)
    fail_lines: list = field(default_factory=list)


def parse_bench(text):
    """One run of logic_tb: every line must parse, and the end marker must come last."""
    run = None
    cases, figures, fail_lines = {}, {}, []
    for number, line in enumerate(text.splitlines(), 1):
        if run is not None:
            raise LogicError(f"line {number} follows the end marker: {line!r}")
        if FAIL_LINE.fullmatch(line):
            fail_lines.append(line)
        elif match := CASE_LINE.fullmatch(line):
            name, checks, failed = match.group(1), int(match.group(2)), int(match.group(3))
            if name in cases:
                raise LogicError(f"case {name} reported twice")
            if checks == 0:
                raise LogicError(f"case {name} made no check")
            cases[name] = (checks, failed)
        elif match := FIGURE_LINE.fullmatch(line):
            if match.group(1) in figures:
                raise LogicError(f"figure {match.group(1)} printed twice")
            figures[match.group(1)] = float(match.group(2))
        elif match := BENCH_END.fullmatch(line):
            run = BenchRun(match.group(1), int(match.group(2)), int(match.group(3)))
        else:
            raise LogicError(f"line {number} cannot be parsed: {line!r}")

    if run is None:
        raise LogicError("the simulation did not reach its end marker")
    if not cases:
        raise LogicError(f"part {run.part} ran no case")
    counted = sum(failed for _, failed in cases.values())
    if counted != run.failures or len(fail_lines) != run.failures:
        raise LogicError(f"part {run.part}: {run.failures} failures at the end, {counted} over the cases, "
                         f"{len(fail_lines)} FAIL lines")
    run.cases, run.figures, run.fail_lines = cases, figures, fail_lines
    return run


def bench_figures(runs):
    """failures over every run, and each project figure printed by exactly one run."""
    figures = {"failures": sum(run.failures for run in runs)}
    for run in runs:
        for name, value in run.figures.items():
            if name not in BENCH_FIGURES or name in figures:
                raise LogicError(f"unexpected figure {name} in part {run.part}")
            figures[name] = value
    missing = [name for name in BENCH_FIGURES if name not in figures]
    if missing:
        raise LogicError(f"no figure {', '.join(missing)}")
    return figures


def parse_reset(text):
    """reset_tb's output: the number of unknown output bits over both checks."""
    unknown = {}
    checks = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        if ended:
            raise LogicError(f"line {number} follows the end marker: {line!r}")
        if match := UNKNOWN_LINE.fullmatch(line):
            unknown.setdefault(match.group(1), []).append(match.group(2))
        elif match := CHECK_LINE.fullmatch(line):
            name, bits, count = match.group(1), int(match.group(2)), int(match.group(3))
            if name in checks:
                raise LogicError(f"check {name} reported twice")
            if bits != OUTPUT_BITS or count != len(unknown.get(name, [])) or count > bits:
                raise LogicError(f"check {name}: {count} unknown of {bits} bits does not match its lines")
            checks[name] = count
        elif line == RESET_END:
            ended = True
        else:
            raise LogicError(f"line {number} cannot be parsed: {line!r}")

    if not ended:
        raise LogicError("the simulation did not reach its end marker")
    if tuple(checks) != RESET_CHECKS:
        raise LogicError(f"checks {', '.join(checks) or 'none'}, expected {', '.join(RESET_CHECKS)}")
    if set(unknown) - set(checks):
        raise LogicError("unknown bits listed outside a check")
    return sum(checks.values())


def simulate(top, sources, runs, workdir):
    """Compile once with iverilog, then run vvp once for each list of plusargs; returns each stdout."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    workdir = Path(workdir)
    image = workdir / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise LogicError(f"iverilog failed on {top} (exit {compiled.returncode})")

    outputs = []
    for index, plusargs in enumerate(runs):
        result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
        (workdir / f"{top}_{index}.log").write_text(result.stdout + result.stderr)
        sys.stderr.write(result.stderr)
        if result.returncode != 0:
            raise LogicError(f"vvp {' '.join(plusargs)} exited with {result.returncode}")
        outputs.append(result.stdout)
    return outputs


def run_bench(workdir):
    outputs = simulate("logic_tb", [LOGIC_TB, CONTROLLER, MODEL], BENCH_RUNS, workdir)
    runs = [parse_bench(text) for text in outputs]
    for run in runs:
        for name, (checks, failed) in run.cases.items():
            print(f"{run.part}: {name}: {checks} checks, {failed} failures", file=sys.stderr)
        for line in run.fail_lines[:20]:
            print(line, file=sys.stderr)
        if len(run.fail_lines) > 20:
            print(f"... {len(run.fail_lines) - 20} more FAIL lines not shown", file=sys.stderr)
    return bench_figures(runs)


def run_reset(workdir):
    (text,) = simulate("reset_tb", [RESET_TB, CONTROLLER], [[]], workdir)
    for line in text.splitlines():
        if line.startswith("UNKNOWN"):
            print(line, file=sys.stderr)
    return {"unknown_outputs": parse_reset(text)}


def main(argv):
    commands = {"bench": run_bench, "reset": run_reset}
    if len(argv) != 1 or argv[0] not in commands:
        print("usage: python3 -m sram.logic bench|reset", file=sys.stderr)
        return 2
    try:
        if os.environ.get("SIGNOFF_DIR"):
            figures = commands[argv[0]](Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory() as workdir:
                figures = commands[argv[0]](workdir)
    except (LogicError, OSError) as error:
        print(f"sram.logic {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
