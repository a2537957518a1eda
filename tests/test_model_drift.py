import pytest

from model.runner import ModelError, check_parameters, nominal_parameters, oscillator_hz, write_parameter_text

BAND_DRIFT = [394e-6 - (394e-6 - 49e-6) * band / 15 for band in range(16)]


def with_band_drift():
    params = nominal_parameters()
    params["vco"]["drift_per_k_band"] = list(BAND_DRIFT)
    return params


@pytest.mark.parametrize("band", [0, 15])
def test_each_band_moves_by_its_own_drift(band):
    params = with_band_drift()
    base = oscillator_hz(params, 0.6, 8, band)
    heated = oscillator_hz(params, 0.6, 8, band, temp_c=params["temp_c"] + 100)
    assert heated / base - 1 == pytest.approx(100 * BAND_DRIFT[band])


def test_a_file_without_band_drift_uses_the_single_value():
    params = nominal_parameters()
    base = oscillator_hz(params, 0.6, 8, 3)
    cooled = oscillator_hz(params, 0.6, 8, 3, temp_c=params["temp_c"] - 10)
    assert cooled / base - 1 == pytest.approx(-10 * params["vco"]["drift_per_k"])


def test_band_drift_reaches_the_model(tmp_path):
    path = tmp_path / "params.txt"
    write_parameter_text(with_band_drift(), path)
    lines = [line.split() for line in path.read_text().splitlines()]
    written = {int(index): float(value) for name, index, value in lines if name == "vco_drift_per_k_band"}
    assert written == pytest.approx(dict(enumerate(BAND_DRIFT)))
    assert not [line for line in lines if line[0] == "vco_drift_per_k"]


@pytest.mark.parametrize("values", [BAND_DRIFT[:15], BAND_DRIFT[:15] + ["fast"], BAND_DRIFT[:15] + [float("inf")],
                                    "394e-6"])
def test_garbled_band_drift_fails(values):
    params = nominal_parameters()
    params["vco"]["drift_per_k_band"] = values
    with pytest.raises(ModelError):
        check_parameters(params)


def test_preset_time_constant_must_sit_below_the_5mv_time():
    params = nominal_parameters()
    params["preset"]["settle_5mv_s"] = 90e-9
    check_parameters(params)
    params["preset"]["settle_s"] = 90e-9
    with pytest.raises(ModelError):
        check_parameters(params)
    params["preset"]["settle_s"] = 0.0
    with pytest.raises(ModelError):
        check_parameters(params)


def test_drift_cases_hold_the_whole_settling_window_after_the_write():
    from model.runner import SETTLE_HOLD_US, case_specs

    specs = {name: lines for name, lines, *_ in case_specs(nominal_parameters())}
    for name in ("drift_heated", "drift_cooled"):
        lines = specs[name]
        after = lines[lines.index(next(line for line in lines if line.startswith("mark change_"))):]
        assert f"wait_us {SETTLE_HOLD_US}" in after
        assert not [line for line in after if line.startswith("wait_lock")]
