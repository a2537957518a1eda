import numpy as np
import pytest

from model.runner import ModelError, nominal_parameters, phase_step_response


@pytest.mark.parametrize("release_error", [-1.1e-9, -0.3e-9])
def test_release_start_matches_the_error_at_the_first_edge(tmp_path, release_error):
    response = phase_step_response(nominal_parameters(), tmp_path, start="release", release_error_s=release_error,
                                   release_cycles=2.25, duration_us=0.2)
    times = np.asarray(response["t_s"])
    errors = np.asarray(response["error_s"])
    # the first edge after the release comes two edges before the stepped one; the error drifts some 5 ps a
    # cycle during the preset, so a neighbouring edge misses
    first = np.flatnonzero(times >= 0)[0] - 2
    assert errors[first] == pytest.approx(release_error, abs=2e-12)
    assert errors[first + 2] - errors[first + 1] == pytest.approx(-1e-9, abs=0.3e-9)


def test_release_lands_with_a_slow_ring_off_its_lock_point(tmp_path):
    # band 15 runs well off N = 30 at V_mid, and the ring's dead time and lags still move the divided period
    # when the preset aligns the reference, so the first aim misses by far more than the tolerance
    params = nominal_parameters()
    params["vco"].update({"delay_s": [6e-9] * 16, "lag_s": [6e-9] * 16, "second_lag_s": [13.5e-9] * 16,
                          "third_lag_s": [13.6e-9] * 16, "second_share": [0.5] * 16})
    response = phase_step_response(params, tmp_path, start="release", band=15, release_error_s=-0.3e-9,
                                   release_cycles=2.25, duration_us=0.2)
    assert response["band"] == 15
    assert response["release_error_s"] == pytest.approx(-0.3e-9, abs=2e-12)


def test_release_start_runs_at_the_forced_trim(tmp_path):
    # the nominal search picks its own trim; a forced code two away must be the one the oscillator runs at,
    # with the error at the first edge after the release still on its aim
    params = nominal_parameters()
    searched = phase_step_response(params, tmp_path / "searched", start="release", band=15,
                                   release_error_s=-0.3e-9, release_cycles=2.25, duration_us=0.2)
    forced = (searched["trim"] + 2) % 16
    response = phase_step_response(params, tmp_path / "forced", start="release", band=15, release_error_s=-0.3e-9,
                                   release_cycles=2.25, duration_us=0.2, trim=forced)
    assert response["trim"] == forced != searched["trim"]
    assert response["release_error_s"] == pytest.approx(-0.3e-9, abs=2e-12)


@pytest.mark.parametrize("trim", [-1, 16, "3", 2.0, True])
def test_release_start_refuses_a_trim_that_is_no_code(tmp_path, trim):
    with pytest.raises(ModelError):
        phase_step_response(nominal_parameters(), tmp_path, start="release", trim=trim, duration_us=0.2)
