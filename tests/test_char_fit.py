import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("bench_model", Path(__file__).parent.parent / "bench" / "model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)
Error = model.CharacterisationError

IU = np.array([[0.35, 17e-6], [0.6, 20e-6], [0.85, 23e-6]])
TRIM = 1 + 0.08 * np.arange(16)
BAND = 10.0 + np.arange(16)


def ring(trim, band, vctrl, scale=9.9e6, gamma=0.78):
    return scale * (TRIM[trim] * BAND[band] * np.interp(vctrl, IU[:, 0], IU[:, 1]) / 1e-6) ** gamma


def grid(trim, **kwargs):
    return np.array([[b, v, ring(trim, b, v, **kwargs)] for b in (0, 5, 10, 15) for v in (0.35, 0.6, 0.85)])


def sweep(**kwargs):
    return np.array([ring(code, 15, 0.6, **kwargs) for code in range(16)])


# oscillator

def test_vco_fit_recovers_the_law_at_any_fit_trim():
    for trim in (0, 8, 15):
        vco = model.fit_vco(IU, BAND, grid(trim), sweep(), trim)
        assert vco["gamma"] == pytest.approx(0.78, rel=1e-6)
        assert vco["scale_hz"] == pytest.approx(9.9e6, rel=1e-6)
        np.testing.assert_allclose(vco["trim_gain"], TRIM / TRIM[0], rtol=1e-6)
        assert vco["fit_error"] < 1e-9
        assert len(vco["f_check_hz"]) == 28 and vco["fit_trim"] == trim


def test_vco_fit_puts_the_trim_sweep_on_its_measured_frequencies():
    measured = sweep()
    measured[12] *= 1.05
    vco = model.fit_vco(IU, BAND, grid(8), measured, 8)
    assert model.law(vco, 12, 15, 0.6) == pytest.approx(measured[12], rel=1e-9)
    assert vco["trim_gain"][12] == pytest.approx(TRIM[12] * 1.05 ** (1 / 0.78), rel=1e-6)


def test_vco_fit_reports_a_wrong_band_weight():
    wrong = BAND.copy()
    wrong[15] *= 2
    vco = model.fit_vco(IU, wrong, grid(8), sweep(), 8)
    assert vco["fit_error"] > 0.1


def test_vco_fit_needs_spread_and_valid_points():
    flat = np.array([[0, 0.6, 1e9]] * 4)
    with pytest.raises(Error):
        model.fit_vco(IU, BAND, flat, sweep(), 8)
    with pytest.raises(Error):
        model.fit_vco(IU, BAND, grid(8)[:2], sweep(), 8)
    with pytest.raises(Error):
        model.fit_vco(IU, BAND, grid(8), sweep()[:15], 8)
    bad = grid(8)
    bad[0, 2] = -1
    with pytest.raises(Error):
        model.fit_vco(IU, BAND, bad, sweep(), 8)
    outside = grid(8)
    outside[0, 1] = 0.2
    with pytest.raises(Error):
        model.fit_vco(IU, BAND, outside, sweep(), 8)
    falling = grid(8)
    falling[:, 2] = 1e10 / falling[:, 2]
    with pytest.raises(Error):
        model.fit_vco(IU, BAND, falling, sweep(), 8)


def test_search_trim_nearest_the_target_lower_on_a_tie():
    frequencies = 2.0e9 * 1.06 ** np.arange(16)
    assert model.search_trim(frequencies) == int(np.argmin(np.abs(frequencies - 3.2e9)))
    tie = np.concatenate([np.linspace(2.5e9, 3.0e9, 5), [3.1e9, 3.3e9], np.linspace(3.5e9, 4.5e9, 9)])
    assert model.search_trim(tie) == 5
    assert model.search_trim(tie[::-1]) == 9
    with pytest.raises(Error):
        model.search_trim(frequencies[:15])


def test_trim_file_sets_each_bit():
    text = model.trim_file(0b1010)
    assert ".param trim0_v={0*vdd}" in text and ".param trim1_v={1*vdd}" in text
    assert ".param trim2_v={0*vdd}" in text and ".param trim3_v={1*vdd}" in text


def test_code_weights_scale_to_code_zero():
    currents = 2e-4 * (10 + np.arange(16)) / 10
    np.testing.assert_allclose(model.code_weights(currents, first=10.0), 10 + np.arange(16))
    with pytest.raises(Error):
        model.code_weights(currents[:15])
    negative = currents.copy()
    negative[3] = -1e-6
    with pytest.raises(Error):
        model.code_weights(negative)


def test_drift_is_per_kelvin_with_sign_and_picks_the_largest_magnitude():
    drift, drifts = model.drift_per_kelvin([1e9, 3e9], [1.0165e9, 3.0e9], [1.0e9, 3.033e9])
    np.testing.assert_allclose(drifts, [-1e-4, 0.667e-4 * 0.99], rtol=1e-2)
    assert drift == pytest.approx(-1e-4)
    first, _ = model.drift_per_kelvin([1e9, 1e9], [1.0e9, 1.0e9], [0.99e9, 1.02e9])
    second, _ = model.drift_per_kelvin([1e9, 1e9], [1.0e9, 1.0e9], [1.02e9, 0.99e9])
    assert first == pytest.approx(0.02 / 165) and second == pytest.approx(0.02 / 165)
    first, _ = model.drift_per_kelvin([1e9, 1e9], [1.0e9, 1.0e9], [0.97e9, 1.02e9])
    second, _ = model.drift_per_kelvin([1e9, 1e9], [1.0e9, 1.0e9], [1.02e9, 0.97e9])
    assert first == pytest.approx(-0.03 / 165) and second == pytest.approx(-0.03 / 165)
    with pytest.raises(Error):
        model.drift_per_kelvin([1e9], [1e9, 1e9], [1e9, 1e9])
    with pytest.raises(Error):
        model.drift_per_kelvin([1e9], [0.0], [1e9])


# divider, pfd and pump

def test_trace_back_adds_each_stage():
    stages = [("a", np.array([1.0e-9, 5.6e-9])), ("b", np.array([0.5e-9, 5.3e-9, 5.7e-9])),
              ("c", np.array([5.0e-9, 5.2e-9]))]
    assert model.trace_back(6.0e-9, stages) == pytest.approx(0.8e-9)
    with pytest.raises(Error):
        model.trace_back(6.0e-9, stages + [("d", np.array([7e-9]))])
    with pytest.raises(Error):
        model.trace_back(6.0e-9, [("far", np.array([1e-9]))])


def pulses(t, starts, width, vdd=1.2, edge=20e-12):
    v = np.zeros_like(t)
    for start in starts:
        v += np.clip((t - start) / edge, 0, 1) - np.clip((t - start - width) / edge, 0, 1)
    return vdd * v


def test_reset_pulse_is_the_mean_of_up_and_down():
    t = np.linspace(0, 42e-9, 42001)
    starts = [2e-9, 12e-9, 22e-9, 32e-9]
    for up, down in ((300e-12, 340e-12), (340e-12, 300e-12)):
        data = {"time": t, "v(up)": pulses(t, starts, up), "v(dn)": pulses(t, starts, down)}
        mean, up_width, down_width = model.reset_pulse(data, 1.2)
        assert mean == pytest.approx(320e-12, abs=1e-13)
        assert up_width == pytest.approx(up, abs=1e-13) and down_width == pytest.approx(down, abs=1e-13)
    data = {"time": t, "v(up)": pulses(t, starts, 3e-9), "v(dn)": pulses(t, starts, 300e-12)}
    with pytest.raises(Error):
        model.reset_pulse(data, 1.2)
    data = {"time": t, "v(up)": np.zeros_like(t), "v(dn)": pulses(t, starts, 300e-12)}
    with pytest.raises(Error):
        model.reset_pulse(data, 1.2)


def pump_run(up_current, down_current, leak=1e-6):
    t = np.linspace(0, 30e-9, 30001)
    up = pulses(t, [2e-9], 3e-9)
    down = pulses(t, [12e-9], 3e-9)
    current = leak + up_current * up / 1.2 - down_current * down / 1.2
    return {"time": t, "v(up)": up, "v(dn)": down, "i(vhold)": current}


def test_pump_currents_from_the_pulse_charge():
    up, down = model.pulse_charge(pump_run(250e-6, 200e-6), 1.2)
    assert up == pytest.approx(250e-6, rel=1e-3)
    assert down == pytest.approx(200e-6, rel=1e-3)
    with pytest.raises(Error):
        model.pulse_charge(pump_run(-250e-6, 200e-6), 1.2)
    short = pump_run(250e-6, 200e-6)
    short = {name: values[:15000] for name, values in short.items()}
    with pytest.raises(Error):
        model.pulse_charge(short, 1.2)


# tcc and filter

def tcc_ac(g=0.7e-3, lag=3e-9, tau_f=3e-9, tau_s=0.5e-6):
    frequency = np.logspace(5, 9, 81)
    s = 2j * np.pi * frequency
    fast = 1 / (1 + s * tau_f)
    slow = 1 / (1 + s * tau_s)
    out = -g * (fast - slow) / (1 + s * lag)
    columns = {"frequency": frequency, "in_re": np.ones_like(frequency), "in_im": np.zeros_like(frequency)}
    for name, value in (("fast", fast), ("slow", slow), ("out", out)):
        columns[f"{name}_re"] = value.real
        columns[f"{name}_im"] = value.imag
    return columns


def tcc_law(g=0.7e-3, source=38e-6, sink=60e-6, crossing=0.2e-3, span=0.3, step=0.005):
    """Current into Cz against the branch difference: slope -g at the crossing, bending to source and sink."""
    difference = np.arange(-span, span + step / 2, step)
    x = -g * (difference - crossing)
    current = np.where(x > 0, source * np.tanh(x / source), sink * np.tanh(x / sink))
    return np.column_stack([difference, current])


def test_single_pole_fit():
    frequency = np.logspace(5, 8, 31)
    gain, tau = model.single_pole(frequency, 2.0 / (1 + 2j * np.pi * frequency * 4e-9))
    assert gain == pytest.approx(2.0) and tau == pytest.approx(4e-9)


def test_pole_lag_with_the_gain_given():
    frequency = np.logspace(5, 8, 31)
    ratio = 0.6e-3 / (1 + 2j * np.pi * frequency * 2.5e-9)
    assert model.pole_lag(frequency, ratio, 0.6e-3) == pytest.approx(2.5e-9, rel=1e-6)
    assert model.pole_lag(frequency, ratio, -0.6e-3) < 0


def test_tcc_values_known_answer():
    values = model.tcc_values(tcc_ac(), tcc_law(), [["0.6", "1.4e-7"]])
    assert values["g_s"] == pytest.approx(0.7e-3, rel=0.01)
    assert values["g_ac_s"] == pytest.approx(0.7e-3, rel=0.01)
    assert values["lag_s"] == pytest.approx(3e-9, rel=0.05)
    assert values["tau_f_s"] == pytest.approx(3e-9, rel=0.01)
    assert values["tau_s_s"] == pytest.approx(0.5e-6, rel=0.01)
    assert values["offset_v"] == pytest.approx(-0.2e-3, rel=0.01)
    law = np.array(values["law_a"])
    assert law[0, 1] == pytest.approx(38e-6 * np.tanh(0.7e-3 * 0.3002 / 38e-6))
    assert law[-1, 1] == pytest.approx(-60e-6 * np.tanh(0.7e-3 * 0.2998 / 60e-6))


def test_tcc_law_bends_where_it_is_measured():
    # tanh falls 10% short of its line at x = 0.56 of the knee: 30 mV on the source side, 48 mV on the sink side
    values = model.tcc_values(tcc_ac(), tcc_law(crossing=0.0), [["0.6", "0"]])
    assert values["linear_from_v"] == pytest.approx(-0.030, abs=0.0051)
    assert values["linear_to_v"] == pytest.approx(0.050, abs=0.0051)
    swapped = model.tcc_values(tcc_ac(), tcc_law(source=60e-6, sink=38e-6, crossing=0.0), [["0.6", "0"]])
    assert swapped["linear_from_v"] == pytest.approx(-0.050, abs=0.0051)
    assert swapped["linear_to_v"] == pytest.approx(0.030, abs=0.0051)


def test_tcc_sign_of_the_compensator_is_kept():
    values = model.tcc_values(tcc_ac(g=-0.7e-3), tcc_law(g=-0.7e-3), [["0.6", "0"]])
    assert values["g_s"] == pytest.approx(-0.7e-3, rel=0.01)
    assert values["law_a"][0][1] < 0 < values["law_a"][-1][1]


def test_tcc_law_against_an_ac_gain_twice_as_large_fails():
    with pytest.raises(Error):
        model.tcc_values(tcc_ac(g=1.4e-3), tcc_law(), [["0.6", "0"]])


def test_tcc_law_of_the_other_sign_fails():
    with pytest.raises(Error):
        model.tcc_values(tcc_ac(), tcc_law(g=-0.7e-3), [["0.6", "0"]])


def test_tcc_law_short_of_250_mv_fails():
    with pytest.raises(Error):
        model.tcc_values(tcc_ac(), tcc_law(span=0.2), [["0.6", "0"]])


def test_tcc_law_without_a_zero_crossing_fails():
    law = tcc_law()
    law[:, 1] += 1e-3
    with pytest.raises(Error):
        model.tcc_values(tcc_ac(), law, [["0.6", "0"]])


@pytest.mark.parametrize("rows", [[], [["-0.3", "1e-5"], ["0.3", "nan"]], [["-0.3", "abc"]],
                                  tcc_law()[::-1].tolist(), [["0.1", "2e-5", "3"]]])
def test_garbled_or_missing_tcc_law_fails(rows):
    with pytest.raises(Error):
        model.tcc_values(tcc_ac(), rows, [["0.6", "0"]])


def test_missing_tcc_law_file_fails(tmp_path):
    with pytest.raises(Error):
        model.read_table(tmp_path / "tcc_law.txt", ["difference", "current"])


def filter_ac(rz=1500.0, cz=20e-12, cp=20e-12):
    frequency = np.logspace(4, 9.3, 107)
    s = 2j * np.pi * frequency
    admittance = s * cp + s * cz / (1 + s * rz * cz)
    current = -admittance * 1.0
    return {"frequency": frequency, "in_re": np.ones_like(frequency), "in_im": np.zeros_like(frequency),
            "i_re": current.real, "i_im": current.imag}


def test_filter_fit_known_answer():
    values = model.filter_values(filter_ac(1800.0, 21e-12, 17e-12))
    assert values["rz_ohm"] == pytest.approx(1800.0, rel=1e-3)
    assert values["cz_f"] == pytest.approx(21e-12, rel=1e-3)
    assert values["cp_f"] == pytest.approx(17e-12, rel=1e-3)
    swapped = model.filter_values(filter_ac(1800.0, 17e-12, 21e-12))
    assert swapped["cz_f"] == pytest.approx(17e-12, rel=1e-3)
    assert swapped["cp_f"] == pytest.approx(21e-12, rel=1e-3)


def test_filter_fit_refuses_a_resistor():
    ac = filter_ac()
    ac["i_im"] = np.zeros_like(ac["i_im"])
    ac["i_re"] = -np.full_like(ac["i_re"], 1e-3)
    with pytest.raises(Error):
        model.filter_values(ac)


def test_settle_time_known_answer():
    t = np.linspace(0, 1e-6, 10001)
    start = 2e-9
    tau = 20e-9
    v = np.where(t < start, 0.0, 0.6 * (1 - np.exp(-(t - start) / tau)))
    data = {"time": t, "v(a)": v, "v(b)": 0.6 + 0 * t}
    expected = tau * np.log(0.6 / 5e-3)
    assert model.settle_time(data, start, nodes=("v(a)", "v(b)")) == pytest.approx(expected, abs=2e-10)
    slow = {"time": t, "v(a)": np.where(t < start, 0.0, 0.6 * (1 - np.exp(-(t - start) / 400e-9)))}
    with pytest.raises(Error):
        model.settle_time(slow, start, nodes=("v(a)",))


# deck output and netlist

def test_char_lines_and_numbers():
    text = "char f 0 15 0.6 3.2e9\nchar icp up 0.6 2.5e-4\nother\nchar f 1 2 0.35 1.5E+09\n"
    rows = model.char_lines(text, "f")
    assert rows == [["0", "15", "0.6", "3.2e9"], ["1", "2", "0.35", "1.5E+09"]]
    assert model.char_lines(text, "icp up") == [["0.6", "2.5e-4"]]
    table = model.numbers(rows, 4, "f")
    assert table[1, 3] == 1.5e9
    with pytest.raises(Error):
        model.numbers([["0", "15", "x", "1"]], 4, "f")
    with pytest.raises(Error):
        model.numbers([["0", "15", "0.6"]], 4, "f")
    with pytest.raises(Error):
        model.numbers([], 4, "f")
    with pytest.raises(Error):
        model.numbers([["nan", "1", "1", "1"]], 4, "f")


def test_frequency_points_fail_on_a_deck_error():
    with pytest.raises(Error):
        model.frequency_points("char f 0 0.35 1e9\nchar error no oscillation at band 0\n", "grid", 3)
    with pytest.raises(Error):
        model.frequency_points("char f 0 0.35 1e9\n", "grid", 4)


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" frequency a_re\n 1.0e+06 2.5e-01 \n 2.0e+06 3.5e-01 \n")
    table = model.read_table(path, ["frequency", "a_re"])
    np.testing.assert_allclose(table["a_re"], [0.25, 0.35])
    with pytest.raises(Error):
        model.read_table(path, ["frequency", "b_re"])
    with pytest.raises(Error):
        model.read_table(tmp_path / "missing.txt", ["frequency"])
    path.write_text(" frequency a_re\n 1.0e+06 x \n")
    with pytest.raises(Error):
        model.read_table(path, ["frequency", "a_re"])


