import numpy as np
import pytest

from sram import measure

VDD = 1.8
EDGE = [10.05e-9 + k * 20e-9 for k in range(5)]
TIME = np.arange(0, 100e-9, 10e-12)


def wave(events, start=0.0):
    """A 0/VDD signal with 20 ps ramps; events are (time, level) pairs."""
    signal = np.full_like(TIME, start * VDD)
    for at, level in events:
        ramp = np.clip((TIME - at) / 20e-12 + 0.5, 0, 1)
        signal = signal + (level * VDD - signal) * ramp
    return signal


def clock():
    events = []
    for edge in EDGE:
        events += [(edge, 1), (edge + 10e-9, 0)]
    return wave(events)


CASE = "write 0 0x0001\nread 0\nwrite 0 0x0000\nread 0\n"


def make_run(tmp_path, raw_writer, dout0_events, extra=None):
    vectors = {"time": TIME, "v(clk)": clock(), "v(dout0)": wave(dout0_events)}
    for bit in range(1, 16):
        vectors[f"v(dout{bit})"] = wave([])
    vectors.update(extra or {})
    raw_writer(tmp_path / "t.raw", vectors)
    (tmp_path / "t.seq").write_text(CASE)
    return measure.Run(tmp_path / "t.raw", tmp_path / "t.seq", VDD)


def test_access_time_is_the_last_dout_crossing_after_the_edge(tmp_path, raw_writer):
    run = make_run(tmp_path, raw_writer, [(EDGE[1] + 2e-9, 1), (EDGE[3] + 3e-9, 0)])
    errors, _ = measure.read_errors(run)
    extra, access = measure.dout_crossings(run)
    assert errors == 0 and extra == 0
    assert access[3] - EDGE[3] == pytest.approx(3e-9, abs=5e-12)
    assert max(last - EDGE[index] for index, last in access.items()) == pytest.approx(3e-9, abs=5e-12)


def test_late_dout_is_a_wrong_read(tmp_path, raw_writer):
    run = make_run(tmp_path, raw_writer, [(EDGE[1] + 2e-9, 1), (EDGE[3] + 19e-9, 0)])
    errors, cycles = measure.read_errors(run)
    assert errors == 1 and cycles == [3]


def test_dout_moving_outside_a_read_is_counted(tmp_path, raw_writer):
    run = make_run(tmp_path, raw_writer, [(EDGE[1] + 2e-9, 1), (EDGE[2] + 2e-9, 0), (EDGE[3] + 2e-9, 0)])
    extra, _ = measure.dout_crossings(run)
    assert extra >= 1


def test_glitch_in_a_read_is_counted(tmp_path, raw_writer):
    events = [(EDGE[1] + 2e-9, 1), (EDGE[3] + 1e-9, 0), (EDGE[3] + 1.5e-9, 1), (EDGE[3] + 2e-9, 0)]
    run = make_run(tmp_path, raw_writer, events)
    extra, _ = measure.dout_crossings(run)
    assert extra == 2


@pytest.mark.parametrize("small_first", [True, False])
def test_bitline_split_takes_the_least_column(tmp_path, raw_writer, small_first):
    sae = wave([(EDGE[1] + 1e-9, 1), (EDGE[1] + 3e-9, 0), (EDGE[3] + 1e-9, 1), (EDGE[3] + 3e-9, 0)])
    extra = {"v(xcore.sae)": sae}
    for column in range(16):
        extra[f"v(xcore.bl{column})"] = np.full_like(TIME, VDD)
        extra[f"v(xcore.blb{column})"] = np.full_like(TIME, VDD - 0.5)
    columns = (3, 9) if small_first else (9, 3)
    extra[f"v(xcore.blb{columns[0]})"] = np.full_like(TIME, VDD - 0.12)
    extra[f"v(xcore.blb{columns[1]})"] = np.full_like(TIME, VDD - 0.2)
    run = make_run(tmp_path, raw_writer, [(EDGE[1] + 2e-9, 1), (EDGE[3] + 3e-9, 0)], extra)
    assert measure.bitline_split(run) == pytest.approx(0.12, abs=1e-6)


def test_missing_sense_enable_fails(tmp_path, raw_writer):
    run = make_run(tmp_path, raw_writer, [(EDGE[1] + 2e-9, 1), (EDGE[3] + 3e-9, 0)])
    with pytest.raises(Exception):
        measure.bitline_split(run)


def test_short_simulation_fails(tmp_path, raw_writer):
    (tmp_path / "t.seq").write_text(CASE + "read 0\nread 0\nread 0\n")
    raw_writer(tmp_path / "t.raw", {"time": TIME, "v(clk)": clock()})
    with pytest.raises(measure.MeasureError):
        measure.Run(tmp_path / "t.raw", tmp_path / "t.seq", VDD)


def test_stored_errors_count_wrong_and_mid_rail_cells(tmp_path, raw_writer):
    run = make_run(tmp_path, raw_writer, [(EDGE[1] + 2e-9, 1), (EDGE[3] + 3e-9, 0)])
    run.model.stored = [0x0001] + [0xFFFF] * 15
    lines = []
    for row in range(16):
        for column in range(16):
            bit = (run.model.stored[row] >> column) & 1
            lines.append(f"{column} {row} {VDD * bit}")
    (tmp_path / "s.txt").write_text("\n" + "\n".join(lines) + "\n")
    assert measure.stored_errors(run, tmp_path / "s.txt") == 0
    lines[0] = f"0 0 {VDD / 2}"
    lines[1] = f"1 0 {VDD}"
    (tmp_path / "s.txt").write_text("\n".join(lines) + "\n")
    assert measure.stored_errors(run, tmp_path / "s.txt") == 2


def test_stored_errors_refuse_a_missing_cell_or_garbled_line(tmp_path, raw_writer):
    run = make_run(tmp_path, raw_writer, [(EDGE[1] + 2e-9, 1), (EDGE[3] + 3e-9, 0)])
    run.model.stored = [0] * 16
    (tmp_path / "s.txt").write_text("0 0 0.0\n")
    with pytest.raises(measure.MeasureError):
        measure.stored_errors(run, tmp_path / "s.txt")
    (tmp_path / "s.txt").write_text("0 0 zero\n")
    with pytest.raises(measure.MeasureError):
        measure.stored_errors(run, tmp_path / "s.txt")


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(measure.MeasureError):
        measure.environment()


WRITE_CASE = "write 0 0x0001\nread 0\nwrite 0 0x0000\nread 0\n"


def write_run(tmp_path, raw_writer, flips, wen=(0.8e-9, 5.3e-9), column_zero=None):
    """Two writes to word 0, in cycles 0 and 2, with the wordline high from 1 to 5 ns after the edge.

    flips gives the time after the edge at which column 0 crosses in cycle 0 and in cycle 2.
    """
    wordline, enable = [], []
    for edge in (EDGE[0], EDGE[2]):
        wordline += [(edge + 1e-9, 1), (edge + 5e-9, 0)]
        enable += [(edge + wen[0], 1), (edge + wen[1], 0)]
    extra = {"v(xcore.wl0)": wave(wordline), "v(xcore.wen)": wave(enable)}
    for column in range(16):
        extra[f"v(xcore.xcol{column}.xb0.q)"] = wave([])
    first, second = flips
    extra["v(xcore.xcol0.xb0.q)"] = (column_zero if column_zero is not None
                                     else wave([(EDGE[0] + first, 1), (EDGE[2] + second, 0)]))
    vectors = {"time": TIME, "v(clk)": clock()}
    vectors.update(extra)
    raw_writer(tmp_path / "w.raw", vectors)
    (tmp_path / "w.seq").write_text(WRITE_CASE)
    return measure.Run(tmp_path / "w.raw", tmp_path / "w.seq", VDD)


@pytest.mark.parametrize("flips, cycle", [((1.5e-9, 2e-9), 2), ((2e-9, 1.5e-9), 0)])
def test_write_ratio_takes_the_slowest_flip(tmp_path, raw_writer, flips, cycle):
    ratio, failed, worst = measure.write_ratios(write_run(tmp_path, raw_writer, flips))
    assert failed == []
    assert ratio == pytest.approx(4e-9 / 1e-9, rel=0.01)
    assert worst[0] == cycle and worst[2] == 0
    assert worst[4] == pytest.approx(1e-9, rel=0.01)


def test_write_window_needs_both_wordline_and_wen(tmp_path, raw_writer):
    run = write_run(tmp_path, raw_writer, (1.5e-9, 1.5e-9), wen=(1.2e-9, 4e-9))
    ratio, failed, _ = measure.write_ratios(run)
    assert failed == []
    assert ratio == pytest.approx(2.8e-9 / 0.5e-9, rel=0.01)


def test_flip_write_inverts_every_cell(tmp_path, raw_writer):
    pulses = wave([(EDGE[0] + 1e-9, 1), (EDGE[0] + 5e-9, 0), (EDGE[2] + 1e-9, 1), (EDGE[2] + 5e-9, 0)])
    extra = {"v(xcore.wl0)": pulses, "v(xcore.wen)": pulses}
    for column in range(16):
        extra[f"v(xcore.xcol{column}.xb0.q)"] = wave([(EDGE[0] + 2e-9, 1), (EDGE[2] + 1.2e-9 + column * 0.1e-9, 0)])
    extra["v(xcore.xcol0.xb0.q)"] = wave([(EDGE[0] + 2e-9, 1)])
    vectors = {"time": TIME, "v(clk)": clock()}
    vectors.update(extra)
    raw_writer(tmp_path / "f.raw", vectors)
    (tmp_path / "f.seq").write_text("write 0 0xffff\nidle 2\n")
    ratio, failed, worst = measure.write_ratios(measure.Run(tmp_path / "f.raw", tmp_path / "f.seq", VDD))
    assert failed == [(2, 0, 0)]
    assert worst[0] == 2 and worst[2] == 15
    assert ratio == pytest.approx(4e-9 / 1.7e-9, rel=0.01)


def test_cell_that_does_not_flip_is_reported(tmp_path, raw_writer):
    run = write_run(tmp_path, raw_writer, (0, 0), column_zero=wave([]))
    ratio, failed, _ = measure.write_ratios(run)
    assert failed == [(0, 0, 0)]
    assert ratio is None


def test_cell_that_flips_back_is_reported(tmp_path, raw_writer):
    column_zero = wave([(EDGE[0] + 1.5e-9, 1), (EDGE[0] + 8e-9, 0), (EDGE[2] + 1.5e-9, 0)])
    ratio, failed, _ = measure.write_ratios(write_run(tmp_path, raw_writer, (0, 0), column_zero=column_zero))
    assert failed == [(0, 0, 0)]


def test_mid_rail_cell_that_stays_there_is_reported(tmp_path, raw_writer):
    column_zero = np.full_like(TIME, VDD / 2)
    _, failed, _ = measure.write_ratios(write_run(tmp_path, raw_writer, (0, 0), column_zero=column_zero))
    assert failed == [(0, 0, 0), (2, 0, 0)]


def test_power_up_cell_is_checked_but_not_timed(tmp_path, raw_writer):
    column_zero = np.full_like(TIME, 0.46 * VDD)
    column_zero[TIME > EDGE[0] + 1.5e-9] = VDD
    column_zero[TIME > EDGE[2] + 2e-9] = 0
    ratio, failed, worst = measure.write_ratios(write_run(tmp_path, raw_writer, (0, 0), column_zero=column_zero))
    assert failed == []
    assert worst[0] == 2 and ratio == pytest.approx(4.0, rel=0.01)


def test_mid_rail_cell_before_a_later_write_is_reported(tmp_path, raw_writer):
    column_zero = np.full_like(TIME, VDD)
    column_zero[TIME > EDGE[1]] = 0.5 * VDD
    column_zero[TIME > EDGE[2] + 2e-9] = 0
    _, failed, _ = measure.write_ratios(write_run(tmp_path, raw_writer, (0, 0), column_zero=column_zero))
    assert failed == [(2, 0, 0)]


def test_missing_cell_node_fails(tmp_path, raw_writer):
    vectors = {"time": TIME, "v(clk)": clock(), "v(xcore.wl0)": wave([]), "v(xcore.wen)": wave([])}
    raw_writer(tmp_path / "m.raw", vectors)
    (tmp_path / "m.seq").write_text(WRITE_CASE)
    with pytest.raises(measure.MeasureError):
        measure.write_ratios(measure.Run(tmp_path / "m.raw", tmp_path / "m.seq", VDD))


@pytest.mark.parametrize("name", ["xcore.xcol{}.xb0_q", "xcore.xcol{}_xb0_q"])
def test_extracted_cell_names_are_read(tmp_path, raw_writer, name):
    """As the extracted column and the extracted core name a cell's node."""
    run = write_run(tmp_path, raw_writer, (1.5e-9, 2e-9))
    for column in range(16):
        run.waves[f"v({name.format(column)})"] = run.waves.pop(f"v(xcore.xcol{column}.xb0.q)")
    ratio, failed, _ = measure.write_ratios(run)
    assert failed == [] and ratio == pytest.approx(4.0, rel=0.01)


def test_case_with_a_reset_is_refused(tmp_path, raw_writer):
    raw_writer(tmp_path / "r.raw", {"time": TIME, "v(clk)": clock()})
    (tmp_path / "r.seq").write_text("reset\nwrite 0 0x1\n")
    with pytest.raises(measure.MeasureError):
        measure.Run(tmp_path / "r.raw", tmp_path / "r.seq", VDD)


MARGIN_TIME = np.arange(0, 240e-9, 50e-12)


def margin_pass(trip, node_falls=True, sweep_top=VDD):
    """One write margin pass: wordline pulses at 6 to 15 and 22 to 235 ns, bitline lowered from 30 to 230 ns."""
    time = MARGIN_TIME
    wordline = np.zeros_like(time)
    wordline[((time > 6e-9) & (time < 15e-9)) | ((time > 22e-9) & (time < 235e-9))] = VDD
    swept = np.interp(time, [0, 30e-9, 230e-9], [sweep_top, sweep_top, 0.0])
    node = np.full_like(time, VDD)
    if node_falls:
        node[swept < trip] = 0.0
    return time, wordline, node, swept


@pytest.mark.parametrize("trip", [0.3, 0.45])
def test_write_level_is_the_bitline_at_the_flip(trip):
    assert measure.write_level(*margin_pass(trip), VDD) == pytest.approx(trip, abs=0.01)


def test_write_margin_takes_the_lower_side(tmp_path, raw_writer):
    for first, second in ((0.3, 0.45), (0.45, 0.3)):
        for side, node_name, trip in (("bl", "xcell.q", first), ("blb", "xcell.qb", second)):
            time, wordline, node, swept = margin_pass(trip)
            raw_writer(tmp_path / f"write_margin_{side}.raw",
                       {"time": time, "v(wl)": wordline, f"v({node_name})": node, f"v({side})": swept})
        figures = measure.bench_write_margin(tmp_path, VDD)
        assert figures["wm_mv"] == pytest.approx(300, abs=10)
        assert figures["wm_bl_mv"] == pytest.approx(first * 1e3, abs=10)


def test_cell_that_is_never_written_gives_no_margin():
    with pytest.raises(measure.MeasureError):
        measure.write_level(*margin_pass(0.3, node_falls=False), VDD)


def test_sweep_that_starts_low_gives_no_margin():
    with pytest.raises(measure.MeasureError):
        measure.write_level(*margin_pass(0.3, sweep_top=0.5), VDD)


def test_cell_that_flips_back_gives_no_margin():
    time, wordline, node, swept = margin_pass(0.3)
    node[time > 232e-9] = VDD
    with pytest.raises(measure.MeasureError):
        measure.write_level(time, wordline, node, swept, VDD)


def test_missing_second_pulse_gives_no_margin():
    time, wordline, node, swept = margin_pass(0.3)
    wordline[time > 20e-9] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.write_level(time, wordline, node, swept, VDD)


RAMP_TIME = np.arange(0, 1100e-9, 0.5e-9)


def supply_ramp():
    return np.interp(RAMP_TIME, [0, 1000e-9], [0.0, VDD])


def pulse(begin, end):
    return np.where((RAMP_TIME >= begin) & (RAMP_TIME < end), VDD, 0.0)


@pytest.mark.parametrize("order", [0, 1])
def test_settle_time_is_the_last_signal_to_fall(order):
    late, early = pulse(900e-9, 992e-9), pulse(900e-9, 985e-9)
    signals = {"a": late, "b": early} if order else {"a": early, "b": late}
    settle, stuck = measure.settle_time(RAMP_TIME, supply_ramp(), signals, VDD)
    assert stuck == []
    assert settle == pytest.approx(12e-9, abs=0.6e-9)


def test_signals_low_before_the_supply_is_ready_settle_at_once():
    settle, _ = measure.settle_time(RAMP_TIME, supply_ramp(), {"a": pulse(500e-9, 600e-9)}, VDD)
    assert settle == 0


def test_stuck_signal_gives_no_settling_time():
    signals = {"wl0": pulse(0, 1100e-9), "wen": pulse(0, 0)}
    assert measure.settle_time(RAMP_TIME, supply_ramp(), signals, VDD) == (None, ["wl0"])


def test_late_glitch_counts():
    signals = {"pre_n": pulse(900e-9, 982e-9) + pulse(1030e-9, 1035e-9)}
    settle, _ = measure.settle_time(RAMP_TIME, supply_ramp(), signals, VDD)
    assert settle == pytest.approx(55e-9, abs=0.6e-9)


def test_short_run_or_low_supply_fails():
    with pytest.raises(measure.MeasureError):
        measure.settle_time(RAMP_TIME[:2030], supply_ramp()[:2030], {}, VDD)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(RAMP_TIME, supply_ramp() * 0.9, {}, VDD)


def latch_case(tmp_path, raw_writer, raw_at, raw_n_at, open_at, column_changes=True, style="xdout_open"):
    """Two user reads; in the second every column's raw rises and raw_n falls unless told otherwise.
    A style of core_xdout_open names the nodes as the extracted core does (xcol3_raw)."""
    extra = {}
    inner = "_" if style.startswith("core_") else "."
    style = style.removeprefix("core_")
    for column in range(16):
        changes = column_changes if column == 5 else True
        raw = [(EDGE[3] + raw_at, 1)] if changes else []
        raw_n = [(EDGE[3] + raw_n_at, 0)] if changes else []
        extra[f"v(xcore.xcol{column}{inner}raw)"] = wave(raw)
        extra[f"v(xcore.xcol{column}{inner}raw_n)"] = wave(raw_n, start=1)
        extra[f"v(xcore.xcol{column}{inner}{style})"] = wave([(EDGE[1] + 3e-9, 1), (EDGE[1] + 5e-9, 0),
                                                       (EDGE[3] + open_at, 1), (EDGE[3] + 5e-9, 0)])
    return make_run(tmp_path, raw_writer, [(EDGE[1] + 2e-9, 1), (EDGE[3] + 3e-9, 0)], extra)


@pytest.mark.parametrize("raw_first", [True, False])
@pytest.mark.parametrize("style", ["xdout_open", "xdout.open", "core_xdout_open"])
def test_latch_margin_counts_from_the_later_of_raw_and_raw_n(tmp_path, raw_writer, raw_first, style):
    early, late = 2.0e-9, 2.1e-9
    raw_at, raw_n_at = (early, late) if raw_first else (late, early)
    run = latch_case(tmp_path, raw_writer, raw_at, raw_n_at, 2.3e-9, style=style)
    # settled at 90 % of the 20 ps ramp, 8 ps after its middle
    assert measure.latch_margin(run) == pytest.approx(0.2e-9 - 8e-12, abs=2e-12)


def test_a_latch_opened_before_the_second_transition_is_negative(tmp_path, raw_writer):
    run = latch_case(tmp_path, raw_writer, 2.0e-9, 2.2e-9, 2.1e-9)
    assert measure.latch_margin(run) < -0.05e-9


def test_latch_margin_passes_over_a_column_that_keeps_its_bit(tmp_path, raw_writer):
    run = latch_case(tmp_path, raw_writer, 2.0e-9, 2.1e-9, 2.3e-9, column_changes=False)
    assert measure.latch_margin(run) == pytest.approx(0.2e-9 - 8e-12, abs=2e-12)


def test_a_flip_read_counts_raw_alone_against_the_flip_latch(tmp_path, raw_writer):
    case = "write 0 0x0001\nidle\nread 0\n"
    extra = {}
    for column in range(16):
        extra[f"v(xcore.xcol{column}.raw)"] = wave([(EDGE[1] + 2.0e-9, 1)])
        extra[f"v(xcore.xcol{column}.raw_n)"] = wave([(EDGE[1] + 2.4e-9, 0)], start=1)
        extra[f"v(xcore.xcol{column}.xwd_load)"] = wave([(EDGE[1] + 2.2e-9, 1), (EDGE[1] + 5e-9, 0)])
        extra[f"v(xcore.xcol{column}.xdout_open)"] = wave([])
    vectors = {"time": TIME, "v(clk)": clock()}
    for bit in range(16):
        vectors[f"v(dout{bit})"] = wave([(EDGE[2] + 2e-9, 1)] if bit == 0 else [])
    vectors.update(extra)
    raw_writer(tmp_path / "t.raw", vectors)
    (tmp_path / "t.seq").write_text(case)
    run = measure.Run(tmp_path / "t.raw", tmp_path / "t.seq", VDD)
    assert measure.latch_margin(run) == pytest.approx(0.2e-9 - 8e-12, abs=2e-12)


def test_latch_margin_without_the_latch_node_fails(tmp_path, raw_writer):
    run = latch_case(tmp_path, raw_writer, 2.0e-9, 2.1e-9, 2.3e-9, style="strobe")
    with pytest.raises(measure.MeasureError):
        measure.latch_margin(run)


def test_latch_margin_without_any_settling_fails(tmp_path, raw_writer):
    extra = {}
    for column in range(16):
        extra[f"v(xcore.xcol{column}.raw)"] = wave([])
        extra[f"v(xcore.xcol{column}.raw_n)"] = wave([], start=1)
        extra[f"v(xcore.xcol{column}.xdout_open)"] = wave([])
    run = make_run(tmp_path, raw_writer, [(EDGE[1] + 2e-9, 1), (EDGE[3] + 3e-9, 0)], extra)
    with pytest.raises(measure.MeasureError):
        measure.latch_margin(run)


def start_case(tmp_path, raw_writer, lines, data, inner="_"):
    """Every access starts with tick toggling 0.5 ns after its edge, wlen rising 1 ns after it and
    wen 2 ns after it; lines and data map node names to their events."""
    tick, wlen, wen = [], [], []
    for index, edge in enumerate(EDGE[:4]):
        tick.append((edge + 0.5e-9, (index + 1) % 2))
        wlen += [(edge + 1e-9, 1), (edge + 4e-9, 0)]
        wen += [(edge + 2e-9, 1), (edge + 3e-9, 0)]
    extra = {"v(tick)": wave(tick), "v(xcore.wlen)": wave(wlen), "v(xcore.wen)": wave(wen)}
    for name in measure.PREDECODE_LINES:
        extra[f"v(xcore.xrowdec{inner}{name})"] = wave(lines.get(name, []), start=1)
    for name in measure.DATA_PINS:
        extra[f"v({name})"] = wave(data.get(name, []))
    return make_run(tmp_path, raw_writer, [(EDGE[1] + 2e-9, 1), (EDGE[3] + 3e-9, 0)], extra)


@pytest.mark.parametrize("inner", ["_", "."])
def test_decode_margin_counts_from_the_last_predecode_line(tmp_path, raw_writer, inner):
    lines = {"low1": [(EDGE[1] + 0.6e-9, 0)], "high2": [(EDGE[1] + 0.7e-9, 0)]}
    run = start_case(tmp_path, raw_writer, lines, {}, inner)
    # settled at 10 % of the 20 ps ramp, 8 ps after its middle
    assert measure.decode_margin(run) == pytest.approx(0.3e-9 - 8e-12, abs=2e-12)


def test_a_predecode_line_settling_after_wlen_is_negative(tmp_path, raw_writer):
    lines = {"low1": [(EDGE[2] + 1.2e-9, 0)]}
    run = start_case(tmp_path, raw_writer, lines, {})
    assert measure.decode_margin(run) == pytest.approx(-0.2e-9 - 8e-12, abs=2e-12)


def test_decode_margin_without_any_settling_fails(tmp_path, raw_writer):
    run = start_case(tmp_path, raw_writer, {}, {})
    with pytest.raises(measure.MeasureError):
        measure.decode_margin(run)


def test_data_margin_counts_the_writes_alone(tmp_path, raw_writer):
    # the writes are accesses 0 and 2; a data pin that moves in a read does not count
    data = {"wdata0": [(EDGE[0] + 0.9e-9, 1)], "inv": [(EDGE[2] + 1.5e-9, 1)],
            "wdata7": [(EDGE[3] + 1.9e-9, 1)]}
    run = start_case(tmp_path, raw_writer, {}, data)
    assert measure.data_margin(run) == pytest.approx(0.5e-9, abs=2e-12)


def test_data_margin_without_any_data_edge_fails(tmp_path, raw_writer):
    run = start_case(tmp_path, raw_writer, {}, {})
    with pytest.raises(measure.MeasureError):
        measure.data_margin(run)
