from pathlib import Path

import pytest

from sram import flow

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def case(name):
    return (CASES / name).read_text()


def corners(slow="flow_timing_slow.log", fast="flow_timing_fast.log"):
    return {"slow": flow.timing_log(case(slow)), "fast": flow.timing_log(case(fast))}


# DRC report and route log

def test_drc_report_entries_are_counted():
    assert flow.drc_violations(case("flow_drc.rpt")) == 2


def test_clean_drc_report_is_empty():
    assert flow.drc_violations("") == 0


def test_garbled_drc_report_raises():
    with pytest.raises(flow.FlowError):
        flow.drc_violations(case("flow_drc_garbled.rpt"))


def test_route_log_gives_the_last_pass_and_the_last_antenna_check():
    assert flow.route_log(case("flow_route.log")) == (2, 3)


def test_unfinished_route_raises():
    with pytest.raises(flow.FlowError):
        flow.route_log(case("flow_route_unfinished.log"))


def test_route_log_without_antenna_check_raises():
    text = "\n".join(line for line in case("flow_route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(flow.FlowError):
        flow.route_log(text)


# timing log

def test_timing_log_is_read():
    corner = flow.timing_log(case("flow_timing_slow.log"))
    assert (corner.setup, corner.hold, corner.unrouted) == (3.1, 0.25, 0)
    assert corner.arrivals["row[2]"] == (1.52, 1.50, 1.44, 1.42)
    assert corner.latest("tick") == 1.45 and corner.earliest("tick") == 1.30
    assert corner.drivers["wdata[3]"] == ("sky130_fd_sc_hd__buf_2", False)


def test_missing_output_raises():
    text = "\n".join(line for line in case("flow_timing_slow.log").splitlines() if "wdata[9]" not in line)
    with pytest.raises(flow.FlowError, match="wdata"):
        flow.timing_log(text)


def test_missing_slack_raises():
    text = case("flow_timing_fast.log").replace("slack hold 0.1200\n", "")
    with pytest.raises(flow.FlowError):
        flow.timing_log(text)


def test_garbled_number_raises():
    for garbled in ("slack setup INF-", "slack setup nan"):
        text = case("flow_timing_fast.log").replace("slack setup 8.0000", garbled)
        with pytest.raises(flow.FlowError):
            flow.timing_log(text)


def test_missing_unrouted_count_raises():
    text = case("flow_timing_fast.log").replace("unrouted_nets 0", "")
    with pytest.raises(flow.FlowError):
        flow.timing_log(text)


def test_registered_output_without_clock_buffers_raises():
    text = "\n".join(line for line in case("flow_timing_slow.log").splitlines()
                     if not line.startswith("clock_buffers rd "))
    with pytest.raises(flow.FlowError, match="rd"):
        flow.timing_log(text)


def test_unregistered_output_needs_no_clock_buffers():
    corner = flow.timing_log(case("flow_timing_slow.log"))
    assert "wdata[3]" not in corner.clock_buffers
    assert corner.clock_buffers["row[2]"] == 3


def test_empty_timing_log_raises():
    with pytest.raises(flow.FlowError):
        flow.timing_log("")


# figures

def test_figures_known_answer():
    result = flow.figures(corners(), drc=2, antennas=3)
    assert result["violations"] == 5
    assert result["setup_slack_ns"] == pytest.approx(3.1)
    assert result["hold_slack_ns"] == pytest.approx(0.12)
    assert result["c2o_slow_row2_ns"] == pytest.approx(1.52)
    assert result["c2o_fast_wdata7_ns"] == pytest.approx(0.55)
    assert result["c2o_slow_tick_ns"] == pytest.approx(1.45)
    assert result["c2o_fast_done_ns"] == pytest.approx(0.52)
    # done is the slowest output, and does not count for the skew
    assert result["clock_tree_depth"] == 3
    # the row address, rd and wr, and the data pins (wdata, wb, inv, load_dout, load_flip) apart
    assert result["tick_skew_slow_ns"] == pytest.approx(1.52 - 1.30)
    assert result["tick_skew_fast_ns"] == pytest.approx(0.45 - 0.46)
    assert result["control_skew_slow_ns"] == pytest.approx(1.35 - 1.30)
    assert result["control_skew_fast_ns"] == pytest.approx(0.45 - 0.46)
    assert result["data_skew_slow_ns"] == pytest.approx(1.35 - 1.30)
    assert result["data_skew_fast_ns"] == pytest.approx(0.55 - 0.46)
    assert result["unregistered_outputs"] == 1
    assert len([name for name in result if name.startswith("c2o_")]) == 2 * 28


def test_worst_slack_in_both_orders():
    straight = flow.figures(corners(), 0, 0)
    swapped = flow.figures(corners(slow="flow_timing_fast.log", fast="flow_timing_slow.log"), 0, 0)
    for result in (straight, swapped):
        assert result["setup_slack_ns"] == pytest.approx(3.1)
        assert result["hold_slack_ns"] == pytest.approx(0.12)
    assert swapped["c2o_fast_row2_ns"] == pytest.approx(1.52)


def test_unrouted_nets_count_as_violations():
    both = corners()
    both["fast"].unrouted = 4
    assert flow.figures(both, 0, 0)["violations"] == 4


def test_missing_corner_raises():
    with pytest.raises(flow.FlowError):
        flow.figures({"slow": corners()["slow"]}, 0, 0)
