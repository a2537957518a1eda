"""Entry points: run_model(params, run_dir) runs every experiment and returns the figures; phase_step_response()
gives one step response; nominal_parameters() and load_parameters(path) give the parameter dictionary."""

import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

MODEL_DIR = Path(__file__).resolve().parent
ROOT_DIR = MODEL_DIR.parent
BINARY = ROOT_DIR / "build" / "model" / "model_top"

N_VALUES = list(range(16, 31, 2))
SETTLE_BAND_S = 50e-12
STEP_S = 20e-12
CORNER_TEMPERATURE_C = {"tt": 27.0, "slow": 125.0, "fast": -40.0}


class ModelError(RuntimeError):
    pass


# parameters

def nominal_parameters():
    vmid = 0.6
    alpha = 0.58
    gamma = 0.78
    bias_a = 10e-6
    trim_gain = [1.08 ** code for code in range(16)]
    band_units = [10.0 + code for code in range(16)]
    units_top = trim_gain[8] * band_units[15] * bias_a / 1e-6
    table = [[round(0.05 * k, 3), bias_a * (1.0 + alpha * (0.05 * k - vmid))] for k in range(25)]
    return {
        "corner": "tt",
        "f_ref_hz": 1e8,
        "vmid_v": vmid,
        "temp_c": 27.0,
        "vco": {"gamma": gamma, "scale_hz": 3.2e9 / units_top ** gamma, "iu_a": table,
                "trim_gain": trim_gain, "band_units": band_units, "drift_per_k": -1.5e-4, "f_check_hz": []},
        "divider": {"delay_s": 300e-12},
        "pfd": {"reset_pulse_s": 344e-12, "phase_ok_window_s": 1e-9},
        "pump": {"icp_up_a": 250e-6, "icp_dn_a": 250e-6},
        "filter": {"rz_ohm": 1500.0, "cz_f": 20e-12, "cp_f": 20e-12},
        "tcc": {"g_s": 0.7e-3, "clip_a": 35e-6, "lag_s": 3e-9, "tau_f_s": 3e-9, "tau_s_s": 0.5e-6,
                "offset_v": 0.0},
        "preset": {"settle_s": 20e-9},
    }


def load_parameters(path):
    with open(path) as handle:
        params = json.load(handle)
    check_parameters(params)
    return params


def check_parameters(params):
    required = {
        "": ["f_ref_hz", "vmid_v"],
        "vco": ["gamma", "scale_hz", "iu_a", "trim_gain", "band_units", "drift_per_k"],
        "divider": ["delay_s"],
        "pfd": ["reset_pulse_s", "phase_ok_window_s"],
        "pump": ["icp_up_a", "icp_dn_a"],
        "filter": ["rz_ohm", "cz_f", "cp_f"],
        "tcc": ["g_s", "clip_a", "lag_s", "tau_f_s", "tau_s_s", "offset_v"],
        "preset": ["settle_s"],
    }
    for group, keys in required.items():
        section = params if not group else params.get(group)
        if not isinstance(section, dict):
            raise ModelError(f"model parameters: section {group} missing")
        for key in keys:
            if key not in section:
                raise ModelError(f"model parameters: {group}.{key} missing")
    vco = params["vco"]
    if len(vco["trim_gain"]) != 16 or len(vco["band_units"]) != 16:
        raise ModelError("model parameters: trim_gain and band_units need 16 values each")
    points = vco["iu_a"]
    if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ModelError("model parameters: iu_a needs at least two points in rising vctrl")


def corner_temperature(params):
    if "temp_c" in params:
        return float(params["temp_c"])
    return CORNER_TEMPERATURE_C.get(params.get("corner", "tt"), 27.0)


def write_parameter_text(params, path, step_s=STEP_S):
    check_parameters(params)
    vco = params["vco"]
    lines = [
        ("f_ref_hz", 0, params["f_ref_hz"]),
        ("vmid_v", 0, params["vmid_v"]),
        ("temp_c", 0, corner_temperature(params)),
        ("vco_gamma", 0, vco["gamma"]),
        ("vco_scale_hz", 0, vco["scale_hz"]),
        ("vco_iu_points", 0, len(vco["iu_a"])),
        ("vco_drift_per_k", 0, vco["drift_per_k"]),
        ("divider_delay_s", 0, params["divider"]["delay_s"]),
        ("pfd_reset_pulse_s", 0, params["pfd"]["reset_pulse_s"]),
        ("pfd_window_s", 0, params["pfd"]["phase_ok_window_s"]),
        ("pump_icp_up_a", 0, params["pump"]["icp_up_a"]),
        ("pump_icp_dn_a", 0, params["pump"]["icp_dn_a"]),
        ("pump_v_max_v", 0, params["pump"].get("v_max_v", 1.1)),
        ("pump_v_min_v", 0, params["pump"].get("v_min_v", 0.1)),
        ("filter_rz_ohm", 0, params["filter"]["rz_ohm"]),
        ("filter_cz_f", 0, params["filter"]["cz_f"]),
        ("filter_cp_f", 0, params["filter"]["cp_f"]),
        ("tcc_g_s", 0, params["tcc"]["g_s"]),
        ("tcc_clip_a", 0, params["tcc"]["clip_a"]),
        ("tcc_lag_s", 0, params["tcc"]["lag_s"]),
        ("tcc_tau_f_s", 0, params["tcc"]["tau_f_s"]),
        ("tcc_tau_s_s", 0, params["tcc"]["tau_s_s"]),
        ("tcc_offset_v", 0, params["tcc"]["offset_v"]),
        ("preset_settle_s", 0, params["preset"]["settle_s"]),
        ("step_s", 0, step_s),
    ]
    for index, (volts, amps) in enumerate(vco["iu_a"]):
        lines.append(("vco_iu_v", index, volts))
        lines.append(("vco_iu_a", index, amps))
    for index in range(16):
        lines.append(("vco_trim_gain", index, vco["trim_gain"][index]))
        lines.append(("vco_band_units", index, vco["band_units"][index]))
    Path(path).write_text("".join(f"{name} {index} {float(value):.12e}\n" for name, index, value in lines))


# oscillator law, the same as pll_params::oscillator_hz

def control_current_a(params, vctrl):
    points = params["vco"]["iu_a"]
    k = 0
    while k < len(points) - 2 and vctrl > points[k + 1][0]:
        k += 1
    (v0, i0), (v1, i1) = points[k], points[k + 1]
    return i0 + (i1 - i0) / (v1 - v0) * (vctrl - v0)


def oscillator_hz(params, vctrl, trim, band, temp_c=None):
    vco = params["vco"]
    units = vco["trim_gain"][trim] * vco["band_units"][band] * control_current_a(params, vctrl) / 1e-6
    units = max(units, 1e-3)
    if temp_c is None:
        temp_c = corner_temperature(params)
    drift = 1.0 + vco["drift_per_k"] * (temp_c - corner_temperature(params))
    return vco["scale_hz"] * units ** vco["gamma"] * drift


def lock_vctrl(params, n, trim, band, temp_c=None):
    """Control voltage at which the oscillator runs at N times the reference, by bisection."""
    target = n * params["f_ref_hz"]
    low, high = 0.0, 1.2
    if not oscillator_hz(params, low, trim, band, temp_c) <= target <= oscillator_hz(params, high, trim, band, temp_c):
        return None
    for _ in range(60):
        middle = 0.5 * (low + high)
        if oscillator_hz(params, middle, trim, band, temp_c) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def kvco_hz_per_v(params, vctrl, trim, band, temp_c=None, dv=1e-4):
    return (oscillator_hz(params, vctrl + dv, trim, band, temp_c)
            - oscillator_hz(params, vctrl - dv, trim, band, temp_c)) / (2 * dv)


def search_trim(params, temp_c=None):
    """The trim that the logic's search should pick: band 15, N = 16, V_mid, count nearest 32."""
    vmid = params["vmid_v"]
    window = 16 / params["f_ref_hz"]
    trim = 0
    counted = {}
    for bit in (8, 4, 2, 1):
        trial = trim | bit
        count = int(oscillator_hz(params, vmid, trial, 15, temp_c) / 16 * window)
        counted[trial] = count
        if count < 32:
            trim = trial
    return min(counted, key=lambda code: (abs(counted[code] - 32), code))


def nearest_band(params, n, trim, temp_c=None):
    target = n * params["f_ref_hz"]
    return min(range(16), key=lambda code: abs(oscillator_hz(params, params["vmid_v"], trim, code, temp_c) / target - 1))


# build and run

def build():
    done = subprocess.run(["make", "-s", "-C", str(MODEL_DIR), "model"], capture_output=True, text=True)
    if done.returncode != 0 or not BINARY.exists():
        raise ModelError("model build failed:\n" + done.stdout[-3000:] + done.stderr[-3000:])


def logic_has_trim():
    text = (ROOT_DIR / "rtl" / "pll_logic.sv").read_text()
    return "output logic [3:0] trim" in text
