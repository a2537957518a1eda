import math

import numpy as np
import pytest

from model.runner import (ModelError, current_hz, nominal_parameters, oscillator_hz, oscillator_response,
                          step_lags, write_parameter_text)


def with_steps(factor=1.0, lag=10e-9, delay=5e-9, second=1e-15, third=1e-15, share=1.0):
    params = nominal_parameters()
    params["vco"].update({"slope_factor": [factor] * 16, "lag_s": [lag] * 16, "delay_s": [delay] * 16,
                          "second_lag_s": [second] * 16, "third_lag_s": [third] * 16, "second_share": [share] * 16})
    return params


def test_slope_factor_keeps_the_law_at_vmid():
    plain, steep = with_steps(1.0), with_steps(1.3)
    assert oscillator_hz(steep, 0.6, 8, 12) == pytest.approx(oscillator_hz(plain, 0.6, 8, 12), rel=1e-12)


@pytest.mark.parametrize("factor", [0.8, 1.25])
def test_slope_factor_scales_the_slope(factor):
    plain, scaled = with_steps(1.0), with_steps(factor)

    def slope(params, v):
        return (oscillator_hz(params, v + 1e-4, 8, 12) - oscillator_hz(params, v - 1e-4, 8, 12)) / 2e-4

    assert slope(scaled, 0.6) == pytest.approx(factor * slope(plain, 0.6), rel=1e-4)
    assert slope(scaled, 0.65) / slope(plain, 0.65) == pytest.approx(factor, rel=0.02)


def test_slope_factor_of_one_band_only():
    params = with_steps(1.0)
    params["vco"]["slope_factor"][12] = 1.5
    unit = 1.1 * nominal_parameters()["vco"]["iu_a"][12][1]
    assert current_hz(params, unit, 8, 11) == pytest.approx(current_hz(with_steps(1.0), unit, 8, 11))
    assert current_hz(params, unit, 8, 12) > current_hz(with_steps(1.0), unit, 8, 12)


def test_response_of_dead_time_and_lag():
    params = with_steps(1.0, lag=10e-9, delay=5e-9)
    times, frequencies = oscillator_response(params, 8, 12, lambda t: 0.6 if t < 20e-9 else 0.62, 120e-9)
    before, after = frequencies[0], frequencies[-1]
    assert after == pytest.approx(oscillator_hz(params, 0.62, 8, 12), rel=1e-5)
    normal = (frequencies - before) / (after - before)
    assert abs(normal[np.searchsorted(times, 24.9e-9)]) < 1e-3
    assert normal[np.searchsorted(times, 35e-9)] == pytest.approx(1 - math.exp(-1), abs=0.02)
    area = np.trapezoid(1 - normal[times >= 20e-9], times[times >= 20e-9])
    assert area == pytest.approx(15e-9, rel=0.02)


def test_response_of_two_lags_side_by_side():
    params = with_steps(1.0, lag=1e-15, delay=0.0, second=2e-9, third=20e-9, share=0.6)
    times, frequencies = oscillator_response(params, 8, 12, lambda t: 0.6 if t < 10e-9 else 0.62, 200e-9)
    normal = (frequencies - frequencies[0]) / (frequencies[-1] - frequencies[0])
    # frequency is not linear in the current, so the share is only near its value on the plateau
    assert normal[np.searchsorted(times, 22e-9)] == pytest.approx(0.6 + 0.4 * (1 - math.exp(-0.6)), abs=0.03)
    area = np.trapezoid(1 - normal[times >= 10e-9], times[times >= 10e-9])
    assert area == pytest.approx(0.6 * 2e-9 + 0.4 * 20e-9, rel=0.03)


def test_falling_step_falls():
    params = with_steps(1.0, lag=10e-9, delay=0.0)
    _, frequencies = oscillator_response(params, 8, 12, lambda t: 0.62 if t < 20e-9 else 0.58, 100e-9)
    assert frequencies[-1] < frequencies[0]


@pytest.mark.parametrize("key, value", [("slope_factor", 0.0), ("lag_s", -1e-9), ("delay_s", -1e-9),
                                        ("lag_s", float("nan")), ("delay_s", None), ("third_lag_s", 0.0),
                                        ("second_share", 1.2), ("second_share", -0.1)])
def test_step_values_refused(key, value):
    params = with_steps()
    params["vco"][key][3] = value
    with pytest.raises(ModelError):
        step_lags(params)


@pytest.mark.parametrize("key", ["slope_factor", "lag_s", "delay_s", "second_lag_s", "third_lag_s", "second_share"])
def test_step_values_missing_or_short(key, tmp_path):
    params = with_steps()
    params["vco"][key] = params["vco"][key][:15]
    with pytest.raises(ModelError):
        write_parameter_text(params, tmp_path / "params.txt")
    del params["vco"][key]
    with pytest.raises(ModelError):
        write_parameter_text(params, tmp_path / "params.txt")


def test_step_values_written(tmp_path):
    params = with_steps(1.2, 11e-9, 6e-9)
    params["vco"]["delay_s"][15] = 7e-9
    write_parameter_text(params, tmp_path / "params.txt")
    lines = (tmp_path / "params.txt").read_text().splitlines()
    assert "vco_slope_factor 4 1.200000000000e+00" in lines
    assert "vco_lag_s 0 1.100000000000e-08" in lines
    assert "vco_delay_s 15 7.000000000000e-09" in lines
