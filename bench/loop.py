#!/usr/bin/env python3
"""Closed-loop transistor run of durabletileclock at N = 30.

Run by the sign-off tool as the command bench `loop` (and `model`), or by hand:
    python3 bench/loop.py loop [--plot doc/lock_transient.png]
By hand it builds the typical corner's header and the cell netlist from analog/ itself.
"""
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges, hbt, phase, plot, power, raw, spur  # noqa: E402

LEAF_CELLS = ["bias", "refbuf", "vi", "bandbank", "ring", "div2", "div23", "lvlshift",
              "pfd", "pump", "filter", "tcc", "outbuf", "retime"]
UPPER_FILES = ["analog/divchain.sp", "analog/pll.sp"]
COSIM_LIBRARY = ROOT / "build" / "logic" / "pll_logic_cosim.so"

REF_PERIOD = 10e-9
N_DIVIDE = 30
BAND = 15
PRESET_END = 170e-9          # the pre-run covers reset, register writes and the preset
# loop run after the release; it ends before the logic declares lock (about 1.3 us after the release),
# because a 10 ps step stops ngspice a few ns after the gate opens, and the gate is checked by bench powerup
SETTLE_TIME = 1.25e-6
PHASE_STEP = 1e-9            # the divided clock leads the reference by this much at the release edge
HOLD_CYCLES = 20
LOCAL_FOLDER = "tt"
PRESET_NODES = ["xpll.vctrl", "xpll.cz", "xpll.xtcc.fast", "xpll.xtcc.slow"]
# the ring starts from its balanced operating point, so one short current pulse kicks it off
RING_START = "ikick xpll.osc_p 0 pulse(0 300u 20p 20p 20p 100p)"
# 33 points per 3 GHz cycle: a 5 ps bound doubled the run time for no change in lock
MAX_STEP = 10e-12

TYPICAL_HEADER = """\
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2
.param vcc=2.5
"""


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)


def kit_root():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def setup_folder():
    """Run folder, header and cell netlist: the sign-off tool's, or our own for the typical corner."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        folder = ROOT / "build" / "loop" / LOCAL_FOLDER
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        header = TYPICAL_HEADER.format(models=kit_root() / "libs.tech" / "ngspice" / "models")
        cells = "\n".join((ROOT / "analog" / f"{cell}.sp").read_text() for cell in LEAF_CELLS)
        cells += "\n" + (kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").read_text()
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder, header, cells


def without_repeats(text):
    """The sign-off netlist carries a kit cell once for every block that uses it; keep one of equal copies."""
    seen = {}
    kept = []
    last = 0
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", text, re.I | re.M | re.S):
        name = match.group(1).lower()
        body = match.group(0)
        kept.append(text[last:match.start()])
        last = match.end()
        if name in seen:
            if seen[name] != body:
                fail(f"two different subcircuits named {match.group(1)} in the netlist")
            continue
        seen[name] = body
        kept.append(body)
    kept.append(text[last:])
    return "".join(kept)


def kit_cells_missing(text):
    """Kit standard cells used by the upper levels but not defined in the netlist, copied from the kit."""
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M))
    wanted = set()
    for name in UPPER_FILES:
        wanted |= set(re.findall(r"\b(sg13g2_\w+)\s*$", (ROOT / name).read_text(), re.I | re.M))
    lacking = {name.lower() for name in wanted} - {name.lower() for name in defined}
    if not lacking:
        return ""
    library = (kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").read_text()
    blocks = re.findall(r"^\.subckt\s+(\S+).*?^\.ends.*?$", library, re.I | re.M | re.S)
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", library, re.I | re.M | re.S):
        found[match.group(1).lower()] = match.group(0)
    missing = lacking - set(found)
    if missing or not blocks:
        fail(f"kit cells not found in the kit library: {sorted(missing)}")
    return "\n".join(found[name] for name in sorted(lacking))


def logic_lines():
    """The logic through d_cosim: register writes for N = 30 and a start with the band forced."""
    if not COSIM_LIBRARY.exists():
        fail(f"the logic is not built: {COSIM_LIBRARY} is missing (run make logic)")
    cycle = lambda k: k * REF_PERIOD + REF_PERIOD / 2  # noqa: E731
    start_word = (BAND << 4) | 0b11
    writes = [(4, 0, N_DIVIDE), (6, 1, start_word)]
    # register inputs change at the reference's falling edge, half a cycle clear of the sampling edge
    wr, addr, data = [(0.0, 0)], [(0.0, 0)], [[(0.0, 0)] for _ in range(8)]
    for k, address, word in writes:
        t0, t1 = cycle(k), cycle(k + 1)
        wr += [(t0, 1), (t1, 0)]
        addr += [(t0, address), (t1, 0)]
        for bit in range(8):
            data[bit] += [(t0, (word >> bit) & 1), (t1, 0)]

    def pwl(name, points):
        level_now = points[0][1]
        steps = [f"0 {{{level_now}*vdd}}"]
        for t, level in points[1:]:
            steps.append(f"{t:.6e} {{{level_now}*vdd}} {t + 30e-12:.6e} {{{level}*vdd}}")
            level_now = level
        return f"v{name} {name} 0 pwl({' '.join(steps)})"

    lines = [pwl("rst_n", [(0.0, 0), (2.5 * REF_PERIOD, 1)]),
             pwl("wr_en", wr), pwl("addr", addr)]
    lines += [pwl(f"wdata{bit}", data[bit]) for bit in range(8)]
    # vectors run most significant bit first, as the wrapper declares them
    inputs = [f"wdata{bit}" for bit in range(7, -1, -1)] + ["addr", "wr_en", "rst_n", "phase_ok_logic", "div_logic",
                                                            "ref_logic"]
    outputs = ["cal_failed", "loss_of_lock", "lock", "clear", "out_en", "pump_en", "preset", "p2", "p1", "p0",
               "band3", "band2", "band1", "band0"]
    lines += [
        "ainputs [" + " ".join(inputs) + "] [" + " ".join(f"d_{name}" for name in inputs) + "] to_digital",
        ".model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
        "acore [" + " ".join(f"d_{name}" for name in inputs) + "] [" + " ".join(f"d_{name}" for name in outputs)
        + "] logic_model",
        f'.model logic_model d_cosim(simulation="{COSIM_LIBRARY}" delay=150p)',
        "aoutputs [" + " ".join(f"d_{name}" for name in outputs) + "] [" + " ".join(outputs) + "] to_analog",
        ".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)",
    ]
    lines += [f"c_{name} {name} 0 2f" for name in ["cal_failed", "loss_of_lock", "lock"]]
    return "\n".join(lines)


def reference(stop, moved_edge=None, moved_to=None):
    """Rising edges every period from t = 0; from edge moved_edge on they follow moved_to."""
    times = []
    edge = 0
    while True:
        if moved_edge is not None and edge >= moved_edge:
            rise = moved_to + (edge - moved_edge) * REF_PERIOD
        else:
            rise = edge * REF_PERIOD
        if rise > stop:
            break
        times.append(rise)
        edge += 1
    points = []
    for rise in times:
        fall = rise + REF_PERIOD / 2
        points.append(f"{rise:.6e} 0 {rise + 50e-12:.6e} {{vdd}} {fall:.6e} {{vdd}} {fall + 50e-12:.6e} 0")
    return "vref ref_src 0 pwl(" + "\n+ ".join(points) + ")"


def deck(folder, header, cells, stop, saves, moved_edge=None, moved_to=None):
    cells = without_repeats(cells)
    extra = kit_cells_missing(cells)
    upper = "\n".join((ROOT / name).read_text() for name in UPPER_FILES)
    (folder / "loop_cells.spice").write_text(cells + "\n" + extra + "\n" + upper + "\n")
    (folder / "header.spice").write_text(header)
    return f"""* durabletileclock closed loop at N = {N_DIVIDE}
.include header.spice
.include loop_cells.spice

* supplies of the IP, and a separate one for the tile's clock buffer
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
vload vccl 0 {{vcc}}

* reference through 50 Ohm with 50 ps edges
{reference(stop, moved_edge, moved_to)}
rref ref_src ref_in 50

xpll ref_in clk_out_p clk_out_n band0 band1 band2 band3 p0 p1 p2 preset pump_en out_en clear
+ ref_logic div_logic phase_ok_logic vdd vcc 0 pll

* tile clock buffer: an npn13G2 pair with a 1 mA tail and 50 fF of wire per side
cwire_p clk_out_p 0 50f
cwire_n clk_out_n 0 50f
xload_p load_n clk_out_p load_e 0 npn13G2 Nx=2
xload_n load_p clk_out_n load_e 0 npn13G2 Nx=2
rload_p vccl load_p 300
rload_n vccl load_n 300
iload load_e 0 1m

{logic_lines()}

* start from the preset voltages; the logic asserts preset only at its first reference edge
.ic {" ".join(f"v({node})={{0.6}}" for node in PRESET_NODES)}
{RING_START}

.control
set num_threads=1
option method=trap
* the HBT self-heating model breaks gmin stepping of the whole core; 10 GOhm to ground on every node cures it
option rshunt=1e10
save {' '.join(saves)}
tran 1p {stop:.6e} 0 {MAX_STEP:.6e}
write run.raw
.endc
.end
"""


def simulate(folder, name, text, stop):
    path = folder / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "PDK": "ihp-sg13g2"}).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if status != 0 or re.search(r"^\s*error|simulation interrupted|timestep too small", log_text, re.I | re.M):
        fail(f"ngspice failed in {name} (exit {status}); see {folder / (name + '.log')}")
    (folder / "run.raw").rename(folder / f"{name}.raw")
    data = raw.read_raw(folder / f"{name}.raw")
    if data["time"][-1] < stop * 0.999:
        fail(f"ngspice stopped at {data['time'][-1]:.4g} s in {name}, short of {stop:.4g} s")
    return data, cpu, time.time() - start


LOOP_SAVES = ["v(xpll.ref)", "v(xpll.div)", "v(xpll.vctrl)", "v(xpll.cz)", "v(xpll.osc_p)", "v(xpll.osc_n)",
              "v(clk_out_p)", "v(clk_out_n)", "v(pump_en)", "v(preset)", "v(lock)", "v(out_en)",
              "i(vvdd)", "i(vvcc)"]


def run_loop(plot_path):
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if corner != "tt":
        fail(f"not built yet at {corner}: the transistor loop runs at the typical corner only so far")
    folder, header, cells = setup_folder()
    volts = {"vdd": float(os.environ.get("SIGNOFF_VDD", 1.2)), "vcc": float(os.environ.get("SIGNOFF_VCC", 2.5))}

    # pre-run: reset, writes and preset with the pump off; it also carries every HBT node for the rating
    probe = deck(folder, header, cells, PRESET_END, [])
    texts = [("loop_cells.spice", (folder / "loop_cells.spice").read_text()), ("loop.sp", probe)]
    plain = hbt.hbt_pairs(texts, "npn13G2")
    rated = hbt.hbt_pairs(texts, "npn13G2v")
    if not plain:
        fail("no npn13G2 found in the loop deck")
    saves = sorted(set(LOOP_SAVES) | {f"v({node})" for _, c, e in plain + rated for node in (c, e) if node != "0"})
    pre, cpu, wall = simulate(folder, "prerun", deck(folder, header, cells, PRESET_END, saves), PRESET_END)
    print(f"sim_cpu_s_per_us = {cpu / (PRESET_END * 1e6):.1f}")
    vce, device = hbt.vce_max(pre, plain)
    print(f"hbt_vce_max_v = {vce:.3f}")
    print(f"note: largest npn13G2 Vce at {device}, over the first {PRESET_END * 1e9:.0f} ns")
    if rated:
        vce_rated, _ = hbt.vce_max(pre, rated)
        print(f"hbtv_vce_max_v = {vce_rated:.3f}")

    # release edge and the divided-clock edges with the pump off
    t = pre["time"]
    release = edges.crossings(t, pre["v(pump_en)"], volts["vdd"] / 2, "rise")
    if release.size == 0:
        fail("the logic never released the preset in the pre-run")
    ref_edges = edges.crossings(t, pre["v(xpll.ref)"], volts["vdd"] / 2, "rise")
    div_edges = edges.crossings(t, pre["v(xpll.div)"], volts["vdd"] / 2, "rise")
    release_edge = ref_edges[ref_edges < release[0]][-1]
    index = int(round(release_edge / REF_PERIOD))
    buffer_delay = release_edge - index * REF_PERIOD
    target = div_edges[np.argmin(np.abs(div_edges - release_edge))]
    if abs(target - release_edge) > REF_PERIOD / 2:
        fail("no divided-clock edge near the release edge in the pre-run")

    # the release edge moves to 1 ns after the divided edge, which the ring and divider never see
    moved_to = target + PHASE_STEP - buffer_delay
    stop = moved_to + SETTLE_TIME
    data, cpu_main, wall_main = simulate(folder, "loop", deck(folder, header, cells, stop, LOOP_SAVES, index, moved_to),
                                         stop)
    print(f"loop_cpu_s = {cpu_main:.0f}")
    judge(data, moved_to + buffer_delay - REF_PERIOD / 4, volts, plot_path or folder / "lock_transient.png")


def judge(data, start, volts, plot_path):
    """Lock, static phase error, spur and power of a loop run whose loop closed at start."""
    t = data["time"]
    ref_edges = edges.crossings(t, data["v(xpll.ref)"], volts["vdd"] / 2, "rise")
    div_edges = edges.crossings(t, data["v(xpll.div)"], volts["vdd"] / 2, "rise")
    verdict = phase.lock_verdict(ref_edges[ref_edges > start], div_edges[div_edges > start - REF_PERIOD / 2],
                                 period=REF_PERIOD, hold_cycles=HOLD_CYCLES, tolerance=50e-12)
    print(f"locked = {int(verdict['locked'])}")
    print(f"static_phase_error_ps = {abs(verdict['static_phase_error']) * 1e12:.1f}")
    if np.isfinite(verdict["settle_time"]):
        print(f"settle_ns = {(verdict['settle_time'] - start) * 1e9:.0f}")
    else:
        print("note: the phase error did not settle")
    print(f"slips = {verdict['slips']}")

    # spur and power over the last hold window, where the loop is judged
    window = t[-1] - HOLD_CYCLES * REF_PERIOD
    out = data["v(clk_out_p)"] - data["v(clk_out_n)"]
    out_edges = edges.crossings(t, out, 0.0, "rise")
    if np.count_nonzero(out_edges > window) > 100:
        clock_edges = out_edges[out_edges > window]
    else:
        print("note: the output gate is still closed at the end, so the spur is taken at the ring output")
        osc = data["v(xpll.osc_p)"] - data["v(xpll.osc_n)"]
        osc_edges = edges.crossings(t, osc, 0.0, "rise")
        clock_edges = osc_edges[osc_edges > window]
    print(f"ref_spur_dbc = {spur.ref_spur_dbc(clock_edges, f_ref=1 / REF_PERIOD):.1f}")
    watts = power.average_power(t, {volts["vdd"]: data["i(vvdd)"], volts["vcc"]: data["i(vvcc)"]}, window, t[-1])
    print(f"power_mw = {watts * 1e3:.2f}")
    plot.lock_plot(data, plot_path, vctrl="v(xpll.vctrl)", cz="v(xpll.cz)", ref="v(xpll.ref)",
                   div="v(xpll.div)", level=volts["vdd"] / 2)


def main():
    if len(sys.argv) < 2:
        fail("usage: loop.py loop|model [--plot PNG]")
    what = sys.argv[1]
    plot_path = None
    if "--plot" in sys.argv:
        plot_path = sys.argv[sys.argv.index("--plot") + 1]
    if "--band" in sys.argv:
        global BAND
        BAND = int(sys.argv[sys.argv.index("--band") + 1])
    if "--folder" in sys.argv:
        global LOCAL_FOLDER
        LOCAL_FOLDER = sys.argv[sys.argv.index("--folder") + 1]
    if what == "model":
        fail("not built yet: the real-number model and its block fits come with the band search")
    if what != "loop":
        fail(f"unknown bench {what}")
    run_loop(plot_path)


if __name__ == "__main__":
    main()
