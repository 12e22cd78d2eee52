import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import power_by_block  # noqa: E402

CORE = """* cells
.subckt sram16x16_core tick rd wr
+ dout0 vdd vss
xtiming tick rd wr sae pre_n wlen wen rwl vdd vss sram_timing
xrowdec row0 wlen wl0 vdd vss sram_rowdec
xreplica rwl pre_n sae vdd vss sram_replica
xbuf_inv inv inv_b vdd vss sram_ctrl_buf
xcol0 wl0 bl0 blb0 pre_n dout0 vdd vss sram_column
Cw_rwl rwl vss 8.5f
.ends sram16x16_core
.subckt other a vdd
x1 a vdd cell
.ends
"""


def test_every_block_gets_its_own_supply_and_nothing_else_moves():
    text = power_by_block.split_core(CORE)
    assert "xtiming tick rd wr sae pre_n wlen wen rwl vdd_timing vss sram_timing" in text
    assert "xcol0 wl0 bl0 blb0 pre_n dout0 vdd_columns vss sram_column" in text
    assert "xbuf_inv inv inv_b vdd_control_buffers vss sram_ctrl_buf" in text
    assert "vsupply_decoder vdd vdd_decoder 0" in text
    assert "Cw_rwl rwl vss 8.5f" in text
    assert "x1 a vdd cell" in text


def test_an_unknown_instance_fails():
    with pytest.raises(ValueError):
        power_by_block.split_core(CORE.replace("xcol0", "xspare0"))


def test_a_missing_block_fails():
    with pytest.raises(ValueError):
        power_by_block.split_core(CORE.replace("xreplica rwl pre_n sae vdd vss sram_replica\n", ""))


def test_the_deck_measures_every_block_over_the_same_window():
    run = ".control\nsave clk\ntran 1n 10n\nmeas tran core_current avg i(vcore) from=50.05n to=450.05n\n"
    deck = power_by_block.average_deck(run, ["timing", "columns"])
    assert "save v.xcore.vsupply_timing#branch v.xcore.vsupply_columns#branch" in deck
    assert "avg i(v.xcore.vsupply_timing) from=50.05n to=450.05n" in deck
    assert "avg i(v.xcore.vsupply_columns) from=50.05n to=450.05n" in deck


def test_a_deck_without_the_core_measure_fails():
    with pytest.raises(ValueError):
        power_by_block.average_deck("tran 1n 10n\n", ["timing"])


def test_measures_with_long_and_short_names_are_read():
    output = ("vsupply_control_buffers=  -1.250000e-05 from=  5.005000e-08 to=  4.500700e-07\n"
              "vsupply_timing      =  -4.320000e-05 from=  5.005000e-08 to=  4.500700e-07\n")
    values = power_by_block.measures(output)
    assert values == {"vsupply_control_buffers": "-1.250000e-05", "vsupply_timing": "-4.320000e-05"}
