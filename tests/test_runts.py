import numpy as np
import pytest

from measure.edges import runt_pulses

T = np.linspace(0, 10e-9, 20001)


def clock(f=3e9):
    return 0.3 * np.sin(2 * np.pi * f * T)


def test_clean_clock_has_none():
    assert runt_pulses(T, clock(), 1e-9, 9e-9) == 0


def test_low_half_cycle_counts():
    v = clock()
    half = (T > 5e-9) & (T < 5e-9 + 1 / 6e9)
    v[half] *= 0.2
    assert runt_pulses(T, v, 1e-9, 9e-9) == 1


def test_narrow_pulse_counts_once_each_side():
    v = clock()
    # a glitch through zero inside a high half cycle splits it into three crossings
    glitch = (T > 5.05e-9) & (T < 5.07e-9)
    v[glitch] = -0.3
    assert runt_pulses(T, v, 1e-9, 9e-9) >= 1
    assert runt_pulses(T, v, 1e-9, 4.9e-9) == 0


def test_window_outside_the_glitch():
    v = clock()
    v[(T > 8.5e-9) & (T < 8.5e-9 + 1 / 6e9)] *= 0.1
    assert runt_pulses(T, v, 1e-9, 8e-9) == 0
    assert runt_pulses(T, v, 1e-9, 9.5e-9) == 1


def test_stopped_clock_fails():
    with pytest.raises(ValueError, match="too few"):
        runt_pulses(T, np.full_like(T, 0.3), 1e-9, 9e-9)


def test_garbled_input_fails():
    v = clock()
    v[100] = np.nan
    with pytest.raises(ValueError):
        runt_pulses(T, v, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        runt_pulses(T, v[:-1], 1e-9, 9e-9)
