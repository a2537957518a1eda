import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("bench_model", Path(__file__).parent.parent / "bench" / "model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)


def test_drift_is_interpolated_between_the_measured_bands():
    values = model.drift_by_band([0, 15], [394e-6, 49e-6])
    assert len(values) == 16
    assert values[0] == pytest.approx(394e-6)
    assert values[15] == pytest.approx(49e-6)
    assert values[5] == pytest.approx(279e-6)


def test_point_order_does_not_matter():
    assert model.drift_by_band([15, 0], [49e-6, 394e-6]) == pytest.approx(model.drift_by_band([0, 15], [394e-6, 49e-6]))


def test_drift_is_held_beyond_the_outer_bands_and_shared_bands_averaged():
    values = model.drift_by_band([4, 4, 12], [100e-6, 300e-6, -40e-6])
    assert values[0] == pytest.approx(200e-6)
    assert values[8] == pytest.approx(80e-6)
    assert values[15] == pytest.approx(-40e-6)


@pytest.mark.parametrize("bands, drifts", [([0, 16], [1e-4, 1e-4]), ([0, 7.5], [1e-4, 1e-4]),
                                           ([0, 15], [1e-4, float("nan")]), ([0, 15], [1e-4]), ([], [])])
def test_garbled_drift_points_fail(bands, drifts):
    with pytest.raises(model.CharacterisationError):
        model.drift_by_band(bands, drifts)
