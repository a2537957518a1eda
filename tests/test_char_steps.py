import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from helpers import write_raw
from model.runner import nominal_parameters, oscillator_response

SPEC = importlib.util.spec_from_file_location("bench_model", Path(__file__).parent.parent / "bench" / "model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)
Error = model.CharacterisationError


def ring_wave(t, frequency):
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(t))])
    return np.sin(2 * np.pi * phase)


SHAPE = {"delay": 4e-9, "lag": 2.5e-9, "second_lag": 2e-9, "third_lag": 9e-9, "second_share": 0.7}


def shape(t, **changes):
    return model.lag_shape(t, *[{**SHAPE, **changes}[key] for key in model.LAG_KEYS])


def lagged_ring(f_before, size, t_step, t_end, **changes):
    t = np.linspace(0, t_end, int(t_end / 0.5e-12) + 1)
    frequency = f_before + size * shape(t - t_step, **changes)
    return t, ring_wave(t, frequency)


# dead time and lags

def test_shape_of_one_lag_and_dead_time():
    t = np.array([5e-9, 6e-9, 16e-9])
    response = model.lag_shape(t, 6e-9, 10e-9, 1e-15, 1e-15, 1.0)
    assert response == pytest.approx([0.0, 0.0, 1 - np.exp(-1)], abs=1e-6)
    assert model.lag_area(dict(SHAPE)) == pytest.approx(4e-9 + 2.5e-9 + 0.7 * 2e-9 + 0.3 * 9e-9)


def test_fit_finds_dead_time_and_lags():
    t = np.linspace(0, 100e-9, 500)
    area = model.lag_area(SHAPE)
    values, rms = model.fit_lag(t, shape(t), area)
    assert rms < 5e-3
    assert values["delay"] == pytest.approx(4e-9, abs=1e-9)
    assert model.lag_area(values) == pytest.approx(area, rel=0.01)
    assert values["second_lag"] <= values["third_lag"]
    assert np.max(np.abs(model.lag_shape(t, *[values[key] for key in model.LAG_KEYS]) - shape(t))) < 0.03
    values, _ = model.fit_lag(t, model.lag_shape(t, 1e-9, 20e-9, 1e-15, 1e-15, 1.0), 21e-9)
    assert model.lag_area(values) == pytest.approx(21e-9, rel=0.01)


@pytest.mark.parametrize("case", ["short", "nan", "area"])
def test_fit_refuses_bad_input(case):
    t = np.linspace(0, 100e-9, 400)
    response = shape(t)
    area = 16e-9
    if case == "short":
        t, response = t[:5], response[:5]
    elif case == "nan":
        response[40] = np.nan
    else:
        area = 0.0
    with pytest.raises(Error):
        model.fit_lag(t, response, area)


def test_ring_step_of_a_lagged_ring():
    t, wave = lagged_ring(2.9e9, 24e6, 60e-9, 160e-9)
    times, frequencies, rises = model.cycle_frequencies(t, wave)
    row = model.ring_step(times, frequencies, rises, 60e-9, (40e-9, 60e-9), 160e-9)
    assert row["f_before"] == pytest.approx(2.9e9, rel=1e-5)
    assert row["f_after"] == pytest.approx(2.924e9, rel=1e-5)
    assert row["size"] == pytest.approx(24e6, rel=0.01)
    assert row["area"] == pytest.approx(model.lag_area(SHAPE), rel=0.03)
    assert model.lag_area(row) == pytest.approx(model.lag_area(SHAPE), rel=0.03)
    assert row["delay"] == pytest.approx(4e-9, abs=0.5e-9)


def test_ring_step_falling():
    t, wave = lagged_ring(1.6e9, -12e6, 60e-9, 160e-9, delay=7e-9)
    times, frequencies, rises = model.cycle_frequencies(t, wave)
    row = model.ring_step(times, frequencies, rises, 60e-9, (40e-9, 60e-9), 160e-9)
    assert row["size"] == pytest.approx(-12e6, rel=0.01)
    assert row["delay"] == pytest.approx(7e-9, abs=1.5e-9)
    assert model.lag_area(row) == pytest.approx(model.lag_area({**SHAPE, "delay": 7e-9}), rel=0.03)


# slope factor and bands

VCO = {"scale_hz": 1e8, "gamma": 0.8, "iu_a": [[0.0, 5e-6], [0.6, 10e-6], [1.2, 15e-6]], "trim_gain": [1.0] * 16,
       "band_units": [10.0] * 16}


def test_slope_factor_known_answer():
    low, high = 0.62, 0.64
    law_slope = (model.law(VCO, 0, 3, high) - model.law(VCO, 0, 3, low)) / (high - low)
    assert model.slope_factor(VCO, 0, 3, 0.6, low, high, law_slope) == pytest.approx(1.0, abs=1e-6)
    for factor in (0.8, 1.2):
        slope = model.exponent_slope(VCO, 0, 3, 0.6, low, high, factor)
        assert slope / law_slope == pytest.approx(factor, rel=0.02)
        assert model.slope_factor(VCO, 0, 3, 0.6, low, high, slope) == pytest.approx(factor, rel=1e-6)


@pytest.mark.parametrize("slope", [-1e9, 0.0, np.nan, 1e12])
def test_slope_factor_refuses(slope):
    with pytest.raises(Error):
        model.slope_factor(VCO, 0, 3, 0.6, 0.62, 0.64, slope)


def test_values_by_band():
    values = model.by_band([12, 2, 12], [1.0, 2.0, 3.0], "lag")
    assert values[0] == values[2] == pytest.approx(2.0)
    assert values[7] == pytest.approx(2.0)
    assert values[12] == values[15] == pytest.approx(2.0)
    values = model.by_band([2, 12], [1.0, 3.0], "lag")
    assert values[7] == pytest.approx(2.0) and values[12] == pytest.approx(3.0)


@pytest.mark.parametrize("bands, values", [([16], [1.0]), ([2.5], [1.0]), ([2], [np.nan]), ([], []),
                                           ([2, 3], [1.0])])
def test_values_by_band_refused(bands, values):
    with pytest.raises(Error):
        model.by_band(bands, values, "lag")


def test_step_levels():
    up = model.step_levels(0.6, False)
    assert [v for _, v in up] == pytest.approx([0.59, 0.59, 0.61])
    down = model.step_levels(0.6, True)
    assert down[-1][1] == pytest.approx(0.58) and down[-1][0] > down[-2][0] > up[-1][0]
    assert "pwl(0 0.590000" in model.step_stimulus(0.6, True)


# shape and the check

def test_shape_difference():
    t = np.linspace(0, 100e-9, 2001)
    same = model.lag_shape(t, 5e-9, 10e-9, 1e-15, 1e-15, 1.0)
    assert model.shape_difference(t, same, t, same) == pytest.approx(0.0, abs=1e-12)
    later = model.lag_shape(t, 7e-9, 10e-9, 1e-15, 1e-15, 1.0)
    difference = model.shape_difference(t, same, t, later)
    assert 0.1 < difference < 0.2
    assert model.shape_difference(t, later, t, same) == pytest.approx(difference)
    with pytest.raises(Error):
        model.shape_difference(t[:50], same[:50], t, same)


def step_values(lag, delay, factor=1.0):
    return {"slope_factor": [factor] * 16, "delay_s": [delay] * 16, "lag_s": [lag] * 16,
            "second_lag_s": [2e-9] * 16, "third_lag_s": [8e-9] * 16, "second_share": [0.7] * 16}


def check_params():
    params = nominal_parameters()
    params["vco"].update(step_values(10e-9, 6e-9))
    return params


def check_raw(tmp_path, params, lag, delay, factor=1.0):
    """A ring that follows the check's control voltage with the given lag, dead time and slope factor."""
    ring = json.loads(json.dumps(params))
    ring["vco"].update(step_values(lag, delay, factor))
    levels = np.array(model.step_levels(0.6, True)).T
    end = model.STEP_SETTLE_S + model.STEP_AFTER_S + model.CHECK_AFTER_S
    grid, frequency = oscillator_response(ring, 8, 12, lambda t: float(np.interp(t, *levels)), end, step_s=1e-12)
    wave = ring_wave(grid, frequency)
    write_raw(tmp_path / "check.raw", {"time": grid, "v(osc_p)": wave / 2, "v(osc_n)": -wave / 2})
    return {"n": 30, "band": 12, "trim": 8, "vlock": 0.6, "folder": str(tmp_path)}


def test_check_of_a_ring_like_the_model(tmp_path):
    params = check_params()
    row = check_raw(tmp_path, params, 10e-9, 6e-9)
    check = model.check_step(row, params, model.runner_module())
    assert abs(check["slope_error"]) < 0.005 and abs(check["area_error"]) < 0.02 and check["shape_error"] < 0.03


def test_check_sees_a_slow_or_steep_ring(tmp_path):
    params = check_params()
    check = model.check_step(check_raw(tmp_path, params, 20e-9, 6e-9), params, model.runner_module())
    assert 0.3 < check["area_error"] < 0.6 and check["shape_error"] > 0.15
    (tmp_path / "check.raw").unlink()
    check = model.check_step(check_raw(tmp_path, params, 10e-9, 6e-9, 1.2), params, model.runner_module())
    assert check["slope_error"] == pytest.approx(0.2, abs=0.01) and abs(check["area_error"]) < 0.02


def test_check_without_its_run_fails(tmp_path):
    with pytest.raises(Error):
        model.check_step({"n": 30, "band": 12, "trim": 8, "vlock": 0.6, "folder": str(tmp_path)}, check_params(),
                         model.runner_module())


def test_step_points_follow_the_search_rule():
    params = nominal_parameters()
    for key in ("slope_factor", "delay_s", "lag_s", "second_lag_s", "third_lag_s", "second_share"):
        del params["vco"][key]
    points = model.step_points(params, (16, 30))
    runner = model.runner_module()
    trim = runner.search_trim(nominal_parameters())
    for n, (band, picked, vlock) in points.items():
        assert picked == trim and band == runner.nearest_band(nominal_parameters(), n, trim)
        assert model.law(params["vco"], trim, band, vlock) == pytest.approx(n * 1e8, rel=1e-9)
    assert points[16][0] < points[30][0]


def test_check_prints_only_what_it_read(tmp_path, capsys):
    params = check_params()
    (tmp_path / "n16").mkdir()
    good = check_raw(tmp_path / "n16", params, 10e-9, 6e-9)
    rows = {16: {**good, "n": 16}, 30: {"n": 30, "band": 12, "trim": 8, "vlock": 0.6, "folder": str(tmp_path)}}
    checks = model.oscillator_check(params, rows, {16: (12, 8), 30: (12, 8)})
    printed = capsys.readouterr().out
    assert list(checks) == [16]
    assert "osc_slope_error_pct_n16 = " in printed and "osc_slope_error_pct_n30" not in printed
    assert "osc_step_error_pct =" not in printed and "could not be read" in printed
