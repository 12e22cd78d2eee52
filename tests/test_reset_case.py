import pytest

from sram import sequence


def test_reset_cycles_hold_rst_n_low():
    cycles = sequence.parse("reset 3\nwrite 1 0x1\n")
    assert [c.reset for c in cycles] == [True, True, True, False]
    assert all((c.en, c.we) == (0, 0) for c in cycles[:3])
    lines = sequence.vectors(cycles).splitlines()[1:]
    assert [line.split()[1] for line in lines] == ["0s", "0s", "0s", "0s", "1s"]


def test_case_without_reset_releases_it_at_5_ns():
    lines = sequence.vectors(sequence.parse("idle\nidle\n")).splitlines()[1:]
    assert [line.split()[:2] for line in lines[:2]] == [["0.000n", "0s"], ["5.000n", "1s"]]


@pytest.mark.parametrize("text", ["reset 1 2", "reset x", "reset 10000"])
def test_bad_reset_lines_raise(text):
    with pytest.raises(sequence.SequenceError):
        sequence.parse(text)
