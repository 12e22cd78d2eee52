import numpy as np
import pytest

from sram import waves

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
SIGNAL = np.array([0.0, 2.0, 2.0, 0.0, 0.0])


def test_rise_and_fall_are_told_apart():
    assert waves.crossings(TIME, SIGNAL, 0.5, "rise") == pytest.approx([0.25])
    assert waves.crossings(TIME, SIGNAL, 0.5, "fall") == pytest.approx([2.75])
    assert waves.crossings(TIME, SIGNAL, 0.5) == pytest.approx([0.25, 2.75])


def test_level_moves_the_crossing():
    assert waves.crossings(TIME, SIGNAL, 1.5, "rise") == pytest.approx([0.75])


def test_window_bounds():
    assert waves.crossings(TIME, SIGNAL, 0.5, "both", start=1.0) == pytest.approx([2.75])
    assert len(waves.crossings(TIME, SIGNAL, 0.5, "both", stop=0.2)) == 0


def test_unknown_edge_raises():
    with pytest.raises(ValueError):
        waves.crossings(TIME, SIGNAL, 0.5, "up")


def test_sample_interpolates_and_refuses_outside():
    assert waves.sample(TIME, SIGNAL, 0.5) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        waves.sample(TIME, SIGNAL, 5.0)
