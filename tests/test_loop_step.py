import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model.runner import ModelError, nominal_parameters, phase_step_response

spec = importlib.util.spec_from_file_location("loop", Path(__file__).parent.parent / "bench" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

T = loop.REF_PERIOD


def late_edges(params, count=4):
    delay, period = float(params["late_delay"]), float(params["late_period"])
    return delay + period * np.arange(count)


def test_late_reference_moves_the_stepped_edge_by_the_phase_step():
    params = loop.late_reference(1e-9)
    edges = late_edges(params)
    # the deck takes the late source after the edge before the stepped one
    later = edges[edges > (loop.SETTLE_STEP_EDGE - 0.2) * T]
    assert later[0] == pytest.approx(loop.SETTLE_STEP_EDGE * T + 1e-9)
    assert np.diff(later) == pytest.approx([T] * (later.size - 1))
    assert float(params["late_width"]) == pytest.approx(T / 2 - 50e-12)


def test_late_reference_stretches_the_period_from_the_stepped_edge():
    period = T / 0.95
    edges = late_edges(loop.late_reference(0.0, period))
    later = edges[edges > (loop.SETTLE_STEP_EDGE - 0.2) * T]
    assert later[0] == pytest.approx((loop.SETTLE_STEP_EDGE - 1) * T + period)
    assert np.diff(later) == pytest.approx([period] * (later.size - 1))


def test_response_difference_known_answer():
    transistor = np.array([0.0, -2e-9, -3e-9, -1e-9] + [0.0] * 20)
    modelled = transistor.copy()
    modelled[2] = -2.4e-9
    compared = loop.response_difference(transistor, modelled)
    assert compared["pct"] == pytest.approx(20.0)
    assert compared["cycle"] == 2 and compared["scale"] == pytest.approx(3e-9)
    # the scale is the transistors' largest error, whichever side is larger
    swapped = loop.response_difference(modelled, transistor)
    assert swapped["pct"] == pytest.approx(0.6e-9 / 2.4e-9 * 100)


@pytest.mark.parametrize("sizes", [(30, 40), (40, 30)])
def test_response_difference_over_the_shorter_response(sizes):
    transistor = np.full(sizes[0], -1e-9)
    modelled = np.full(sizes[1], -1e-9)
    modelled[-1] = 5e-9
    compared = loop.response_difference(transistor, modelled)
    expected = 600.0 if sizes[1] <= sizes[0] else 0.0
    assert compared["pct"] == pytest.approx(expected)


def test_response_difference_needs_enough_cycles():
    assert loop.response_difference(np.ones(5) * 1e-9, np.ones(30) * 1e-9) is None


@pytest.mark.parametrize("transistor", [np.zeros(30), np.r_[np.ones(29) * 1e-9, np.nan]])
def test_response_difference_refuses_a_garbled_response(transistor):
    with pytest.raises(ValueError):
        loop.response_difference(transistor, np.ones(30) * 1e-9)


def test_model_reference_takes_the_new_period_after_the_step(tmp_path):
    period = T / 0.95
    response = phase_step_response(nominal_parameters(), tmp_path, step_s=0.0, start="release",
                                   release_cycles=35.25, duration_us=0.4, ref_period_s=period)
    times = np.asarray(response["t_s"])
    first = np.flatnonzero(times >= 0)[0]
    assert np.diff(times[first - 5:first]) == pytest.approx([T] * 4, rel=1e-6)
    assert np.diff(times[first - 1:first + 10]) == pytest.approx([period] * 10, rel=1e-6)
    # a slower reference makes the divided clock lead more each cycle at first
    errors = np.asarray(response["error_s"])
    assert errors[first + 3] < errors[first + 1] < errors[first - 1]


def test_model_refuses_a_reference_period_far_off(tmp_path):
    with pytest.raises(ModelError):
        phase_step_response(nominal_parameters(), tmp_path, step_s=0.0, duration_us=0.2, ref_period_s=3 * T)


def test_compensator_share_known_answer():
    t = np.linspace(0.0, 200e-9, 401)
    difference = np.full_like(t, 1e-3)
    difference[t > 100e-9] = 3e-3
    mean, share = loop.compensator_share(t, difference, 0.0, 200e-9, 0.66e-3, 236e-6)
    assert mean == pytest.approx(2e-3, rel=1e-2)
    # 0.66 mS times 2 mV for 10 ns on 236 uA
    assert share == pytest.approx(55.9e-12, rel=1e-2)
    _, below = loop.compensator_share(t, -difference, 0.0, 100e-9, 0.66e-3, 236e-6)
    assert below == pytest.approx(-28.0e-12, rel=2e-2)


def test_compensator_share_fails_without_samples_or_gain():
    t = np.linspace(0.0, 100e-9, 11)
    difference = np.zeros_like(t)
    with pytest.raises(ValueError):
        loop.compensator_share(t, difference, 200e-9, 300e-9, 0.66e-3, 236e-6)
    with pytest.raises(ValueError):
        loop.compensator_share(t, difference, 0.0, 100e-9, 0.0, 236e-6)
    with pytest.raises(ValueError):
        loop.compensator_share(t, difference[:-1], 0.0, 100e-9, 0.66e-3, 236e-6)
    difference[3] = np.nan
    with pytest.raises(ValueError):
        loop.compensator_share(t, difference, 0.0, 100e-9, 0.66e-3, 236e-6)


def test_model_settling_takes_longer_within_the_static_band(tmp_path):
    params = nominal_parameters()
    wide, static = loop.model_settling(params, tmp_path, None, None, bands=(None, loop.STATIC_BAND))
    alone, = loop.model_settling(params, tmp_path, None, None)
    assert alone == pytest.approx(wide)
    assert 0 < wide < static < 2 * loop.SETTLE_AFTER_MAX
