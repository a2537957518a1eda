import numpy as np


def waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time and signal must be 1-D arrays of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not increasing")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level on the given edge, interpolated linearly between samples."""
    t, v = waveform(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if not np.isfinite(level):
        raise ValueError(f"level must be a finite number, not {level!r}")

    # a sample exactly on the level counts as above, so rises and falls alternate
    above = v >= level
    if edge == "rise":
        k = np.flatnonzero(~above[:-1] & above[1:])
    else:
        k = np.flatnonzero(above[:-1] & ~above[1:])

    fraction = (level - v[k]) / (v[k + 1] - v[k])
    return t[k] + fraction * (t[k + 1] - t[k])


def frequency(t, v, level):
    edges = crossings(t, v, level, "rise")
    if edges.size < 2:
        raise ValueError(f"need two rising crossings of {level} for a frequency, found {edges.size}")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise ValueError("rising crossings share one time")
    return (edges.size - 1) / span


def runt_pulses(t, v, start, stop, level=0.0):
    """Half cycles of a clock between start and stop whose peak is under half the median peak or whose
    width is under a third of the median width."""
    t, v = waveform(t, v)
    if not start < stop:
        raise ValueError(f"bad window {start!r} to {stop!r}")
    crossing = np.sort(np.concatenate((crossings(t, v, level, "rise"), crossings(t, v, level, "fall"))))
    crossing = crossing[(crossing > start) & (crossing < stop)]
    if crossing.size < 5:
        raise ValueError(f"{crossing.size} crossings of {level} are too few to judge runt pulses")
    peaks = []
    for a, b in zip(crossing[:-1], crossing[1:]):
        inside = (t > a) & (t < b)
        peaks.append(np.max(np.abs(v[inside] - level)) if inside.any() else 0.0)
    peaks = np.array(peaks)
    widths = np.diff(crossing)
    short = widths < np.median(widths) / 3
    low = peaks < np.median(peaks) / 2
    return int(np.count_nonzero(short | low))
