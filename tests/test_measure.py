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
