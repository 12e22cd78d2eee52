import pytest

from sram import sequence


def test_parse_cycles_and_test_pin():
    cycles = sequence.parse("write 3 0x5555\nidle 2\ntest on\nread 3 expect 0xaaaa\nrequest\nexpect done\n")
    assert [(c.en, c.we) for c in cycles] == [(1, 1), (0, 0), (0, 0), (1, 0), (0, 1)]
    assert cycles[0].addr == 3 and cycles[0].din == 0x5555 and cycles[0].test == 0
    assert cycles[3].test == 1 and cycles[3].expect == 0xAAAA
    assert cycles[4].expect_done and not cycles[3].expect_done


@pytest.mark.parametrize("text", ["write 16 0x1", "write 1 0x10000", "read 1 0x55", "jump 3", "", "expect done"])
def test_bad_lines_raise(text):
    with pytest.raises(sequence.SequenceError):
        sequence.parse(text)


def test_vectors_place_each_cycle_half_a_period_before_its_edge():
    cycles = sequence.parse("write 5 0x8001\nread 10\n")
    lines = sequence.vectors(cycles).splitlines()
    assert lines[1].split()[:2] == ["0.000n", "0s"]
    assert lines[2].split()[:2] == ["5.000n", "1s"]
    time, *bits = lines[3].split()
    assert float(time[:-1]) == pytest.approx(sequence.FIRST_EDGE_NS + sequence.PERIOD_NS / 2)
    assert bits[:4] == ["1s", "1s", "0s", "0s"]
    assert bits[4:8] == ["1s", "0s", "1s", "0s"]          # a3..a0 of 10
    first = lines[1].split()[1:]
    assert first[4:8] == ["0s", "1s", "0s", "1s"]         # a3..a0 of 5
    assert first[8] == "1s" and first[-1] == "1s" and first[9] == "0s"   # d15 and d0 of 0x8001
