import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sram import logic

ROOT = Path(__file__).resolve().parents[1]

CASES_RUN = """\
FAIL pending_write_end cycle 140: dout 1234, expected edcb
CASE alternating checks 193 failures 0
CASE pending_write_end checks 168 failures 1
END logic_tb cases failures 1 cycles 1475
"""

PERIODIC_RUN = """\
CASE periodic_64 checks 57377 failures 0
FIGURE duty_dev_64 0.100000
CASE periodic_65 checks 58161 failures 0
FIGURE duty_dev_65 0.002519
END logic_tb periodic failures 0 cycles 41248
"""

FRAME_RUN = """\
FAIL frame cycle 17: word 3 stores 0000, neither 5a5a nor its inverse
FAIL frame cycle 18: dout 0000, expected 5a5a
CASE frame checks 2873584 failures 2
FIGURE frame_duty_min 0.487805
FIGURE frame_duty_max 0.512195
END logic_tb frame failures 2 cycles 1000000
"""

RESET_RUN = """\
CHECK asserted bits 28 unknown 0
UNKNOWN released wdata[3]
UNKNOWN released done
CHECK released bits 28 unknown 2
END reset_tb
"""


def run_module(command, cwd=ROOT, env=None):
    return subprocess.run([sys.executable, "-m", "sram.logic", command], cwd=cwd, env=env,
                          capture_output=True, text=True)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# parsers

def test_bench_runs_give_failures_and_figures():
    runs = [logic.parse_bench(text) for text in (CASES_RUN, PERIODIC_RUN, FRAME_RUN)]
    assert runs[0].part == "cases" and runs[0].cases["pending_write_end"] == (168, 1)
    assert logic.bench_figures(runs) == {
        "failures": 3, "duty_dev_64": 0.1, "duty_dev_65": 0.002519,
        "frame_duty_min": 0.487805, "frame_duty_max": 0.512195,
    }


def test_missing_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_figures([logic.parse_bench(CASES_RUN), logic.parse_bench(FRAME_RUN)])


def test_figure_from_two_runs_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_figures([logic.parse_bench(text) for text in (PERIODIC_RUN, PERIODIC_RUN, FRAME_RUN)])


@pytest.mark.parametrize("text", [
    CASES_RUN.replace("END logic_tb cases failures 1 cycles 1475\n", ""),
    CASES_RUN + "CASE late checks 1 failures 0\n",
    CASES_RUN.replace("CASE alternating checks 193", "CASE alternating checks 19x"),
    CASES_RUN.replace("FAIL pending_write_end cycle 140", "FAIL pending_write_end at 140"),
    CASES_RUN.replace("failures 1 cycles", "failures 0 cycles"),
    CASES_RUN.replace("checks 193", "checks 0"),
    PERIODIC_RUN.replace("duty_dev_65", "duty_dev_64"),
    PERIODIC_RUN.replace("0.100000", "nan"),
    "vvp: warning\n" + CASES_RUN,
    "",
])
def test_bad_bench_output_raises(text):
    with pytest.raises(logic.LogicError):
        logic.parse_bench(text)


def test_reset_counts_unknown_bits_of_both_checks():
    assert logic.parse_reset(RESET_RUN) == 2
    assert logic.parse_reset(RESET_RUN.replace("UNKNOWN released wdata[3]\nUNKNOWN released done\n", "")
                             .replace("unknown 2", "unknown 0")) == 0


@pytest.mark.parametrize("text", [
    RESET_RUN.replace("END reset_tb\n", ""),
    RESET_RUN.replace("CHECK asserted bits 28 unknown 0\n", ""),
    RESET_RUN.replace("unknown 2", "unknown 1"),
    RESET_RUN.replace("bits 28 unknown 0", "bits 27 unknown 0"),
    RESET_RUN.replace("UNKNOWN released done", "UNKNOWN released done?"),
    RESET_RUN + "CHECK asserted bits 28 unknown 0\n",
    "",
])
def test_bad_reset_output_raises(text):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(text)


# failures to run

@pytest.mark.parametrize("command", ["bench", "reset"])
def test_missing_simulator_fails_without_figures(command, tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    env.pop("SIGNOFF_DIR", None)
    result = run_module(command, env=env)
    assert result.returncode != 0 and result.stdout == ""
    assert "not installed" in result.stderr


def test_compile_error_fails(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    broken = tmp_path / "broken.sv"
    broken.write_text("module logic_tb;\n  initial begin\nendmodule\n")
    with pytest.raises(logic.LogicError):
        logic.simulate("logic_tb", [broken], [[]], tmp_path)


def test_simulation_without_end_marker_fails(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    early = tmp_path / "early.sv"
    early.write_text("module logic_tb;\n  initial begin\n    $display(\"CASE a checks 1 failures 0\");\n"
                     "    $finish(0);\n  end\nendmodule\n")
    (text,) = logic.simulate("logic_tb", [early], [[]], tmp_path)
    with pytest.raises(logic.LogicError):
        logic.parse_bench(text)


# the real controller

def test_logic_bench_passes():
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    result = run_module("bench")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert set(figures) == {"failures", *logic.BENCH_FIGURES}
    assert figures["failures"] == 0, result.stderr


def test_reset_leaves_no_unknown_output():
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    result = run_module("reset")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"unknown_outputs": 0}


def test_inclusive_end_fault_is_caught(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    copy = tmp_path / "project"
    for folder in ("rtl", "sram", "tests/rtl", "tests/faults"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "inclusive_end.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)

    bench = run_module("bench", cwd=copy)
    assert bench.returncode == 0, bench.stderr
    assert figures_of(bench.stdout)["failures"] > 0

    reset = run_module("reset", cwd=copy)
    assert reset.returncode == 0, reset.stderr
    assert figures_of(reset.stdout) == {"unknown_outputs": 0}
