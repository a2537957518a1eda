import numpy as np
import pytest

from measure.edges import crossings, frequency

F = 1.25e9


def sine(points=2000, periods=7.3):
    t = np.linspace(0, periods / F, points)
    return t, 0.5 + np.sin(2 * np.pi * F * t)


def test_rising_and_falling_crossings_of_a_sine():
    t, v = sine()
    rise = crossings(t, v, 0.5, "rise")
    fall = crossings(t, v, 0.5, "fall")
    np.testing.assert_allclose(rise, np.arange(1, 8) / F, atol=1e-15)
    np.testing.assert_allclose(fall, (np.arange(7) + 0.5) / F, atol=1e-15)


def test_interpolation_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 1.0, 1.0, -3.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([1.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([3.1875])
    assert crossings(t, v, 0.75, "rise") == pytest.approx([1.75])


def test_sample_on_the_level_counts_once():
    t = np.arange(6.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0, 0.5])
    np.testing.assert_allclose(crossings(t, v, 0.5, "rise"), [1.0, 5.0])
    np.testing.assert_allclose(crossings(t, v, 0.5, "fall"), [3.0])


def test_differential_signal():
    t, v = sine()
    positive = 0.9 + 0.2 * (v - 0.5)
    negative = 0.9 - 0.2 * (v - 0.5)
    np.testing.assert_allclose(crossings(t, positive - negative, 0.0), np.arange(1, 8) / F, atol=1e-15)
    np.testing.assert_allclose(crossings(t, negative - positive, 0.0), (np.arange(7) + 0.5) / F, atol=1e-15)


def test_frequency_over_whole_periods():
    t, v = sine(periods=9.8)
    assert frequency(t, v, 0.5) == pytest.approx(F, rel=1e-6)
    t, v = sine(points=4000, periods=30.2)
    assert frequency(t, v, 0.5) == pytest.approx(F, rel=1e-6)


@pytest.mark.parametrize("t, v, level, edge, message", [
    ([0, 1, 2], [0, 1], 0.5, "rise", "one length"),
    ([0], [0], 0.5, "rise", "two samples"),
    ([0, 1, 2], [0, np.nan, 1], 0.5, "rise", "NaN"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise", "increasing"),
    ([0, 1, 2], [0, 1, 0], 0.5, "up", "edge"),
    ([0, 1, 2], [0, 1, 0], np.nan, "rise", "level"),
])
def test_bad_input_fails(t, v, level, edge, message):
    with pytest.raises(ValueError, match=message):
        crossings(t, v, level, edge)


def test_frequency_needs_two_rises():
    t, v = sine(periods=1.5)
    with pytest.raises(ValueError, match="two rising"):
        frequency(t, v, 0.5)
    with pytest.raises(ValueError, match="two rising"):
        frequency(t, v, 5.0)
