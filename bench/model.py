#!/usr/bin/env python3
"""Command of bench model; by hand, `python3 bench/model.py` runs it at the typical corner."""
import importlib.util
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench import kit  # noqa: E402
from measure import edges, raw  # noqa: E402

DECK_FOLDER = ROOT / "bench" / "char"
UPPER_FILES = ["analog/divchain.sp"]
LEAF_CELLS = ["bias", "refbuf", "vi", "bandbank", "ring", "div2", "div23", "lvlshift", "pfd", "pump", "filter",
              "tcc", "vmidbuf"]
# the decks take either port list of vi; only the one with bypass has the coarse filter
PORTS = {
    "vi": [["vctrl", "vmid", "i_b", "trim0", "trim1", "trim2", "trim3", "iu", "vdd", "vcc", "vss"],
           ["vctrl", "i_b", "trim0", "trim1", "trim2", "trim3", "bypass", "iu", "vdd", "vcc", "vss"]],
    "vmidbuf": [["vmid", "i_b", "vmid_buf", "vdd", "vcc", "vss"]],
}
F_REF = 1e8
PHASE_OK_WINDOW = 1e-9
COLD, HOT = -40.0, 125.0
PRESET_BAND = 5e-3
PRESET_NODES = ("v(vctrl)", "v(cz)", "v(xtcc.fast)", "v(xtcc.slow)")
# the compensator law is swept over at least this much branch difference either way, and its slope at the
# operating point is taken within TCC_SLOPE_SPAN; that slope and the ac gain at the sweep's start must agree
# within the factor
TCC_LAW_SPAN = 0.25
TCC_SLOPE_SPAN = 0.01
TCC_GAIN_AGREEMENT = 1.05
TCC_LINEAR_BAND = 0.1
PARALLEL = 2
# the kit's hbt self-heating network makes the operating point hang on the shunt conductance of every node,
# so a deck whose operating point fails is run again with the next value
SHUNTS = ["1e9", "1e10", "1e11", "1e8"]
# a deck's lines that set a start state for its operating point, made live only after every shunt failed
START_MARK = "*state "
START_STATE = re.compile(r"^" + re.escape(START_MARK), re.M)

# long runs first, so the two ngspice processes finish together; the second phase runs at the trim the first picks
BLOCK_JOBS = [
    ("vco", "vco.sp", None),
    ("divider", "divider.sp", None),
    ("filter", "filter.sp", None),
    ("pfd", "pfd.sp", None),
    ("pump", "pump.sp", None),
    ("tcc", "tcc.sp", None),
    ("tcc_law", "tcc_law.sp", None),
]
TRIM_JOBS = [
    ("grid", "grid.sp", None),
    ("cold", "drift.sp", COLD),
    ("hot", "drift.sp", HOT),
    ("pole", "pole.sp", None),
]
COARSE_JOBS = [
    ("coarse_share", "coarse_share.sp", None),
    ("coarse_low", "coarse_ramp.sp", None),
    ("coarse_high", "coarse_ramp.sp", None),
]
# the trim search keeps the trim whose band 15 at V_mid counts nearest 32 in 16 reference cycles at N = 16
TRIM_TARGET_HZ = 32 * F_REF

class CharacterisationError(kit.KitError):
    pass


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)


def check_cells(text):
    """Every leaf block the decks place, with the shared ports."""
    kit.check_ports(text, LEAF_CELLS, PORTS)


def has_bypass(text):
    found = kit.subcircuits(text)
    return "vi" in found and "bypass" in found["vi"][0]


def deck_cells(text):
    """The sign-off cells with repeats removed, the divider chain, and the kit cells that they or the decks use."""
    upper = "\n".join((ROOT / name).read_text() for name in UPPER_FILES)
    decks = [path.read_text() for path in DECK_FOLDER.iterdir() if path.suffix in (".sp", ".inc")]
    return kit.with_kit_cells(text + "\n" + upper, decks) + "\n"


# run decks

def run_decks(base, header, cells, jobs, extra=None, parallel=PARALLEL, job_extra=None):
    """Each deck in its own folder under base; returns the log text, CPU seconds and shunt of each job.
    extra holds files for every job and job_extra files for one job by its name."""
    queue = []
    for name, deck, temp in jobs:
        where = base / name
        where.mkdir(parents=True)
        for source in DECK_FOLDER.iterdir():
            if source.suffix in (".sp", ".inc"):
                shutil.copy(source, where / source.name)
        kit.deck_folder(where, kit.at_temperature(header, temp), cells)
        for file_name, text in {**(extra or {}), **(job_extra or {}).get(name, {})}.items():
            (where / file_name).write_text(text)
        queue.append((name, deck, where, 0))

    environment = kit.environment()
    running = {}
    results = {}
    spent = {}
    while queue or running:
        while queue and len(running) < parallel:
            name, deck, where, attempt = queue.pop(0)
            shunt, state = attempt_settings(attempt)
            set_shunt(where, shunt)
            set_start_state(where, state)
            log = open(where / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=where, stdout=log, stderr=subprocess.STDOUT,
                                       env=environment)
            running[process.pid] = (name, deck, where, attempt, process, log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, deck, where, attempt, process, log = running.pop(pid)
        log.close()
        process.returncode = os.waitstatus_to_exitcode(status)
        spent[name] = spent.get(name, 0.0) + usage.ru_utime + usage.ru_stime
        text = (where / "run.log").read_text(errors="replace")
        if kit.OP_FAILED.search(text) and attempt + 1 < attempt_count(DECK_FOLDER / deck):
            queue.insert(0, (name, deck, where, attempt + 1))
            continue
        shunt, state = attempt_settings(attempt)
        results[name] = {"folder": where, "log": text, "cpu_s": spent[name], "shunt": shunt, "start_state": state}
        bad = re.search(r"^.*(\berror\b|simulation interrupted|timestep too small|fatal).*$", text, re.I | re.M)
        if process.returncode != 0 or bad:
            for other in running.values():
                other[4].kill()
            reason = bad.group(0).strip() if bad else f"exit {process.returncode}"
            raise CharacterisationError(f"ngspice failed in {name}: {reason}; see {where / 'run.log'}")
    return results


def attempt_settings(attempt):
    """Node shunt and start state of a deck's attempt: every shunt in turn, then every shunt again with the
    deck's start state set."""
    return SHUNTS[attempt % len(SHUNTS)], attempt >= len(SHUNTS)


def attempt_count(deck):
    """Attempts a deck may take: a second round over the shunts if it has start-state lines."""
    return len(SHUNTS) * (2 if START_STATE.search(pathlib.Path(deck).read_text()) else 1)


def set_start_state(where, on):
    """With on, a deck's lines that begin with START_MARK are made live; the attempts only ever turn them
    on, after every shunt failed without them."""
    if not on:
        return
    for path in where.iterdir():
        if path.suffix in (".sp", ".inc"):
            path.write_text(re.sub(r"^" + re.escape(START_MARK), "", path.read_text(), flags=re.M))


def set_shunt(where, value):
    for path in where.iterdir():
        if path.suffix in (".sp", ".inc"):
            path.write_text(re.sub(r"^\.option rshunt=\S+", f".option rshunt={value}", path.read_text(), flags=re.M))


def char_lines(text, tag):
    """Fields of every 'char TAG ...' line a deck printed."""
    prefix = f"char {tag} "
    return [line[len(prefix):].split() for line in text.splitlines() if line.startswith(prefix)]


def numbers(rows, width, what):
    try:
        table = np.array([[float(value) for value in row] for row in rows], dtype=float)
    except ValueError:
        raise CharacterisationError(f"{what}: a value is not a number") from None
    if table.size == 0 or table.ndim != 2 or table.shape[1] != width:
        raise CharacterisationError(f"{what}: expected rows of {width} numbers, found {len(rows)} rows")
    if not np.all(np.isfinite(table)):
        raise CharacterisationError(f"{what}: a value is not finite")
    return table


def read_table(path, columns):
    """Columns of a wrdata table with vector names in its first line."""
    path = pathlib.Path(path)
    if not path.exists():
        raise CharacterisationError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise CharacterisationError(f"{path}: no column {', '.join(missing)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    table = numbers(rows, len(names), str(path))
    return {name: table[:, names.index(name)] for name in columns}


# oscillator

def interpolate(table, x):
    table = np.asarray(table, dtype=float)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise CharacterisationError("table abscissa is not increasing")
    if np.min(x) < table[0, 0] or np.max(x) > table[-1, 0]:
        raise CharacterisationError(f"{x} lies outside the table ({table[0, 0]} to {table[-1, 0]})")
    return np.interp(x, table[:, 0], table[:, 1])


def code_weights(currents, first=1.0):
    """Weights of 16 codes from their currents, scaled so that code 0 weighs first."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (16,) or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise CharacterisationError(f"expected 16 positive currents, got {currents}")
    return first * currents / currents[0]


def power_law(currents, frequencies):
    """gamma and the factor c of f = c * (I / 1 uA) ** gamma, by least squares on the logarithms."""
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.size < 3 or currents.shape != frequencies.shape:
        raise CharacterisationError("need at least three frequency points to fit the law")
    if np.any(currents <= 0) or np.any(frequencies <= 0):
        raise CharacterisationError("a current or frequency point is not positive")
    x = np.log(currents / 1e-6)
    if np.ptp(x) < 0.1:
        raise CharacterisationError("the frequency points span too little current to fit the exponent")
    gamma, offset = np.polyfit(x, np.log(frequencies), 1)
    return float(gamma), float(np.exp(offset))


def law(vco, trim, band, vctrl):
    current = (np.asarray(vco["trim_gain"])[np.asarray(trim, dtype=int)]
               * np.asarray(vco["band_units"])[np.asarray(band, dtype=int)] * interpolate(vco["iu_a"], vctrl))
    return vco["scale_hz"] * (current / 1e-6) ** vco["gamma"]


def fit_vco(iu_table, band_units, grid, sweep, trim):
    """The oscillator law fitted at one trim over band and vctrl (grid rows band, vctrl, f), with trim gains
    that put band 15 at 0.6 V on the measured frequency of every trim (sweep: 16 frequencies)."""
    grid = np.asarray(grid, dtype=float)
    sweep = np.asarray(sweep, dtype=float)
    if grid.ndim != 2 or grid.shape[1] != 3:
        raise CharacterisationError("grid rows must hold band, vctrl and frequency")
    if sweep.shape != (16,) or np.any(sweep <= 0):
        raise CharacterisationError("the trim sweep needs 16 positive frequencies")
    units = np.asarray(band_units, dtype=float)[grid[:, 0].astype(int)]
    gamma, factor = power_law(units * interpolate(iu_table, grid[:, 1]), grid[:, 2])
    if gamma <= 0:
        raise CharacterisationError(f"the ring frequency falls with its current (gamma {gamma:.3f})")
    ratio = (sweep / sweep[trim]) ** (1 / gamma)
    vco = {"gamma": gamma, "scale_hz": factor * ratio[0] ** gamma, "iu_a": np.asarray(iu_table).tolist(),
           "trim_gain": (ratio / ratio[0]).tolist(), "band_units": np.asarray(band_units, dtype=float).tolist()}
    checks = [[trim, band, vctrl, f] for band, vctrl, f in grid] + [[code, 15, 0.6, f] for code, f in
                                                                     enumerate(sweep)]
    checks = np.array(checks)
    error = np.abs(law(vco, checks[:, 0], checks[:, 1], checks[:, 2]) / checks[:, 3] - 1)
    vco.update({"f_check_hz": checks.tolist(), "fit_error": float(np.max(error)), "fit_trim": int(trim)})
    return vco


def search_trim(sweep, target=TRIM_TARGET_HZ):
    """The trim whose band 15 at 0.6 V is nearest the search's target, the lower on a tie."""
    sweep = np.asarray(sweep, dtype=float)
    if sweep.shape != (16,) or not np.all(np.isfinite(sweep)):
        raise CharacterisationError("the trim sweep needs 16 frequencies")
    return int(np.argmin(np.abs(sweep - target)))


def trim_file(trim):
    return "".join(f".param trim{bit}_v={{{(trim >> bit) & 1}*vdd}}\n" for bit in range(4))


def drift_per_kelvin(reference, cold, hot, t_cold=COLD, t_hot=HOT):
    """Relative frequency change per kelvin at fixed codes; the point of largest magnitude is the worst."""
    reference, cold, hot = (np.asarray(values, dtype=float) for values in (reference, cold, hot))
    if not (reference.shape == cold.shape == hot.shape) or reference.size == 0:
        raise CharacterisationError("drift needs the same points at both temperatures and at the corner")
    if np.any(reference <= 0) or np.any(cold <= 0) or np.any(hot <= 0):
        raise CharacterisationError("a drift frequency is not positive")
    drifts = (hot - cold) / reference / (t_hot - t_cold)
    return float(drifts[np.argmax(np.abs(drifts))]), drifts


def drift_by_band(bands, drifts):
    """Drift of every band code, linear between the measured bands and held beyond the outer ones.

    Points that share a band are averaged, because the drift deck pairs each band with one vctrl and
    so cannot tell a band slope from a vctrl slope."""
    bands, drifts = (np.asarray(values, dtype=float) for values in (bands, drifts))
    if bands.shape != drifts.shape or bands.ndim != 1 or bands.size == 0:
        raise CharacterisationError("drift by band needs one drift for every measured band")
    if not (np.all(np.isfinite(bands)) and np.all(np.isfinite(drifts))):
        raise CharacterisationError("a drift point is not a number")
    if np.any(bands < 0) or np.any(bands > 15) or np.any(bands != np.round(bands)):
        raise CharacterisationError("a drift point is not at a band code 0 to 15")
    measured = np.unique(bands)
    mean = np.array([drifts[bands == band].mean() for band in measured])
    return np.interp(np.arange(16), measured, mean).tolist()


def frequency_points(text, what, width):
    errors = char_lines(text, "error")
    if errors:
        raise CharacterisationError(f"{what}: {' '.join(errors[0])}")
    return numbers(char_lines(text, "f"), width, f"{what} frequency points")


def currents(text):
    """vmid, the V-to-I table, band units and the band 15 trim sweep of the first oscillator deck."""
    vmid = numbers(char_lines(text, "vmid"), 1, "vmid")[0, 0]
    iu_table = numbers(char_lines(text, "iu"), 2, "v-to-i current")
    if iu_table.shape[0] < 5:
        raise CharacterisationError("fewer than five v-to-i points")
    if np.any(np.diff(iu_table[:, 1]) <= 0):
        raise CharacterisationError("the v-to-i current does not rise with vctrl")
    tails = numbers(char_lines(text, "tail"), 2, "band currents")
    sweep = frequency_points(text, "vco", 4)
    for table, what in ((tails, "band currents"), (sweep, "trim sweep")):
        if sorted(table[:, 0].astype(int).tolist()) != list(range(16)):
            raise CharacterisationError(f"the {what} do not cover codes 0 to 15")
    band_units = code_weights(tails[np.argsort(tails[:, 0]), 1], first=10.0)
    return vmid, iu_table, band_units, sweep[np.argsort(sweep[:, 0]), 3]


def oscillator(first, results, trim):
    vmid, iu_table, band_units, sweep = currents(first)
    grid = frequency_points(results["grid"]["log"], "grid", 3)
    vco = fit_vco(iu_table, band_units, grid, sweep, trim)

    # drift at the points both temperature runs share with the grid
    cold = frequency_points(results["cold"]["log"], "cold", 3)
    hot = frequency_points(results["hot"]["log"], "hot", 3)
    if cold.shape != hot.shape or not np.array_equal(cold[:, :2], hot[:, :2]):
        raise CharacterisationError("the cold and hot runs hold different points")
    reference = []
    for band, vctrl, _ in cold:
        match = np.flatnonzero((grid[:, 0] == band) & np.isclose(grid[:, 1], vctrl))
        if match.size != 1:
            raise CharacterisationError(f"no grid point at band {band:g}, vctrl {vctrl:g}")
        reference.append(grid[match[0], 2])
    drift, drifts = drift_per_kelvin(reference, cold[:, 2], hot[:, 2])
    vco["drift_per_k"] = drift
    vco["drift_per_k_band"] = drift_by_band(cold[:, 0], drifts)
    vco["drift_points"] = [[trim, *row[:2], value] for row, value in zip(cold.tolist(), drifts)]
    return vmid, vco


# divider and pfd

def trace_back(t_end, stages, limit=2e-9):
    """Walk back from an edge at t_end through the latest earlier edge of each stage; the total delay."""
    t = t_end
    for name, times in stages:
        earlier = np.asarray(times)[np.asarray(times) < t]
        if earlier.size == 0 or t - earlier[-1] > limit:
            raise CharacterisationError(f"no {name} edge within {limit * 1e9:g} ns before {t:.4g} s")
        t = earlier[-1]
    return t_end - t


def divider_delay(data, vdd, ratio=30):
    t = data["time"]
    osc = data["v(osc_p)"] - data["v(osc_n)"]
    osc_edges = edges.crossings(t, osc, 0.0, "rise")
    div_edges = edges.crossings(t, data["v(div)"], vdd / 2, "rise")
    div_edges = div_edges[div_edges > t[-1] / 2]
    if osc_edges.size < 10 or div_edges.size < 1:
        raise CharacterisationError("the divider run has too few edges")
    period = float(np.median(np.diff(osc_edges)))
    previous = edges.crossings(t, data["v(div)"], vdd / 2, "rise")
    previous = previous[previous < div_edges[0] - period]
    if previous.size == 0 or abs((div_edges[0] - previous[-1]) / period - ratio) > 0.1:
        raise CharacterisationError(f"the divider does not divide by {ratio}")
    stages = [("m1 rise", edges.crossings(t, data["v(xdiv.m1_p)"] - data["v(xdiv.m1_n)"], 0.0, "rise")),
              ("c1 fall", edges.crossings(t, data["v(xdiv.c1_p)"] - data["v(xdiv.c1_n)"], 0.0, "fall")),
              ("oscillator rise", osc_edges)]
    return trace_back(div_edges[0], stages)


def pulse_widths(t, v, level, after):
    rises = edges.crossings(t, v, level, "rise")
    falls = edges.crossings(t, v, level, "fall")
    widths = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def reset_pulse(data, vdd, after=10e-9):
    t = data["time"]
    up = pulse_widths(t, data["v(up)"], vdd / 2, after)
    dn = pulse_widths(t, data["v(dn)"], vdd / 2, after)
    if up.size < 2 or dn.size < 2:
        raise CharacterisationError("the pfd run has fewer than two up and down pulses")
    if np.any(up > 2e-9) or np.any(dn > 2e-9):
        raise CharacterisationError("a pfd pulse with aligned edges is longer than 2 ns")
    return float((np.mean(up) + np.mean(dn)) / 2), float(np.mean(up)), float(np.mean(dn))


def pulse_charge(data, vdd, period=10e-9):
    """Up and down current from the charge of a lone pulse in each of the first two cycles, less the third."""
    t = data["time"]
    current = data["i(vhold)"]
    if t[-1] < 3 * period * 0.999:
        raise CharacterisationError("the pump run is shorter than three cycles")
    charges = []
    for cycle in range(3):
        inside = (t >= cycle * period) & (t <= (cycle + 1) * period)
        charges.append(np.trapezoid(current[inside], t[inside]))
    up = pulse_widths(t, data["v(up)"], vdd / 2, 0.0)
    down = pulse_widths(t, data["v(dn)"], vdd / 2, 0.0)
    if up.size != 1 or down.size != 1:
        raise CharacterisationError("the pump run needs exactly one up and one down pulse")
    icp_up = (charges[0] - charges[2]) / up[0]
    icp_dn = (charges[2] - charges[1]) / down[0]
    if icp_up <= 0 or icp_dn <= 0:
        raise CharacterisationError("a pump current has the wrong sign")
    return float(icp_up), float(icp_dn)


def pump_currents(folder, vdd, vmid=0.6):
    window = []
    for vctrl, name in ((0.35, "pump_035.raw"), (0.6, "pump_060.raw"), (0.85, "pump_085.raw")):
        window.append([vctrl, *pulse_charge(raw.read_raw(folder / name), vdd)])
    window = np.array(window)
    return (float(np.interp(vmid, window[:, 0], window[:, 1])), float(np.interp(vmid, window[:, 0], window[:, 2])),
            window.tolist())


# tcc and filter

def single_pole(frequency, ratio):
    """Gain and time constant of ratio = gain / (1 + j 2 pi f tau), fitted over every point."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    omega = 2 * np.pi * frequency
    # ratio (1 + j omega tau) = gain is linear in gain and tau
    matrix = np.column_stack([np.ones_like(omega), -1j * omega * ratio])
    matrix = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([ratio.real, ratio.imag])
    (gain, tau), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return float(gain), float(tau)


def pole_lag(frequency, ratio, gain):
    """Time constant of ratio = gain / (1 + j 2 pi f tau) with the gain given, fitted over every point."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    # j omega tau ratio = gain - ratio is linear in tau
    column = 1j * omega * ratio
    target = gain - ratio
    column = np.concatenate([column.real, column.imag])
    target = np.concatenate([target.real, target.imag])
    return float(column @ target / (column @ column))


def tcc_values(ac, law, offsets):
    frequency = ac["frequency"]
    vin = ac["in_re"] + 1j * ac["in_im"]
    fast = ac["fast_re"] + 1j * ac["fast_im"]
    slow = ac["slow_re"] + 1j * ac["slow_im"]
    out = ac["out_re"] + 1j * ac["out_im"]

    # branch time constants over the loop's band, below the comparator's coupling into the slow node
    low = frequency <= 1e7
    _, tau_f = single_pole(frequency[low], fast[low] / vin[low])
    low = frequency <= 2e6
    _, tau_s = single_pole(frequency[low], slow[low] / vin[low])

    # G is the law's slope, which the ac gain at the sweep's start must confirm
    table, g, crossing = compensator_law(law)
    ratio = -out / (fast - slow)
    g_ac = float(ratio[0].real)
    if g * g_ac <= 0 or not 1 / TCC_GAIN_AGREEMENT < g / g_ac < TCC_GAIN_AGREEMENT:
        raise CharacterisationError(f"the tcc law's slope at zero difference ({g * 1e3:.3f} mS) and the ac gain "
                                    f"at {frequency[0]:.3g} Hz ({g_ac * 1e3:.3f} mS) disagree")

    # comparator lag up to where it reaches 45 degrees, with the gain held at G. a free gain came out 1.1%
    # high at slow, because the higher poles and the branch coupling bend the response
    lag_angle = -np.unwrap(np.angle(ratio))
    beyond = np.flatnonzero(lag_angle > np.pi / 4)
    last = beyond[0] if beyond.size else frequency.size
    band = np.arange(frequency.size) < last
    if np.count_nonzero(band) < 4:
        raise CharacterisationError("the tcc comparator lags 45 degrees within four points of the sweep start")
    lag = pole_lag(frequency[band], ratio[band], g)

    # where the law leaves G
    linear = -g * (table[:, 0] - crossing)
    departed = ((np.abs(table[:, 1] - linear) > TCC_LINEAR_BAND * np.abs(linear))
                & (np.abs(table[:, 0] - crossing) > TCC_SLOPE_SPAN))
    below = table[departed & (table[:, 0] < crossing), 0]
    above = table[departed & (table[:, 0] > crossing), 0]

    offsets = numbers(offsets, 2, "tcc offset")
    return {"g_s": g, "g_ac_s": g_ac, "lag_s": lag, "tau_f_s": tau_f, "tau_s_s": tau_s, "offset_v": -crossing,
            "law_a": table.tolist(), "linear_from_v": float(below.max()) if below.size else float(table[0, 0]),
            "linear_to_v": float(above.min()) if above.size else float(table[-1, 0]),
            "offset_a": offsets.tolist()}


def compensator_law(rows):
    """The compensator's current into Cz against its input (fast minus slow) from the dc sweep, its slope G
    at zero difference (the operating point, taken positive when the current falls) and the difference
    where the current crosses zero."""
    table = numbers(rows, 2, "tcc law")
    if table.shape[0] < 5 or np.any(np.diff(table[:, 0]) <= 0):
        raise CharacterisationError("the tcc law needs five or more points in rising difference")
    if table[0, 0] > -TCC_LAW_SPAN or table[-1, 0] < TCC_LAW_SPAN:
        raise CharacterisationError(f"the tcc law covers {table[0, 0] * 1e3:.0f} to {table[-1, 0] * 1e3:.0f} mV, "
                                    f"not -{TCC_LAW_SPAN * 1e3:.0f} to {TCC_LAW_SPAN * 1e3:.0f} mV")
    near = np.abs(table[:, 0]) <= TCC_SLOPE_SPAN + 1e-9
    if np.count_nonzero(near) < 3:
        raise CharacterisationError(f"the tcc law has fewer than three points within {TCC_SLOPE_SPAN * 1e3:.0f} mV "
                                    "of zero difference")
    g = -float(np.polyfit(table[near, 0], table[near, 1], 1)[0])

    # the zero crossing nearest the operating point
    sign = np.sign(table[:, 1])
    changes = np.flatnonzero(sign[:-1] * sign[1:] <= 0)
    if changes.size == 0:
        raise CharacterisationError("the tcc law's current never crosses zero")
    k = changes[np.argmin(np.abs(table[changes, 0]))]
    (v0, i0), (v1, i1) = table[k], table[k + 1]
    crossing = float(v0) if i1 == i0 else float(v0 - i0 * (v1 - v0) / (i1 - i0))
    return table, g, crossing


def filter_values(ac):
    """Rz, Cz and Cp of Y = s Cp + s Cz / (1 + s Rz Cz), fitted over the whole sweep."""
    from scipy.optimize import least_squares

    omega = 2 * np.pi * ac["frequency"]
    voltage = ac["in_re"] + 1j * ac["in_im"]
    admittance = -(ac["i_re"] + 1j * ac["i_im"]) / voltage
    total = admittance[0].imag / omega[0]
    top = admittance[-1]
    if total <= 0 or top.real <= 0:
        raise CharacterisationError("the filter admittance is not that of Rz, Cz and Cp")
    first = [np.log(1 / top.real), np.log(total * 0.5), np.log(total * 0.5)]

    def residual(logs):
        rz, cz, cp = np.exp(logs)
        s = 1j * omega
        model = s * cp + s * cz / (1 + s * rz * cz)
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, first)
    rz, cz, cp = np.exp(fit.x)
    worst = float(np.max(np.abs(residual(fit.x))))
    return {"rz_ohm": float(rz), "cz_f": float(cz), "cp_f": float(cp), "fit_error": worst}


def settle_time(data, start, band=PRESET_BAND, nodes=PRESET_NODES):
    """Time from start until every node stays within band of its final value."""
    t = data["time"]
    last = start
    for node in nodes:
        v = data[node]
        outside = np.flatnonzero(np.abs(v - v[-1]) > band)
        if outside.size:
            last = max(last, t[min(outside[-1] + 1, t.size - 1)])
    if last > start + 0.8 * (t[-1] - start):
        raise CharacterisationError(f"the preset nodes do not settle within {band * 1e3:g} mV by the end of the run")
    return float(last - start)


def preset_settling(folder, vdd, band=PRESET_BAND):
    """Worst time to within band of the final value, and the time constant that gives it from the worst start."""
    times = []
    constants = []
    for name in ("preset_low.raw", "preset_high.raw"):
        data = raw.read_raw(folder / name)
        start = edges.crossings(data["time"], data["v(preset)"], vdd / 2, "rise")
        if start.size != 1:
            raise CharacterisationError(f"{name}: preset does not rise exactly once")
        settle = settle_time(data, start[0], band)
        first = np.searchsorted(data["time"], start[0])
        error = max(abs(data[node][first] - data[node][-1]) for node in PRESET_NODES)
        if error <= band:
            raise CharacterisationError(f"{name}: the preset nodes start within {band * 1e3:g} mV of V_mid")
        times.append(settle)
        constants.append(settle / np.log(error / band))
    return max(times), max(constants), times


# tuning path and coarse filter

POLE_BANDS = (0, 7, 15)
COARSE_RAMP_S = 100e-9
COARSE_SETTLED = 0.01
COARSE_BYPASS_S = 1e-6


def tuning_pole(frequency, response):
    """Dominant pole in Hz of an ac response, one pole fitted up to the first point that lags 45 degrees."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 8:
        raise CharacterisationError("the pole fit needs eight or more points of frequency and response")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise CharacterisationError("a point of the ac response is not a number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0) or response[0] == 0:
        raise CharacterisationError("the ac response needs rising positive frequencies and a gain at the first")
    # only the sign of the first point is taken out, because its small lag is part of the pole
    if abs(response[0].imag) > np.tan(np.radians(10)) * abs(response[0].real):
        raise CharacterisationError("the ac response already lags more than 10 degrees at the sweep start")
    ratio = response * np.sign(response[0].real) / abs(response[0])
    lag = -np.unwrap(np.angle(ratio))
    beyond = np.flatnonzero(lag > np.pi / 4)
    if beyond.size == 0:
        raise CharacterisationError("the ac response never lags 45 degrees within the sweep")
    if beyond[0] < 4:
        raise CharacterisationError("the ac response lags 45 degrees within four points of the sweep start")
    band = slice(0, beyond[0] + 1)
    _, tau = single_pole(frequency[band], ratio[band])
    if not np.isfinite(tau) or tau <= 0:
        raise CharacterisationError("the ac response has no pole below its 45 degree point")
    return float(1 / (2 * np.pi * tau))


def pole_by_band(bands, poles):
    """Pole of every band code, with the time constant linear in the code between measured bands."""
    bands = np.asarray(bands, dtype=float)
    poles = np.asarray(poles, dtype=float)
    if bands.ndim != 1 or bands.shape != poles.shape or bands.size < 2:
        raise CharacterisationError("the poles by band need two or more bands")
    if not (np.all(np.isfinite(poles)) and np.all(poles > 0)):
        raise CharacterisationError("a tuning pole is not a positive number")
    if np.any(np.diff(bands) <= 0) or bands[0] != 0 or bands[-1] != 15:
        raise CharacterisationError("the poles by band need rising codes from band 0 to band 15")
    return (1 / np.interp(np.arange(16), bands, 1 / poles)).tolist()


def pole_values(folder, bands=POLE_BANDS):
    poles = []
    for band in bands:
        table = read_table(folder / f"pole_{band}", ["frequency", "in_re", "in_im", "tail_re", "tail_im"])
        response = (table["tail_re"] + 1j * table["tail_im"]) / (table["in_re"] + 1j * table["in_im"])
        poles.append(tuning_pole(table["frequency"], response))
    by_band = pole_by_band(bands, poles)
    # the middle band against the line through the outer two, to judge the interpolation
    outer = pole_by_band([bands[0], bands[-1]], [poles[0], poles[-1]])
    middle = bands[len(bands) // 2]
    return {"pole_hz": by_band, "pole_measured_hz": [[band, pole] for band, pole in zip(bands, poles)],
            "pole_interpolation_error": float(outer[middle] / poles[len(bands) // 2] - 1)}


def settling_tau(t, y, start):
    """Time constant of the exponential approach of y to its final value after start."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise CharacterisationError("the settling waveform is missing or not a number")
    after = t >= start
    if np.count_nonzero(after) < 20:
        raise CharacterisationError("the settling waveform ends before its start")
    t, y = t[after], y[after]
    final = y[-1]
    error = np.abs(y - final)
    initial = error[0]
    tail = t >= t[0] + 0.9 * (t[-1] - t[0])
    if initial == 0 or np.max(error[tail]) > COARSE_SETTLED * initial:
        raise CharacterisationError("the waveform does not settle within the run")
    window = (error < 0.5 * initial) & (error > 0.05 * initial)
    if np.count_nonzero(window) < 5:
        raise CharacterisationError("too few points on the settling exponential")
    slope, _ = np.polyfit(t[window], np.log(error[window]), 1)
    if slope >= 0:
        raise CharacterisationError("the waveform moves away from its final value")
    return float(-1 / slope)


def started_time(t, y, start, settled=COARSE_SETTLED):
    """Time after start from which y stays within settled of its final value."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    final = y[-1]
    outside = np.flatnonzero((t >= start) & (np.abs(y - final) > settled * abs(final)))
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= t.size:
        raise CharacterisationError("the waveform does not settle within the run")
    return float(t[outside[-1] + 1] - start)


def coarse_share(rows, vmid):
    """I_c/I_u at V_mid: I_c is the floor of I_u below V_mid, where the fine current has cut off."""
    table = numbers(rows, 2, "coarse share")
    table = table[np.argsort(table[:, 0])]
    below = table[table[:, 0] <= vmid]
    if below.shape[0] < 3 or vmid > table[-1, 0]:
        raise CharacterisationError("the coarse share sweep does not span V_mid and the points below it")
    floor = below[:2, 1]
    if np.any(floor <= 0) or abs(floor[1] / floor[0] - 1) > 0.01:
        raise CharacterisationError("the v-to-i current has no floor below V_mid, so the fine current does not "
                                    "cut off and the coarse share cannot be read")
    return float(floor.mean() / np.interp(vmid, table[:, 0], table[:, 1]))


def coarse_settling(data, bypass, ramp=COARSE_RAMP_S, closed=COARSE_BYPASS_S):
    """Time constant of the v-to-i output and the bias start time after the supply ramp's end. With bypass
    the time constant is read from the bypass edge, because the filter has not settled by then."""
    t = data["time"]
    start = started_time(t, data["v(vmid)"], ramp)
    if bypass and start >= closed - ramp:
        raise CharacterisationError(f"the bias starts {start * 1e9:.0f} ns after the ramp, after the bypass edge")
    tau = settling_tau(t, np.abs(data["i(viu)"]), closed if bypass else ramp + start)
    return tau, start


def coarse_stimulus(vmid, bypass, ramp=COARSE_RAMP_S, closed=COARSE_BYPASS_S):
    level = "{vdd}" if bypass else "0"
    return ("* supplies ramp from zero, vctrl at V_mid, bypass low or raised once the bias runs\n"
            f"vvdd vdd 0 pwl(0 0 {ramp:.4g} {{vdd}})\n"
            f"vvcc vcc 0 pwl(0 0 {ramp:.4g} {{vcc}})\n"
            f"vctrl vctrl 0 {vmid:.6f}\n"
            f"vbypass bypass 0 pwl(0 0 {closed:.4g} 0 {closed + 50e-12:.4g} {level})\n")


# oscillator check against the transistor ring

CHECK_N = (16, 30)
CHECK_SETTLE_S = 60e-9
CHECK_AFTER_S = 100e-9
CHECK_READ_S = 20e-9
CHECK_STEP_V = 20e-3


def cycle_frequencies(t, differential):
    """Times (cycle midpoints) and frequencies of every full cycle of a differential waveform."""
    rises = edges.crossings(np.asarray(t, dtype=float), np.asarray(differential, dtype=float), 0.0, "rise")
    if rises.size < 3:
        raise CharacterisationError("the ring ran fewer than two cycles")
    return (rises[1:] + rises[:-1]) / 2, 1 / np.diff(rises), rises


def mean_frequency(rises, start, end):
    """Frequency from whole cycles between start and end."""
    inside = np.asarray(rises)[(rises >= start) & (rises <= end)]
    if inside.size < 3:
        raise CharacterisationError(f"the ring ran fewer than two cycles from {start * 1e9:g} to {end * 1e9:g} ns")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def gain_slope(low, high):
    """Slope in Hz/V of two (vctrl, frequency) points."""
    (v_low, f_low), (v_high, f_high) = (tuple(float(value) for value in point) for point in (low, high))
    if not all(np.isfinite([v_low, f_low, v_high, f_high])) or f_low <= 0 or f_high <= 0:
        raise CharacterisationError("a slope point is not a positive frequency")
    if abs(v_high - v_low) < 1e-6:
        raise CharacterisationError("the slope points share one control voltage")
    return (f_high - f_low) / (v_high - v_low)


def step_response(times, frequencies, t_step, before, read=CHECK_READ_S):
    """Settled size and time constant of a frequency step from t_step on, with before the mean frequency ahead of
    it. The time constant is the area above the normalised response, which is tau for a first-order lag and adds
    any dead time, as the loop's phase sees it well below the pole."""
    times = np.asarray(times, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if times.shape != frequencies.shape or not (np.all(np.isfinite(times)) and np.all(np.isfinite(frequencies))):
        raise CharacterisationError("the step response is missing or not a number")
    after = times >= t_step
    if np.count_nonzero(after) < 10:
        raise CharacterisationError("the step response has fewer than ten cycles after the step")
    t = np.concatenate([[0.0], times[after] - t_step])
    f = np.concatenate([[0.0], frequencies[after] - before])
    final = f[t >= t[-1] - read]
    earlier = f[(t >= t[-1] - 2 * read) & (t < t[-1] - read)]
    if final.size < 3 or earlier.size < 3:
        raise CharacterisationError("the step response is too short to read its settled value")
    size = float(np.mean(final))
    if size == 0:
        raise CharacterisationError("the frequency does not move after the step")
    if abs(np.mean(final) - np.mean(earlier)) > 0.05 * abs(size):
        raise CharacterisationError("the step response does not settle within the run")
    return size, float(np.trapezoid(1 - f / size, t))


def lock_point(vco, trim, band, frequency, low=0.0, high=1.2):
    """Control voltage at which the fitted law gives frequency, by bisection."""
    table = np.asarray(vco["iu_a"])
    low, high = max(low, table[0, 0]), min(high, table[-1, 0])
    if not law(vco, trim, band, low) <= frequency <= law(vco, trim, band, high):
        raise CharacterisationError(f"band {band} at trim {trim} does not reach {frequency / 1e9:.3f} GHz")
    for _ in range(60):
        middle = (low + high) / 2
        if law(vco, trim, band, middle) < frequency:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def check_stimulus(vlock, step=CHECK_STEP_V, t_step=CHECK_SETTLE_S):
    low, high = vlock - step / 2, vlock + step / 2
    return ("* steady supplies, vctrl steps across the lock point after the ring has settled, bypass low\n"
            "vvdd vdd 0 {vdd}\nvvcc vcc 0 {vcc}\n"
            f"vctrl vctrl 0 dc {low:.6f} pwl(0 {low:.6f} {t_step:.4g} {low:.6f} {t_step + 20e-12:.6g} {high:.6f})\n"
            "vbypass bypass 0 0\n")


def band_file(band, t_stop):
    bits = " ".join(f"band_b{bit}={(band >> bit) & 1}" for bit in range(4))
    return f".param {bits} t_stop={t_stop:.4g}\n"


def check_oscillator(data, vco, trim, band, vlock, pole_hz, step=CHECK_STEP_V, t_step=CHECK_SETTLE_S,
                     read=CHECK_READ_S):
    """Slope and step of the transistor ring against the fit with its pole, at one lock point."""
    t = data["time"]
    times, frequencies, rises = cycle_frequencies(t, data["v(osc_p)"] - data["v(osc_n)"])
    low, high = vlock - step / 2, vlock + step / 2
    before = mean_frequency(rises, t_step - read, t_step)
    after = mean_frequency(rises, t[-1] - read, t[-1])
    slope = gain_slope((low, before), (high, after))
    fit_slope = gain_slope((low, law(vco, trim, band, low)), (high, law(vco, trim, band, high)))
    size, tau = step_response(times, frequencies, t_step, before)
    fit_size = fit_slope * step
    fit_tau = 1 / (2 * np.pi * pole_hz)
    middle = (before + after) / 2
    return {"vlock": vlock, "f_before": before, "f_after": after, "slope": slope, "fit_slope": fit_slope,
            "offset": middle / law(vco, trim, band, vlock) - 1,
            "slope_error": slope / fit_slope - 1, "size": size, "fit_size": fit_size,
            "size_error": size / fit_size - 1, "tau": tau, "fit_tau": fit_tau, "tau_error": tau / fit_tau - 1}


# whole characterisation

def characterise(folder, header, cells, corner, vdd=None):
    """Run every characterisation deck at the corner of header and return the model parameters."""
    folder = pathlib.Path(folder)
    check_cells(cells)
    if vdd is None:
        vdd = kit.header_value(header, "vdd")
    netlist = deck_cells(cells)
    base = folder / "char"
    if base.exists():
        shutil.rmtree(base)
    results = run_decks(base, header, netlist, BLOCK_JOBS)
    first_vmid, _, _, first_sweep = currents(results["vco"]["log"])
    trim = search_trim(first_sweep)
    bypass = has_bypass(cells)
    jobs = TRIM_JOBS + (COARSE_JOBS if bypass else [])
    stimuli = {"coarse_low": {"stimulus.inc": coarse_stimulus(first_vmid, False)},
               "coarse_high": {"stimulus.inc": coarse_stimulus(first_vmid, True)}}
    results.update(run_decks(base, header, netlist, jobs, {"trim.spice": trim_file(trim)}, job_extra=stimuli))

    vmid, vco = oscillator(results["vco"]["log"], results, trim)
    vco.update(pole_values(results["pole"]["folder"]))
    coarse = None
    if bypass:
        tau, start = coarse_settling(raw.read_raw(results["coarse_low"]["folder"] / "coarse.raw"), False)
        bypass_tau, _ = coarse_settling(raw.read_raw(results["coarse_high"]["folder"] / "coarse.raw"), True)
        coarse = {"share": coarse_share(char_lines(results["coarse_share"]["log"], "share"), vmid),
                  "tau_s": tau, "bypass_tau_s": bypass_tau, "start_s": start}
    divider = divider_delay(raw.read_raw(results["divider"]["folder"] / "divider.raw"), vdd)
    reset, up_width, down_width = reset_pulse(raw.read_raw(results["pfd"]["folder"] / "pfd.raw"), vdd)
    icp_up, icp_dn, icp_window = pump_currents(results["pump"]["folder"], vdd, vmid)
    tcc_folder = results["tcc"]["folder"]
    law = read_table(results["tcc_law"]["folder"] / "tcc_law.txt", ["difference", "current"])
    tcc = tcc_values(read_table(tcc_folder / "tcc_ac.txt", ["frequency", "in_re", "in_im", "fast_re", "fast_im",
                                                             "slow_re", "slow_im", "out_re", "out_im"]),
                     np.column_stack([law["difference"], law["current"]]),
                     char_lines(results["tcc"]["log"], "offset"))
    filter_folder = results["filter"]["folder"]
    loop_filter = filter_values(read_table(filter_folder / "filter_ac.txt", ["frequency", "in_re", "in_im", "i_re",
                                                                             "i_im"]))
    settle, constant, settle_cases = preset_settling(filter_folder, vdd)
    temperature = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", header, re.M)

    params = {
        "corner": corner, "f_ref_hz": F_REF, "vmid_v": vmid, "vco": vco,
        "temp_c": float(temperature.group(1)) if temperature else float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "divider": {"delay_s": divider},
        "pfd": {"reset_pulse_s": reset, "up_pulse_s": up_width, "dn_pulse_s": down_width,
                "phase_ok_window_s": PHASE_OK_WINDOW},
        "pump": {"icp_up_a": icp_up, "icp_dn_a": icp_dn, "icp_window_a": icp_window},
        "filter": loop_filter, "tcc": tcc,
        "preset": {"settle_s": constant, "settle_5mv_s": settle, "settle_5mv_from_rails_s": settle_cases},
        "cpu_s": {name: result["cpu_s"] for name, result in results.items()},
        "shunt_ohm": {name: float(result["shunt"]) for name, result in results.items()},
    }
    if coarse:
        params["coarse"] = coarse
    return params


# model bench

def setup_folder():
    """Run folder, header and cells: the sign-off tool's, or the typical corner's built here."""
    given = kit.signoff_inputs()
    if given:
        return given
    folder = ROOT / "build" / "char" / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    return folder, kit.corner_header("tt"), kit.project_cells(LEAF_CELLS), "tt"


def summary(params):
    vco = params["vco"]
    tcc = params["tcc"]
    loop_filter = params["filter"]
    print(f"note: vco gamma {vco['gamma']:.3f}, scale {vco['scale_hz'] / 1e9:.4f} GHz, worst fit error "
          f"{vco['fit_error'] * 100:.2f}% over {len(vco['f_check_hz'])} points")
    print(f"note: fitted at trim {vco['fit_trim']}, trim gain 15/0 {vco['trim_gain'][15]:.3f}, band units 15 "
          f"{vco['band_units'][15]:.2f}, drift {vco['drift_per_k_band'][0] * 1e6:.0f} ppm/K at band 0 and "
          f"{vco['drift_per_k_band'][15] * 1e6:.0f} ppm/K at band 15")
    print(f"note: icp up {params['pump']['icp_up_a'] * 1e6:.1f} uA, down {params['pump']['icp_dn_a'] * 1e6:.1f} uA, "
          f"pfd reset pulse {params['pfd']['reset_pulse_s'] * 1e12:.0f} ps, divider delay "
          f"{params['divider']['delay_s'] * 1e12:.0f} ps")
    print(f"note: rz {loop_filter['rz_ohm']:.0f} Ohm, cz {loop_filter['cz_f'] * 1e12:.2f} pF, "
          f"cp {loop_filter['cp_f'] * 1e12:.2f} pF")
    law = np.array(tcc["law_a"])
    ends = np.interp([-TCC_LAW_SPAN, TCC_LAW_SPAN], law[:, 0], law[:, 1])
    print(f"note: tcc g {tcc['g_s'] * 1e3:.3f} mS at zero difference ({tcc['g_ac_s'] * 1e3:.3f} mS ac), lag "
          f"{tcc['lag_s'] * 1e9:.2f} ns, tau_f {tcc['tau_f_s'] * 1e9:.2f} ns, tau_s {tcc['tau_s_s'] * 1e6:.3f} us, "
          f"offset {tcc['offset_v'] * 1e3:.2f} mV")
    print(f"note: tcc law leaves G by {TCC_LINEAR_BAND * 100:.0f}% at {tcc['linear_from_v'] * 1e3:.0f} and "
          f"{tcc['linear_to_v'] * 1e3:.0f} mV of branch difference, {ends[0] * 1e6:.1f} and {ends[1] * 1e6:.1f} uA at "
          f"-{TCC_LAW_SPAN * 1e3:.0f} and {TCC_LAW_SPAN * 1e3:.0f} mV")
    print(f"note: preset settles within 5 mV in {params['preset']['settle_5mv_s'] * 1e9:.0f} ns (time constant "
          f"{params['preset']['settle_s'] * 1e9:.1f} ns), vmid {params['vmid_v']:.4f} V")


def load_script(name, path):
    """A project script by its path, because bench/ and model/ would otherwise share the module name model."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_model(folder):
    """The model runner on params.json; its figures and notes go to the output as it prints them."""
    runner = ROOT / "model" / "runner.py"
    if not runner.exists():
        raise CharacterisationError(f"not built yet: {runner.relative_to(ROOT)} is missing")
    process = subprocess.Popen([sys.executable, str(runner), str(folder / "params.json"), "--run-dir",
                                str(folder / "model")], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True)
    output, _ = process.communicate()
    print(output, end="")
    if process.returncode != 0:
        raise CharacterisationError(f"the model runner failed (exit {process.returncode})")
    return output


def model_locks(output, wanted=CHECK_N):
    """Band and trim of each wanted N from the model's bandwidth rows, and the model's largest bandwidth."""
    rows = {int(n): (int(band), int(trim)) for n, band, trim in
            re.findall(r"^note: N = (\d+), band (\d+), trim (\d+), lock at", output, re.M)}
    missing = [n for n in wanted if n not in rows]
    if missing:
        raise CharacterisationError(f"the model gave no lock point for N = {', '.join(map(str, missing))}, so the "
                                    "oscillator check has nothing to check")
    largest = re.search(r"^bandwidth_max_mhz = (\S+)$", output, re.M)
    return {n: rows[n] for n in wanted}, float(largest.group(1)) * 1e6 if largest else None


def tuning_figures(params, bandwidth_max):
    poles = params["vco"]["pole_hz"]
    print(f"tune_pole_band0_mhz = {poles[0] / 1e6:.2f}")
    print(f"tune_pole_band15_mhz = {poles[15] / 1e6:.2f}")
    measured = ", ".join(f"band {band:.0f} {pole / 1e6:.2f} MHz" for band, pole in params["vco"]["pole_measured_hz"])
    print(f"note: tuning pole from vctrl to a stage tail at V_mid, {measured}; the line through bands 0 and 15 is "
          f"{params['vco']['pole_interpolation_error'] * 100:+.1f}% off at the middle band")
    if bandwidth_max is None:
        print("note: tune_pole_ratio_min is not printed, because the model gave no bandwidth")
        return
    print(f"tune_pole_ratio_min = {min(poles) / bandwidth_max:.2f}")


def oscillator_check(folder, header, cells, params, locks):
    """Transients of the transistor ring at each lock point; prints the slope and step against the fit."""
    vco = params["vco"]
    jobs, extras, points = [], {}, {}
    for n, (band, trim) in locks.items():
        if trim != vco["fit_trim"]:
            print(f"note: the model locked N = {n} at trim {trim}, the fit is at trim {vco['fit_trim']}")
        vlock = lock_point(vco, trim, band, n * params["f_ref_hz"])
        points[n] = (band, trim, vlock)
        jobs.append((f"check_{n}", "check.sp", None))
        extras[f"check_{n}"] = {"stimulus.inc": check_stimulus(vlock), "trim.spice": trim_file(trim),
                                "band.spice": band_file(band, CHECK_SETTLE_S + CHECK_AFTER_S)}
    base = folder / "check"
    if base.exists():
        shutil.rmtree(base)
    results = run_decks(base, header, deck_cells(cells), jobs, job_extra=extras)

    rows = {}
    for n, (band, trim, vlock) in points.items():
        data = raw.read_raw(results[f"check_{n}"]["folder"] / "check.raw")
        rows[n] = check_oscillator(data, vco, trim, band, vlock, vco["pole_hz"][band])
        row = rows[n]
        print(f"note: N = {n}, band {band}, trim {trim}, lock at {vlock:.3f} V: ring {row['f_before'] / 1e9:.4f} to "
              f"{row['f_after'] / 1e9:.4f} GHz over {CHECK_STEP_V * 1e3:g} mV, slope {row['slope'] / 1e9:.3f} GHz/V "
              f"against {row['fit_slope'] / 1e9:.3f}; step {row['size'] / 1e6:.1f} MHz against "
              f"{row['fit_size'] / 1e6:.1f}, time constant {row['tau'] * 1e9:.2f} ns against the pole's "
              f"{row['fit_tau'] * 1e9:.2f} ns; the ring runs {row['offset'] * 100:+.2f}% from the fit at the lock "
              "point")
    for n, row in rows.items():
        print(f"osc_slope_error_pct_n{n} = {row['slope_error'] * 100:.1f}")
    worst = max(((n, key, row[key]) for n, row in rows.items() for key in ("size_error", "tau_error")),
                key=lambda item: abs(item[2]))
    print(f"osc_step_error_pct = {worst[2] * 100:.1f}")
    print(f"note: the largest step difference is the {'size' if worst[1] == 'size_error' else 'time constant'} "
          f"at N = {worst[0]}")
    cpu = sum(result["cpu_s"] for result in results.values())
    print(f"check_cpu_s = {cpu:.1f}")
    return rows


def noise_budget(folder, header, cells, params):
    noise = load_script("bench_noise", ROOT / "bench" / "noise.py")
    try:
        total, result = noise.budget(folder / "noise", header, cells, params)
    except noise.NoiseError as problem:
        raise CharacterisationError(f"noise budget failed: {problem}") from None
    noise.report(total, result)


def main():
    folder, header, cells, corner = setup_folder()
    start = time.time()
    try:
        params = characterise(folder, header, cells, corner)
        (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        print(f"char_cpu_s = {sum(params['cpu_s'].values()):.1f}")
        print(f"note: characterisation took {time.time() - start:.0f} s of wall time, ngspice "
              + ", ".join(f"{name} {seconds:.0f}" for name, seconds in params["cpu_s"].items()) + " CPU s")
        retried = {name: value for name, value in params["shunt_ohm"].items() if value != float(SHUNTS[0])}
        if retried:
            print("note: operating point found only with another node shunt in "
                  + ", ".join(f"{name} ({value:g} Ohm)" for name, value in retried.items()))
        summary(params)
        output = run_model(folder)
        locks, bandwidth_max = model_locks(output)
        tuning_figures(params, bandwidth_max)
        oscillator_check(folder, header, cells, params, locks)
        if corner == "slow":
            noise_budget(folder, header, deck_cells(cells), params)
    except kit.KitError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
