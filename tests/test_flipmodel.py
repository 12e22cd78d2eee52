from sram.flipmodel import MASK, FlipModel


def run(model, steps):
    return [model.step(*step) for step in steps]


def test_sweep_takes_32_idle_cycles_and_toggles_polarity():
    model = FlipModel()
    for word in range(16):
        model.step(1, 1, word, word * 0x1111, 0)
    run(model, [(0, 0, 0, 0, 0)] * 31)
    assert model.polarity == 0 and model.end == 15
    model.step(0, 0, 0, 0, 0)
    assert model.polarity == 1 and model.end == 0
    assert all(model.stored[word] == (word * 0x1111) ^ MASK for word in range(16))


def test_alternating_traffic_still_sweeps():
    model = FlipModel()
    for word in range(16):
        model.step(1, 1, word, 0x1234, 0)
    for cycle in range(64):
        if cycle % 2:
            model.step(1, cycle % 4 == 1, (model.end + 8) % 16, 0x1234, 0)
        else:
            model.step(0, 0, 0, 0, 0)
    assert model.polarity == 1 and model.end == 0


def test_user_write_to_word_end_cancels_the_pending_flip():
    model = FlipModel()
    model.step(1, 1, 0, 0x00FF, 0)
    assert model.step(0, 0, 0, 0, 0).kind == "flip_read"
    model.step(1, 1, 0, 0x1234, 0)
    assert model.step(0, 0, 0, 0, 0).kind == "flip_read"
    assert model.step(0, 0, 0, 0, 0).kind == "flip_write"
    assert model.step(1, 0, 0, 0, 0).dout == 0x1234


def test_user_write_to_another_word_keeps_the_pending_flip():
    model = FlipModel()
    model.step(1, 1, 0, 0x00FF, 0)
    model.step(0, 0, 0, 0, 0)
    model.step(1, 1, 5, 0x1111, 0)
    assert model.step(0, 0, 0, 0, 0).kind == "flip_write"
    assert model.step(1, 0, 0, 0, 0).dout == 0x00FF


def test_test_entry_clears_state_for_the_same_cycle():
    model = FlipModel()
    for word in range(16):
        model.step(1, 1, word, 0, 0)
    run(model, [(0, 0, 0, 0, 0)] * 32)
    assert model.polarity == 1
    model.step(1, 1, 0, 0x5555, 1)
    assert model.stored[0] == 0x5555
    assert model.step(1, 0, 0, 0, 1).dout == 0x5555


def test_held_request_sweeps_once_and_done_holds_until_test_falls():
    model = FlipModel()
    for word in range(16):
        model.step(1, 1, word, 0x0F0F, 1)
    kinds = [access.kind for access in run(model, [(0, 1, 0, 0, 1)] * 40)]
    assert kinds.count("flip_write") == 16 and model.done and model.polarity == 1
    assert kinds[-1] == "none"
    model.step(0, 0, 0, 0, 0)
    assert not model.done


def worst_duty(idle_per_period, periods, busy=960):
    """Largest share of cycles that any word spends in one stored state under periodic traffic:
    busy user reads of word 0, then idle_per_period idle cycles, repeated."""
    model = FlipModel()
    for word in range(16):
        model.step(1, 1, word, 0x0000, 0)
    ones = [0] * 16
    cycles = 0
    for _ in range(periods):
        for cycle in range(busy + idle_per_period):
            if cycle < busy:
                model.step(1, 0, 0, 0, 0)
            else:
                model.step(0, 0, 0, 0, 0)
            cycles += 1
            for word in range(16):
                ones[word] += model.stored[word] == MASK
    return max(max(count, cycles - count) / cycles for count in ones)


def test_periodic_idle_count_a_multiple_of_64_freezes_the_state():
    # 960 reads and 64 idle cycles: two sweeps a period bring pol and end back, so every
    # burst starts in the same state and each cell spends about 97 % in one state
    assert 0.96 < worst_duty(64, periods=8) < 0.98


def test_periodic_idle_count_not_a_multiple_of_64_averages_to_half():
    # one more idle cycle a period moves the state on by one step each period
    assert worst_duty(65, periods=128) < 0.53
