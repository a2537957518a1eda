import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("bench_model", Path(__file__).parent.parent / "bench" / "model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)
Error = model.CharacterisationError
CASES = Path(__file__).parent / "cases"

FREQUENCY = np.logspace(5, 9, 81)


def one_pole(pole, gain=-8.8e-4):
    return gain / (1 + 1j * FREQUENCY / pole)


# tuning pole

def test_pole_of_a_single_pole_table():
    assert model.tuning_pole(FREQUENCY, one_pole(12e6)) == pytest.approx(12e6, rel=1e-6)
    assert model.tuning_pole(FREQUENCY, one_pole(24e6, gain=3e-3)) == pytest.approx(24e6, rel=1e-6)


def test_pole_with_a_second_pole_far_above():
    response = one_pole(10e6) / (1 + 1j * FREQUENCY / 500e6)
    assert model.tuning_pole(FREQUENCY, response) == pytest.approx(10e6, rel=0.03)


@pytest.mark.parametrize("case", ["nan", "short", "beyond", "falling", "zero"])
def test_pole_refuses_bad_tables(case):
    frequency, response = FREQUENCY.copy(), one_pole(12e6)
    if case == "nan":
        response[30] = np.nan
    elif case == "short":
        frequency, response = frequency[:5], response[:5]
    elif case == "beyond":
        response = one_pole(1e11)
    elif case == "falling":
        frequency = frequency[::-1]
    elif case == "zero":
        response[0] = 0
    with pytest.raises(Error):
        model.tuning_pole(frequency, response)


def test_poles_by_band_keep_the_measured_bands():
    poles = model.pole_by_band([0, 7, 15], [20e6, 15e6, 10e6])
    assert len(poles) == 16
    assert poles[0] == pytest.approx(20e6) and poles[7] == pytest.approx(15e6) and poles[15] == pytest.approx(10e6)
    assert poles[11] == pytest.approx(1 / (1 / 15e6 + 4 / 8 * (1 / 10e6 - 1 / 15e6)))
    assert all(a > b for a, b in zip(poles, poles[1:]))


@pytest.mark.parametrize("bands, poles", [([0, 7], [20e6, 15e6]), ([0, 15], [20e6, -1]), ([0, 15], [20e6, np.nan]),
                                          ([15, 0], [10e6, 20e6]), ([0], [20e6])])
def test_poles_by_band_refuse_bad_input(bands, poles):
    with pytest.raises(Error):
        model.pole_by_band(bands, poles)


def test_pole_values_read_the_deck_tables(tmp_path):
    for band, pole in ((0, 20e6), (7, 15e6), (15, 10e6)):
        response = one_pole(pole)
        lines = ["frequency in_re in_im tail_re tail_im"]
        lines += [f"{f:.9e} 1 0 {r.real:.9e} {r.imag:.9e}" for f, r in zip(FREQUENCY, response)]
        (tmp_path / f"pole_{band}").write_text("\n".join(lines) + "\n")
    values = model.pole_values(tmp_path)
    assert values["pole_hz"][15] == pytest.approx(10e6, rel=1e-4)
    assert values["pole_interpolation_error"] == pytest.approx(1 / (1 / 20e6 + 7 / 15 * (1 / 10e6 - 1 / 20e6)) / 15e6 - 1,
                                                               rel=1e-3)
    (tmp_path / "pole_7").unlink()
    with pytest.raises(Error):
        model.pole_values(tmp_path)


# coarse filter

def test_coarse_time_constants_of_the_rc_deck():
    # 16 kOhm parallel to the 1 MOhm load with 100 pF, and the 100 Ohm switch with both in parallel
    low, start = model.coarse_settling(model.raw.read_raw(CASES / "coarse_low.raw"), False)
    high, _ = model.coarse_settling(model.raw.read_raw(CASES / "coarse_high.raw"), True)
    assert low == pytest.approx(1 / (1 / 16e3 + 1e-6) * 100e-12, rel=0.01)
    assert high == pytest.approx(1 / (1 / 100 + 1 / 16e3 + 1e-6) * 100e-12, rel=0.02)
    # the 10 ns start network lags the ramp by 10% and needs ln 10 time constants to reach 1%
    assert start == pytest.approx(23e-9, abs=3e-9)


def test_settling_tau_of_a_known_exponential():
    t = np.linspace(0, 20e-6, 4001)
    y = 100e-6 - 60e-6 * np.exp(-t / 2e-6)
    assert model.settling_tau(t, y, 0.0) == pytest.approx(2e-6, rel=1e-3)
    assert model.settling_tau(t, 2 * 100e-6 - y, 0.0) == pytest.approx(2e-6, rel=1e-3)


def test_settling_tau_refuses_a_short_or_garbled_run():
    t = np.linspace(0, 4e-6, 801)
    y = 100e-6 - 60e-6 * np.exp(-t / 2e-6)
    with pytest.raises(Error):
        model.settling_tau(t, y, 0.0)
    t = np.linspace(0, 20e-6, 4001)
    y = 100e-6 - 60e-6 * np.exp(-t / 2e-6)
    y[100] = np.nan
    with pytest.raises(Error):
        model.settling_tau(t, y, 0.0)
    with pytest.raises(Error):
        model.settling_tau(t[:10], y[:10], 0.0)


def test_coarse_share_from_the_floor():
    rows = [[f"{v:.3f}", f"{max(80e-6, 80e-6 + 58e-6 * (v - 0.255)):.6e}"] for v in np.arange(0, 0.9, 0.025)]
    share = model.coarse_share(rows, 0.6)
    assert share == pytest.approx(80 / (80 + 58 * 0.345), rel=1e-3)


def test_coarse_share_refuses_a_sweep_without_floor_or_input():
    rising = [[f"{v:.3f}", f"{20e-6 + 100e-6 * v:.6e}"] for v in np.arange(0, 0.9, 0.025)]
    with pytest.raises(Error):
        model.coarse_share(rising, 0.6)
    with pytest.raises(Error):
        model.coarse_share([], 0.6)
    with pytest.raises(Error):
        model.coarse_share([["0.1", "x"]], 0.6)


# oscillator check

def test_slope_of_two_points_in_either_order():
    low, high = (0.386, 2.968e9), (0.426, 3.004e9)
    assert model.gain_slope(low, high) == pytest.approx(0.9e9)
    assert model.gain_slope(high, low) == pytest.approx(0.9e9)
    assert model.gain_slope((0.386, 3.004e9), (0.426, 2.968e9)) == pytest.approx(-0.9e9)


@pytest.mark.parametrize("low, high", [((0.4, 3e9), (0.4, 3.1e9)), ((0.4, -3e9), (0.42, 3e9)),
                                       ((0.4, np.nan), (0.42, 3e9))])
def test_slope_refuses_bad_points(low, high):
    with pytest.raises(Error):
        model.gain_slope(low, high)


def ring_edges(f_before, size, tau, t_step, t_end):
    """Rising edges of a ring whose frequency steps by size through a first-order lag at t_step."""
    t = np.linspace(0, t_end, int(t_end / 0.5e-12) + 1)
    frequency = f_before + np.where(t > t_step, size * (1 - np.exp(-(t - t_step) / tau)), 0.0)
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(t))])
    return t, np.sin(2 * np.pi * phase)


def test_step_response_of_a_first_order_ring():
    t, wave = ring_edges(3.0e9, 25e6, 15e-9, 70e-9, 200e-9)
    times, frequencies, rises = model.cycle_frequencies(t, wave)
    before = model.mean_frequency(rises, 50e-9, 70e-9)
    assert before == pytest.approx(3.0e9, rel=1e-5)
    size, tau = model.step_response(times, frequencies, 70e-9, before)
    assert size == pytest.approx(25e6, rel=0.01)
    assert tau == pytest.approx(15e-9, rel=0.03)

    t, wave = ring_edges(1.6e9, -12e6, 25e-9, 70e-9, 250e-9)
    times, frequencies, rises = model.cycle_frequencies(t, wave)
    size, tau = model.step_response(times, frequencies, 70e-9, model.mean_frequency(rises, 50e-9, 70e-9))
    assert size == pytest.approx(-12e6, rel=0.01)
    assert tau == pytest.approx(25e-9, rel=0.03)


def test_step_response_adds_dead_time():
    t, wave = ring_edges(3.0e9, 25e6, 10e-9, 75e-9, 200e-9)
    times, frequencies, rises = model.cycle_frequencies(t, wave)
    size, tau = model.step_response(times, frequencies, 70e-9, model.mean_frequency(rises, 50e-9, 70e-9))
    assert tau == pytest.approx(15e-9, rel=0.03)


def test_step_response_refuses_an_unsettled_or_garbled_run():
    t, wave = ring_edges(3.0e9, 25e6, 60e-9, 70e-9, 200e-9)
    times, frequencies, _ = model.cycle_frequencies(t, wave)
    with pytest.raises(Error):
        model.step_response(times, frequencies, 70e-9, 3.0e9)
    frequencies[-5] = np.nan
    with pytest.raises(Error):
        model.step_response(times, frequencies, 70e-9, 3.0e9)
    with pytest.raises(Error):
        model.step_response(times[:5], frequencies[:5], 70e-9, 3.0e9)
    with pytest.raises(Error):
        model.cycle_frequencies(t[:100], wave[:100])


def test_lock_point_of_the_fitted_law():
    vco = {"scale_hz": 1e8, "gamma": 1.0, "iu_a": [[0.0, 10e-6], [1.2, 40e-6]], "trim_gain": [1.0] * 16,
           "band_units": [1.0] * 16}
    assert model.lock_point(vco, 0, 0, 2.5e9) == pytest.approx(0.6, abs=1e-9)
    with pytest.raises(Error):
        model.lock_point(vco, 0, 0, 5e9)


def test_model_locks_from_the_runner_output():
    output = ("note: N = 16, band 2, trim 7, lock at 0.512 V, Kvco/N 40.0 MHz/V: model 4.1 MHz\n"
              "note: N = 30, band 14, trim 7, lock at 0.633 V, Kvco/N 43.0 MHz/V: model 4.5 MHz\n"
              "bandwidth_max_mhz = 4.62\n")
    locks, largest = model.model_locks(output)
    assert locks == {16: (2, 7), 30: (14, 7)} and largest == pytest.approx(4.62e6)
    with pytest.raises(Error):
        model.model_locks(output.splitlines()[0])
