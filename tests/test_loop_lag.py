import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("loop", Path(__file__).parent.parent / "bench" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def test_lag_of_the_preset_band():
    poles = list(np.linspace(20e6, 10e6, 16))
    assert loop.tuning_lag({"vco": {"pole_hz": poles}}, 15) == pytest.approx(1 / (2 * np.pi * 10e6))
    assert loop.tuning_lag({"vco": {"pole_hz": poles}}, 0) == pytest.approx(1 / (2 * np.pi * 20e6))


@pytest.mark.parametrize("poles", [None, [10e6] * 15, [10e6] * 15 + [0.0], [10e6] * 15 + [float("nan")]])
def test_lag_refuses_missing_poles(poles):
    vco = {} if poles is None else {"pole_hz": poles}
    with pytest.raises(SystemExit):
        loop.tuning_lag({"vco": vco}, 15)
