import numpy as np


class WaveformError(ValueError):
    pass


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, by linear interpolation; edge is rise, fall or both."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal arrays of two points or more")
    if not np.all(np.diff(time) > 0):
        raise WaveformError("time must increase")
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    elif edge != "both":
        raise WaveformError(f"unknown edge {edge!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level=0.0, skip=0.5):
    """Mean frequency from rising crossings in the part of the run after the share skip."""
    edges = crossings(time, value, level)
    edges = edges[edges >= time[0] + skip * (time[-1] - time[0])]
    if edges.size < 3:
        raise WaveformError(f"only {edges.size} rising crossings after the settling part")
    return (edges.size - 1) / (edges[-1] - edges[0])


def lag_cycles(time, lead, lag, level=0.0, skip=0.5):
    """Mean delay of lag's rising crossings after lead's, in cycles of lead (0 to 1)."""
    first = crossings(time, lead, level)
    second = crossings(time, lag, level)
    start = time[0] + skip * (time[-1] - time[0])
    first, second = first[first >= start], second[second >= start]
    if first.size < 3 or second.size < 2:
        raise WaveformError("too few crossings to compare phases")
    period = np.mean(np.diff(first))
    shares = []
    for edge in second:
        before = first[first <= edge]
        if before.size:
            shares.append((edge - before[-1]) / period)
    if not shares:
        raise WaveformError("no crossing of lag follows one of lead")
    shares = np.asarray(shares)
    # circular mean, so that a lag near a whole cycle does not split
    angle = np.angle(np.mean(np.exp(2j * np.pi * shares)))
    return (angle / (2 * np.pi)) % 1.0
