import numpy as np

from .edges import waveform


def _window_mean(t, current, t_start, t_stop):
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, current)], current[inside], [np.interp(t_stop, t, current)]))
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return area / (t_stop - t_start)


def average_power(t, supplies, t_start, t_stop):
    """Power drawn from the supplies, in watts, over [t_start, t_stop].

    supplies maps each supply voltage to the current of its source as ngspice reports it
    (into the + terminal), so a source that delivers power reads negative. Pairs of
    (volts, current) are accepted too, for two supplies at one voltage.
    """
    items = list(supplies.items()) if hasattr(supplies, "items") else list(supplies)
    if not items:
        raise ValueError("no supply given")
    t = np.asarray(t, dtype=float)
    if not (np.isfinite(t_start) and np.isfinite(t_stop) and t_start < t_stop):
        raise ValueError(f"bad power window {t_start!r} to {t_stop!r}")

    total = 0.0
    for volts, current in items:
        t, current = waveform(t, current)
        if not np.isfinite(volts):
            raise ValueError(f"supply voltage {volts!r} is not a number")
        if t_start < t[0] or t_stop > t[-1]:
            raise ValueError(f"power window {t_start:g} to {t_stop:g} s lies outside the record "
                             f"{t[0]:g} to {t[-1]:g} s")
        total -= volts * _window_mean(t, current, t_start, t_stop)
    return float(total)
