import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import noise  # noqa: E402

GRID = np.logspace(4, math.log10(5e7), 400)
POLE = 8e6
FLAT = 4e-16        # (20 nV)^2/Hz at vctrl
KVCO = 1.32e9


def single_pole(frequency, dc=1e-3):
    return -dc / (1 + 1j * np.asarray(frequency) / POLE)


def pole_integral(f_low, f_high):
    # integral of FLAT KVCO^2 / (f^2 (1 + (f/POLE)^2)) df
    def primitive(f):
        return -1 / f - math.atan(f / POLE) / POLE
    return FLAT * KVCO ** 2 * (primitive(f_high) - primitive(f_low))


@pytest.mark.parametrize("per_decade", [5, 10])
def test_flat_noise_through_a_single_pole(per_decade):
    measured = np.logspace(4, 9, 5 * per_decade + 1)
    gain = single_pole(measured)
    at_tail = FLAT * np.abs(gain) ** 2
    referred = noise.refer_to_vctrl(at_tail, gain)
    assert referred == pytest.approx(np.full(measured.size, FLAT), rel=1e-9)

    spectrum = noise.tuning_phase_noise(GRID, measured, referred, gain, KVCO)
    index = np.argmin(np.abs(GRID - POLE))
    assert spectrum[index] == pytest.approx(FLAT * KVCO ** 2 / (2 * GRID[index] ** 2), rel=0.02)
    # from 1 MHz up the pole takes 16% of the power, so a flat path or a doubled one is caught
    expected = math.sqrt(pole_integral(1e6, 5e7)) / (2 * math.pi * 3e9)
    assert noise.integrated_jitter(GRID, spectrum, 3e9, f_low=1e6) == pytest.approx(expected, rel=0.01)
    expected = math.sqrt(pole_integral(1e4, 5e7)) / (2 * math.pi * 3e9)
    assert noise.integrated_jitter(GRID, spectrum, 3e9) == pytest.approx(expected, rel=0.01)


def test_referral_uses_the_gain_at_each_point():
    measured = np.logspace(4, 9, 51)
    gain = single_pole(measured)
    at_tail = FLAT * np.abs(gain) ** 2
    one_gain = at_tail / np.abs(gain[0]) ** 2
    referred = noise.refer_to_vctrl(at_tail, gain)
    index = np.argmin(np.abs(measured - 1e7))
    assert referred[index] == pytest.approx(FLAT, rel=1e-9)
    assert one_gain[index] < 0.5 * FLAT


def test_bad_gain_or_grid_fails():
    measured = np.logspace(4, 9, 51)
    gain = single_pole(measured)
    density = np.full(measured.size, FLAT)
    with pytest.raises(noise.NoiseError):
        noise.refer_to_vctrl(density, np.where(measured > 1e6, 0, gain))
    with pytest.raises(noise.NoiseError):
        noise.refer_to_vctrl(density[:-1], gain)
    with pytest.raises(noise.NoiseError):
        noise.refer_to_vctrl(density, np.where(measured > 1e6, np.nan, gain))
    sparse = np.logspace(4, 9, 11)
    with pytest.raises(noise.NoiseError):
        noise.tuning_phase_noise(GRID, sparse, np.full(11, FLAT), single_pole(sparse), KVCO)
    short = np.logspace(4, 7, 31)
    with pytest.raises(noise.NoiseError):
        noise.tuning_phase_noise(GRID, short, np.full(31, FLAT), single_pole(short), KVCO)
    with pytest.raises(noise.NoiseError):
        noise.tuning_phase_noise(GRID, measured, -density, gain, KVCO)


def test_check_grid():
    noise.check_grid(np.logspace(4, 8, 21))
    with pytest.raises(noise.NoiseError):
        noise.check_grid(np.logspace(4, 8, 17))
    with pytest.raises(noise.NoiseError):
        noise.check_grid(np.logspace(4.2, 8, 21))
    with pytest.raises(noise.NoiseError):
        noise.check_grid(np.logspace(8, 4, 21))


def test_gain_file(tmp_path):
    measured = np.logspace(4, 9, 51)
    gain = single_pole(measured)
    path = tmp_path / "gain.txt"
    np.savetxt(path, np.column_stack([measured, gain.real, gain.imag]))
    assert noise.read_gain(path, measured) == pytest.approx(gain, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.read_gain(path, measured * 1.1)
    with pytest.raises(noise.NoiseError):
        noise.read_gain(path, measured[:-1])
    with pytest.raises(noise.NoiseError):
        noise.read_gain(tmp_path / "absent.txt", measured)
    np.savetxt(path, np.column_stack([measured, gain.real]))
    with pytest.raises(noise.NoiseError):
        noise.read_gain(path, measured)
    path.write_text("1e4 nonsense 0\n")
    with pytest.raises(noise.NoiseError):
        noise.read_gain(path, measured[:1])


def test_corner_and_lag_of_a_single_pole():
    measured = np.logspace(4, 9, 51)
    gain = single_pole(measured)
    # the first point at or past the pole, whichever way round the gain's sign is
    assert noise.corner_frequency(measured, gain) == pytest.approx(1e7, rel=1e-6)
    assert noise.lag_frequency(measured, gain) == pytest.approx(1e7, rel=1e-6)
    assert noise.lag_frequency(measured, -gain) == pytest.approx(1e7, rel=1e-6)
    assert noise.lag_frequency(measured, np.conj(gain)) == math.inf
