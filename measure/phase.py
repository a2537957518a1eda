import numpy as np


def checked_edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} edges must be a 1-D array")
    if edges.size == 0:
        raise ValueError(f"no {name} edges")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} edges hold NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} edges are not in increasing order")
    return edges


def pfd_errors(ref_edges, div_edges):
    """Each reference edge time and the offset of the nearest divided-clock edge (positive: div lags)."""
    ref = checked_edges(ref_edges, "reference")
    div = checked_edges(div_edges, "divided-clock")

    after = np.clip(np.searchsorted(div, ref), 0, div.size - 1)
    before = np.clip(after - 1, 0, div.size - 1)
    late = div[after] - ref
    early = div[before] - ref
    errors = np.where(np.abs(early) <= np.abs(late), early, late)
    return ref.copy(), errors


def lock_verdict(ref_edges, div_edges, period=10e-9, hold_cycles=20, tolerance=50e-12,
                 t_start=None, t_stop=None):
    """Lock verdict of a loop from its reference and divided-clock rising edges.

    Every reference edge owns the window halfway to its neighbours, and only windows that lie
    wholly inside t_start to t_stop count (by default the span of the two edge streams, which
    drops the first and last cycle). The result holds locked (0 or 1), static_phase_error (signed
    mean of the last hold_cycles errors), settle_time (the reference edge of the first cycle from
    which every error stays within tolerance of that mean, or infinity), slips, cycles, and the
    times and errors of the counted cycles.
    """
    ref = checked_edges(ref_edges, "reference")
    div = checked_edges(div_edges, "divided-clock")
    if not period > 0 or not tolerance > 0:
        raise ValueError("period and tolerance must be positive")
    if int(hold_cycles) != hold_cycles or hold_cycles < 1:
        raise ValueError(f"hold_cycles must be a positive whole number, not {hold_cycles!r}")
    hold_cycles = int(hold_cycles)
    if ref.size < 2:
        raise ValueError("need two reference edges at least")
    spacing = np.diff(ref)
    if abs(spacing.mean() / period - 1) > 0.01:
        raise ValueError(f"reference edges are {spacing.mean():.4g} s apart, not the period {period:.4g} s")

    # each reference edge owns the window halfway to its neighbours
    middle = (ref[:-1] + ref[1:]) / 2
    low = np.concatenate(([ref[0] - spacing[0] / 2], middle))
    high = np.concatenate((middle, [ref[-1] + spacing[-1] / 2]))

    # a window that runs past either end of the record would read as a missing edge
    if t_start is None:
        t_start = min(ref[0], div[0])
    if t_stop is None:
        t_stop = max(ref[-1], div[-1])
    whole = (low >= t_start) & (high <= t_stop)
    if not whole.any():
        raise ValueError("no whole reference cycle inside the record")
    low, high = low[whole], high[whole]
    counts = np.searchsorted(div, high) - np.searchsorted(div, low)
    times, errors = pfd_errors(ref[whole], div)

    # a run of cycles with a count other than one or an error jump over half a period is one
    # slip, or its net count difference where that is larger
    anomaly = counts != 1
    jumps = np.abs(np.diff(errors)) > period / 2
    anomaly[1:] |= jumps
    slips = 0
    k = 0
    while k < anomaly.size:
        if not anomaly[k]:
            k += 1
            continue
        end = k
        while end < anomaly.size and anomaly[end]:
            end += 1
        slips += max(1, abs(int(np.sum(counts[k:end] - 1))))
        k = end

    # hold window and settling
    hold = slice(max(0, errors.size - hold_cycles), errors.size)
    final = float(errors[hold].mean())
    inside = np.abs(errors - final) <= tolerance
    held = (errors.size >= hold_cycles and inside[hold].all()
            and np.all(counts[hold] == 1) and not jumps[hold.start:].any())
    outside = np.flatnonzero(~inside)
    first = outside[-1] + 1 if outside.size else 0
    settle = float(times[first]) if first < errors.size else float("inf")

    return {
        "locked": int(held),
        "static_phase_error": final,
        "settle_time": settle,
        "slips": slips,
        "cycles": int(errors.size),
        "times": times,
        "errors": errors,
    }
