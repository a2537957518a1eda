import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import noise  # noqa: E402


def nominal_values(**changes):
    params = {**noise.NOMINAL, "kvco_hz_per_v": 1.32e9}
    values = noise.loop_values(params)
    values.update(changes)
    return values


def test_ring_noise_is_high_passed_by_the_loop():
    values = nominal_values(lag=0.0)
    transfers = noise.loop_transfers(values)
    # below 1/tau_s the compensator adds G tau_s to Cz, and L = Icp Kvco / (N w^2 C)
    capacitance = values["cp"] + values["cz"] + values["g"] * (values["tau_s"] - values["tau_f"])
    w = 2 * math.pi * 1e4
    open_loop = values["icp"] * values["kvco"] / (values["n"] * w ** 2 * capacitance)
    assert noise.magnitude_squared(transfers["vco"], 1e4) == pytest.approx(1 / (open_loop - 1) ** 2, rel=0.02)
    assert noise.magnitude_squared(transfers["vco"], 1e9) == pytest.approx(1.0, rel=0.01)


def test_pump_current_inside_the_band():
    values = nominal_values()
    transfers = noise.loop_transfers(values)
    # a current into vctrl is a phase error of 2 pi i / Icp at the PFD, multiplied by N at the output
    expected = (2 * math.pi * values["n"] / values["icp"]) ** 2
    assert noise.magnitude_squared(transfers["current"], 1e3) == pytest.approx(expected, rel=0.01)
    assert noise.magnitude_squared(transfers["cz_current"], 1e3) == pytest.approx(expected, rel=0.01)
    assert noise.magnitude_squared(transfers["reference"], 1e3) == pytest.approx(values["n"] ** 2, rel=0.01)
    # far outside the band the pump is filtered out
    assert noise.magnitude_squared(transfers["current"], 1e9) < 1e-4 * expected


def test_nominal_loop_matches_the_plan():
    values = nominal_values(lag=0.0, tau_f=10e-9)
    bandwidth, peaking = noise.closed_loop_figures(noise.loop_transfers(values), values)
    assert 3.5e6 < bandwidth < 4.7e6
    assert 0.5 < peaking < 1.3


def test_missing_or_bad_loop_values_fail():
    params = {**noise.NOMINAL, "kvco_hz_per_v": 1.32e9}
    broken = {**params, "filter": {"rz_ohm": 1500.0, "cz_f": 20e-12}}
    with pytest.raises(noise.NoiseError):
        noise.loop_values(broken)
    with pytest.raises(noise.NoiseError):
        noise.loop_values({**params, "kvco_hz_per_v": -1.0})
    with pytest.raises(noise.NoiseError):
        noise.loop_values({**params, "pump": {"icp_up_a": "250u", "icp_dn_a": 250e-6}})
