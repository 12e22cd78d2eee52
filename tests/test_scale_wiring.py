import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import scale_wiring  # noqa: E402

NETLIST = """* sram_column, extracted by Magic
.subckt sram_column bl blb vdd vss
X0 bl wl q vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
Cw0 bl blb 5.5e-16
Cw1 bl vss 2f
.ends
"""


@pytest.mark.parametrize("factor", [0.8, 1.2])
def test_every_capacitor_is_scaled_and_nothing_else(factor):
    text, count = scale_wiring.scale(NETLIST, factor)
    assert count == 2
    lines = text.splitlines()
    assert lines[2] == NETLIST.splitlines()[2]
    assert float(lines[3].split()[3]) == pytest.approx(5.5e-16 * factor)
    assert float(lines[4].split()[3]) == pytest.approx(2e-15 * factor)


def test_a_netlist_without_capacitors_fails():
    with pytest.raises(ValueError):
        scale_wiring.scale(".subckt a b\n.ends\n", 1.2)


def test_a_garbled_value_fails():
    with pytest.raises(ValueError):
        scale_wiring.scale("Cw0 bl blb {5.5e-16*wire_scale}\n", 1.2)
