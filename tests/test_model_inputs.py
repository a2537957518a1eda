import json

import pytest

from model.runner import ModelError, check_parameters, nominal_parameters, parse_log, write_parameter_text


def test_log_reads(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("c 100000.000 smoke\nw 115000.000 0 30\ne 230000.0000 -1655.8170\ne 240000.0000 12.5000\n"
                   "f 210000.000 lock 0 cal_failed 0 loss_of_lock 0 pump_en 1 out_en 0 band 13 trim 8\n")
    result = parse_log(log)
    assert result["error_s"][0] == pytest.approx(-1.6558170e-9)
    assert result["ref_s"][1] == pytest.approx(240e-9)
    assert result["writes"] == [(pytest.approx(115e-9), 0, 30)]
    assert result["flags"][0][1]["band"] == 13


@pytest.mark.parametrize("text", ["e 230000.0000\n", "e 230000.0000 abc\n", "q 1 2\n", "w 1.0 0\n"])
def test_garbled_log_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ModelError):
        parse_log(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ModelError):
        parse_log(tmp_path / "absent.log")


@pytest.mark.parametrize("group, key", [("tcc", "lag_s"), ("vco", "iu_a"), ("", "f_ref_hz")])
def test_missing_parameter_fails(tmp_path, group, key):
    params = nominal_parameters()
    del (params[group] if group else params)[key]
    with pytest.raises(ModelError):
        write_parameter_text(params, tmp_path / "params.txt")


def test_short_band_table_fails():
    params = json.loads(json.dumps(nominal_parameters()))
    params["vco"]["band_units"] = params["vco"]["band_units"][:15]
    with pytest.raises(ModelError):
        check_parameters(params)


def test_parameter_text(tmp_path):
    path = tmp_path / "params.txt"
    write_parameter_text(nominal_parameters(), path)
    lines = dict((line.split()[0] + ":" + line.split()[1], float(line.split()[2]))
                 for line in path.read_text().splitlines())
    assert lines["pump_icp_up_a:0"] == pytest.approx(250e-6)
    assert lines["vco_band_units:15"] == pytest.approx(25.0)
    assert lines["tcc_lag_s:0"] == pytest.approx(3e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_check_points_known_answer(order):
    from model.runner import check_points, oscillator_hz

    params = nominal_parameters()
    exact = oscillator_hz(params, 0.6, 8, 15)
    assert exact == pytest.approx(3.2e9, rel=1e-9)
    params["vco"]["f_check_hz"] = [[8, 15, 0.6, exact * 1.005], [8, 15, 0.6, exact * 1.02]][::order]
    assert check_points(params) == pytest.approx(1 - 1 / 1.02, rel=1e-6)


def test_temperature_from_the_corner():
    from model.runner import corner_temperature

    params = nominal_parameters()
    params["temp_c"] = float("nan")
    params["corner"] = "fast"
    assert corner_temperature(params) == -40.0
    params["temp_c"] = 100.0
    assert corner_temperature(params) == 100.0

