"""Frame timing, held samples, endpoint-fit INL and settling of the channel's held output."""

import numpy as np

from .waveform import WaveformError


def edges(time, signal, threshold, rising=True):
    """Times at which the signal crosses the threshold upwards (or downwards), linearly interpolated."""
    above = signal > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, when):
    if np.any(np.asarray(when) < time[0]) or np.any(np.asarray(when) > time[-1]):
        raise WaveformError(f"a sample time lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(when, time, signal)


def hold_windows(time, flag, threshold):
    """(start, end) of every complete hold window in the record."""
    starts = edges(time, flag, threshold, rising=True)
    ends = edges(time, flag, threshold, rising=False)
    windows = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            windows.append((start, later[0]))
    return windows


def held_samples(time, held, windows, settle_after, before_end):
    """The held value at each window's end, and its distance from the value settle_after into the window."""
    starts = np.array([start for start, _ in windows])
    ends = np.array([end for _, end in windows])
    if np.any(ends - starts <= settle_after + before_end):
        raise WaveformError("a hold window is shorter than the settling time")
    final = value_at(time, held, ends - before_end)
    early = value_at(time, held, starts + settle_after)
    return final, early - final


def endpoint_inl(codes, values):
    """INL of each point against the line through the two end points, in percent of the end-point span."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.size < 3 or codes.size != values.size:
        raise ValueError("endpoint INL needs at least three points with one value each")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
        raise ValueError("endpoint INL got a value that is not finite")
    order = np.argsort(codes)
    codes, values = codes[order], values[order]
    span = values[-1] - values[0]
    if span == 0:
        raise ValueError("the end points are equal, so the full scale is zero")
    line = values[0] + span * (codes - codes[0]) / (codes[-1] - codes[0])
    return 100.0 * (values - line) / span


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])
