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


def synthetic_fit():
    # f = 1e8 (25 iu / 1 uA) at trim 0, with iu rising linearly from 1 to 1.5 uA over the window
    return {"f_ref_hz": 1e8, "vmid_v": 0.6,
            "vco": {"gamma": 1.0, "scale_hz": 1e8, "iu_a": [[0.35, 1.0e-6], [0.85, 1.5e-6]],
                    "trim_gain": [1.0 + 0.1 * t for t in range(16)], "band_units": [10.0 + b for b in range(16)]}}


def test_lock_point_from_the_fit():
    lock = noise.lock_point_from_fit(synthetic_fit())
    # band 15 at vmid: 25 iu(0.6) = 31.25 uA at trim 0, so trim 0 is nearest 3.2 GHz (3.125 GHz)
    assert lock["trim"] == 0
    # 3.0 GHz needs iu = 1.2 uA, at 0.55 V, and Kvco = 25 * 1 uA/V * 1e8 / 1 uA = 2.5 GHz/V
    assert lock["vctrl"] == pytest.approx(0.55, abs=1e-3)
    assert lock["kvco"] == pytest.approx(2.5e9, rel=0.01)


def test_a_fit_that_misses_the_lock_point_fails():
    fit = synthetic_fit()
    fit["vco"]["scale_hz"] = 1e7
    with pytest.raises(noise.NoiseError):
        noise.lock_point_from_fit(fit)
    del fit["vco"]["gamma"]
    with pytest.raises(noise.NoiseError):
        noise.lock_point_from_fit(fit)
    with pytest.raises(noise.NoiseError):
        noise.budget("unused", "", "", None)
