"""Cycle model of the flip controller and the array it drives.

It follows the Flipping rules of the architecture word for word and serves
the benches as their reference for stored polarity and raw test-mode reads.
"""

from dataclasses import dataclass

WORDS = 16
MASK = 0xFFFF


@dataclass
class Access:
    kind: str            # read, write, flip_read, flip_write or none
    row: int = 0
    inverted: bool = False
    data: int = 0        # word driven on a write, raw word on a read
    dout: int | None = None


class FlipModel:
    def __init__(self):
        self.stored = [None] * WORDS
        self.reset()

    def reset(self):
        self.polarity = 0
        self.start = 0
        self.end = 0
        self.pending = False
        self.flip_latch = None
        self.test = False
        self.sweep_state = "none"     # none, running, done
        self.done = False

    def inverted(self, word):
        if self.start <= self.end:
            inside = self.start <= word < self.end
        else:
            inside = word >= self.start or word < self.end
        return bool(self.polarity ^ inside)

    def step(self, en, we, addr, din, test):
        if test and not self.test:
            self.polarity, self.start, self.end = 0, 0, 0
            self.pending = False
            self.sweep_state = "none"
            self.done = False
        if not test and self.test:
            self.sweep_state = "none"
            self.done = False
        self.test = bool(test)

        if en and not we:
            inverted = False if test else self.inverted(addr)
            raw = self.stored[addr]
            dout = None if raw is None else raw ^ (MASK if inverted else 0)
            return Access("read", addr, inverted, raw, dout)

        if en and we:
            inverted = self.inverted(addr)
            word = din ^ (MASK if inverted else 0)
            self.stored[addr] = word
            if self.pending and addr == self.end:
                self.pending = False
            return Access("write", addr, inverted, word)

        if test and self.sweep_state != "running":
            # the request takes effect from the next idle cycle on
            if we and self.sweep_state == "none":
                self.sweep_state = "running"
            return Access("none", self.end)
        return self._flip()

    def _flip(self):
        row = self.end
        if not self.pending:
            self.flip_latch = self.stored[row]
            self.pending = True
            return Access("flip_read", row, data=self.flip_latch)

        word = None if self.flip_latch is None else self.flip_latch ^ MASK
        self.stored[row] = word
        self.pending = False
        self.end = (self.end + 1) % WORDS
        if self.end == self.start:
            self.polarity ^= 1
            if self.sweep_state == "running":
                self.sweep_state = "done"
                self.done = True
        return Access("flip_write", row, data=word)
