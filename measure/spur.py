import numpy as np

from .phase import checked_edges

MIN_PERIODS = 4


def ref_spur_dbc(edge_times, f_ref=100e6, f_tone=None, trend_order=1):
    """Reference sideband of a clock in dBc, from the phase modulation of its edge times.

    The last whole number of reference periods is used, at least four. With f_tone the sideband
    at that offset is read over the same window instead, which gives the floor of a run. trend_order sets
    the polynomial in the edge index that is fitted with the tone (1, a steady clock; 3 takes out a loop
    still correcting a small phase error).
    """
    if trend_order not in (1, 2, 3):
        raise ValueError(f"trend_order must be 1, 2 or 3, not {trend_order!r}")
    edges = checked_edges(edge_times, "clock")
    if not f_ref > 0:
        raise ValueError(f"f_ref must be positive, not {f_ref!r}")
    f_tone = f_ref if f_tone is None else f_tone
    if not f_tone > 0:
        raise ValueError(f"f_tone must be positive, not {f_tone!r}")
    if edges.size < 3:
        raise ValueError(f"{edges.size} clock edges are too few for a spur")

    index = np.arange(edges.size)
    clock_period = np.polyfit(index, edges - edges[0], 1)[0]
    f_clock = 1 / clock_period
    if f_clock < 3 * f_ref:
        raise ValueError(f"clock at {f_clock:.4g} Hz is too slow to sample a {f_ref:.4g} Hz sideband")

    # the last whole number of reference periods
    periods = int(np.floor(edges.size * clock_period * f_ref + 1e-9))
    if periods < MIN_PERIODS:
        raise ValueError(f"clock edges span {periods} reference periods, {MIN_PERIODS} needed")
    count = int(round(periods * f_clock / f_ref))
    window = edges[-count:] - edges[-count]

    # fit trend and tone together, because a tone over whole periods still leaks into a fitted slope
    k = np.arange(count) / count
    angle = 2 * np.pi * f_tone * window
    trend = [k ** power for power in range(trend_order + 1)]
    basis = np.column_stack(trend + [np.cos(angle), np.sin(angle)])
    scale = np.abs(basis).max(axis=0)
    solution = np.linalg.lstsq(basis / scale, window, rcond=None)[0] / scale
    ramp = basis[:, :-2] @ solution[:-2]
    deviation = window - ramp
    if np.abs(deviation).max() > clock_period / 4:
        raise ValueError("clock edges stray by more than a quarter period from a steady clock")

    amplitude = np.hypot(solution[-2], solution[-1])
    beta = 2 * np.pi * f_clock * amplitude

    # floor at 1e-12 rad so that a clean clock reads very low instead of minus infinity
    return float(20 * np.log10(max(beta, 1e-12) / 2))
