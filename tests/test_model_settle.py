import math

import numpy as np
import pytest

from model.runner import ModelError, settle_time, worst_settle

T = 10e-9
TIMES = 1e-6 + T * np.arange(800)


def decay(amplitude, tau, final=20e-12):
    return final + amplitude * np.exp(-(TIMES - TIMES[0]) / tau)


@pytest.mark.parametrize("amplitude", [2e-9, -2e-9])
def test_settle_of_a_decay(amplitude):
    tau = 0.5e-6
    expected = tau * math.log(2e-9 / 50e-12)
    value = settle_time(TIMES, decay(amplitude, tau), TIMES[0], TIMES[-1] + T)
    assert value == pytest.approx(expected, abs=T)


def test_settle_counts_from_the_change():
    value = settle_time(TIMES, decay(1e-9, 0.3e-6), TIMES[0] - 2e-6, TIMES[-1] + T)
    assert value == pytest.approx(2e-6 + 0.3e-6 * math.log(1e-9 / 50e-12), abs=T)


def test_late_excursion_moves_the_settle_time():
    errors = decay(1e-9, 0.2e-6)
    errors[600] += 80e-12
    value = settle_time(TIMES, errors, TIMES[0], TIMES[-1] + T)
    assert value == pytest.approx(TIMES[601] - TIMES[0], abs=1e-15)


def test_never_settled():
    errors = 1e-9 * np.sin(2 * np.pi * TIMES / 0.3e-6)
    assert settle_time(TIMES, errors, TIMES[0], TIMES[-1] + T) is None


@pytest.mark.parametrize("values", [[1.2e-6, 3.4e-6, 2.0e-6], [3.4e-6, 2.0e-6, 1.2e-6]])
def test_worst_settle_either_order(values):
    assert worst_settle(values) == 3.4e-6


def test_unsettled_change_counts_as_the_hold():
    assert worst_settle([1e-6, None], hold_s=7e-6) == 7e-6


@pytest.mark.parametrize("times, errors", [
    (TIMES, decay(1e-9, 0.2e-6)[:-1]),
    (TIMES[::-1], decay(1e-9, 0.2e-6)),
    (TIMES, np.append(decay(1e-9, 0.2e-6)[:-1], np.nan)),
    (TIMES[:10], decay(1e-9, 0.2e-6)[:10]),
])
def test_garbled_input_fails(times, errors):
    with pytest.raises(ModelError):
        settle_time(times, errors, TIMES[0], TIMES[-1] + T)


def test_no_changes_fails():
    with pytest.raises(ModelError):
        worst_settle([])


def test_every_change_of_n_once():
    from model.runner import N_VALUES, eulerian_changes

    walk = eulerian_changes(N_VALUES)
    pairs = list(zip(walk, walk[1:]))
    assert len(pairs) == 56
    assert set(pairs) == {(a, b) for a in N_VALUES for b in N_VALUES if a != b}
