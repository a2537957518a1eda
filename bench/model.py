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
    if "cold" not in results and "hot" not in results:
        # runs held at the corner's own temperature take no drift
        vco.update({"drift_per_k": 0.0, "drift_per_k_band": [0.0] * 16, "drift_points": [], "drift_measured": False})
        return vmid, vco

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


# ring step response at the lock points

STEP_N = tuple(range(16, 31, 2))
CHECK_N = (16, 30)
STEP_SETTLE_S = 60e-9
STEP_AFTER_S = 100e-9
STEP_READ_S = 20e-9
STEP_V = 20e-3
# the check's own step goes down from the top of the measured step to below its bottom, so it reads a
# frequency that no fit used, of another size and sign
CHECK_DOWN_V = 30e-3
CHECK_AFTER_S = 100e-9
SHAPE_WINDOW_S = 2e-9
LAG_MIN_S = 0.05e-9
STEPS_A_CYCLE = 33
STEP_MAX_S = 20e-12
SLOPE_FACTORS = (0.2, 5.0)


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


def step_response(times, frequencies, t_step, before, read=STEP_READ_S):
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


def two_lags(x, first, second):
    """Normalised step response of two first-order lags in series, x from the start of the step."""
    x = np.clip(np.asarray(x, dtype=float), 0, None)
    if abs(first - second) < 1e-6 * first:
        return 1 - (1 + x / first) * np.exp(-x / first)
    return 1 - (first * np.exp(-x / first) - second * np.exp(-x / second)) / (first - second)


def lag_shape(t, delay, lag, second_lag, third_lag, second_share):
    """Normalised step response of a dead time and a lag, followed by two lags side by side that carry
    second_share and the rest of the step."""
    t = np.asarray(t, dtype=float)
    x = t - delay
    response = second_share * two_lags(x, lag, second_lag) + (1 - second_share) * two_lags(x, lag, third_lag)
    return np.where(x > 0, response, 0.0)


LAG_KEYS = ("delay", "lag", "second_lag", "third_lag", "second_share")
# starts as shares of the area: dead time, lag, second and third lag, and the second lag's share of the step
LAG_STARTS = [(delay, lag, second, third, share) for delay in (0.2, 0.4) for lag in (0.05, 0.15)
              for second in (0.1, 0.3) for third in (0.5, 1.0) for share in (0.5, 0.8)]


def fit_lag(t, response, area):
    """Dead time and lags (LAG_KEYS) whose step response is nearest the normalised response (t from the
    step), by least squares from several starts; the second lag is the shorter of the two side by side.
    Returns the values by name and the rms difference."""
    from scipy.optimize import least_squares

    t = np.asarray(t, dtype=float)
    response = np.asarray(response, dtype=float)
    if t.ndim != 1 or t.shape != response.shape or t.size < 10:
        raise CharacterisationError("the lag fit needs ten or more points of the step response")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(response))) or not area > 0:
        raise CharacterisationError("the step response to fit is not a number or has no positive area")
    lower = [0.0, LAG_MIN_S, LAG_MIN_S, LAG_MIN_S, 0.0]
    upper = [2 * area, 10 * area, 10 * area, 10 * area, 1.0]
    scale = [area, area, area, area, 1.0]
    best = None
    for start in LAG_STARTS:
        first = [value * area for value in start[:4]] + [start[4]]
        fit = least_squares(lambda values: lag_shape(t, *values) - response, first, x_scale=scale,
                            bounds=(lower, upper))
        if best is None or fit.cost < best.cost:
            best = fit
    delay, lag, second, third, share = (float(value) for value in best.x)
    if second > third:
        second, third, share = third, second, 1 - share
    values = {"delay": delay, "lag": lag, "second_lag": second, "third_lag": third, "second_share": share}
    return values, float(np.sqrt(np.mean(best.fun ** 2)))


def lag_area(values):
    """Area above the normalised response of the fitted dead time and lags."""
    return (values["delay"] + values["lag"] + values["second_share"] * values["second_lag"]
            + (1 - values["second_share"]) * values["third_lag"])


def exponent_slope(vco, trim, band, vmid, low, high, factor):
    """Slope between two control voltages of the law with its exponent scaled by factor about V_mid."""
    table = np.asarray(vco["iu_a"])
    middle = law(vco, trim, band, vmid)
    ratios = [interpolate(table, v) / interpolate(table, vmid) for v in (low, high)]
    return middle * (ratios[1] ** (vco["gamma"] * factor) - ratios[0] ** (vco["gamma"] * factor)) / (high - low)


def slope_factor(vco, trim, band, vmid, low, high, slope, limits=SLOPE_FACTORS):
    """Factor on the law's exponent about V_mid that gives the measured slope between low and high."""
    from scipy.optimize import brentq

    if not (np.isfinite(slope) and slope > 0):
        raise CharacterisationError("the ring's slope is not a positive number")

    def miss(factor):
        return exponent_slope(vco, trim, band, vmid, low, high, factor) - slope

    if miss(limits[0]) * miss(limits[1]) > 0:
        raise CharacterisationError(f"no slope factor from {limits[0]:g} to {limits[1]:g} gives the ring's slope "
                                    f"of {slope / 1e9:.3f} GHz/V at band {band}")
    return float(brentq(miss, *limits, xtol=1e-9))


def by_band(bands, values, what):
    """A value for every band code, linear between the measured bands and held beyond the outer ones; bands
    measured more than once take the mean."""
    bands, values = (np.asarray(items, dtype=float) for items in (bands, values))
    if bands.ndim != 1 or bands.shape != values.shape or bands.size == 0:
        raise CharacterisationError(f"{what} needs one value for every measured band")
    if not (np.all(np.isfinite(bands)) and np.all(np.isfinite(values))):
        raise CharacterisationError(f"a {what} point is not a number")
    if np.any(bands < 0) or np.any(bands > 15) or np.any(bands != np.round(bands)):
        raise CharacterisationError(f"a {what} point is not at a band code 0 to 15")
    measured = np.unique(bands)
    mean = np.array([values[bands == band].mean() for band in measured])
    return np.interp(np.arange(16), measured, mean).tolist()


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


def step_levels(vlock, check, step=STEP_V, down=CHECK_DOWN_V):
    """Times and levels of the control voltage: up across the lock point, and for the check down again past it."""
    low, high = vlock - step / 2, vlock + step / 2
    points = [(0.0, low), (STEP_SETTLE_S, low), (STEP_SETTLE_S + 20e-12, high)]
    if check:
        t_down = STEP_SETTLE_S + STEP_AFTER_S
        points += [(t_down, high), (t_down + 20e-12, high - down)]
    return points


def step_stimulus(vlock, check):
    points = step_levels(vlock, check)
    wave = " ".join(f"{t:.6g} {v:.6f}" for t, v in points)
    return ("* steady supplies, vctrl steps across the lock point after the ring has settled, bypass low\n"
            "vvdd vdd 0 {vdd}\nvvcc vcc 0 {vcc}\n"
            f"vctrl vctrl 0 dc {points[0][1]:.6f} pwl({wave})\n"
            "vbypass bypass 0 0\n")


def band_file(band, t_stop, frequency):
    """Band bits, stop time and a maximum step of STEPS_A_CYCLE at the frequency, at most STEP_MAX_S."""
    bits = " ".join(f"band_b{bit}={(band >> bit) & 1}" for bit in range(4))
    if not frequency > 0:
        raise CharacterisationError(f"no maximum step for a ring at {frequency} Hz")
    t_max = min(STEP_MAX_S, 1 / (STEPS_A_CYCLE * frequency))
    return f".param {bits} t_stop={t_stop:.4g} t_max={t_max:.3g}\n"


def ring_step(times, frequencies, rises, t_step, before_window, after_end, read=STEP_READ_S):
    """Settled frequencies before and after a step at t_step, its size, area, lag and dead time, from the
    cycles up to after_end."""
    before = mean_frequency(rises, before_window[0], before_window[1])
    after = mean_frequency(rises, after_end - read, after_end)
    keep = times <= after_end
    size, area = step_response(times[keep], frequencies[keep], t_step, before, read)
    inside = keep & (times >= t_step)
    lags, rms = fit_lag(times[inside] - t_step, (frequencies[inside] - before) / size, area)
    return {"f_before": before, "f_after": after, "size": size, "area": area, **lags, "fit_rms": rms}


def runner_module():
    return load_script("model_runner", ROOT / "model" / "runner.py")


def step_points(params, wanted=STEP_N):
    """Band, trim and lock point of each N, as the model's searches pick them on the fitted law. The slope
    factor leaves the law at V_mid alone, so the plain law gives the same codes."""
    runner = runner_module()
    plain = json.loads(json.dumps(params))
    plain["vco"].update({key: [0.0 if key == "delay_s" else 1.0] * 16 for key in runner.STEP_KEYS})
    try:
        trim = runner.search_trim(plain)
        bands = {n: runner.nearest_band(plain, n, trim) for n in wanted}
    except runner.ModelError as error:
        raise CharacterisationError(f"the model's searches failed on the fitted law: {error}") from None
    return {n: (bands[n], trim, lock_point(params["vco"], trim, bands[n], n * params["f_ref_hz"])) for n in wanted}


def measure_steps(folder, header, cells, params, points, checks=CHECK_N):
    """Ring transients at each (band, trim, vlock) of points, by N; the N of checks also take the check's
    down step. Returns the measured step of each N with its run folder."""
    jobs, extras = [], {}
    for n, (band, trim, vlock) in points.items():
        check = n in checks
        stop = STEP_SETTLE_S + STEP_AFTER_S + (CHECK_AFTER_S if check else 0.0)
        jobs.append((f"step_{n}", "check.sp", None))
        extras[f"step_{n}"] = {"stimulus.inc": step_stimulus(vlock, check), "trim.spice": trim_file(trim),
                               "band.spice": band_file(band, stop, n * params["f_ref_hz"])}
    base = pathlib.Path(folder)
    if base.exists():
        shutil.rmtree(base)
    results = run_decks(base, header, deck_cells(cells), jobs, job_extra=extras)

    rows = {}
    for n, (band, trim, vlock) in points.items():
        run = results[f"step_{n}"]
        data = raw.read_raw(run["folder"] / "check.raw")
        times, frequencies, rises = cycle_frequencies(data["time"], data["v(osc_p)"] - data["v(osc_n)"])
        row = ring_step(times, frequencies, rises, STEP_SETTLE_S, (STEP_SETTLE_S - STEP_READ_S, STEP_SETTLE_S),
                        STEP_SETTLE_S + STEP_AFTER_S)
        low, high = vlock - STEP_V / 2, vlock + STEP_V / 2
        row["slope"] = gain_slope((low, row["f_before"]), (high, row["f_after"]))
        row["law_slope"] = gain_slope((low, law(params["vco"], trim, band, low)),
                                      (high, law(params["vco"], trim, band, high)))
        row["slope_factor"] = slope_factor(params["vco"], trim, band, params["vmid_v"], low, high, row["slope"])
        row.update({"n": n, "band": band, "trim": trim, "vlock": vlock, "v_before": low, "v_after": high,
                    "folder": str(run["folder"]),
                    "cpu_s": run["cpu_s"], "offset": (row["f_before"] + row["f_after"]) / 2
                    / law(params["vco"], trim, band, vlock) - 1})
        rows[n] = row
    return rows


def step_parameters(rows):
    """Slope factor, dead time and lags of every band from the measured steps."""
    bands = [row["band"] for row in rows.values()]
    values = {"slope_factor": by_band(bands, [row["slope_factor"] for row in rows.values()], "slope factor")}
    for key in LAG_KEYS:
        name = key if key == "second_share" else f"{key}_s"
        values[name] = by_band(bands, [row[key] for row in rows.values()], key.replace("_", " "))
    values["step_points"] = [{key: row[key] for key in ("n", "band", "trim", "vlock", "v_before", "v_after",
                                                        "f_before", "f_after", "slope", "law_slope",
                                                        "slope_factor", "size", "area", *LAG_KEYS, "fit_rms",
                                                        "offset")} for row in rows.values()]
    return values


def oscillator_steps(folder, header, cells, params, wanted=STEP_N):
    """Measures the ring's step at the lock point of every wanted N and puts the band values into the
    parameters' vco section; returns the measured steps."""
    rows = measure_steps(folder, header, cells, params, step_points(params, wanted))
    params["vco"].update(step_parameters(rows))
    return rows


def shape_difference(ring_t, ring_y, model_t, model_y, window=SHAPE_WINDOW_S):
    """Largest difference of two normalised step responses, each averaged over windows of the given length
    from the step to the end of the shorter record."""
    ring_t, ring_y, model_t, model_y = (np.asarray(items, dtype=float) for items in (ring_t, ring_y, model_t,
                                                                                      model_y))
    end = min(ring_t[-1], model_t[-1])
    edges_t = np.arange(0.0, end, window)
    if edges_t.size < 5:
        raise CharacterisationError("the step responses are too short to compare their shapes")
    worst = 0.0
    for left in edges_t:
        ring_in = (ring_t >= left) & (ring_t < left + window)
        model_in = (model_t >= left) & (model_t < left + window)
        if not np.any(ring_in) or not np.any(model_in):
            raise CharacterisationError("a window of the step responses holds no point")
        worst = max(worst, abs(ring_y[ring_in].mean() - model_y[model_in].mean()))
    return float(worst)


def check_step(row, params, runner, down=CHECK_DOWN_V, read=STEP_READ_S):
    """The check's down step of one lock point: the ring against the model's oscillator run on the same
    control voltage, by slope over the check's span, area and shape."""
    path = pathlib.Path(row["folder"]) / "check.raw"
    if not path.exists():
        raise CharacterisationError(f"the check run at N = {row['n']} left no {path}")
    data = raw.read_raw(path)
    times, frequencies, rises = cycle_frequencies(data["time"], data["v(osc_p)"] - data["v(osc_n)"])
    t_down = STEP_SETTLE_S + STEP_AFTER_S
    end = t_down + CHECK_AFTER_S
    if data["time"][-1] < end * 0.999:
        raise CharacterisationError(f"the check run at N = {row['n']} ends before its down step has settled")
    ring = ring_step(times, frequencies, rises, t_down, (t_down - read, t_down), end)
    levels = step_levels(row["vlock"], True)
    wave_t, wave_v = np.array(levels).T

    model_t, model_f = runner.oscillator_response(params, row["trim"], row["band"],
                                                  lambda t: float(np.interp(t, wave_t, wave_v)), end)
    model = {"f_before": float(model_f[(model_t >= t_down - read) & (model_t < t_down)].mean()),
             "f_after": float(model_f[model_t >= end - read].mean())}
    model["size"], model["area"] = step_response(model_t, model_f, t_down, model["f_before"], read)

    high = row["vlock"] + STEP_V / 2
    slope = gain_slope((high, ring["f_before"]), (high - down, ring["f_after"]))
    model_slope = gain_slope((high, model["f_before"]), (high - down, model["f_after"]))
    after = times >= t_down
    shape = shape_difference(times[after] - t_down, (frequencies[after] - ring["f_before"]) / ring["size"],
                             model_t[model_t >= t_down] - t_down,
                             (model_f[model_t >= t_down] - model["f_before"]) / model["size"])
    return {"slope": slope, "model_slope": model_slope, "slope_error": slope / model_slope - 1,
            "area": ring["area"], "model_area": model["area"], "area_error": ring["area"] / model["area"] - 1,
            "shape_error": shape, **{key: ring[key] for key in LAG_KEYS}}


# whole characterisation

def characterise(folder, header, cells, corner, vdd=None, drift=True):
    """Run every characterisation deck at the corner of header and return the model parameters. drift=False
    leaves out the two temperature runs, for a bench whose model runs stay at the corner's temperature."""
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
    jobs = [job for job in TRIM_JOBS if drift or job[0] not in ("cold", "hot")] + (COARSE_JOBS if bypass else [])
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


def lag_text(values):
    return (f"dead time {values['delay'] * 1e9:.2f} ns, lag {values['lag'] * 1e9:.2f} ns, then "
            f"{values['second_share'] * 100:.0f}% through {values['second_lag'] * 1e9:.2f} ns and the rest through "
            f"{values['third_lag'] * 1e9:.2f} ns")


def step_summary(rows):
    for n, row in rows.items():
        print(f"note: N = {n}, band {row['band']}, trim {row['trim']}, lock at {row['vlock']:.3f} V: ring "
              f"{row['slope'] / 1e9:.3f} GHz/V against the law's {row['law_slope'] / 1e9:.3f} (slope factor "
              f"{row['slope_factor']:.3f}), step area {row['area'] * 1e9:.2f} ns, {lag_text(row)} within "
              f"{row['fit_rms'] * 100:.1f}% rms; the ring runs "
              f"{row['offset'] * 100:+.2f}% from the law there")
    print(f"step_cpu_s = {sum(row['cpu_s'] for row in rows.values()):.1f}")


def oscillator_check(params, rows, locks):
    """The check's down step at each lock point of CHECK_N, the ring against the model's oscillator; prints
    the slope and step differences."""
    runner = runner_module()
    # the model's oscillator runs at the measured codes either way, so a search that ended a code away
    # changes where the loop locks but not what is compared
    for n in CHECK_N:
        if locks[n] != (rows[n]["band"], rows[n]["trim"]):
            print(f"note: the model locked N = {n} at band {locks[n][0]}, trim {locks[n][1]}, and the ring was "
                  f"measured at band {rows[n]['band']}, trim {rows[n]['trim']}, where the check runs the model's "
                  "oscillator")
    checks = {}
    for n in CHECK_N:
        # a check that cannot be read leaves its figures out, so they fail, and the rows printed before stand
        try:
            checks[n] = check_step(rows[n], params, runner)
        except (CharacterisationError, runner.ModelError) as error:
            print(f"note: the oscillator check at N = {n} could not be read: {error}")
            continue
        check = checks[n]
        print(f"note: check at N = {n}, {CHECK_DOWN_V * 1e3:g} mV down from {rows[n]['vlock'] + STEP_V / 2:.3f} V: "
              f"ring {check['slope'] / 1e9:.3f} GHz/V against the model's {check['model_slope'] / 1e9:.3f}, "
              f"area {check['area'] * 1e9:.2f} ns against {check['model_area'] * 1e9:.2f} ns, largest shape "
              f"difference {check['shape_error'] * 100:.1f}% of the step (ring's own fit: {lag_text(check)})")
    for n, check in checks.items():
        print(f"osc_slope_error_pct_n{n} = {check['slope_error'] * 100:.1f}")
    if len(checks) < len(CHECK_N):
        print("note: osc_step_error_pct is not printed, because the check could not be read at every lock point")
        return checks
    worst = max(((n, key, check[key]) for n, check in checks.items() for key in ("area_error", "shape_error")),
                key=lambda item: abs(item[2]))
    print(f"osc_step_error_pct = {worst[2] * 100:.1f}")
    print(f"note: the largest step difference is the {'area' if worst[1] == 'area_error' else 'shape'} at "
          f"N = {worst[0]}")
    return checks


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
        rows = oscillator_steps(folder / "steps", header, cells, params)
        (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        step_summary(rows)
        output = run_model(folder)
        locks, bandwidth_max = model_locks(output)
        tuning_figures(params, bandwidth_max)
        oscillator_check(params, rows, locks)
        if corner == "slow":
            noise_budget(folder, header, deck_cells(cells), params)
    except kit.KitError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
