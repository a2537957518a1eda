import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import noise  # noqa: E402


def ideal_run(period, kick_times, kick_shifts, stop, fall_offset=3e-12):
    """Crossings of a noiseless oscillator whose edges move by kick_shifts after each kick."""
    half = period / 2
    times = np.arange(0, stop, half)
    moved = times.copy()
    for t, shift in zip(kick_times, kick_shifts):
        moved[times > t] += shift
    index = np.arange(times.size)
    return moved[index % 2 == 0], moved[index % 2 == 1] + fall_offset


def test_isf_of_known_kicks():
    period = 1 / 3e9
    charge = 2e-15
    phases = noise.kick_phases(24)
    kick_times = 4e-9 + 6 * period * np.arange(24) + phases * period
    isf = 1e12 * np.sin(2 * np.pi * phases) + 2e11        # rad/C
    shifts = -isf * charge * period / (2 * np.pi)
    # the phase of a later kick is read against edges already moved by the earlier ones
    kick_times = kick_times + np.concatenate([[0], np.cumsum(shifts)[:-1]])
    rises, falls = ideal_run(period, kick_times, shifts, 60e-9)
    result = noise.isf_from_crossings(rises, falls, kick_times, np.full(24, charge), 2.5 * period)
    assert result["period"] == pytest.approx(period, rel=1e-9)
    wrapped = np.mod(result["phase"] - phases + 0.5, 1.0) - 0.5
    assert np.allclose(wrapped, 0, atol=1e-6)
    assert np.allclose(result["isf"], isf, rtol=1e-6, atol=1e6)


def test_slow_drift_stays_out_of_the_shifts():
    period = 1 / 3e9
    charge = 2e-15
    phases = noise.kick_phases(10)
    kick_times = 4e-9 + 5 * period * np.arange(10) + phases * period
    isf = np.full(10, 5e12)
    shifts = -isf * charge * period / (2 * np.pi)
    rises, falls = ideal_run(period, kick_times, shifts, 25e-9)
    # self-heating stretches the period by 0.5% over the run
    stretch = lambda t: t + 0.005 * t ** 2 / (2 * 25e-9)  # noqa: E731
    result = noise.isf_from_crossings(stretch(rises), stretch(falls), stretch(kick_times), np.full(10, charge),
                                      2.5 * period)
    assert np.allclose(result["isf"], isf, rtol=0.02)


def test_a_late_edge_is_a_negative_isf():
    period = 1 / 3e9
    kick_times = np.array([4e-9 + 0.25 * period])
    rises, falls = ideal_run(period, kick_times, [1e-12], 10e-9)
    result = noise.isf_from_crossings(rises, falls, kick_times, [1e-15], 2.5 * period)
    assert result["isf"][0] == pytest.approx(-2 * np.pi * 1e-12 / period / 1e-15, rel=1e-6)
    assert result["phase"][0] == pytest.approx(0.25, abs=1e-6)


def test_garbled_crossings_fail():
    period = 1 / 3e9
    kick_times = np.array([4e-9])
    rises, falls = ideal_run(period, kick_times, [1e-13], 10e-9)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_crossings(rises[:-3], falls, kick_times, [1e-15], 2.5 * period)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_crossings(rises, falls, kick_times, [0.0], 2.5 * period)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_crossings(rises, falls, np.array([9.9e-9]), [1e-15], 2.5 * period)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_crossings([], [], kick_times, [1e-15], 2.5 * period)


def test_white_and_flicker_terms_of_known_isf():
    phase = np.arange(24) / 24
    noise_phase = np.arange(8) / 8 + 1 / 16
    white = np.full(8, 4e-22)
    flicker = np.full(8, 1e-15)

    # a sine ISF keeps half its peak squared for white noise and nothing for 1/f noise
    sine = 1e12 * np.sin(2 * np.pi * phase)
    w, f = noise.isf_terms(phase, sine, noise_phase, white, flicker, grid_points=2400)
    assert w == pytest.approx(0.5 * 1e24 * 4e-22, rel=0.02)
    assert f == pytest.approx(0.0, abs=1e-6 * 1e24 * 1e-15)

    # the dc term carries 1/f noise, and three copies a third apart add it coherently
    offset = sine + 3e11
    w, f = noise.isf_terms(phase, offset, noise_phase, white, flicker, grid_points=2400)
    assert w == pytest.approx((0.5 * 1e24 + 9e22) * 4e-22, rel=0.02)
    assert f == pytest.approx(9e22 * 1e-15, rel=0.01)
    w3, f3 = noise.isf_terms(phase, offset, noise_phase, white, flicker, stages=3, shift=1 / 3, grid_points=2400)
    assert f3 == pytest.approx(9 * f, rel=0.01)
    assert w3 == pytest.approx(9 * 9e22 * 4e-22, rel=0.02)


def test_noise_only_while_the_isf_is_high():
    phase = np.arange(48) / 48
    isf = np.where(phase < 0.5, 1e12, 0.0)
    noise_phase = np.arange(48) / 48
    white = np.where(noise_phase < 0.5, 1e-22, 0.0)
    w, _ = noise.isf_terms(phase, isf, noise_phase, white, np.zeros(48), grid_points=4800)
    assert w == pytest.approx(0.5 * 1e24 * 1e-22, rel=0.05)
    w_swapped, _ = noise.isf_terms(phase, isf, noise_phase, white[::-1], np.zeros(48), grid_points=4800)
    assert w_swapped < 0.1 * w


def test_free_running_phase_noise():
    # white term 1e3 rad^2 Hz at 1 MHz: 1e3 / (2 pi 1e6)^2
    assert noise.free_running(1e6, 1e3, 0.0) == pytest.approx(1e3 / (2 * math.pi * 1e6) ** 2, rel=1e-9)
    assert noise.free_running(1e4, 0.0, 1e7) == pytest.approx(1e3 / (2 * math.pi * 1e4) ** 2, rel=1e-9)


def test_negative_density_fails():
    phase = np.arange(8) / 8
    with pytest.raises(noise.NoiseError):
        noise.isf_terms(phase, np.ones(8), phase, -np.ones(8), np.zeros(8))
