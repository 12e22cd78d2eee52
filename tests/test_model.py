"""The model bench's own arithmetic and parsing, and the model run in Icarus."""

import math
import shutil

import pytest

from sram import model, sequence

TT_LOADS = {"q_wordline": -4.0e-15, "q_sae": -50e-15, "q_pre_n": 8e-15, "q_wen": -15e-15,
            "q_bitline": 7e-15, "i_cell_full": -160e-6, "i_cell_half": -140e-6}


def test_results_are_read_by_name():
    values = model.parse_results("a = 1.5e-9\n\nb = -2\n", ["a", "b"])
    assert values == {"a": 1.5e-9, "b": -2.0}


@pytest.mark.parametrize("text", ["a = 1\n", "a = 1\nb = \n", "a = 1\nb = x\n", "a: 1\nb = 2\n"])
def test_missing_or_garbled_results_raise(text):
    with pytest.raises(model.ModelError):
        model.parse_results(text, ["a", "b"])


def test_column_figures_from_charges():
    column = model.column_figures(TT_LOADS, 2.0)
    assert column["c_wordline"] == pytest.approx(2e-15)
    assert column["c_bitline"] == pytest.approx(35e-15)
    assert column["i_cell"] == pytest.approx(150e-6)


def front(rise, double, fall=None):
    return {"clock_tick_rise": 0.7e-9, "clock_tick_fall": 0.72e-9, "tick_wlen_rise": 0.2e-9,
            "tick_wlen_fall": 0.25e-9, "wlen_wl_rise": rise, "wlen_wl_fall": fall or rise,
            "wordline_single": rise - 0.05e-9, "wordline_double": double - 0.05e-9,
            "wlen_sae_rise": 0.6e-9, "wlen_sae_fall": 0.5e-9}


SENSE = {"sense_small_fall": 1.0e-9, "sense_small_rise": 0.9e-9,
         "sense_large_fall": 0.8e-9, "sense_large_rise": 0.7e-9}


def test_wordline_resistance_from_two_loads():
    column = model.column_figures(TT_LOADS, 2.0)
    c_wordline = 16 * column["c_wordline"]
    # 1 kohm into 32 fF adds 22.2 ps each time the load doubles
    step = math.log(2) * 1e3 * c_wordline
    parameters = model.model_parameters(column, front(0.1e-9 + step, 0.1e-9 + 2 * step), SENSE, 2.0)
    assert parameters["r_wordline_kohm"] == pytest.approx(1.0)
    assert parameters["t_decode_ns"] == pytest.approx(0.1)
    assert parameters["c_wordline_ff"] == pytest.approx(32)


def test_worst_edge_is_taken_in_both_orders():
    column = model.column_figures(TT_LOADS, 2.0)
    first = model.model_parameters(column, front(0.2e-9, 0.3e-9), SENSE, 2.0)
    assert first["t_tick_wlen_ns"] == pytest.approx(0.25)
    assert first["t_replica_ns"] == pytest.approx(0.6)
    assert first["t_clock_tick_ns"] == pytest.approx(0.72)
    assert first["t_sense_ns"] == pytest.approx(0.8)
    assert first["tau_sense_ns"] == pytest.approx(0.2 / math.log(6))
    swapped = dict(SENSE, sense_large_fall=0.7e-9, sense_large_rise=0.8e-9)
    second = model.model_parameters(column, front(0.2e-9, 0.3e-9), swapped, 2.0)
    assert second["t_sense_ns"] == pytest.approx(0.8)


def test_a_wordline_no_slower_into_twice_the_load_fails():
    column = model.column_figures(TT_LOADS, 2.0)
    with pytest.raises(model.ModelError):
        model.model_parameters(column, front(0.2e-9, 0.2e-9), SENSE, 2.0)


def test_sense_levels_must_follow_the_split():
    good = {"dout_set": 1.8, "dout_small_fall": 0.0, "dout_small_rise": 1.8,
            "dout_large_fall": 0.0, "dout_large_rise": 1.8}
    model.check_sense_levels(good, 1.8)
    with pytest.raises(model.ModelError):
        model.check_sense_levels(dict(good, dout_large_fall=1.8), 1.8)


def test_model_output_and_access():
    cycles = sequence.parse("write 1 0x00ff\nread 1\nread 1\n")
    # edges at 10, 30 and 50 ns; the first read moves dout at 32.9 ns
    changes, split = model.parse_model_output("dout 32900 00ff\nsplit_mv 1000.5\nend 90000\n")
    assert split == 1000.5
    assert model.model_access(cycles, changes) == pytest.approx(2.9)


def test_model_output_in_both_orders_gives_the_later_read():
    cycles = sequence.parse("write 1 0x00ff\nwrite 2 0xff00\nread 1\nread 2\n")
    early_first = [(52900, 0x00FF), (73100, 0xFF00)]
    late_first = [(53100, 0x00FF), (72900, 0xFF00)]
    assert model.model_access(cycles, early_first) == pytest.approx(3.1)
    assert model.model_access(cycles, late_first) == pytest.approx(3.1)


@pytest.mark.parametrize("text", ["dout 32900 00ff\nsplit_mv 1\n", "dout 32900\nend 1\n",
                                  "dout 32900 00ff\nend 1\n"])
def test_model_output_without_end_or_garbled_raises(text):
    with pytest.raises(model.ModelError):
        model.parse_model_output(text)


def test_wrong_or_missing_model_read_raises():
    cycles = sequence.parse("write 1 0x00ff\nread 1\n")
    with pytest.raises(model.ModelError):
        model.model_access(cycles, [(32900, 0x00FE)])
    with pytest.raises(model.ModelError):
        model.model_access(cycles, [])


def test_model_in_icarus(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    cycles = sequence.load(model.CASE)
    parameters = {"vdd": 1.8, "t_clock_tick_ns": 1.1, "t_tick_wlen_ns": 0.2,
                  "t_decode_ns": 0.1, "r_wordline_kohm": 2.0, "c_wordline_ff": 36.0,
                  "t_replica_ns": 0.6, "i_cell_ua": 150.0, "c_bitline_ff": 36.0,
                  "t_sense_ns": 0.9, "tau_sense_ns": 0.0, "v_sense_ref_mv": 1080.0}
    access, split = model.run_model(tmp_path, parameters, cycles)
    # 1.1 + 0.2 + 0.6 + 0.9, and the cell discharging its bitline for 0.6 - 0.1 - 0.0499 ns
    assert access == pytest.approx(2.8, abs=0.002)
    t_split = 0.6 - 0.1 - math.log(2) * 2.0 * 36.0e-3
    assert split == pytest.approx(1800 * (1 - math.exp(-t_split * 150 / (1.8 * 36))), rel=1e-3)


@pytest.mark.parametrize("defined, kept", [("sram16x16_core", False), ("sram_column", True)])
def test_flatten_leaves_out_only_a_schematic_that_the_netlist_defines(tmp_path, defined, kept):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/cells/sram16x16_core.sp\n.include $ROOT/cells/sram_dout.sp\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* extracted\n.SUBCKT {defined} a b\n.ends\n")
    text = model.flatten(deck, tmp_path / "header.spice", netlist)
    assert (f".include {model.ROOT / 'cells' / 'sram16x16_core.sp'}" in text) == kept
    assert f".include {model.ROOT / 'cells' / 'sram_dout.sp'}" in text


def test_flatten_fails_without_the_netlist(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/cells/sram16x16_core.sp\n")
    with pytest.raises(model.ModelError):
        model.flatten(deck, tmp_path / "header.spice", tmp_path / "missing.spice")
