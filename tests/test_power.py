from pathlib import Path

import numpy as np
import pytest

from measure.power import average_power
from measure.raw import read_raw

T = np.linspace(0, 2e-6, 201)


def test_two_supplies_delivering_read_positive():
    supplies = {2.5: -4e-3 + 0 * T, 1.2: -10e-3 + 0 * T}
    assert average_power(T, supplies, 0.5e-6, 1.5e-6) == pytest.approx(22e-3, rel=1e-12)


def test_absorbing_supply_reads_negative():
    assert average_power(T, {2.5: 1e-3 + 0 * T}, 0, 2e-6) == pytest.approx(-2.5e-3)


def test_window_between_samples():
    current = -1e3 * T
    expected = 1.2 * 1e3 * (0.333e-6 + 1.777e-6) / 2
    assert average_power(T, {1.2: current}, 0.333e-6, 1.777e-6) == pytest.approx(expected, rel=1e-12)


def test_window_of_a_step():
    current = np.where(T < 1e-6, -1e-3, -3e-3)
    assert average_power(T, {1.0: current}, 0.2e-6, 0.8e-6) == pytest.approx(1e-3)
    assert average_power(T, {1.0: current}, 1.2e-6, 1.8e-6) == pytest.approx(3e-3)


def test_two_supplies_at_one_voltage():
    pairs = [(1.2, -1e-3 + 0 * T), (1.2, -2e-3 + 0 * T)]
    assert average_power(T, pairs, 0, 1e-6) == pytest.approx(3.6e-3)


def test_sign_of_an_ngspice_source():
    data = read_raw(Path(__file__).parent / "cases" / "divider_binary.raw")
    assert average_power(data["time"], {1.0: data["i(vin)"]}, 4e-9, 6e-9) == pytest.approx(0.25e-3, rel=1e-9)


@pytest.mark.parametrize("supplies, start, stop, message", [
    ({}, 0, 1e-6, "no supply"),
    ({1.2: -1e-3 + 0 * T}, 1e-6, 0.5e-6, "window"),
    ({1.2: -1e-3 + 0 * T}, 1e-6, 3e-6, "outside the record"),
    ({1.2: -1e-3 + 0 * T}, -1e-6, 1e-6, "outside the record"),
    ({1.2: np.zeros(5)}, 0, 1e-6, "one length"),
    ({np.nan: -1e-3 + 0 * T}, 0, 1e-6, "not a number"),
])
def test_bad_input_fails(supplies, start, stop, message):
    with pytest.raises(ValueError, match=message):
        average_power(T, supplies, start, stop)
