"""Entry points: run_model(params, run_dir) runs every experiment, prints and returns the figures, and
phase_step_response(params, run_dir, ...) gives one step response; load_parameters(path) reads the JSON file."""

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
SETTLE_HOLD_US = 7.0
STEP_S = 20e-12
CORNER_TEMPERATURE_C = {"tt": 27.0, "slow": 125.0, "fast": -40.0}
PRESET_EDGES = 11             # reference edges from pump_en falling after a write of N to pump_en rising
ALIGN_EDGES = 9               # reference edges from pump_en falling to the alignment of a release start
RELEASE_TOLERANCE_S = 50e-12  # the pump acts on the release edge itself, which moves the next edge
RELEASE_AIMS = 4
BAND0_LOW_V = 0.35
COARSE_SETTLED_MIN = 0.995    # coarse current against its final value when the first trim search starts
BAND0_LOW_MAX_HZ = 1.6e9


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
                "trim_gain": trim_gain, "band_units": band_units, "drift_per_k": -1.5e-4, "f_check_hz": [],
                "pole_hz": [28e6] * 16, "slope_factor": [1.0] * 16, "delay_s": [0.0] * 16,
                "lag_s": [1 / (2 * math.pi * 28e6)] * 16, "second_lag_s": [1e-15] * 16,
                "third_lag_s": [1e-15] * 16, "second_share": [1.0] * 16},
        "divider": {"delay_s": 300e-12},
        "pfd": {"reset_pulse_s": 344e-12, "phase_ok_window_s": 1e-9},
        "pump": {"icp_up_a": 250e-6, "icp_dn_a": 250e-6},
        "filter": {"rz_ohm": 1500.0, "cz_f": 20e-12, "cp_f": 20e-12},
        # linear at 0.7 mS up to a clip at 35 uA
        "tcc": {"g_s": 0.7e-3, "lag_s": 3e-9, "tau_f_s": 3e-9, "tau_s_s": 0.5e-6, "offset_v": 0.0,
                "law_a": [[-0.3, 35e-6], [-0.05, 35e-6], [0.05, -35e-6], [0.3, -35e-6]]},
        "preset": {"settle_s": 20e-9},
        "coarse": {"share": 0.8, "tau_s": 1.6e-6, "bypass_tau_s": 40e-9, "start_s": 300e-9},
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
        "tcc": ["g_s", "lag_s", "tau_f_s", "tau_s_s", "law_a"],
        "preset": ["settle_s"],
    }
    for group, keys in required.items():
        section = params if not group else params.get(group)
        if not isinstance(section, dict):
            raise ModelError(f"model parameters: section {group} missing")
        for key in keys:
            if key not in section:
                raise ModelError(f"model parameters: {group + '.' if group else ''}{key} missing")
    vco = params["vco"]
    if len(vco["trim_gain"]) != 16 or len(vco["band_units"]) != 16:
        raise ModelError("model parameters: trim_gain and band_units need 16 values each")
    points = vco["iu_a"]
    if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ModelError("model parameters: iu_a needs at least two points in rising vctrl")
    drift_by_band(params)
    pole_frequencies(params)
    step_lags(params)
    coarse_filter(params)
    compensator_law(params)
    preset = params["preset"]
    if not preset["settle_s"] > 0:
        raise ModelError("model parameters: preset.settle_s is not positive")

    # settle_s is the time constant of the preset pull; a 5 mV settling time written there instead
    # would make the preset several times too slow, so the two are compared when both are given
    if "settle_5mv_s" in preset and not preset["settle_s"] < preset["settle_5mv_s"]:
        raise ModelError("model parameters: preset.settle_s must be the time constant, below settle_5mv_s")


def drift_by_band(params):
    """Relative frequency change per kelvin of every band; files without drift_per_k_band use drift_per_k for all."""
    vco = params["vco"]
    if "drift_per_k_band" not in vco:
        values = [vco["drift_per_k"]] * 16
    else:
        values = vco["drift_per_k_band"]
    if not isinstance(values, list) or len(values) != 16:
        raise ModelError("model parameters: drift_per_k_band needs 16 values")
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise ModelError("model parameters: drift_per_k_band holds a value that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise ModelError("model parameters: drift_per_k_band holds a value that is not finite")
    return values


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def pole_frequencies(params):
    """Tuning-path pole of every band in Hz, from vco.pole_hz."""
    if "pole_hz" not in params["vco"]:
        raise ModelError("model parameters: vco.pole_hz missing (the tuning path's pole in Hz, 16 values, one a band)")
    values = params["vco"]["pole_hz"]
    if not isinstance(values, list) or len(values) != 16:
        raise ModelError("model parameters: vco.pole_hz needs 16 values, one a band")
    for band, value in enumerate(values):
        if not is_number(value) or not value > 0:
            raise ModelError(f"model parameters: vco.pole_hz[{band}] is {value!r}, not a positive number")
    return [float(value) for value in values]


STEP_KEYS = ("slope_factor", "delay_s", "lag_s", "second_lag_s", "third_lag_s", "second_share")
LAG_KEYS = ("lag_s", "second_lag_s", "third_lag_s")


def step_lags(params):
    """Slope factor, dead time and lags of every band, from the ring's step response at the lock points."""
    vco = params["vco"]
    found = {}
    for key in STEP_KEYS:
        if key not in vco:
            raise ModelError(f"model parameters: vco.{key} missing (16 values, one a band, from the ring's step "
                             "response)")
        values = vco[key]
        if not isinstance(values, list) or len(values) != 16:
            raise ModelError(f"model parameters: vco.{key} needs 16 values, one a band")
        for band, value in enumerate(values):
            if not is_number(value):
                raise ModelError(f"model parameters: vco.{key}[{band}] is {value!r}, not a number")
        found[key] = [float(value) for value in values]
    if not all(value > 0 for key in ("slope_factor", *LAG_KEYS) for value in found[key]):
        raise ModelError("model parameters: vco.slope_factor and the vco lags must be positive")
    if not all(value >= 0 for value in found["delay_s"]):
        raise ModelError("model parameters: vco.delay_s must not be negative")
    if not all(0 <= value <= 1 for value in found["second_share"]):
        raise ModelError("model parameters: vco.second_share must be from 0 to 1")
    return found


def lag_response(params, band, targets, step_s):
    """Unit current of vco.sv's tuning path for targets, one a step of step_s: the dead time, the lag, and the
    second and third lags side by side."""
    from scipy.signal import lfilter

    steps = step_lags(params)
    grid = np.arange(targets.size) * step_s
    delayed = np.interp(grid - steps["delay_s"][band], grid, targets, left=targets[0])

    def lag(values, key):
        decay = math.exp(-step_s / steps[key][band])
        return lfilter([1 - decay], [1, -decay], values, zi=[decay * values[0]])[0]

    common = lag(delayed, "lag_s")
    share = steps["second_share"][band]
    return share * lag(common, "second_lag_s") + (1 - share) * lag(common, "third_lag_s")


TCC_LAW_POINTS = 128


def compensator_law(params):
    """The compensator's current into Cz against the lagged branch difference, as (volts, amps) pairs in
    rising volts; the model holds the end values beyond the table."""
    points = params["tcc"]["law_a"]
    if not isinstance(points, list) or not 2 <= len(points) <= TCC_LAW_POINTS:
        raise ModelError(f"model parameters: tcc.law_a needs 2 to {TCC_LAW_POINTS} points")
    for point in points:
        if not isinstance(point, list) or len(point) != 2 or not all(is_number(value) for value in point):
            raise ModelError(f"model parameters: tcc.law_a holds {point!r}, not a pair of numbers")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ModelError("model parameters: tcc.law_a is not in rising volts")
    return [(float(volts), float(amps)) for volts, amps in points]


COARSE_KEYS = ("share", "tau_s", "bypass_tau_s", "start_s")
NO_COARSE_FILTER = {"share": 0.0, "tau_s": 1e-6, "bypass_tau_s": 1e-9, "start_s": 0.0}


def coarse_filter(params):
    """The coarse share and its filter: share of I_u at V_mid, time constants with the bypass low and high,
    and the bias start after reset release. None for a tuning path without a coarse filter."""
    if "coarse" not in params:
        return None
    coarse = params["coarse"]
    if not isinstance(coarse, dict):
        raise ModelError("model parameters: section coarse is not a table")
    for key in COARSE_KEYS:
        if key not in coarse:
            raise ModelError(f"model parameters: coarse.{key} missing")
        if not is_number(coarse[key]):
            raise ModelError(f"model parameters: coarse.{key} is {coarse[key]!r}, not a number")
    if not 0 <= coarse["share"] < 1:
        raise ModelError("model parameters: coarse.share must be from 0 to below 1")
    if not coarse["tau_s"] > 0 or not coarse["bypass_tau_s"] > 0 or coarse["start_s"] < 0:
        raise ModelError("model parameters: coarse.tau_s and bypass_tau_s must be positive, start_s not negative")
    if not coarse["bypass_tau_s"] < coarse["tau_s"]:
        raise ModelError("model parameters: coarse.bypass_tau_s must be below tau_s")
    return {key: float(coarse[key]) for key in COARSE_KEYS}


def corner_temperature(params):
    if math.isfinite(float(params.get("temp_c", math.nan))):
        return float(params["temp_c"])
    if params.get("corner") in CORNER_TEMPERATURE_C:
        return CORNER_TEMPERATURE_C[params["corner"]]
    if "SIGNOFF_TEMP" in os.environ:
        return float(os.environ["SIGNOFF_TEMP"])
    raise ModelError("model parameters: no temp_c and no known corner")


def check_points(params):
    """Largest relative error of the oscillator law at the measured points of f_check_hz, or None."""
    points = params["vco"].get("f_check_hz") or []
    errors = [abs(oscillator_hz(params, vctrl, int(trim), int(band)) / f_hz - 1)
              for trim, band, vctrl, f_hz in points]
    return max(errors) if errors else None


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
        ("tcc_lag_s", 0, params["tcc"]["lag_s"]),
        ("tcc_tau_f_s", 0, params["tcc"]["tau_f_s"]),
        ("tcc_tau_s_s", 0, params["tcc"]["tau_s_s"]),
        ("preset_settle_s", 0, params["preset"]["settle_s"]),
        ("step_s", 0, step_s),
    ]
    # without a coarse filter nothing of the tail current is filtered and the bias counts as started at reset
    coarse = coarse_filter(params) or NO_COARSE_FILTER
    lines += [(f"coarse_{key}", 0, coarse[key]) for key in COARSE_KEYS]
    law = compensator_law(params)
    lines.append(("tcc_law_points", 0, len(law)))
    for index, (volts, amps) in enumerate(law):
        lines.append(("tcc_law_v", index, volts))
        lines.append(("tcc_law_a", index, amps))
    poles = pole_frequencies(params)
    for index, (volts, amps) in enumerate(vco["iu_a"]):
        lines.append(("vco_iu_v", index, volts))
        lines.append(("vco_iu_a", index, amps))
    drifts = drift_by_band(params)
    steps = step_lags(params)
    for index in range(16):
        for key in STEP_KEYS:
            lines.append((f"vco_{key}", index, steps[key][index]))
        lines.append(("vco_trim_gain", index, vco["trim_gain"][index]))
        lines.append(("vco_band_units", index, vco["band_units"][index]))
        lines.append(("vco_drift_per_k_band", index, drifts[index]))
        lines.append(("vco_pole_hz", index, poles[index]))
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
    return current_hz(params, control_current_a(params, vctrl), trim, band, temp_c)


def current_hz(params, unit_a, trim, band, temp_c=None):
    """The law of pll_params::current_hz, with the band's slope factor on the exponent about V_mid."""
    vco = params["vco"]
    weight = vco["trim_gain"][trim] * vco["band_units"][band] / 1e-6
    units = max(weight * unit_a, 1e-3)
    middle = max(weight * control_current_a(params, params["vmid_v"]), 1e-3)
    if temp_c is None:
        temp_c = corner_temperature(params)
    drift = 1.0 + drift_by_band(params)[band] * (temp_c - corner_temperature(params))
    factor = step_lags(params)["slope_factor"][band]
    return vco["scale_hz"] * middle ** vco["gamma"] * (units / middle) ** (vco["gamma"] * factor) * drift


def oscillator_response(params, trim, band, vctrl, t_end_s, step_s=STEP_S):
    """Frequency of the model's oscillator on a grid of step_s from 0 to t_end_s, for vctrl(t) a function of
    time in seconds, stepped as vco.sv steps it (lag_response). Starts settled at vctrl(0)."""
    steps = step_lags(params)
    times = np.arange(0.0, t_end_s + step_s / 2, step_s)
    points = np.asarray(params["vco"]["iu_a"], dtype=float)
    volts = np.array([vctrl(t) for t in times])

    # linear in the table's segment, and along the outer segments beyond its ends, as control_current_a
    segment = np.clip(np.searchsorted(points[:, 0], volts, side="left") - 1, 0, len(points) - 2)
    v0, v1 = points[segment, 0], points[segment + 1, 0]
    i0, i1 = points[segment, 1], points[segment + 1, 1]
    targets = i0 + (i1 - i0) / (v1 - v0) * (volts - v0)

    unit = lag_response(params, band, targets, step_s)

    vco = params["vco"]
    weight = vco["trim_gain"][trim] * vco["band_units"][band] / 1e-6
    units = np.maximum(weight * unit, 1e-3)
    middle = max(weight * control_current_a(params, params["vmid_v"]), 1e-3)
    return times, vco["scale_hz"] * middle ** vco["gamma"] * (units / middle) ** (vco["gamma"]
                                                                                   * steps["slope_factor"][band])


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
    import fcntl

    # corners run side by side share one build folder, so one build at a time
    BINARY.parent.mkdir(parents=True, exist_ok=True)
    with open(BINARY.parent / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = subprocess.run(["make", "-s", "-C", str(MODEL_DIR), "model"], capture_output=True, text=True)
    if done.returncode != 0 or not BINARY.exists():
        raise ModelError("model build failed:\n" + done.stdout[-3000:] + done.stderr[-3000:])


def run_script(lines, run_dir, name, params_text, seed=1, trace=False):
    """Writes a script, starts the model on it and returns the Popen with its paths."""
    run_dir = Path(run_dir).resolve()
    params_text = Path(params_text).resolve()
    script = run_dir / f"{name}.script"
    log = run_dir / f"{name}.log"
    script.write_text("\n".join(lines) + "\n")
    command = [str(BINARY), f"+params={params_text}", f"+script={script}", f"+log={log}", f"+seed={seed}"]
    if trace:
        command.append("+trace")
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, cwd=run_dir)
    return {"name": name, "process": process, "log": log}


def finish(job):
    stdout, stderr = job["process"].communicate()
    if job["process"].returncode != 0 or "assertion_failures" not in stdout:
        raise ModelError(f"model run {job['name']} failed:\n{stdout[-2000:]}{stderr[-2000:]}")
    job["stdout"] = stdout
    job["result"] = parse_log(job["log"])
    job["result"]["stdout"] = stdout
    return job["result"]


def run_jobs(specs, run_dir, params_text, jobs=None):
    """Runs (name, lines, seed) specs, or (name, lines, seed, own parameter text), with a few processes at a
    time, and returns the results by name."""
    jobs = jobs or int(os.environ.get("MODEL_JOBS", "2"))
    pending = list(specs)
    running = []
    results = {}
    while pending or running:
        while pending and len(running) < jobs:
            name, lines, seed, *own = pending.pop(0)
            running.append(run_script(lines, run_dir, name, own[0] if own else params_text, seed))
        job = running.pop(0)
        results[job["name"]] = finish(job)
    return results


# log reading

def parse_log(path):
    """Reads one model log. Times come back in seconds; a line that does not parse is an error."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"model log {path} missing")
    result = {"ref_s": [], "error_s": [], "writes": [], "flags": [], "cases": [], "assertions": [],
              "marks": [], "bands": [], "trace": [], "searches": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            kind = fields[0]
            if kind == "e":
                result["ref_s"].append(float(fields[1]) * 1e-12)
                result["error_s"].append(float(fields[2]) * 1e-12)
            elif kind == "w":
                result["writes"].append((float(fields[1]) * 1e-12, int(fields[2]), int(fields[3])))
            elif kind == "f":
                values = dict(zip(fields[2::2], (int(value) for value in fields[3::2])))
                result["flags"].append((float(fields[1]) * 1e-12, values))
            elif kind == "c":
                result["cases"].append((float(fields[1]) * 1e-12, fields[2]))
            elif kind == "a":
                result["assertions"].append((float(fields[1]) * 1e-12, fields[2], " ".join(fields[3:])))
            elif kind == "m":
                result["marks"].append((float(fields[1]) * 1e-12, fields[2]))
            elif kind == "b":
                result["bands"].append((float(fields[1]) * 1e-12, int(fields[3]), int(fields[5]), int(fields[7])))
            elif kind == "s":
                result["searches"].append((float(fields[1]) * 1e-12, float(fields[2])))
            elif kind == "v":
                result["trace"].append((float(fields[1]) * 1e-12, float(fields[2]), float(fields[3]),
                                        float(fields[4]), float(fields[5])))
            else:
                raise ValueError(kind)
        except (ValueError, IndexError) as fault:
            raise ModelError(f"{path}:{number}: unreadable line {line!r}") from fault
    result["ref_s"] = np.array(result["ref_s"])
    result["error_s"] = np.array(result["error_s"])
    return result


# measurements

def settle_time(times_s, errors_s, start_s, end_s, band_s=SETTLE_BAND_S, final_cycles=20):
    """Time from start_s until the error stays within band_s of its final value (the mean of the last
    final_cycles samples before end_s). Returns None when the error never settles inside the window."""
    times_s = np.asarray(times_s, dtype=float)
    errors_s = np.asarray(errors_s, dtype=float)
    if times_s.shape != errors_s.shape or times_s.ndim != 1:
        raise ModelError("settle_time: times and errors differ in shape")
    if not np.all(np.isfinite(times_s)) or not np.all(np.isfinite(errors_s)):
        raise ModelError("settle_time: samples are not finite")
    if np.any(np.diff(times_s) <= 0):
        raise ModelError("settle_time: sample times do not rise")
    if end_s <= start_s:
        raise ModelError("settle_time: empty window")
    inside = (times_s >= start_s) & (times_s < end_s)
    window_t = times_s[inside]
    window_e = errors_s[inside]
    if len(window_e) < final_cycles + 1:
        raise ModelError(f"settle_time: only {len(window_e)} samples in the window")
    final = window_e[-final_cycles:].mean()
    outside = np.nonzero(np.abs(window_e - final) > band_s)[0]
    if len(outside) == 0:
        return window_t[0] - start_s
    last = outside[-1]
    if last >= len(window_e) - final_cycles:
        return None
    return window_t[last + 1] - start_s


def worst_settle(values, hold_s=SETTLE_HOLD_US * 1e-6):
    """Slowest settling of a list from settle_time; a change that never settled counts as the whole hold."""
    if not values:
        raise ModelError("no change of N was measured")
    return max(hold_s if value is None else value for value in values)


def loop_span(rows):
    """Lowest and highest bandwidth and the largest peaking over the rows of every N."""
    if not rows:
        raise ModelError("no bandwidth was measured")
    bandwidths = [row["bandwidth"] for row in rows]
    return min(bandwidths), max(bandwidths), max(row["peaking"] for row in rows)


def tone_response(times_s, errors_s, period_s, tones_hz, start_s, cycles):
    """Closed-loop response from the reference phase to the divided phase at each tone, over a record of
    whole cycles that holds a whole number of periods of every tone."""
    times_s = np.asarray(times_s, dtype=float)
    errors_s = np.asarray(errors_s, dtype=float)
    index = np.nonzero(times_s >= start_s)[0]
    if len(index) < cycles:
        raise ModelError("tone_response: record shorter than asked")
    index = index[:cycles]
    ref = times_s[index]
    ideal = np.round(ref / period_s) * period_s
    if np.any(np.diff(np.round(ref / period_s)) != 1):
        raise ModelError("tone_response: a reference cycle is missing from the record")
    theta_ref = ref - ideal
    theta_div = theta_ref + errors_s[index]
    gains = []
    for tone in tones_hz:
        carrier = np.exp(-2j * np.pi * tone * ideal)
        gains.append(np.sum(theta_div * carrier) / np.sum(theta_ref * carrier))
    return np.array(gains)


def bandwidth_and_peaking(freqs_hz, gains):
    """-3 dB bandwidth (against the unity gain a PLL has at low frequency, interpolated on log
    frequency) and peaking in dB of a closed-loop response given at rising frequencies."""
    freqs_hz = np.asarray(freqs_hz, dtype=float)
    magnitude = np.abs(np.asarray(gains))
    if freqs_hz.ndim != 1 or freqs_hz.shape != magnitude.shape or len(freqs_hz) < 3:
        raise ModelError("bandwidth: frequencies and gains differ in shape or are too few")
    if not np.all(np.isfinite(freqs_hz)) or not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise ModelError("bandwidth: gains are not finite and positive")
    if np.any(np.diff(freqs_hz) <= 0) or freqs_hz[0] <= 0:
        raise ModelError("bandwidth: frequencies must be positive and rising")
    db = 20 * np.log10(magnitude)
    if db[0] < -3.0:
        raise ModelError("bandwidth: the response is already below -3 dB at the first frequency")
    below = np.nonzero(db < -3.0)[0]
    if len(below) == 0:
        raise ModelError("bandwidth: the response never falls to -3 dB")
    k = below[0]
    x0, x1 = np.log(freqs_hz[k - 1]), np.log(freqs_hz[k])
    fraction = (db[k - 1] + 3.0) / (db[k - 1] - db[k])
    bandwidth = float(np.exp(x0 + fraction * (x1 - x0)))
    peaking = float(max(0.0, db.max()))
    return bandwidth, peaking


# linear loop of the same parameters

def open_loop_response(params, n, kvco_hz_per_v, freqs_hz, pole_hz=None, band=None):
    """Open loop L(j 2 pi f) from the reference phase to the divided phase at each frequency, with the tuning
    path's pole when pole_hz is given, or the ring's step response of band (its dead time exact) when band is
    given. It is evaluated point by point, because the polynomials of a dead time and three lags overflow."""
    s = 2j * np.pi * np.asarray(freqs_hz, dtype=float)
    filt, tcc = params["filter"], params["tcc"]
    icp = 0.5 * (params["pump"]["icp_up_a"] + params["pump"]["icp_dn_a"])
    compensator = (1 / (1 + s * tcc["tau_f_s"]) - 1 / (1 + s * tcc["tau_s_s"])) / (1 + s * tcc["lag_s"])
    admittance = s * filt["cp_f"] + (s * filt["cz_f"] + tcc["g_s"] * compensator) / (1 + s * filt["rz_ohm"] * filt["cz_f"])
    tuning = 1 if pole_hz is None else 1 / (1 + s / (2 * np.pi * pole_hz))
    if band is not None:
        steps = {key: values[band] for key, values in step_lags(params).items()}
        share = steps["second_share"]
        tuning = (share / (1 + s * steps["second_lag_s"]) + (1 - share) / (1 + s * steps["third_lag_s"])) \
            / (1 + s * steps["lag_s"]) * np.exp(-s * steps["delay_s"])
    return icp * kvco_hz_per_v * tuning / (n * s * admittance)


def phase_margin(freqs_hz, open_loop):
    """Phase margin in degrees at the first fall of |L| through 1, interpolated on log frequency."""
    magnitude = np.abs(open_loop)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) == 0:
        raise ModelError("linear loop: the open-loop gain never falls through 1")
    k = below[0]
    fraction = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    phase = np.unwrap(np.angle(open_loop))
    return float(180 + np.degrees(phase[k] + fraction * (phase[k + 1] - phase[k])))


def linear_bandwidth(params, n, kvco_hz_per_v, pole_hz=None, band=None):
    freqs = np.logspace(5, 8.5, 1500)
    open_loop = open_loop_response(params, n, kvco_hz_per_v, freqs, pole_hz, band)
    bandwidth, peaking = bandwidth_and_peaking(freqs, open_loop / (1 + open_loop))
    return bandwidth, peaking, phase_margin(freqs, open_loop)


# scripts

TONE_BINS = [4, 8, 12, 16, 20, 24, 28, 32, 36, 40, 44, 48, 52, 56, 60, 66, 72, 80, 90, 102, 128, 160, 205]
RECORD_CYCLES = 1024
TONE_AMPLITUDE_S = 2e-12


def start_lines(n):
    """A start runs the logic's trim search and then its band search at N. It waits for the coarse filter
    first, because only the coarse_start case looks at a start during the bias start-up."""
    return ["wait_coarse", f"write_n {n}", "start 0 0"]


def change_lines(n):
    return [f"write_n {n}"]


def closure_time(result, after_s):
    """Time the loop last closed (pump_en rising) after after_s."""
    rises = []
    previous = 0
    for t, flags in result["flags"]:
        if flags.get("pump_en") == 1 and previous == 0 and t >= after_s:
            rises.append(t)
        previous = flags.get("pump_en", previous)
    if not rises:
        raise ModelError("the loop never closed")
    return rises[-1]


def state_at(result, time_s):
    state = {}
    for t, flags in result["flags"]:
        if t > time_s:
            break
        state = flags
    return state


# experiments

def bandwidth_specs(params, seed=11):
    rng = np.random.default_rng(seed)
    period = 1 / params["f_ref_hz"]
    tones = [(k / (RECORD_CYCLES * period), rng.uniform(0, 2 * np.pi)) for k in TONE_BINS]
    specs = []
    for n in N_VALUES:
        lines = [f"case bandwidth_{n}"]
        lines += [f"tone {freq:.6e} {TONE_AMPLITUDE_S:.3e} {phase:.6f}" for freq, phase in tones]
        lines += start_lines(n) + ["log 1", f"wait_us {3.0 + 5.0 + RECORD_CYCLES * period * 1e6 + 0.5:.3f}"]
        specs.append((f"bandwidth_{n}", lines, seed + n))
    return specs, [freq for freq, _ in tones]


def bandwidth_figures(params, results, tones):
    period = 1 / params["f_ref_hz"]
    rows = []
    for n in N_VALUES:
        result = results[f"bandwidth_{n}"]
        final = result["flags"][-1][1] if result["flags"] else {}
        if final.get("lock") != 1 or final.get("cal_failed") != 0:
            rows.append({"n": n, "miss": f"no lock at the end of the run (cal_failed {final.get('cal_failed')})"})
            continue
        closed = closure_time(result, 0.0)
        gains = tone_response(result["ref_s"], result["error_s"], period, tones, closed + 5e-6, RECORD_CYCLES)
        bandwidth, peaking = bandwidth_and_peaking(tones, gains)
        state = state_at(result, closed)
        band, trim = state["band"], state["trim"]
        vctrl = lock_vctrl(params, n, trim, band)
        if vctrl is None:
            raise ModelError(f"N = {n}: band {band} at trim {trim} has no lock point")
        kvco = kvco_hz_per_v(params, vctrl, trim, band)
        linear = linear_bandwidth(params, n, kvco, band=band)
        rows.append({"n": n, "band": band, "trim": trim, "vctrl": vctrl, "kvco": kvco,
                     "bandwidth": bandwidth, "peaking": peaking, "linear": linear})
    return rows


def eulerian_changes(values):
    """Every ordered pair of distinct values once, as one walk (Hierholzer on the complete digraph)."""
    remaining = {v: [w for w in values if w != v] for v in values}
    stack, walk = [values[0]], []
    while stack:
        v = stack[-1]
        if remaining[v]:
            stack.append(remaining[v].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]



def settle_specs(params, chunks=4, seed=21):
    walk = eulerian_changes(N_VALUES)
    size = (len(walk) - 1 + chunks - 1) // chunks
    specs = []
    for k in range(chunks):
        part = walk[k * size: k * size + size + 1]
        if len(part) < 2:
            continue
        rng = np.random.default_rng(seed + k)
        lines = [f"case settle_{k}"] + start_lines(part[0]) + ["log 1", "wait_lock 10", "wait_us 1"]
        for n in part[1:]:
            lines += [f"wait_us {rng.integers(0, 10) * 0.01:.2f}", f"mark change_{n}"]
            lines += change_lines(n) + [f"wait_us {SETTLE_HOLD_US}"]
        specs.append((f"settle_{k}", lines, seed + k))

    # a write of N while the trim search runs
    lines = ["case settle_write_in_trim"] + start_lines(16) + ["log 1", "wait_us 0.5", "mark change_30"]
    lines += change_lines(30) + [f"wait_us {SETTLE_HOLD_US + 1.0}"]
    specs.append(("settle_write_in_trim", lines, seed + chunks))
    return specs


def change_settles(result):
    """(write time, settle time or None, N before, N after) of every change of N in one run, timed from
    its write of N (address 0)."""
    writes = [(t, data) for t, address, data in result["writes"] if address == 0]
    marks = [t for t, label in result["marks"] if label.startswith("change_")]
    changes = []
    for mark in marks:
        following = [(t, data) for t, data in writes if t >= mark]
        earlier = [data for t, data in writes if t < mark]
        if not following or not earlier:
            raise ModelError("a change of N has no write before or after it")
        start, after = following[0]
        later = [t for t in marks if t > mark]
        end = later[0] if later else result["ref_s"][-1] + 1e-12
        changes.append((start, settle_time(result["ref_s"], result["error_s"], start, end), earlier[-1], after))
    return changes


def case_specs(params):
    specs = []
    period_us = 1e6 / params["f_ref_hz"]

    lines = ["case stopped_reference"] + start_lines(24) + ["log 1", "wait_lock 10", "wait_us 0.5",
             "ref_stop", "wait_us 0.5", "expect lock 0", "expect loss_of_lock 1", "expect gate 0",
             "expect pump_en 0", "ref_run", "wait_lock 10", "wait_us 0.5", "expect lock 1"]
    specs.append(("stopped_reference", lines, 31))

    lines = ["case refused_n"] + start_lines(20) + ["log 1", "wait_lock 10", "write_n 17", f"wait_us {4 * period_us}",
             "expect cal_failed 1"]
    specs.append(("refused_n", lines, 32))

    lines = ["case write_in_search"] + start_lines(16) + ["log 1", "wait_lock 10", "wait_us 0.5"]
    lines += change_lines(30) + ["wait_us 0.6"] + change_lines(16)
    lines += ["wait_lock 8", "expect lock 1", "expect cal_failed 0"]
    specs.append(("write_in_search", lines, 33))

    lines = ["case write_in_acquisition"] + start_lines(30) + ["log 1", "wait_lock 10", "wait_us 0.5"]
    lines += change_lines(18) + ["wait_us 2.2"] + change_lines(26)
    lines += ["wait_lock 8", "expect lock 1", "expect cal_failed 0"]
    specs.append(("write_in_acquisition", lines, 34))

    for name, n_first, n_next, cold, hot in (("drift_heated", 30, 16, -40.0, 125.0),
                                             ("drift_cooled", 16, 30, 125.0, -40.0)):
        lines = [f"case {name}"] + [f"temp {cold}"] + start_lines(n_first)
        lines += ["log 1", "wait_lock 10", "wait_us 0.5", "expect lock 1"]
        lines += [f"ramp {hot} 10.0"] + ["expect lock 1", "expect loss_of_lock 0", "mark change_{}".format(n_next)]
        # a fixed hold follows the write, because lock is still high for a few cycles after it and a
        # wait for lock would return at once and cut the settling window short
        lines += change_lines(n_next) + [f"wait_us {SETTLE_HOLD_US}", "expect lock 1", "expect cal_failed 0"]
        specs.append((name, lines, 35 if cold < hot else 36))
    return specs


def coarse_start_specs(params):
    """A start sampled on the first edge out of reset, then a second start once the coarse filter has
    settled, at N = 16."""
    lines = ["case coarse_start", "reset_start 0 0", "log 1", "wait_lock 10", "expect lock 1", "wait_coarse",
             "mark settled_start", "start 0 0", "wait_flag lock 0 1", "wait_lock 10", "expect lock 1"]
    return [("coarse_start", lines, 38)]


def coarse_start_checks(params, result):
    """Failed checks of the coarse_start run, as text, and its note: the coarse current must be within 0.5%
    of its final value when the first trim search starts, the trim of the first-cycle start must equal
    that of the settled start, and band 0 at 0.35 V must stay at most 1.6 GHz at that trim."""
    marks = dict((label, t) for t, label in result["marks"])
    if "reset_release" not in marks or "settled_start" not in marks:
        return ["the run ended before its second start"], None
    release, settled_at = marks["reset_release"], marks["settled_start"]
    failures = []
    notes = []
    searches = [x for t, x in result.get("searches", []) if release < t < settled_at]
    if not searches:
        failures.append("no trim search started after the first-cycle start")
    else:
        notes.append(f"coarse current {100 * (1 - searches[0]):.2f}% short at the first trim search")
        if searches[0] < COARSE_SETTLED_MIN:
            failures.append(f"coarse current {100 * (1 - searches[0]):.2f}% short when the first trim search started")
    closures = []
    previous = 0
    for t, flags in result["flags"]:
        if flags.get("pump_en") == 1 and previous == 0:
            closures.append((t, flags.get("trim")))
        previous = flags.get("pump_en", previous)
    first = [trim for t, trim in closures if release < t < settled_at]
    settled = [trim for t, trim in closures if t > settled_at]
    if not first or not settled:
        failures.append("the loop did not close after " + ("the first start" if not first else "the settled start"))
        return failures, None
    if first[0] != settled[0]:
        failures.append(f"trim {first[0]} picked by the first-cycle start, {settled[0]} once the filter settled")
    band0_hz = oscillator_hz(params, BAND0_LOW_V, first[0], 0)
    if band0_hz > BAND0_LOW_MAX_HZ:
        failures.append(f"band 0 at {BAND0_LOW_V} V runs at {band0_hz / 1e9:.4f} GHz at trim {first[0]}")
    notes.append(f"trim {first[0]} from the first-cycle start, {settled[0]} once settled, band 0 at {BAND0_LOW_V} V "
                 f"{band0_hz / 1e9:.4f} GHz")
    return failures, ", ".join(notes)


OFFSET_START = 0.081
OFFSET_SEEDS = 4


def offset_start_specs(params, run_dir, n=16, band=0):
    """Closures at N with the band forced and its unit weight moved so that it starts OFFSET_START above
    or below N f_ref at V_mid, at a few start phases. Band 0 at N = 16 is the worst start that the band
    search allows (half a band step plus one count)."""
    trim = search_trim(params)
    specs = []
    for sign, label in ((1, "high"), (-1, "low")):
        moved = json.loads(json.dumps(params))
        ratio = (1 + sign * OFFSET_START) * n * params["f_ref_hz"] / oscillator_hz(params, params["vmid_v"], trim, band)
        moved["vco"]["band_units"][band] *= ratio ** (1 / params["vco"]["gamma"])
        text = Path(run_dir) / f"offset_{label}_params.txt"
        write_parameter_text(moved, text)
        for seed in range(OFFSET_SEEDS):
            name = f"offset_{label}_{seed}"
            lines = [f"case {name}", "wait_coarse", f"write_n {n}", f"start 1 {band}", "log 1", "wait_us 6"]
            specs.append((name, lines, 51 + seed, text))
    return specs


def acquisition_time(result):
    """Settle time from the loop closing, for a run with one closure."""
    closed = closure_time(result, 0.0)
    return settle_time(result["ref_s"], result["error_s"], closed, result["ref_s"][-1] + 1e-12)


def unreachable_specs(params, run_dir):
    """N = 30 with the oscillator scaled so that trim 15, band 15 tops out 2% short of it."""
    scaled = json.loads(json.dumps(params))
    top = oscillator_hz(params, params["pump"].get("v_max_v", 1.1), 15, 15)
    scaled["vco"]["scale_hz"] *= 0.98 * 30 * params["f_ref_hz"] / top
    text = Path(run_dir) / "unreachable_params.txt"
    write_parameter_text(scaled, text)
    lines = ["case unreachable_n"] + start_lines(30) + ["log 1", "wait_us 10", "expect cal_failed 1",
                                                       "expect lock 0", "expect gate 0"]
    return [("unreachable_n", lines, 37, text)]


def phase_step_response(params, run_dir, n=30, step_s=1e-9, start="locked", band=None, release_error_s=0.0,
                        settle_us=2.0, release_cycles=5, duration_us=3.0, seed=41, solver_step_s=STEP_S,
                        ref_period_s=None, trim=None):
    """Response of the phase error at the PFD to a step of the reference phase.

    params: parameter dictionary (see load_parameters). run_dir: folder for the run's files. n: divide ratio.
    step_s: reference step, positive delays the reference, so the error (divided minus reference edge
    time) first jumps by -step_s. band: forced band (override), or None for the logic's own search.
    start="locked": the loop locks and the step comes settle_us later.
    start="release": the loop locks, N is written again so that the filter is preset to V_mid with the
    pump off, the reference is moved during the preset so that the error at the first reference edge after
    pump_en rises is release_error_s,
    and the step comes release_cycles reference cycles after pump_en rises, as in the transistor loop
    bench. A release start always forces a band (by default the one nearest N at V_mid) so that the loop
    closes straight after the preset. duration_us: time kept after the step. seed: start phase of the oscillator.
    solver_step_s: time step of the filter and oscillator. ref_period_s: the reference's period from the step
    on, for a step of its frequency (with step_s = 0 alone); the first edge after the step comes one new
    period after the last edge before it. trim: a code that the oscillator takes once the loop has first
    locked, in place of the one the logic's search picked, so that the model runs at the codes that a
    transistor run holds; None keeps the search's.
    Returns a dictionary: "t_s" (reference edge times from the first edge after the step, starting
    10 cycles before it), "error_s", "n", "band", "trim", "assertions" (failed assertions) and
    "release_error_s" (the error at the first edge after the release, None for a locked start)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    build()
    params_text = run_dir / "step_params.txt"
    write_parameter_text(params, params_text, step_s=solver_step_s)
    period_us = 1e6 / params["f_ref_hz"]
    if trim is not None and (isinstance(trim, bool) or not isinstance(trim, int) or not 0 <= trim <= 15):
        raise ModelError(f"trim {trim!r} is not a code from 0 to 15")
    if start == "release" and band is None:
        band = nearest_band(params, n, search_trim(params) if trim is None else trim)
    if ref_period_s is not None and (not is_number(ref_period_s) or not 0.5 < ref_period_s * params["f_ref_hz"] < 2):
        raise ModelError(f"reference period {ref_period_s!r} is not within a factor of 2 of the reference's")
    if start not in ("locked", "release"):
        raise ModelError(f"unknown start {start!r}")

    def script(aim):
        lines = start_lines(n)
        if band is not None:
            lines[-1] = f"start 1 {band}"
        lines += ["log 1", "wait_lock 10"] + ([f"trim_force {trim}"] if trim is not None else [])
        lines += [f"wait_us {settle_us}"]
        if start == "release":
            # the reference is moved late in the preset, once the oscillator runs at V_mid, so that the error
            # drifts no further before the first edge after the release
            lines += [f"write_n {n}", "wait_flag pump_en 0 1", f"wait_us {ALIGN_EDGES * period_us}",
                      f"ref_align {aim:.6e} {PRESET_EDGES - ALIGN_EDGES + 1}",
                      "wait_flag pump_en 1 2", f"wait_us {release_cycles * period_us}"]
        lines = ["case phase_step"] + lines + ["mark step", f"ref_step {step_s:.6e}"]
        if ref_period_s is not None:
            lines.append(f"ref_period {ref_period_s:.9e}")
        return lines + [f"wait_us {duration_us}"]

    # the alignment takes the divided period of its moment, and the oscillator's lags may still be moving it,
    # so a release that misses is run again aimed past the miss
    aim = release_error_s
    for attempt in range(RELEASE_AIMS):
        result = finish(run_script(script(aim), run_dir, "phase_step", params_text, seed))
        marks = [t for t, label in result["marks"] if label == "step"]
        if not marks:
            raise ModelError("the phase step run ended before the step")
        if start != "release":
            break
        levels = [(t, values.get("pump_en")) for t, values in result["flags"] if t < marks[0]]
        release = [t for (t, level), (_, before) in zip(levels[1:], levels) if level == 1 and before == 0]
        closing = np.nonzero(result["ref_s"] > release[-1] + 1e-12)[0] if release else []
        if len(closing) == 0:
            raise ModelError("the phase step run has no reference edge after the release")
        released = float(result["error_s"][closing[0]])
        missed = released - release_error_s
        if abs(missed) <= RELEASE_TOLERANCE_S:
            break
        aim -= missed
    else:
        raise ModelError(f"the error at the first edge after the release misses release_error_s by "
                         f"{missed * 1e12:.1f} ps after {RELEASE_AIMS} runs")
    after = np.nonzero(result["ref_s"] > marks[0])[0]
    if len(after) < 10:
        raise ModelError("the phase step run kept too few cycles after the step")
    first = after[0]
    keep = slice(max(0, first - 10), None)
    state = state_at(result, marks[0])
    return {"t_s": result["ref_s"][keep] - result["ref_s"][first], "error_s": result["error_s"][keep], "n": n,
            "band": state.get("band"), "trim": state.get("trim"), "assertions": result["assertions"],
            "release_error_s": released if start == "release" else None}


# whole run

def run_model(params, run_dir, jobs=None, out=sys.stdout):
    """Runs every experiment at one corner, prints the figures as "name = value" and returns them."""
    import resource

    check_parameters(params)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    build()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall_before = time.time()
    params_text = run_dir / "model_params.txt"
    write_parameter_text(params, params_text)

    band_specs, tones = bandwidth_specs(params)
    settle = settle_specs(params)
    coarse = coarse_filter(params)
    cases = case_specs(params) + unreachable_specs(params, run_dir) + (coarse_start_specs(params) if coarse else [])
    offsets = offset_start_specs(params, run_dir)
    results = run_jobs(band_specs + settle + cases + offsets, run_dir, params_text, jobs)

    coarse_note = "not run, because the tuning path has no coarse filter"
    if coarse:
        coarse_failures, coarse_note = coarse_start_checks(params, results["coarse_start"])
        results["coarse_start"]["assertions"] += [(0.0, "coarse_start", text) for text in coarse_failures]

    rows = bandwidth_figures(params, results, tones)
    settles = []
    for name in [spec[0] for spec in settle] + ["drift_heated", "drift_cooled"]:
        for start, value, before, after in change_settles(results[name]):
            settles.append((name, start, value, before, after))
    with open(run_dir / "settle.csv", "w") as table:
        table.write("run,write_us,n_before,n_after,settle_us\n")
        for name, start, value, before, after in settles:
            table.write(f"{name},{start * 1e6:.3f},{before},{after},{'' if value is None else f'{value * 1e6:.3f}'}\n")
    unsettled = [item for item in settles if item[2] is None]
    settle_us = worst_settle([item[2] for item in settles]) * 1e6

    case_names = [spec[0] for spec in cases]
    failures = {name: results[name]["assertions"] for name in results if results[name]["assertions"]}
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (cpu_after.ru_utime + cpu_after.ru_stime) - (cpu_before.ru_utime + cpu_before.ru_stime)

    # an N that never locked leaves the bandwidth rows without figures, so they fail
    missed = [row for row in rows if "miss" in row]
    rows = [row for row in rows if "miss" not in row]
    figures = {}
    if not missed:
        bandwidth_min, bandwidth_max, peaking = loop_span(rows)
        figures.update({"bandwidth_min_mhz": bandwidth_min / 1e6, "bandwidth_max_mhz": bandwidth_max / 1e6,
                        "peaking_db": peaking})
    figures.update({
        "settle_us": settle_us,
        "model_cases": len(case_names),
        "model_assertion_failures": sum(len(items) for items in failures.values()),
    })
    print(f"note: model of corner {params.get('corner', '?')} at {corner_temperature(params):g} C", file=out)
    poles = pole_frequencies(params)
    if coarse:
        print(f"note: tuning path pole {min(poles) / 1e6:.2f} to {max(poles) / 1e6:.2f} MHz over the bands; coarse "
              f"share {coarse['share']:g}, filter {coarse['tau_s'] * 1e6:g} us, bypassed "
              f"{coarse['bypass_tau_s'] * 1e9:g} ns, bias start {coarse['start_s'] * 1e9:g} ns after reset", file=out)
    else:
        print(f"note: tuning path pole {min(poles) / 1e6:.2f} to {max(poles) / 1e6:.2f} MHz over the bands; no coarse "
              "filter", file=out)
    steps = step_lags(params)
    areas = [delay + lag + share * second + (1 - share) * third for delay, lag, second, third, share in
             zip(*(steps[key] for key in STEP_KEYS[1:]))]
    print(f"note: the oscillator follows vctrl through the ring's step, dead time {min(steps['delay_s']) * 1e9:.2f} "
          f"to {max(steps['delay_s']) * 1e9:.2f} ns and area {min(areas) * 1e9:.2f} to {max(areas) * 1e9:.2f} ns, "
          f"with slope factors {min(steps['slope_factor']):.3f} to {max(steps['slope_factor']):.3f}, over the "
          "bands", file=out)
    fit = check_points(params)
    if fit is not None:
        print(f"note: oscillator law within {100 * fit:.2f}% of the {len(params['vco']['f_check_hz'])} "
              "measured points of f_check_hz", file=out)
    for row in rows:
        linear_bw, linear_pk, margin = row["linear"]
        print(f"note: N = {row['n']}, band {row['band']}, trim {row['trim']}, lock at {row['vctrl']:.3f} V, "
              f"Kvco/N {row['kvco'] / row['n'] / 1e6:.1f} MHz/V: model {row['bandwidth'] / 1e6:.2f} MHz "
              f"{row['peaking']:.2f} dB, linear {linear_bw / 1e6:.2f} MHz {linear_pk:.2f} dB "
              f"phase margin {margin:.0f} deg", file=out)
    for row in missed:
        print(f"note: N = {row['n']}: {row['miss']}, so no bandwidth or peaking is given", file=out)
    worst = max((item for item in settles if item[2] is not None), key=lambda item: item[2], default=None)
    if worst:
        print(f"note: slowest settling {worst[2] * 1e6:.2f} us, N = {worst[3]} to {worst[4]} in {worst[0]} at "
              f"{worst[1] * 1e6:.2f} us, of {len(settles)} changes of N", file=out)
    acquisitions = [acquisition_time(results[spec[0]]) for spec in offsets]
    slowest = worst_settle(acquisitions, hold_s=6e-6)
    print(f"note: acquisition from band 0 {100 * OFFSET_START:.1f}% off at N = 16, {len(acquisitions)} start "
          f"phases: slowest {slowest * 1e6:.2f} us from the loop closing"
          + ("" if all(value is not None for value in acquisitions) else ", one or more never settled"), file=out)
    for name, start, _, _, _ in unsettled:
        print(f"note: not settled within {SETTLE_HOLD_US} us: {name} at {start * 1e6:.2f} us", file=out)
    if coarse_note:
        print(f"note: coarse_start: {coarse_note}", file=out)
    for name in case_names:
        items = results[name]["assertions"]
        print(f"note: case {name}: {'pass' if not items else 'miss, ' + '; '.join(text for _, _, text in items)}",
              file=out)
    for name, items in failures.items():
        if name not in case_names:
            print(f"note: assertion in {name}: " + "; ".join(text for _, _, text in items), file=out)
    print(f"note: model runs took {cpu_s:.1f} CPU s ({time.time() - wall_before:.1f} s wall)", file=out)
    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}", file=out)
    figures["cpu_s"] = cpu_s
    figures["rows"] = rows
    return figures


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Runs the real-number model at one corner.")
    parser.add_argument("params", help="JSON parameter file, or 'nominal' for the plan's loop values")
    parser.add_argument("--run-dir", help="run folder, by default build/model/run_CORNER")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--phase-step", metavar="CSV", help="write the locked 1 ns step response at N = 30 "
                        "to CSV (t_s, error_s) instead of running the experiments")
    args = parser.parse_args(argv)
    try:
        params = nominal_parameters() if args.params == "nominal" else load_parameters(args.params)
        run_dir = args.run_dir or ROOT_DIR / "build" / "model" / f"run_{params.get('corner', 'tt')}"
        if args.phase_step:
            response = phase_step_response(params, run_dir)
            np.savetxt(args.phase_step, np.column_stack([response["t_s"], response["error_s"]]), delimiter=",",
                       header="t_s,error_s", comments="", fmt="%.6e")
            return 1 if response["assertions"] else 0
        run_model(params, run_dir, args.jobs)
    except (ModelError, OSError, ValueError) as fault:
        print(f"model run failed: {fault}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
