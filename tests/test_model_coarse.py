import json

import pytest

from model.runner import (ModelError, coarse_filter, build, check_parameters, coarse_start_checks, coarse_start_specs,
                          nominal_parameters, run_jobs, write_parameter_text)


def fresh():
    return json.loads(json.dumps(nominal_parameters()))


def test_missing_pole_fails():
    params = fresh()
    del params["vco"]["pole_hz"]
    with pytest.raises(ModelError, match="vco.pole_hz missing"):
        check_parameters(params)


@pytest.mark.parametrize("value", [0.0, -10e6, "10e6", None, True, float("nan"), float("inf")])
def test_pole_that_is_not_a_positive_number_fails(value):
    params = fresh()
    params["vco"]["pole_hz"][3] = value
    with pytest.raises(ModelError, match=r"pole_hz\[3\]"):
        check_parameters(params)


def test_short_pole_table_fails():
    params = fresh()
    params["vco"]["pole_hz"] = params["vco"]["pole_hz"][:15]
    with pytest.raises(ModelError, match="16 values"):
        check_parameters(params)


@pytest.mark.parametrize("key", ["share", "tau_s", "bypass_tau_s", "start_s"])
def test_missing_coarse_key_fails(key):
    params = fresh()
    del params["coarse"][key]
    with pytest.raises(ModelError, match=f"coarse.{key} missing"):
        check_parameters(params)


@pytest.mark.parametrize("key, value", [("share", 1.0), ("share", -0.1), ("tau_s", 0.0), ("start_s", -1e-9),
                                        ("bypass_tau_s", "40n"), ("tau_s", None)])
def test_bad_coarse_value_fails(key, value):
    params = fresh()
    params["coarse"][key] = value
    with pytest.raises(ModelError):
        check_parameters(params)


def test_swapped_coarse_time_constants_fail():
    params = fresh()
    coarse = params["coarse"]
    coarse["tau_s"], coarse["bypass_tau_s"] = coarse["bypass_tau_s"], coarse["tau_s"]
    with pytest.raises(ModelError, match="below tau_s"):
        check_parameters(params)


def test_tuning_path_without_a_coarse_filter():
    params = fresh()
    del params["coarse"]
    check_parameters(params)
    assert coarse_filter(params) is None


def test_garbled_coarse_section_fails():
    params = fresh()
    params["coarse"] = [0.8, 1.6e-6]
    with pytest.raises(ModelError, match="section coarse"):
        check_parameters(params)


def test_parameter_text_carries_pole_and_coarse(tmp_path):
    params = fresh()
    params["vco"]["pole_hz"] = [10.1e6 + 1e5 * band for band in range(16)]
    params["coarse"] = {"share": 0.8, "tau_s": 2.0e-6, "bypass_tau_s": 40e-9, "start_s": 300e-9}
    path = tmp_path / "params.txt"
    write_parameter_text(params, path)
    lines = dict((line.split()[0] + ":" + line.split()[1], float(line.split()[2]))
                 for line in path.read_text().splitlines())
    assert lines["vco_pole_hz:0"] == pytest.approx(10.1e6)
    assert lines["vco_pole_hz:15"] == pytest.approx(11.6e6)
    assert lines["coarse_share:0"] == pytest.approx(0.8)
    assert lines["coarse_tau_s:0"] == pytest.approx(2.0e-6)
    assert lines["coarse_bypass_tau_s:0"] == pytest.approx(40e-9)
    assert lines["coarse_start_s:0"] == pytest.approx(300e-9)


def flags(time_s, pump_en, trim):
    return (time_s, {"lock": 0, "cal_failed": 0, "loss_of_lock": 0, "pump_en": pump_en, "out_en": 0, "band": 0,
                     "trim": trim})


def coarse_result(first_trim, settled_trim, coarse_settled=0.998):
    return {"marks": [(0.1e-6, "reset_release"), (20e-6, "settled_start")],
            "searches": [(0.74e-6, coarse_settled), (20.2e-6, 1.0)],
            "flags": [flags(1e-6, 0, 8), flags(3e-6, 1, first_trim), flags(20.1e-6, 0, 8),
                      flags(23e-6, 1, settled_trim)]}


def test_coarse_checks_pass_on_equal_trims():
    # band 0 at 0.35 V and trim 8 runs at 1.386 GHz with the nominal values
    failures, note = coarse_start_checks(nominal_parameters(), coarse_result(8, 8))
    assert failures == []
    assert "1.38" in note


@pytest.mark.parametrize("first, settled", [(9, 8), (8, 9)])
def test_coarse_checks_see_a_different_trim(first, settled):
    failures, _ = coarse_start_checks(nominal_parameters(), coarse_result(first, settled))
    assert len(failures) == 1 and f"trim {first} picked" in failures[0]


def test_coarse_checks_see_band0_too_fast():
    # trim 15 puts band 0 at 0.35 V near 2.1 GHz
    failures, _ = coarse_start_checks(nominal_parameters(), coarse_result(15, 15))
    assert len(failures) == 1 and "band 0" in failures[0]


@pytest.mark.parametrize("coarse_settled, short", [(0.989, True), (0.996, False)])
def test_coarse_checks_see_an_unsettled_current(coarse_settled, short):
    failures, _ = coarse_start_checks(nominal_parameters(), coarse_result(8, 8, coarse_settled))
    assert bool(failures) == short
    if short:
        assert "1.10% short" in failures[0]


def test_coarse_checks_fail_without_a_search():
    result = coarse_result(8, 8)
    result["searches"] = []
    failures, _ = coarse_start_checks(nominal_parameters(), result)
    assert failures == ["no trim search started after the first-cycle start"]


def test_coarse_checks_fail_without_a_closure():
    result = coarse_result(8, 8)
    result["flags"] = result["flags"][:2]
    failures, note = coarse_start_checks(nominal_parameters(), result)
    assert failures and note is None


def test_coarse_checks_fail_without_marks():
    result = coarse_result(8, 8)
    result["marks"] = result["marks"][:1]
    failures, note = coarse_start_checks(nominal_parameters(), result)
    assert failures and note is None


def run_coarse_case(tmp_path, params):
    build()
    text = tmp_path / "params.txt"
    write_parameter_text(params, text)
    results = run_jobs(coarse_start_specs(params), tmp_path, text, jobs=1)
    result = results["coarse_start"]
    failures, note = coarse_start_checks(params, result)
    return failures + [item[2] for item in result["assertions"]], note


def slow_stand_in():
    params = fresh()
    params["coarse"] = {"share": 0.8, "tau_s": 2.0e-6, "bypass_tau_s": 40e-9, "start_s": 300e-9}
    return params


def test_first_cycle_start_with_a_late_bias(tmp_path):
    # the bias starts 800 ns after the release and the bypass ends on edge 88 (875 ns), so the coarse current
    # is exp(-75/40) short there, and exp(-160/2000) of that is left on edge 104 when the search starts: 14.16%
    params = slow_stand_in()
    params["coarse"]["start_s"] = 800e-9
    failures, _ = run_coarse_case(tmp_path, params)
    assert "coarse current 14.16% short when the first trim search started" in failures


def test_first_cycle_start_with_the_stand_in_values(tmp_path):
    failures, note = run_coarse_case(tmp_path, slow_stand_in())
    assert failures == []
    assert note.startswith("coarse current 0.00% short")


def test_first_cycle_start_with_an_early_bias(tmp_path):
    params = slow_stand_in()
    params["coarse"]["start_s"] = 100e-9
    failures, note = run_coarse_case(tmp_path, params)
    assert failures == []
    assert note.startswith("coarse current 0.00% short")


def test_unsettled_filter_is_caught(tmp_path):
    # a bypass that hardly speeds the filter leaves the coarse current far short when the search runs
    params = slow_stand_in()
    params["coarse"]["bypass_tau_s"] = 1.9e-6
    failures, _ = run_coarse_case(tmp_path, params)
    assert any("68.21% short when the first trim search started" in text for text in failures)
    assert any("did not close" in text or "picked by the first-cycle start" in text for text in failures)
