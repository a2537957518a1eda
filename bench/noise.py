#!/usr/bin/env python3
"""Phase noise and integrated jitter of the locked loop at N = 30, an estimate from .noise and the ring's ISF.

The model bench calls budget() at the slow corner. By hand, with a header built from the kit:
    python3 bench/noise.py [--corner slow] [--params FILE] [--plot doc/phase_noise_slow.png]
"""
import argparse
import json
import math
import pathlib
import re
import sys

import numpy as np
from scipy.integrate import trapezoid

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "noise"
sys.path.insert(0, str(ROOT))

from bench import kit  # noqa: E402
from measure import edges, raw  # noqa: E402

BOLTZMANN = 1.380649e-23
N_DIVIDE = 30
BAND = 15
F_LOW = 1e4
F_HIGH = 5e7
# the ring, tail and swing sources keep a white floor and a 1/f part fitted at these two points
FIT_LOW = 1e4
FIT_HIGH = 1e7
POINTS_PER_DECADE = 5
LEAF_CELLS = ["bias", "vi", "bandbank", "ring", "pump", "tcc", "refbuf", "lvlshift"]

# kicks: 24 into a stage output and 10 into a stage tail, five cycles apart
KICKS_OUT = 24
KICKS_TAIL = 10
KICK_CHARGE_OUT = 2e-15
KICK_CHARGE_TAIL = 5e-15
KICK_WIDTH = 4e-12
CYCLES_PER_KICK = 5
SETTLE_CYCLES = 2.5
FIRST_KICK = 4e-9
REFERENCE_START = 2e-9
ISF_STOP = 64e-9           # the stop time of bench/noise/isf.sp
CYCLE_POINTS = 8
HOLD_NODES = {"on1": "v(xring.on1)", "op1": "v(xring.op1)", "on2": "v(xring.on2)", "op2": "v(xring.op2)",
              "osc_n": "v(osc_n)", "osc_p": "v(osc_p)"}
# input edges of the reference buffer (the loop bench's source) and of the level shift (taken equal)
EDGE_TIME = 50e-12
DIVIDER_SWING = 0.64
# the kit's hbt self-heating network can leave the operating point at NaN for one node shunt and not another,
# so a deck whose operating point fails is run again with the shunts bench/model.py uses, in the same order
SHUNTS = ["1e9", "1e10", "1e11", "1e8"]

# the plan's nominal loop, for runs by hand before the characterisation writes its file
NOMINAL = {
    "corner": "nominal", "f_ref_hz": 1e8, "vmid_v": 0.6,
    "pfd": {"reset_pulse_s": 500e-12},
    "pump": {"icp_up_a": 250e-6, "icp_dn_a": 250e-6},
    "filter": {"rz_ohm": 1500.0, "cz_f": 20e-12, "cp_f": 20e-12},
    "tcc": {"g_s": 0.7e-3, "clip_a": 35e-6, "lag_s": 3e-9, "tau_f_s": 3e-9, "tau_s_s": 0.5e-6},
    "kvco_over_n_hz_per_v": 44e6,
}

class NoiseError(kit.KitError):
    pass


# isf from kicks

def kick_phases(count, offset=0.0):
    """Spread phases in [0, 1) by the golden ratio, so any leading subset covers the cycle."""
    golden = (math.sqrt(5) - 1) / 2
    return np.mod(offset + golden * np.arange(count), 1.0)


def kick_schedule(period, start=FIRST_KICK):
    """Kick centres and charges, first into the stage output and then into the tail."""
    out = kick_phases(KICKS_OUT)
    tail = kick_phases(KICKS_TAIL, 0.5)
    phases = np.concatenate([out, tail])
    slots = start + CYCLES_PER_KICK * period * np.arange(phases.size)
    times = slots + phases * period
    charges = np.concatenate([np.full(KICKS_OUT, KICK_CHARGE_OUT), np.full(KICKS_TAIL, KICK_CHARGE_TAIL)])
    return times, charges


def kick_source(name, node, times, charge, width=KICK_WIDTH):
    """A current source that puts triangular pulses of the given charge into node."""
    peak = 2 * charge / width
    points = ["0 0"]
    for t in times:
        points.append(f"{t - width / 2:.6e} 0 {t:.6e} {peak:.6e} {t + width / 2:.6e} 0")
    return f"{name} 0 {node} pwl(" + "\n+ ".join(points) + ")"


def isf_from_crossings(rises, falls, kick_times, kick_charges, settle):
    """Impulse sensitivity (rad/C) and phase in the cycle of each kick, from the zero crossings of a run.

    Each kick is fitted alone, on the crossings between the settling of the kick before it and the next
    kick: a + m T/2, one offset for falling edges, the shift the kick leaves and a square term. The
    local period and its drift keep the slow settling of self-heating out of the shifts.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    kick_charges = np.asarray(kick_charges, dtype=float)
    if kick_times.size == 0 or kick_times.size != kick_charges.size:
        raise NoiseError("kick times and charges must be non-empty and of one length")
    if np.any(kick_charges == 0) or not np.all(np.isfinite(kick_charges)):
        raise NoiseError("every kick needs a finite, non-zero charge")
    if np.any(np.diff(kick_times) <= 0):
        raise NoiseError("kick times must increase")

    times = np.concatenate([rises, falls])
    falling = np.concatenate([np.zeros(rises.size), np.ones(falls.size)])
    order = np.argsort(times)
    times, falling = times[order], falling[order]
    if times.size < 8 or not np.all(np.isfinite(times)):
        raise NoiseError(f"too few crossings for an ISF ({times.size})")
    if np.any(falling[1:] == falling[:-1]):
        raise NoiseError("rising and falling crossings do not alternate")
    half = np.median(np.diff(times))
    if np.any(np.abs(np.diff(times) / half - 1) > 0.4):
        raise NoiseError("the crossings are not those of a steady oscillation")

    index = np.arange(times.size)
    phase = np.empty(kick_times.size)
    shift = np.empty(kick_times.size)
    periods = np.empty(kick_times.size)
    bounds = np.concatenate([[times[0] - settle], kick_times, [times[-1] + half]])
    for k, t_kick in enumerate(kick_times):
        inside = (times > bounds[k] + settle) & (times < bounds[k + 2])
        before = inside & (times < t_kick - half / 2)
        after = inside & (times > t_kick + settle)
        if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
            raise NoiseError(f"kick {k} needs three crossings before it and three after it has settled")
        use = before | after
        centre = index[use] - index[use].mean()
        design = np.column_stack([np.ones(use.sum()), index[use] / 2.0, falling[use], after[use].astype(float),
                                  (centre / 2.0) ** 2])
        solution, _, rank, _ = np.linalg.lstsq(design, times[use], rcond=None)
        if rank < 5:
            raise NoiseError(f"the crossings do not fix the shift of kick {k}")
        start, period, _, shift[k], _ = solution
        # the line through the rising edges before the kick gives its phase
        rising_start = start + (period / 2 if falling[0] else 0.0)
        periods[k] = period
        phase[k] = np.mod((t_kick - rising_start) / period, 1.0)
    phase_shift = -2 * np.pi * shift / periods
    return {"phase": phase, "isf": phase_shift / kick_charges, "period": float(np.median(periods))}


def periodic(phase, values, grid):
    """Values at grid phases by linear interpolation around the cycle."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    return np.interp(grid, phase, values, period=1.0)


def isf_terms(isf_phase, isf, noise_phase, white, flicker, stages=1, shift=0.0, grid_points=720):
    """White (rad^2 Hz) and flicker (rad^2 Hz^2) terms of one noise source seen through an ISF.

    white and flicker are the source's current density (A^2/Hz) and its 1/f coefficient (A^2) at the
    noise phases. With stages > 1 the same source drives that many copies of the ISF, each shifted by
    shift of a cycle, as the V-to-I drives the three tails.
    """
    grid = np.arange(grid_points) / grid_points
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("noise densities must not be negative")
    total_white = np.zeros(grid_points)
    total_flicker = np.zeros(grid_points)
    for k in range(stages):
        moved = np.mod(grid - k * shift, 1.0)
        gamma = periodic(isf_phase, isf, moved)
        total_white += gamma * np.sqrt(periodic(noise_phase, white, moved))
        total_flicker += gamma * np.sqrt(periodic(noise_phase, flicker, moved))
    return np.mean(total_white ** 2), np.mean(total_flicker) ** 2


def free_running(frequency, white, flicker):
    """One-sided phase noise (rad^2/Hz) of the free-running ring from its white and flicker terms."""
    frequency = np.asarray(frequency, dtype=float)
    return (white + flicker / frequency) / (2 * np.pi * frequency) ** 2


# loop

def loop_values(params):
    """Icp, Kvco, N and the filter of the parameter file, checked for presence and sign."""
    try:
        values = {
            "icp": 0.5 * (params["pump"]["icp_up_a"] + params["pump"]["icp_dn_a"]),
            "rz": params["filter"]["rz_ohm"], "cz": params["filter"]["cz_f"], "cp": params["filter"]["cp_f"],
            "g": params["tcc"]["g_s"], "tau_f": params["tcc"]["tau_f_s"], "tau_s": params["tcc"]["tau_s_s"],
            "lag": params["tcc"]["lag_s"], "kvco": params["kvco_hz_per_v"], "n": params.get("n", N_DIVIDE),
            "f_ref": params["f_ref_hz"], "pulse": params["pfd"]["reset_pulse_s"],
        }
    except (KeyError, TypeError) as missing:
        raise NoiseError(f"the parameter file lacks {missing}") from None
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            if not (name == "lag" and value == 0):
                raise NoiseError(f"loop value {name} must be a positive number, not {value!r}")
    return values


def loop_transfers(values):
    """Open loop and the transfers to output phase, as python-control systems."""
    import control

    s = control.tf("s")
    comparator = 1 / (1 + s * values["tau_f"]) - 1 / (1 + s * values["tau_s"])
    if values["lag"] > 0:
        comparator = comparator / (1 + s * values["lag"])
    rz_cz = values["rz"] * values["cz"]
    admittance = s * values["cp"] + (s * values["cz"] + values["g"] * comparator) / (1 + s * rz_cz)
    vco = 2 * np.pi * values["kvco"] / s
    open_loop = values["icp"] * values["kvco"] / (values["n"] * s * admittance)
    error = 1 / (1 + open_loop)
    return {
        "open_loop": open_loop,
        "vco": error,                                   # ring phase to output
        "reference": values["n"] * open_loop * error,   # phase at the PFD to output
        "current": vco / admittance * error,            # current into vctrl to output phase
        "cz_current": vco / admittance * error / (1 + s * rz_cz),
        "rz_voltage": vco / admittance * error * s * values["cz"] / (1 + s * rz_cz),
    }


def magnitude_squared(system, frequency):
    response = system(2j * np.pi * np.asarray(frequency, dtype=float))
    return np.abs(np.asarray(response)) ** 2


def closed_loop_figures(transfers, values):
    """-3 dB bandwidth and peaking of the phase transfer, for the notes."""
    frequency = np.logspace(4, 9, 2000)
    gain = magnitude_squared(transfers["reference"], frequency) / values["n"] ** 2
    peaking = 10 * np.log10(gain.max())
    below = np.flatnonzero(gain < 0.5)
    bandwidth = frequency[below[0]] if below.size else math.inf
    return bandwidth, peaking


def integrated_jitter(frequency, phase_noise, f_carrier, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter (s) of a one-sided phase noise (rad^2/Hz) integrated from f_low to f_high."""
    frequency = np.asarray(frequency, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if frequency.shape != phase_noise.shape or frequency.ndim != 1 or frequency.size < 2:
        raise NoiseError("frequency and phase noise must be 1-D arrays of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(phase_noise))):
        raise NoiseError("phase noise holds NaN or infinity")
    if np.any(np.diff(frequency) <= 0) or np.any(phase_noise < 0):
        raise NoiseError("frequency must increase and phase noise must not be negative")
    if frequency[0] > f_low * 1.0001 or frequency[-1] < f_high * 0.9999:
        raise NoiseError(f"the spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"not {f_low:.3g} to {f_high:.3g} Hz")
    inside = (frequency >= f_low * 0.9999) & (frequency <= f_high * 1.0001)
    variance = trapezoid(phase_noise[inside], frequency[inside])
    return math.sqrt(variance) / (2 * np.pi * f_carrier)


# parameter file and lock point

def iu_at(table, vctrl):
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseError("vco.iu_a must be rising [vctrl_v, iu_a] pairs")
    return np.interp(vctrl, table[:, 0], table[:, 1])


def vco_frequency(vco, trim, band, vctrl):
    current = vco["trim_gain"][trim] * vco["band_units"][band] * iu_at(vco["iu_a"], vctrl) / 1e-6
    return vco["scale_hz"] * current ** vco["gamma"]


def lock_point_from_fit(params):
    """Trim the search would keep, and vctrl and Kvco at band 15 for N = 30, from the fitted oscillator."""
    try:
        vco = params["vco"]
        vmid = params["vmid_v"]
        f_target = N_DIVIDE * params["f_ref_hz"]
        if len(vco["trim_gain"]) != 16 or len(vco["band_units"]) != 16:
            raise NoiseError("vco.trim_gain and vco.band_units need 16 values each")
        # the search counts at N = 16 over 16 reference cycles against 32, so it aims at 32 f_ref
        aim = 32 * params["f_ref_hz"]
        errors = [abs(vco_frequency(vco, t, BAND, vmid) - aim) for t in range(16)]
        trim = int(np.argmin(errors))
        window = np.linspace(0.35, 0.85, 501)
        curve = vco_frequency(vco, trim, BAND, window)
    except (KeyError, TypeError, IndexError) as missing:
        raise NoiseError(f"the parameter file lacks {missing}") from None
    if not (curve[0] <= f_target <= curve[-1]) or np.any(np.diff(curve) <= 0):
        raise NoiseError(f"band {BAND} at trim {trim} does not reach {f_target / 1e9:.2f} GHz inside the window")
    vctrl = float(np.interp(f_target, curve, window))
    kvco = float(np.interp(vctrl, window[1:] - 0.0005, np.diff(curve) / np.diff(window)))
    return {"trim": trim, "vctrl": vctrl, "kvco": kvco, "f": f_target}


# netlists and runs

def ring_probe(cells):
    """The ring with its first two stages' outputs brought out as ports, so a deck can hold them."""
    match = re.search(r"^[ \t]*\.subckt[ \t]+ring[ \t].*?^[ \t]*\.ends.*?$", cells, re.I | re.M | re.S)
    if not match:
        raise NoiseError("the cell netlist has no subcircuit ring")
    body = match.group(0)
    ports = kit.subcircuit_ports(cells, "ring")
    if ports != ["tail1", "tail2", "tail3", "tailr", "i_b", "osc_p", "osc_n", "vcc", "vss"]:
        raise NoiseError(f"the ring's ports changed: {' '.join(ports)}")
    for node in ["on1", "op1", "on2", "op2"]:
        if not re.search(rf"\s{node}\s", body):
            raise NoiseError(f"the ring has no node {node} to hold")
    rest = body.split("\n", 1)[1]
    return ".subckt ring_probe tail1 tail2 tail3 tailr i_b osc_p osc_n on1 op1 on2 op2 vcc vss\n" + rest + "\n"


def without_self_heating(cells):
    """Every npn13G2 instance with its self-heating network off.

    The held states of the cycle do not reach an operating point at the slow corner with the kit's
    thermal network on, so the frozen points run at the corner's temperature.
    """
    lines = []
    for line in cells.splitlines():
        code = re.split(r"[;$]", line)[0]
        words = code.split()
        if words and words[0][0] in "xX" and re.search(r"\bnpn13G2[lv]?\b", code, re.I):
            line = code.rstrip() + " selft=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def check_cells(cells):
    wanted = ["vctrl", "vmid", "i_b", "trim0", "trim1", "trim2", "trim3", "iu", "vdd", "vcc", "vss"]
    kit.check_ports(cells, ["vi"], {"vi": [wanted]})


class Runner:
    """Plain decks from bench/noise run one at a time in the run folder, with their CPU time summed."""

    def __init__(self, folder, header, cells):
        decks = [path.read_text() for path in DECKS.glob("*.sp")]
        cells = kit.with_kit_cells(cells, decks)
        self.folder = kit.deck_folder(folder, header, cells)
        (self.folder / "cells_frozen.spice").write_text(without_self_heating(cells))
        (self.folder / "ring_probe.spice").write_text(without_self_heating(ring_probe(cells)))
        self.cpu = 0.0
        self.shunts = {}

    def spice(self, tag):
        status, text, cpu = kit.ngspice(self.folder, f"{tag}.sp", self.folder / f"{tag}.log")
        self.cpu += cpu
        return status, text

    def outputs(self, deck_text):
        """Files the deck writes, removed before each attempt so that a failed run leaves none behind."""
        return [self.folder / name for name in re.findall(r"^\s*(?:write|wrdata)\s+(\S+)", deck_text, re.M | re.I)]

    def run(self, deck, point, tag=None):
        tag = tag or deck
        (self.folder / "point.spice").write_text(point)
        deck_text = (DECKS / f"{deck}.sp").read_text()
        own = re.search(r"^\.option rshunt=(\S+)", deck_text, re.M)
        shunts = [own.group(1)] + [value for value in SHUNTS if value != own.group(1)] if own else [None]
        for attempt, shunt in enumerate(shunts):
            if shunt is not None:
                deck_text = re.sub(r"^\.option rshunt=\S+", f".option rshunt={shunt}", deck_text, flags=re.M)
            (self.folder / f"{tag}.sp").write_text(deck_text)
            for stale in self.outputs(deck_text):
                stale.unlink(missing_ok=True)
            status, text = self.spice(tag)
            if not kit.OP_FAILED.search(text):
                break
            if attempt + 1 == len(shunts):
                raise NoiseError(f"no operating point in {tag} with any node shunt ({', '.join(shunts)} Ohm); "
                                 f"see {self.folder / (tag + '.log')}")
        if attempt:
            self.shunts[tag] = float(shunt)
            print(f"note: {tag} operating point found only with a node shunt of {shunt} Ohm")
        # a singular matrix met during gmin stepping is only a warning, so it is not looked for here
        if status != 0 or re.search(r"^\s*error|simulation interrupted|simulation\(s\) aborted", text, re.I | re.M):
            raise NoiseError(f"ngspice failed in {tag} (exit {status}); see {self.folder / (tag + '.log')}")
        return text


def point_params(settings):
    return "".join(f".param {name}={value:.9g}\n" for name, value in settings.items())


def code_settings(vctrl, trim):
    settings = {"vctrl_v": vctrl}
    for bit in range(4):
        settings[f"band{bit}"] = (BAND >> bit) & 1
        settings[f"trim{bit}"] = (trim >> bit) & 1
    return settings


# noise vectors of an ASCII raw file

def read_noise(path):
    """Frequency and every output-noise vector of an ASCII noise plot, by name (V/sqrt(Hz))."""
    path = pathlib.Path(path)
    if not path.exists():
        raise NoiseError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        data_start = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ASCII noise plot") from None
    numbers = " ".join(lines[data_start:]).split()
    if len(numbers) != points * (count + 1):
        raise NoiseError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is NaN or infinite")
    vectors = {name.strip().lower(): table[:, k] for k, name in enumerate(names)}
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError(f"{path}: no frequency or onoise_spectrum")
    return vectors


def device_noise(vectors):
    """Each device's output noise power density (V^2/Hz) by instance path, its parts left out."""
    names = [n for n in vectors if n.startswith("onoise_") and n != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name != other and (name.startswith(other + "_") or name.startswith(other + " ")) for other in names):
            continue
        bare = name[len("onoise_"):]
        path = bare.split(".", 1)[1].rsplit(".", 1)[0] if bare.count(".") >= 2 else bare
        totals[path] = totals.get(path, 0) + vectors[name] ** 2
    summed = sum(totals.values())
    expected = vectors["onoise_spectrum"] ** 2
    if not totals or np.any(np.abs(summed - expected) > 0.05 * expected + 1e-40):
        raise NoiseError("the device noise does not add up to the output noise")
    return vectors["frequency"], totals


def nearest(frequency, target):
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if abs(math.log(frequency[index] / target)) > 0.01:
        raise NoiseError(f"the spectrum has no point at {target:.3g} Hz")
    return index


def white_and_flicker(frequency, density, low=None, high=None):
    """Split a density into a white floor (A^2/Hz) and a 1/f coefficient (A^2) from two of its points.

    Without low and high the lowest and highest points are taken.
    """
    low = 0 if low is None else nearest(frequency, low)
    high = len(frequency) - 1 if high is None else nearest(frequency, high)
    flicker = (density[low] - density[high]) / (1 / frequency[low] - 1 / frequency[high])
    flicker = max(flicker, 0.0)
    white = max(density[high] - flicker / frequency[high], 0.0)
    return white, flicker


# device groups by instance path, first match wins. The present cells' names come before the new prefixes
# (xf and xc in vi, xs in ring), because vi's compensation capacitors xcda and xcdb also begin xc. The bias
# copy for the ring (xmo2) only feeds the swing amplifier and its vref, so it is counted with the swing loop.
DEVICE_GROUPS = [
    (r"xring\.(xq\d[a-f]|xr\d[a-f]|xm\d[ab]|xc\d[ab])", "ring"),
    (r"xql_[pn]", "ring"),
    (r"xring\.(xs\w*|xqr[cp]|xrr|xmr|xma\d|xm[bst]|xrref|xcg)", "swing"),
    (r"xbank\.xmtailr\w*", "swing"),
    (r"xbank\.xmtail\w*", "tails"),
    (r"xbank\.(xmd|xm[is]\d[npd])", "coarse"),
    (r"xvi\.(xm[12]|xrv|xmxa|xm[bkp]|xmk[ab]|xmp[ab]|xcd[ab]|xf\w*)", "fine"),
    (r"xvi\.(xmx[bc]|xmo\d*|xmp[io]|xs[bco]\d*|xit3[np]|xc\w*)", "coarse"),
    (r"xbias\.xmo2", "swing"),
    (r"xbias\.\w+", "coarse"),
    (r"xpump\.\w+", "pump"),
    (r"xtcc\.\w+", "compensator"),
    (r"xn\w+|r(on|op)\d|rosc_[np]|rtail\w*", "bench"),
]

# where each group is counted, and under which part of the budget; a group left out here is counted by
# another analysis or, for the bench's own receivers and holds, not at all
COUNTED = {
    "out": {"ring": "ring", "swing": "swing"},
    "tail": {"tails": "tails", "fine": "fine", "coarse": "coarse"},
    "pump": {"pump": "pump", "coarse": "pump"},
    "tcc": {"compensator": "compensator", "coarse": "compensator"},
}


def device_group(path):
    for pattern, group in DEVICE_GROUPS:
        if re.fullmatch(pattern, path, re.I):
            return group
    raise NoiseError(f"no budget group for device {path}")


def part_of(path, analysis):
    """Budget part of a device in one analysis, or None where another analysis counts it."""
    if analysis not in COUNTED:
        raise NoiseError(f"unknown noise analysis {analysis}")
    return COUNTED[analysis].get(device_group(path))


def sum_by_part(totals, analysis):
    """Densities of independent devices, summed by budget part."""
    parts = {}
    for path, density in totals.items():
        part = part_of(path, analysis)
        if part is not None:
            parts[part] = parts.get(part, 0) + np.asarray(density, dtype=float)
    return parts


# tuning path at each frequency

def check_grid(frequency, f_low=F_LOW, f_high=F_HIGH, per_decade=POINTS_PER_DECADE):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("a noise grid must rise from a positive frequency")
    if frequency[0] > f_low * 1.0001 or frequency[-1] < f_high * 0.9999:
        raise NoiseError(f"the noise grid covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"not {f_low:.3g} to {f_high:.3g} Hz")
    inside = frequency[(frequency >= f_low * 0.9999) & (frequency <= f_high * 1.0001)]
    steps = np.diff(np.log10(np.concatenate([[f_low], inside, [f_high]])))
    if steps.max() > 1.0001 / per_decade:
        raise NoiseError(f"the noise grid has fewer than {per_decade} points a decade")


def log_interpolate(frequency, measured_frequency, values):
    """Values at frequency from a positive spectrum sampled at measured_frequency, linear in log-log."""
    measured_frequency = np.asarray(measured_frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != measured_frequency.shape or np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise NoiseError("a spectrum to interpolate must be positive and finite at every point")
    frequency = np.asarray(frequency, dtype=float)
    if frequency.min() < measured_frequency[0] * 0.9999 or frequency.max() > measured_frequency[-1] * 1.0001:
        raise NoiseError("the spectrum does not cover the frequencies asked for")
    return np.exp(np.interp(np.log(frequency), np.log(measured_frequency), np.log(values)))


def refer_to_vctrl(density, gain):
    """Output current density (A^2/Hz) over the path's gain from vctrl at the same points (V^2/Hz)."""
    magnitude = np.abs(np.asarray(gain))
    density = np.asarray(density, dtype=float)
    if magnitude.shape != density.shape or not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise NoiseError("the tuning path's gain must be finite and non-zero at every noise point")
    return density / magnitude ** 2


def tuning_phase_noise(frequency, measured_frequency, vctrl_density, gain, kvco):
    """Free-running phase noise (rad^2/Hz) of a vctrl-referred density.

    The density reaches the ring through the path's own response, gain over its value at the lowest point,
    and then Kvco (Hz/V) at DC.
    """
    check_grid(measured_frequency)
    response = np.abs(np.asarray(gain)) ** 2 / np.abs(gain[0]) ** 2
    density = log_interpolate(frequency, measured_frequency, vctrl_density)
    return (kvco / np.asarray(frequency)) ** 2 * density * log_interpolate(frequency, measured_frequency, response)


def read_gain(path, frequency):
    """Complex gain from a wrdata file of one complex vector, checked against the noise grid."""
    path = pathlib.Path(path)
    if not path.exists():
        raise NoiseError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if table.shape[1] != 3 or table.shape[0] != len(frequency) or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: not one complex vector at the {len(frequency)} noise points")
    if np.any(np.abs(table[:, 0] / np.asarray(frequency) - 1) > 1e-6):
        raise NoiseError(f"{path}: the AC points are not the noise points")
    return table[:, 1] + 1j * table[:, 2]


# the runs

def run_isf(runner, vctrl, trim, period_guess):
    times, charges = kick_schedule(period_guess)
    if times[-1] > ISF_STOP - 12 * period_guess:
        raise NoiseError("the kicks do not fit in the kick run")
    lines = [kick_source("ikc", "osc_p", times[:KICKS_OUT], KICK_CHARGE_OUT),
             kick_source("ikt", "tail3", times[KICKS_OUT:], KICK_CHARGE_TAIL)]
    runner.run("isf", point_params(code_settings(vctrl, trim)) + "\n".join(lines) + "\n")
    data = raw.read_raw(runner.folder / "isf.raw")
    t = data["time"]
    if t[-1] < ISF_STOP * 0.999:
        raise NoiseError(f"the kick run stopped at {t[-1]:.4g} s")
    differential = data["v(osc_p)"] - data["v(osc_n)"]
    after = t > REFERENCE_START
    rises = edges.crossings(t[after], differential[after], 0.0, "rise")
    falls = edges.crossings(t[after], differential[after], 0.0, "fall")
    # each set of kicks is fitted on its own stretch of the run
    out_to = times[KICKS_OUT] - period_guess / 2
    out = isf_from_crossings(rises[rises < out_to], falls[falls < out_to], times[:KICKS_OUT], charges[:KICKS_OUT],
                             SETTLE_CYCLES * period_guess)
    tail_from = times[KICKS_OUT] - 3 * period_guess
    tail = isf_from_crossings(rises[rises > tail_from], falls[falls > tail_from], times[KICKS_OUT:],
                              charges[KICKS_OUT:], SETTLE_CYCLES * period_guess)

    # node voltages over one clean cycle before the first kick
    cycle_rises = rises[(rises > times[0] - 2.2 * out["period"]) & (rises < times[0] - 0.5 * out["period"])]
    if cycle_rises.size == 0:
        raise NoiseError("no clean cycle before the first kick")
    origin = cycle_rises[0]
    phase = (np.arange(CYCLE_POINTS) + 0.5) / CYCLE_POINTS
    holds = []
    for x in phase:
        at = origin + x * out["period"]
        holds.append({f"hold_{node}": float(np.interp(at, t, data[vector])) for node, vector in HOLD_NODES.items()})
    swing = np.ptp(differential[(t > origin) & (t < origin + out["period"])])
    return out, tail, phase, holds, swing


def run_cycle(runner, vctrl, trim, phase, holds):
    """Noise of each budget part at every point of the cycle.

    The ring, swing and tail parts come back as each device's white floor and 1/f coefficient, for the ISF.
    The fine and coarse paths, and each of their devices, come back referred to vctrl at every noise point,
    averaged over the cycle, with the mean complex gain from vctrl to the held tail current.
    """
    isf_parts = {"ring": [], "swing": [], "tails": []}
    referred = {"fine": [], "coarse": []}
    by_device = {}
    spread = {part: (math.inf, 0.0) for part in isf_parts}
    gains = []
    grid = None
    for k, hold in enumerate(holds):
        runner.run("cycle", point_params({**code_settings(vctrl, trim), **hold}), tag=f"cycle{k}")
        for held in ("out", "tail"):
            vectors = read_noise(runner.folder / f"cycle_{held}.raw")
            frequency, totals = device_noise(vectors)
            if grid is None:
                check_grid(frequency)
                grid = frequency
            elif frequency.shape != grid.shape or np.any(np.abs(frequency / grid - 1) > 1e-6):
                raise NoiseError(f"cycle point {k} has another noise grid")
            sums = sum_by_part(totals, held)
            for part in isf_parts:
                fits = {path: white_and_flicker(frequency, density, FIT_LOW, FIT_HIGH)
                        for path, density in totals.items() if part_of(path, held) == part}
                if fits:
                    isf_parts[part].append(fits)
                    fitted = sum(white + flicker / frequency for white, flicker in fits.values())
                    inside = (frequency >= FIT_LOW * 0.9999) & (frequency <= FIT_HIGH * 1.0001)
                    ratio = sums[part][inside] / fitted[inside]
                    spread[part] = (min(spread[part][0], ratio.min()), max(spread[part][1], ratio.max()))
            if held != "tail":
                continue

            gain = read_gain(runner.folder / "cycle_gain.txt", frequency)
            # the noise analysis's own gain is a check that the AC run drove the same source and output
            noise_gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
            if np.any(np.abs(np.abs(gain) / noise_gain - 1) > 0.01):
                raise NoiseError(f"the AC gain to the tail differs from the noise analysis's at cycle point {k}")
            gains.append(gain)
            for part in referred:
                if part not in sums:
                    raise NoiseError(f"no device of the {part} path in the tail noise of cycle point {k}")
                referred[part].append(refer_to_vctrl(sums[part], gain))
            for path, density in totals.items():
                if part_of(path, held) in referred:
                    by_device.setdefault(path, []).append(refer_to_vctrl(density, gain))

    for part, points in isf_parts.items():
        if len(points) != len(holds):
            raise NoiseError(f"no device of the {part} part in the noise of some cycle point")
    tuning = {part: np.mean(points, axis=0) for part, points in referred.items()}
    devices = {path: np.mean(points, axis=0) for path, points in by_device.items()}
    return {"isf_parts": isf_parts, "tuning": tuning, "devices": devices, "grid": grid,
            "gain": np.mean(gains, axis=0), "spread": spread}


def source_terms(isf, phase, points, stages=1, shift=0.0, copies=1):
    """White and flicker terms of a group, and of each device: they are independent, each seen through the ISF."""
    devices = {}
    for device in points[0]:
        white = [p[device][0] for p in points]
        flicker = [p[device][1] for p in points]
        w, f = isf_terms(isf["phase"], isf["isf"], phase, white, flicker, stages, shift)
        devices[device] = (copies * w, copies * f)
    white_total = sum(w for w, _ in devices.values())
    flicker_total = sum(f for _, f in devices.values())
    return (white_total, flicker_total), devices


def run_loop_blocks(runner, vctrl, temperature, values):
    """Current noise of the pump (both sources on) into vctrl and of the TCC into cz, at the lock point."""
    runner.run("loop_blocks", point_params({"vctrl_v": vctrl}))
    result = {}
    # the bias block is counted with each block, although its share mostly cancels between the halves
    for analysis, part in (("pump", "pump"), ("tcc", "compensator")):
        frequency, totals = device_noise(read_noise(runner.folder / f"loop_{analysis}.raw"))
        sums = sum_by_part(totals, analysis)
        if part not in sums:
            raise NoiseError(f"no device of the {part} in the loop block noise")
        result[part] = white_and_flicker(frequency, sums[part])
    duty = values["pulse"] * values["f_ref"]
    white, flicker = result["pump"]
    # the pump is on for the reset pulse alone: white noise scales with the duty, 1/f noise with its square
    result["pump"] = (white * duty, flicker * duty ** 2)
    result["rz"] = (4 * BOLTZMANN * (temperature + 273.15) * values["rz"], 0.0)
    return result


def edge_jitter(frequency, input_noise, slope, edge_time=EDGE_TIME):
    """rms timing noise (s) of an edge: input-referred noise up to the edge's bandwidth over the input slope."""
    frequency = np.asarray(frequency, dtype=float)
    band = frequency <= 0.35 / edge_time
    if np.count_nonzero(band) < 2 or slope <= 0:
        raise NoiseError("the edge noise needs a spectrum below the edge's bandwidth and a positive slope")
    return math.sqrt(trapezoid(np.asarray(input_noise)[band] ** 2, frequency[band])) / slope


def sampled_phase_noise(jitter, f_ref):
    """One-sided phase noise (rad^2/Hz) at the PFD of independent edge errors, one a reference cycle."""
    return 2 * (2 * np.pi * f_ref * jitter) ** 2 / f_ref


def run_edges(runner, vdd, f_ref):
    """Reference buffer and level shift held at their switching points; their edge noise as phase at the PFD."""
    runner.run("edges", "")
    result = {}
    for name, slope in (("reference", vdd / EDGE_TIME), ("divider", DIVIDER_SWING / EDGE_TIME)):
        vectors = read_noise(runner.folder / f"edges_{name[:3]}.raw")
        jitter = edge_jitter(vectors["frequency"], vectors["inoise_spectrum"], slope)
        result[name] = (sampled_phase_noise(jitter, f_ref), jitter)
    return result


def budget(folder, header, cells, params, plot_path=None, command=None):
    """Jitter (ps) and the per-source breakdown at the header's corner; plot_path makes the figure."""
    if params is None:
        raise NoiseError("the bench path needs the parameter file")
    check_cells(cells)
    lock = lock_point_from_fit(params)
    params = {**params, "kvco_hz_per_v": lock["kvco"],
              "loop_from": f"the model's fitted values at {params.get('corner', 'its corner')}"}
    return estimate(folder, header, cells, params, lock, plot_path, command)


def estimate(folder, header, cells, params, lock, plot_path, command):
    values = loop_values(params)
    temperature = kit.header_value(header, "temp")
    runner = Runner(folder, header, cells)
    f_carrier = lock["f"]

    isf_out, isf_tail, phase, holds, swing = run_isf(runner, lock["vctrl"], lock["trim"], 1 / f_carrier)
    cycle = run_cycle(runner, lock["vctrl"], lock["trim"], phase, holds)
    grid, gain = cycle["grid"], cycle["gain"]
    blocks = run_loop_blocks(runner, lock["vctrl"], temperature, values)
    edge_noise = run_edges(runner, kit.header_value(header, "vdd"),
                           values["f_ref"])

    # free-running ring: six equal stage outputs and three equal tails, and the swing loop, which drives
    # all six outputs at once
    isf_parts = cycle["isf_parts"]
    terms, device_terms = {}, {}
    for name, isf, options in (("ring", isf_out, {"copies": 6}), ("swing", isf_out, {"stages": 6, "shift": 1 / 6}),
                               ("tails", isf_tail, {"copies": 3})):
        terms[name], devices = source_terms(isf, phase, isf_parts[name], **options)
        device_terms.update({path: (name, term) for path, term in devices.items()})

    transfers = loop_transfers(values)
    frequency = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 400)
    vco = magnitude_squared(transfers["vco"], frequency)
    spectra = {}
    for name, (white, flicker) in terms.items():
        spectra[name] = free_running(frequency, white, flicker) * vco
    for name, density in cycle["tuning"].items():
        spectra[name] = tuning_phase_noise(frequency, grid, density, gain, values["kvco"]) * vco
    for name, system in (("pump", "current"), ("compensator", "cz_current"), ("rz", "rz_voltage")):
        white, flicker = blocks[name]
        spectra[name] = (white + flicker / frequency) * magnitude_squared(transfers[system], frequency)
    for name, (phase_noise, _) in edge_noise.items():
        spectra[name] = phase_noise * magnitude_squared(transfers["reference"], frequency)

    parts = {name: integrated_jitter(frequency, spectrum, f_carrier) * 1e12 for name, spectrum in spectra.items()}
    device_ps = {}
    for path, (part, (white, flicker)) in device_terms.items():
        device_ps[path] = (part, integrated_jitter(frequency, free_running(frequency, white, flicker) * vco, f_carrier))
    for path, density in cycle["devices"].items():
        # a device with no noise at some point (a capacitor) has nothing to rank
        if np.all(density > 0):
            spectrum = tuning_phase_noise(frequency, grid, density, gain, values["kvco"]) * vco
            device_ps[path] = (part_of(path, "tail"), integrated_jitter(frequency, spectrum, f_carrier))
    rows, total = source_table(parts)
    bandwidth, peaking = closed_loop_figures(transfers, values)
    at_1mhz = nearest(grid, 1e6)
    info = {
        "f_carrier": f_carrier, "f_ring": 1 / isf_out["period"], "vctrl": lock["vctrl"], "trim": lock["trim"],
        "swing": swing, "bandwidth": bandwidth, "peaking": peaking, "cpu_s": runner.cpu,
        "loop_from": params.get("loop_from", "the parameter file"), "corner": params.get("corner", "?"),
        "isf_out": isf_out, "isf_tail": isf_tail, "terms": terms, "kvco": values["kvco"],
        "edge_jitter": {name: jitter for name, (_, jitter) in edge_noise.items()},
        "path_gain": abs(gain[0]), "path_corner": corner_frequency(grid, gain), "path_lag": lag_frequency(grid, gain),
        "vctrl_noise_1mhz": {name: math.sqrt(density[at_1mhz]) for name, density in cycle["tuning"].items()},
        "grid": (grid[0], grid[-1], grid.size), "fit_spread": cycle["spread"],
        "largest": {label: largest({path: ps * 1e12 for path, (part, ps) in device_ps.items() if part in members})
                    for label, members, _ in ROWS},
    }
    row_spectra = {label: sum(spectra[part] for part in members) for label, members, _ in ROWS}
    if plot_path:
        plot(plot_path, frequency, row_spectra, total, info["corner"], info["loop_from"], command)
    return total, {"sources_ps": parts, "rows": rows, "info": info, "frequency": frequency, "spectra": spectra}


def largest(device_ps, count=3):
    """The count largest devices by jitter, largest first, as (path, ps)."""
    return sorted(device_ps.items(), key=lambda item: (-item[1], item[0]))[:count]


def corner_frequency(frequency, gain):
    """Lowest noise point at which the gain has fallen 3 dB from its value at the lowest point."""
    below = np.flatnonzero(np.abs(gain) < np.abs(gain[0]) / math.sqrt(2))
    return float(frequency[below[0]]) if below.size else math.inf


def lag_frequency(frequency, gain, degrees=45.0):
    """Lowest noise point at which the gain lags its value at the lowest point by the given angle."""
    lag = -np.degrees(np.unwrap(np.angle(np.asarray(gain) / gain[0])))
    beyond = np.flatnonzero(lag >= degrees)
    return float(frequency[beyond[0]]) if beyond.size else math.inf


# the plan's allocation at slow, ps rms, and the budget parts under each row
ROWS = [
    ("ring core devices (pairs, cascodes, followers, loads, stage tails)", ("ring", "tails"), 4.5),
    ("swing loop (replica, amplifier, vref)", ("swing",), 2.5),
    ("fine path (V-to-I with its gain resistor, followers, V_mid)", ("fine",), 2.5),
    ("coarse path (bias core, filter resistor, trimmed mirror, bank diode)", ("coarse",), 2.0),
    ("pump, PFD, Rz and compensator", ("pump", "compensator", "rz"), 1.5),
    ("reference and divider", ("reference", "divider"), 0.5),
]
JITTER_LIMIT_PS = 7.0


def source_table(parts):
    """Rows of (label, ps, allocation) from the jitter of each part, and their root sum of squares."""
    known = {part for _, members, _ in ROWS for part in members}
    unknown = set(parts) - known
    missing = known - set(parts)
    if unknown or missing:
        raise NoiseError(f"budget parts {sorted(unknown)} have no row, and rows lack {sorted(missing)}")
    rows = []
    for label, members, allocation in ROWS:
        values = [parts[part] for part in members]
        if not all(isinstance(v, (int, float)) and math.isfinite(v) and v >= 0 for v in values):
            raise NoiseError(f"the {label} row has a part that is not a jitter: {values}")
        rows.append((label, math.sqrt(sum(v ** 2 for v in values)), allocation))
    return rows, math.sqrt(sum(ps ** 2 for _, ps, _ in rows))


LABELS = {
    "ring": "ring devices and the divider and buffer inputs, white and 1/f through the output ISF",
    "tails": "band-bank tail units, through the tail ISF",
    "swing": "replica swing loop, through all six outputs",
    "fine": "V-to-I input, gain resistor, followers and their bias, referred to vctrl at each point",
    "coarse": "bias block, trimmed mirror, bank diode and gate switches, referred to vctrl at each point",
    "pump": "pump and its bias, both sources on for the reset pulse",
    "compensator": "TCC and compensator current into cz, with its bias",
    "rz": "Rz thermal noise",
    "reference": "reference buffer edge, at its switching point",
    "divider": "level shift edge, at its switching point",
}


def report(total, result):
    info = result["info"]
    print(f"jitter_ps = {total:.3f}")
    print("note: jitter is an estimate from .noise at frozen points of the cycle and the ring's ISF from charge "
          "kicks, because ngspice has no periodic noise analysis and its devices are silent in transient")
    print(f"note: jitter by source at {info['corner']}, 10 kHz to 50 MHz, ps rms (estimate) against the plan's "
          f"allocation, loop values from {info['loop_from']}")
    width = max(len(label) for label, _, _ in result["rows"])
    print(f"note:   {'source':<{width}}  estimate  allocation")
    for label, ps, allocation in result["rows"]:
        print(f"note:   {label:<{width}}  {ps:8.2f}  {allocation:10.1f}")
    planned = math.sqrt(sum(allocation ** 2 for _, _, allocation in result["rows"]))
    print(f"note:   {'root sum of squares, against ' + f'{JITTER_LIMIT_PS:g}':<{width}}  {total:8.2f}  {planned:10.1f}")
    for name, value in result["sources_ps"].items():
        print(f"note: {name} {value:.3f} ps rms ({LABELS[name]})")
    for label, devices in info["largest"].items():
        if devices:
            print(f"note: largest in {label.split(' (')[0]}: "
                  + ", ".join(f"{path} {ps:.2f}" for path, ps in devices) + " ps")
    low, high, count = info["grid"]
    print(f"note: tuning path from vctrl to a tail {info['path_gain'] * 1e3:.3f} mA/V at {low / 1e3:.0f} kHz, "
          f"3 dB down by {info['path_corner'] / 1e6:.2f} MHz, 45 degrees behind by {info['path_lag'] / 1e6:.2f} MHz; "
          f"noise and gain at {count} points from {low:.3g} to {high:.3g} Hz")
    print(f"note: the two-point fits at {FIT_LOW / 1e3:.0f} kHz and {FIT_HIGH / 1e6:.0f} MHz hold between these "
          "ratios of measured to fitted density at every point between them: " + ", ".join(
              f"{part} {low:.2f} to {high:.2f}" for part, (low, high) in info["fit_spread"].items()))
    print("note: vctrl-referred noise at 1 MHz " + ", ".join(
        f"{name} {density * 1e9:.0f} nV/sqrt(Hz)" for name, density in info["vctrl_noise_1mhz"].items()))
    for label, isf in (("output", info["isf_out"]), ("tail", info["isf_tail"])):
        print(f"note: {label} ISF rms {np.sqrt(np.mean(isf['isf'] ** 2)) * 1e-15:.4g} rad/fC, "
              f"dc {np.mean(isf['isf']) * 1e-15:.4g} rad/fC over {isf['isf'].size} kicks")
    print("note: the frozen points of the cycle run with the HBT self-heating off, at the corner's temperature")
    print(f"note: ring at {info['f_ring'] / 1e9:.4f} GHz against {info['f_carrier'] / 1e9:.4f} GHz, "
          f"trim {info['trim']}, vctrl {info['vctrl']:.4f} V, differential swing {info['swing']:.3f} V")
    print(f"note: loop bandwidth {info['bandwidth'] / 1e6:.2f} MHz, peaking {info['peaking']:.2f} dB, "
          f"with loop values from {info['loop_from']} (for this budget only, without the tuning path's pole)")
    edges_fs = ", ".join(f"{name} {jitter * 1e15:.0f} fs" for name, jitter in info["edge_jitter"].items())
    print(f"note: edge noise {edges_fs} rms a reference cycle, from input-referred noise up to 0.35 over a "
          f"{EDGE_TIME * 1e12:.0f} ps input edge; the CML divider cells and the PFD flops are not in this total")
    print(f"noise_cpu_s = {info['cpu_s']:.0f}")


def plot(path, frequency, spectra, total, corner, loop_from, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for label, spectrum in spectra.items():
        axes.semilogx(frequency, 10 * np.log10(np.maximum(spectrum / 2, 1e-30)), label=label.split(" (")[0])
    axes.semilogx(frequency, 10 * np.log10(sum(spectra.values()) / 2), "k", linewidth=2,
                  label=f"total, {total:.2f} ps rms")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(bottom=-180)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"phase noise by source at {corner}, N = {N_DIVIDE}, an estimate from .noise and the ring's ISF\n"
                   f"blocks as schematic, loop values from {loop_from}", fontsize=8)
    figure.text(0.01, 0.005, f"made by {command}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=80)
    plt.close(figure)


def tune_lock_point(runner):
    """Trim and vctrl for band 15 at N = 30 from short runs of the ring, for runs by hand without a fit."""
    aim = 32e8
    target = N_DIVIDE * 1e8

    def measure(trim, vctrl):
        text = runner.run("tune", point_params(code_settings(vctrl, trim)), tag="tune")
        match = re.search(r"^f_ring\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not match or float(match.group(1)) <= 0:
            raise NoiseError("the tuning run measured no frequency")
        return float(match.group(1))

    # binary search on the trim at V_mid, as the logic does, keeping the nearest
    trim, tried = 0, {}
    for bit in (8, 4, 2, 1):
        candidate = trim | bit
        tried[candidate] = measure(candidate, 0.6)
        if tried[candidate] < aim:
            trim = candidate
    if trim not in tried:
        tried[trim] = measure(trim, 0.6)
    trim = min(sorted(tried), key=lambda t: abs(tried[t] - aim))
    low, high = measure(trim, 0.35), measure(trim, 0.85)
    if not (low < target < high):
        raise NoiseError(f"band {BAND} at trim {trim} spans {low / 1e9:.3f} to {high / 1e9:.3f} GHz, "
                         f"not {target / 1e9:.2f} GHz")
    vctrl = 0.35 + 0.5 * math.log(target / low) / math.log(high / low)
    return {"trim": trim, "vctrl": vctrl, "kvco": 0.0, "f": target}


def main():
    parser = argparse.ArgumentParser(description="phase noise and jitter budget of the locked loop")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--params", help="the model parameter file; without it the plan's nominal loop is used")
    parser.add_argument("--plot", help="write the phase noise by source to this PNG")
    parser.add_argument("--folder", help="run folder (default build/noise/CORNER)")
    args = parser.parse_args()
    command = "python3 bench/noise.py " + " ".join(sys.argv[1:])
    try:
        header = kit.corner_header(args.corner)
        cells = kit.project_cells(LEAF_CELLS)
        check_cells(cells)
        folder = pathlib.Path(args.folder) if args.folder else ROOT / "build" / "noise" / args.corner
        if args.params:
            params = json.loads(pathlib.Path(args.params).read_text())
            total, result = budget(folder, header, cells, params, args.plot, command)
        else:
            print("note: no parameter file, so the loop uses the plan's nominal values and a measured lock point; "
                  "the model bench passes its fitted values instead")
            runner = Runner(folder, header, cells)
            lock = tune_lock_point(runner)
            params = {**NOMINAL, "corner": args.corner, "loop_from": "the plan's nominal values",
                      "kvco_hz_per_v": NOMINAL["kvco_over_n_hz_per_v"] * N_DIVIDE}
            total, result = estimate(folder, header, cells, params, lock, args.plot, command)
            print(f"note: the lock point search took {runner.cpu:.0f} CPU s of ngspice, not counted below")
    except kit.KitError as problem:
        print(f"noise budget failed: {problem}", file=sys.stderr)
        sys.exit(1)
    report(total, result)


if __name__ == "__main__":
    main()
