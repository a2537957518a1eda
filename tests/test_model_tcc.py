import json

import numpy as np
import pytest

from model.runner import (ModelError, check_parameters, finish, nearest_band, nominal_parameters, run_script,
                          search_trim, write_parameter_text, build)

G = 0.7e-3


def with_law(points):
    params = json.loads(json.dumps(nominal_parameters()))
    params["tcc"]["law_a"] = points
    return params


def acquisition(params, tmp_path, name):
    """Band one above the nearest at N = 16, so that vctrl falls some 0.4 V and rings back; the compensator
    current and the phase error once a reference cycle."""
    build()
    text = tmp_path / f"{name}.txt"
    write_parameter_text(params, text)
    band = nearest_band(params, 16, search_trim(params)) + 1
    lines = ["case law", "wait_coarse", "write_n 16", f"start 1 {band}", "log 1", "wait_us 4"]
    result = finish(run_script(lines, tmp_path, name, text, 3, trace=True))
    trace = np.array(result["trace"])
    return trace[:, 4], result["error_s"]


def test_model_compensator_follows_an_unequal_law(tmp_path):
    source, sink = 10e-6, 25e-6
    params = with_law([[-0.3, source], [-source / G, source], [sink / G, -sink], [0.3, -sink]])
    current, _ = acquisition(params, tmp_path, "unequal")
    assert current.max() == pytest.approx(source, rel=1e-3)
    assert current.min() == pytest.approx(-sink, rel=1e-3)


def test_model_compensator_interpolates_a_fine_table(tmp_path):
    coarse = nominal_parameters()
    difference = np.linspace(-0.3, 0.3, 121)
    fine = with_law([[v, float(np.clip(-G * v, -35e-6, 35e-6))] for v in difference])
    _, coarse_errors = acquisition(coarse, tmp_path, "coarse")
    _, fine_errors = acquisition(fine, tmp_path, "fine")
    assert coarse_errors.size == fine_errors.size
    assert np.max(np.abs(coarse_errors - fine_errors)) < 0.01e-12


@pytest.mark.parametrize("points", [[[0.0, 1e-6]], [[0.1, 1e-6], [-0.1, -1e-6]], [[-0.1, 1e-6], [0.1, None]],
                                    [[-0.1, 1e-6], [0.1]], "0.7e-3", [[-0.1 + k * 1e-3, 0.0] for k in range(200)],
                                    [[-0.1, 1e-6], [0.1, float("nan")]]])
def test_garbled_law_fails(points):
    with pytest.raises(ModelError):
        check_parameters(with_law(points))


def test_missing_law_fails():
    params = with_law([])
    del params["tcc"]["law_a"]
    with pytest.raises(ModelError):
        check_parameters(params)


def test_parameter_text_carries_the_law(tmp_path):
    path = tmp_path / "params.txt"
    write_parameter_text(with_law([[-0.25, 40e-6], [0.0, 1e-7], [0.25, -60e-6]]), path)
    lines = dict((line.split()[0] + ":" + line.split()[1], float(line.split()[2]))
                 for line in path.read_text().splitlines())
    assert lines["tcc_law_points:0"] == 3
    assert lines["tcc_law_v:0"] == pytest.approx(-0.25)
    assert lines["tcc_law_a:0"] == pytest.approx(40e-6)
    assert lines["tcc_law_a:2"] == pytest.approx(-60e-6)
    assert not any(key.startswith(("tcc_clip", "tcc_g_s")) for key in lines)
