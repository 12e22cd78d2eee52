"""Crossings and samples of simulated waveforms."""

import numpy as np


def crossings(time, signal, level, edge="both", start=None, stop=None):
    """Times at which signal crosses level, by linear interpolation.

    edge is 'rise', 'fall' or 'both'; start and stop bound the window.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    above = signal > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    elif edge != "both":
        raise ValueError(f"unknown edge {edge}")
    first, second = signal[index], signal[index + 1]
    share = first / (first - second)
    times = time[index] + share * (time[index + 1] - time[index])
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times < stop]
    return times


def sample(time, signal, at):
    """Signal value at the given time or times, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    if np.any(np.asarray(at) < time[0]) or np.any(np.asarray(at) > time[-1]):
        raise ValueError("sample time outside the simulated span")
    return np.interp(at, time, signal)
