import numpy as np
import pytest

from model.runner import nominal_parameters, phase_step_response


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
