import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import noise  # noqa: E402

GRID = np.logspace(4, math.log10(5e7), 400)


def test_flat_spectrum():
    # -100 dBc/Hz single-sided, so 2e-10 rad^2/Hz, over 50 MHz at 3 GHz
    phase_noise = np.full(GRID.size, 2e-10)
    expected = math.sqrt(2e-10 * (5e7 - 1e4)) / (2 * math.pi * 3e9)
    assert noise.integrated_jitter(GRID, phase_noise, 3e9) == pytest.approx(expected, rel=0.001)


def test_falling_spectrum():
    phase_noise = 1e-2 / GRID ** 2
    expected = math.sqrt(1e-2 * (1 / 1e4 - 1 / 5e7)) / (2 * math.pi * 3e9)
    assert noise.integrated_jitter(GRID, phase_noise, 3e9) == pytest.approx(expected, rel=0.005)


def test_band_edges_are_kept():
    wide = np.logspace(3, 9, 600)
    phase_noise = np.where((wide > 1e4) & (wide < 5e7), 1e-10, 1.0)
    expected = math.sqrt(1e-10 * (5e7 - 1e4)) / (2 * math.pi * 3e9)
    assert noise.integrated_jitter(wide, phase_noise, 3e9) == pytest.approx(expected, rel=0.05)


def test_garbled_spectra_fail():
    good = np.full(GRID.size, 1e-10)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(GRID, np.where(GRID > 1e6, np.nan, good), 3e9)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(GRID, -good, 3e9)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(GRID[:-1], good, 3e9)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(GRID[GRID < 1e7], good[GRID < 1e7], 3e9)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(GRID[::-1], good, 3e9)


NOISE_RAW = """Title: test
Date: none
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
\t3\tonoise_n.xring.xm1a.nsg13_lv_pmos\tvoltage-density
\t4\tonoise_n.xring.xm1a.nsg13_lv_pmos_flicker\tvoltage-density
Values:
 0\t1.0e+04
\t1.0
\t{total1}
\t{total1}
\t{total1}

 1\t1.0e+07
\t1.0
\t{total2}
\t{total2}
\t1e-12
"""


def test_device_noise_split(tmp_path):
    # 1e-22 A^2/Hz white plus 1e-15 A^2 of 1/f
    first = math.sqrt(1e-22 + 1e-15 / 1e4)
    second = math.sqrt(1e-22 + 1e-15 / 1e7)
    path = tmp_path / "good.raw"
    path.write_text(NOISE_RAW.format(total1=first, total2=second))
    frequency, totals = noise.device_noise(noise.read_noise(path))
    assert list(totals) == ["xring.xm1a"]
    white, flicker = noise.white_and_flicker(frequency, totals["xring.xm1a"])
    assert white == pytest.approx(1e-22, rel=1e-6)
    assert flicker == pytest.approx(1e-15, rel=1e-6)


def test_garbled_noise_files_fail(tmp_path):
    first = math.sqrt(1e-22 + 1e-15 / 1e4)
    second = math.sqrt(1e-22 + 1e-15 / 1e7)
    cut = tmp_path / "cut.raw"
    cut.write_text(NOISE_RAW.format(total1=first, total2=second)[:-40])
    with pytest.raises(noise.NoiseError):
        noise.read_noise(cut)
    word = tmp_path / "word.raw"
    word.write_text(NOISE_RAW.format(total1=first, total2="nonsense"))
    with pytest.raises(noise.NoiseError):
        noise.read_noise(word)
    unequal = tmp_path / "unequal.raw"
    unequal.write_text(NOISE_RAW.format(total1=first, total2=second).replace(f"\t{second}\n\t{second}",
                                                                               f"\t{second}\n\t{2 * second}"))
    with pytest.raises(noise.NoiseError):
        noise.device_noise(noise.read_noise(unequal))
    with pytest.raises(noise.NoiseError):
        noise.read_noise(tmp_path / "absent.raw")


def test_edge_jitter_of_flat_input_noise():
    frequency = np.logspace(5, 10.5, 300)
    flat = np.full(frequency.size, 1e-8)
    # 1e-8 V/sqrt(Hz) up to 7 GHz is 0.837 mV rms, on a slope of 1.2 V in 50 ps
    expected = 1e-8 * math.sqrt(7e9 - 1e5) / (1.2 / 50e-12)
    assert noise.edge_jitter(frequency, flat, 1.2 / 50e-12) == pytest.approx(expected, rel=0.01)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(frequency, flat, 0.0)


def test_sampled_edge_noise_at_the_pfd():
    # 1 ps rms an edge at 100 MHz: 2 (2 pi 1e8 1e-12)^2 / 1e8 rad^2/Hz
    assert noise.sampled_phase_noise(1e-12, 1e8) == pytest.approx(7.896e-15, rel=1e-3)
