from pathlib import Path

import numpy as np
import pytest

from measure.edges import crossings
from measure.raw import read_raw
from measure.spur import ref_spur_dbc


def clock(beta, f_clock=3e9, f_mod=100e6, cycles=600, phase=0.3, start=1.7e-9):
    nominal = start + np.arange(cycles) / f_clock
    return nominal + beta / (2 * np.pi * f_clock) * np.sin(2 * np.pi * f_mod * nominal + phase)


@pytest.mark.parametrize("beta, dbc", [(0.05, -32.041), (0.1, -26.021), (0.025, -38.062), (0.005, -52.041)])
@pytest.mark.parametrize("phase", [0.0, 0.3, np.pi / 2, 2.0])
def test_known_phase_modulation(beta, dbc, phase):
    assert ref_spur_dbc(clock(beta, phase=phase)) == pytest.approx(dbc, abs=0.01)


@pytest.mark.parametrize("f_clock", [1.6e9, 2.95e9, 3.0e9])
@pytest.mark.parametrize("cycles", [200, 1000])
def test_other_ratios_and_lengths(f_clock, cycles):
    assert ref_spur_dbc(clock(0.05, f_clock=f_clock, cycles=cycles)) == pytest.approx(-32.041, abs=0.1)


def test_ngspice_sffm_clock():
    data = read_raw(Path(__file__).parent / "cases" / "pm_clock.raw")
    edges = crossings(data["time"], data["out"], 0.0)
    assert ref_spur_dbc(edges) == pytest.approx(-32.041, abs=0.02)


def test_ramp_of_the_clock_period_is_removed():
    edges = clock(0.05) + 10e-12 * (np.arange(600) / 600) ** 2
    assert ref_spur_dbc(edges) == pytest.approx(-32.041, abs=0.3)


@pytest.mark.parametrize("cycles", [225, 245])
def test_second_harmonic_stays_out_over_whole_periods(cycles):
    harmonic = clock(0.2, f_mod=200e6, cycles=cycles, phase=1.0) - clock(0.0, cycles=cycles)
    assert ref_spur_dbc(clock(0.05, cycles=cycles) + harmonic) == pytest.approx(-32.041, abs=0.1)


def test_clean_clock_reads_very_low():
    assert ref_spur_dbc(clock(0.0)) < -150


@pytest.mark.parametrize("f_mod", [200e6, 50e6])
def test_only_the_reference_frequency_counts(f_mod):
    assert ref_spur_dbc(clock(0.05, f_mod=f_mod)) < -60


def test_reference_frequency_is_used():
    assert ref_spur_dbc(clock(0.05, f_mod=50e6), f_ref=50e6) == pytest.approx(-32.041, abs=0.01)


@pytest.mark.parametrize("edges, keywords, message", [
    (clock(0.05, cycles=100), {}, "reference periods"),
    (clock(0.05, cycles=2), {}, "too few"),
    (clock(0.05, f_clock=250e6, cycles=200), {}, "too slow"),
    (np.delete(clock(0.05), 300), {}, "quarter period"),
    (clock(0.05)[::-1], {}, "increasing"),
    ([], {}, "no clock edges"),
    (clock(0.05), {"f_ref": 0}, "positive"),
])
def test_bad_input_fails(edges, keywords, message):
    with pytest.raises(ValueError, match=message):
        ref_spur_dbc(edges, **keywords)


def test_tone_at_another_offset():
    edges = clock(0.05, f_mod=130e6)
    assert ref_spur_dbc(edges, f_tone=130e6) == pytest.approx(-32.041, abs=0.05)
    assert ref_spur_dbc(edges) < -50


def test_tone_offset_must_be_positive():
    with pytest.raises(ValueError, match="f_tone"):
        ref_spur_dbc(clock(0.05), f_tone=-1e8)


def test_cubic_trend_of_a_correcting_loop_is_removed():
    k = np.arange(900) / 900
    correction = 300e-12 * (1 - 3 * k ** 2 + 2 * k ** 3)
    edges = clock(0.005, cycles=900) + correction
    assert ref_spur_dbc(edges, trend_order=3) == pytest.approx(-52.041, abs=0.3)
    assert ref_spur_dbc(edges) > -50


def test_trend_order_is_checked():
    with pytest.raises(ValueError, match="trend_order"):
        ref_spur_dbc(clock(0.05), trend_order=5)
