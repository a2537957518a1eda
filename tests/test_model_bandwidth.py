import math

import numpy as np
import pytest

from model.runner import ModelError, bandwidth_and_peaking, loop_span, tone_response

FREQS = np.logspace(5, 8, 400)


def second_order(fn, zeta, freqs=FREQS):
    s = 2j * np.pi * freqs
    wn = 2 * np.pi * fn
    return wn ** 2 / (s ** 2 + 2 * zeta * wn * s + wn ** 2)


def exact_bandwidth(fn, zeta):
    a = 1 - 2 * zeta ** 2
    return fn * math.sqrt(a + math.sqrt(a ** 2 + 1))


@pytest.mark.parametrize("fn, zeta", [(2e6, 0.4), (3e6, 0.7), (5e6, 1.0)])
def test_bandwidth_of_a_second_order_loop(fn, zeta):
    bandwidth, peaking = bandwidth_and_peaking(FREQS, second_order(fn, zeta))
    assert bandwidth == pytest.approx(exact_bandwidth(fn, zeta), rel=0.01)
    if zeta < 1 / math.sqrt(2):
        expected = -20 * math.log10(2 * zeta * math.sqrt(1 - zeta ** 2))
        assert peaking == pytest.approx(expected, abs=0.05)
    else:
        assert peaking < 0.05


def test_bandwidth_from_tones():
    period = 10e-9
    cycles = 1024
    bins = [4, 16, 40, 60, 80, 120, 205]
    tones = [k / (cycles * period) for k in bins]
    times = 3e-6 + period * np.arange(cycles + 50)
    ideal = times.copy()
    rng = np.random.default_rng(3)
    phases = rng.uniform(0, 2 * np.pi, len(tones))
    response = second_order(3e6, 0.5, np.array(tones))
    theta_ref = sum(2e-12 * np.sin(2 * np.pi * f * ideal + p) for f, p in zip(tones, phases))
    theta_div = sum(2e-12 * abs(h) * np.sin(2 * np.pi * f * ideal + p + np.angle(h))
                    for f, p, h in zip(tones, phases, response))
    gains = tone_response(times + theta_ref, theta_div - theta_ref, period, tones, times[0] - 1e-12, cycles)
    np.testing.assert_allclose(gains, response, rtol=1e-6, atol=1e-9)

    # the error taken with the wrong sign gives another answer
    swapped = tone_response(times + theta_ref, theta_ref - theta_div, period, tones, times[0] - 1e-12, cycles)
    assert np.max(np.abs(swapped - response)) > 0.5


def test_missing_cycle_fails():
    period = 10e-9
    times = period * np.arange(1, 1100)
    times = np.delete(times, 500)
    with pytest.raises(ModelError):
        tone_response(times, np.zeros_like(times), period, [1e6], 0.0, 1024)


@pytest.mark.parametrize("rows", [
    [{"bandwidth": 3.1e6, "peaking": 0.7}, {"bandwidth": 4.2e6, "peaking": 1.1}, {"bandwidth": 3.6e6, "peaking": 0.9}],
    [{"bandwidth": 3.6e6, "peaking": 0.9}, {"bandwidth": 4.2e6, "peaking": 1.1}, {"bandwidth": 3.1e6, "peaking": 0.7}],
])
def test_span_either_order(rows):
    assert loop_span(rows) == (3.1e6, 4.2e6, 1.1)


@pytest.mark.parametrize("freqs, gains", [
    (FREQS, second_order(3e6, 0.7)[:-1]),
    (FREQS[::-1], second_order(3e6, 0.7)),
    (FREQS, np.append(second_order(3e6, 0.7)[:-1], np.nan)),
    (FREQS[:100], second_order(3e6, 0.7)[:100]),
    (FREQS, 0.5 * second_order(3e6, 0.7)),
])
def test_garbled_response_fails(freqs, gains):
    with pytest.raises(ModelError):
        bandwidth_and_peaking(freqs, gains)


def test_empty_span_fails():
    with pytest.raises(ModelError):
        loop_span([])


def test_linear_loop_of_the_planned_values():
    from model.runner import linear_bandwidth, nominal_parameters

    # the planned loop without comparator lag: 4.1 MHz, 0.9 dB and 66 degrees at Kvco/N = 44 MHz/V
    params = nominal_parameters()
    params["tcc"]["lag_s"] = 0.0
    params["tcc"]["tau_f_s"] = 10e-9
    bandwidth, peaking, margin = linear_bandwidth(params, 30, 30 * 44e6)
    assert bandwidth == pytest.approx(4.1e6, rel=0.02)
    assert peaking == pytest.approx(0.9, abs=0.05)
    assert margin == pytest.approx(66, abs=1)

    # a 17 ns lag moves it to about 5.5 MHz
    params["tcc"]["lag_s"] = 17e-9
    assert linear_bandwidth(params, 30, 30 * 44e6)[0] == pytest.approx(5.5e6, rel=0.02)
