"""Directed test-mode cases of rtl/flip_ctrl.sv, simulated with Icarus."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_test_mode_cases_in_icarus(tmp_path):
    # a missing simulator is a failure, not a skip
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    image = tmp_path / "cases.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "flip_ctrl_cases_tb", "-o", str(image),
                    str(ROOT / "rtl/flip_ctrl.sv"), str(ROOT / "tests/rtl/flip_ctrl_cases_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert not [line for line in lines if line.startswith("FAIL")], result.stdout
    assert "PASS" in lines, result.stdout
