"""Bench sequences: the case files in tests/cases and the d_source vectors made from them.

A case file holds one clock cycle a line:

    write 3 0x5555          user write
    read 3                  user read, expecting the last data written to word 3
    read 3 expect 0xaaaa    user read with an explicit expectation (test mode)
    idle 4                  four idle cycles (en and we low)
    request                 idle cycle with we high (sweep request in test mode)
    reset 4                 four idle cycles with rst_n held low
    test on | test off      test pin from the next cycle on (no cycle of its own)
    expect done             done must be high at the end of the last cycle

Blank lines and text after '#' are ignored.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0      # the benches' clock: PULSE(0 vdd 10n 100p 100p 9.9n 20n)
RESET_RELEASE_NS = 5.0


class SequenceError(ValueError):
    pass


@dataclass
class Cycle:
    en: int
    we: int
    addr: int = 0
    din: int = 0
    test: int = 0
    expect: int | None = None
    expect_done: bool = False
    line: int = 0
    reset: bool = False


def _number(text, line, limit):
    try:
        value = int(text, 0)
    except ValueError as error:
        raise SequenceError(f"line {line}: '{text}' is not a number") from error
    if not 0 <= value < limit:
        raise SequenceError(f"line {line}: {value} out of range")
    return value


def parse(text):
    cycles = []
    test = 0
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        op, args = words[0].lower(), words[1:]
        if op == "write" and len(args) == 2:
            cycles.append(Cycle(1, 1, _number(args[0], number, 16), _number(args[1], number, 1 << 16),
                                test, line=number))
        elif op == "read" and len(args) in (1, 3):
            expect = None
            if len(args) == 3:
                if args[1].lower() != "expect":
                    raise SequenceError(f"line {number}: read ADDR [expect DATA]")
                expect = _number(args[2], number, 1 << 16)
            cycles.append(Cycle(1, 0, _number(args[0], number, 16), 0, test, expect, line=number))
        elif op == "idle" and len(args) <= 1:
            count = _number(args[0], number, 10000) if args else 1
            cycles.extend(Cycle(0, 0, 0, 0, test, line=number) for _ in range(count))
        elif op == "reset" and len(args) <= 1:
            count = _number(args[0], number, 10000) if args else 1
            cycles.extend(Cycle(0, 0, 0, 0, test, line=number, reset=True) for _ in range(count))
        elif op == "request" and not args:
            cycles.append(Cycle(0, 1, 0, 0, test, line=number))
        elif op == "test" and args in (["on"], ["off"]):
            test = 1 if args[0] == "on" else 0
        elif op == "expect" and args == ["done"]:
            if not cycles:
                raise SequenceError(f"line {number}: expect done before any cycle")
            cycles[-1].expect_done = True
        else:
            raise SequenceError(f"line {number}: cannot read '{raw.strip()}'")
    if not cycles:
        raise SequenceError("no cycles")
    return cycles


def load(path):
    return parse(Path(path).read_text())


def vectors(cycles):
    """d_source lines: time, then rst_n en we test a3..a0 d15..d0 as 0s/1s."""

    def line(time_ns, rst_n, cycle):
        bits = [rst_n, cycle.en, cycle.we, cycle.test]
        bits += [(cycle.addr >> bit) & 1 for bit in range(3, -1, -1)]
        bits += [(cycle.din >> bit) & 1 for bit in range(15, -1, -1)]
        return f"{time_ns:.3f}n " + " ".join(f"{bit}s" for bit in bits)

    lines = ["* time rst_n en we test a3 a2 a1 a0 d15..d0"]
    lines.append(line(0.0, 0, cycles[0]))
    lines.append(line(RESET_RELEASE_NS, int(not cycles[0].reset), cycles[0]))
    for index, cycle in enumerate(cycles[1:], 1):
        lines.append(line(FIRST_EDGE_NS + index * PERIOD_NS - PERIOD_NS / 2, int(not cycle.reset), cycle))
    return "\n".join(lines) + "\n"


def stop_time_ns(cycles):
    return FIRST_EDGE_NS + len(cycles) * PERIOD_NS


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m sram.sequence CASE.seq OUT.vec")
    cycles = load(argv[1])
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text(vectors(cycles))
    print(f"{argv[2]}: {len(cycles)} cycles, tran to at least {stop_time_ns(cycles):.0f} ns")


if __name__ == "__main__":
    main(sys.argv)
