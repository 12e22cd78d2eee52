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
