import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("loop", Path(__file__).parent.parent / "bench" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def measured():
    return {"lag_s": list(np.linspace(8e-9, 12e-9, 16)), "delay_s": list(np.linspace(4e-9, 6e-9, 16)),
            "slope_factor": list(np.linspace(1.1, 0.85, 16)), "second_lag_s": [2e-9] * 16,
            "third_lag_s": list(np.linspace(5e-9, 9e-9, 16)), "second_share": [0.6] * 16}


def test_step_of_the_preset_band():
    step = loop.tuning_lag({"vco": measured()}, 15)
    assert step["lag_s"] == pytest.approx(12e-9) and step["delay_s"] == pytest.approx(6e-9)
    assert step["slope_factor"] == pytest.approx(0.85) and step["third_lag_s"] == pytest.approx(9e-9)
    step = loop.tuning_lag({"vco": measured()}, 0)
    assert step["lag_s"] == pytest.approx(8e-9) and step["slope_factor"] == pytest.approx(1.1)
    assert step["third_lag_s"] == pytest.approx(5e-9) and step["second_share"] == pytest.approx(0.6)


@pytest.mark.parametrize("key, table", [("lag_s", None), ("lag_s", [10e-9] * 15), ("lag_s", [10e-9] * 15 + [0.0]),
                                        ("delay_s", [1e-9] * 15 + [-1e-9]), ("slope_factor", [1.0] * 15 + [np.nan]),
                                        ("second_share", [0.5] * 15 + [1.5]), ("third_lag_s", [1e-9] * 15 + [0.0])])
def test_step_refused_when_missing_or_bad(key, table):
    vco = measured()
    if table is None:
        del vco[key]
    else:
        vco[key] = table
    with pytest.raises(SystemExit):
        loop.tuning_lag({"vco": vco}, 15)


def test_plain_steps_for_the_search():
    model = {"vmid_v": 0.6, "vco": {"pole_hz": [10e6] * 16, **measured()}}
    plain = loop.plain_steps(model)
    assert plain["vco"]["slope_factor"] == [1.0] * 16 and plain["vco"]["delay_s"] == [0.0] * 16
    assert plain["vco"]["second_share"] == [1.0] * 16
    assert plain["vco"]["lag_s"][3] == pytest.approx(1 / (2 * np.pi * 10e6))
    assert model["vco"]["slope_factor"][0] == pytest.approx(1.1)
