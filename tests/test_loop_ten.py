import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("loop", Path(__file__).parent.parent / "bench" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def clock(edges, stop, high=4.9e-9, step=1e-12):
    time = np.arange(0, stop, step)
    level = np.zeros_like(time)
    for edge in edges:
        level[(time >= edge) & (time < edge + high)] = 1.2
    return time, level


@pytest.mark.parametrize("delay", [0.183e-9, 0.45e-9, 9.2e-9])
def test_reference_delay_from_the_first_kept_edge(delay):
    # the kept window starts after two reference edges, so the first one seen is the third
    time, ref = clock(1e-9 + 25e-12 + delay + np.arange(4) * 10e-9, 40e-9)
    kept = time >= 17e-9
    data = {"time": time[kept], "v(xpll.ref)": ref[kept]}
    assert loop.reference_delay(data, 0.6, 1e-9) == pytest.approx(delay, abs=2e-12)


def test_reference_delay_needs_an_edge():
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(SystemExit):
        loop.reference_delay({"time": time, "v(xpll.ref)": np.zeros_like(time)}, 0.6, 1e-9)


def test_hold_file_keeps_last_values_and_frees_the_filter(tmp_path):
    data = {"time": np.array([0.0, 1.0]),
            "v(xpll.xring.on1)": np.array([2.0, 2.25]),
            "v(xpll.xbank.g3)": np.array([0.3, 0.31]),
            "v(xpll.vctrl)": np.array([0.6, 0.61]),
            "v(xpll.xtcc.fast)": np.array([0.6, 0.6]),
            "v(xpll.xpump.dummy)": np.array([0.6, 0.6]),
            "v(xpll.xring.vg)": np.array([1.9, 1.98]),
            "v(xpll.xring.xq1a.t)": np.array([0.0, 0.0]),
            "v(q.xpll.xring.xq1a.qnpn13g2#collci)": np.array([1.5, 1.6]),
            "v(clk_out_p)": np.array([2.3, 2.4]),
            "v(ref_src)": np.array([0.0, 1.2]),
            "i(vvdd)": np.array([1e-3, 1e-3])}
    held = loop.hold_file(tmp_path, data, ("xpll.",) + loop.LOAD_NODES, ("xpll.xring.vg",))
    lines = (tmp_path / "loop_hold.spice").read_text().split("\n")
    assert held == 3
    assert lines[:3] == [".ic v(clk_out_p)=2.4", ".ic v(xpll.xbank.g3)=0.31", ".ic v(xpll.xring.on1)=2.25"]


def test_with_v_names_bare_nodes():
    named = loop.with_v({"time": [0], "xpll.osc_p": [1], "v(ref)": [2], "i(vvdd)": [3]})
    assert set(named) == {"time", "v(xpll.osc_p)", "v(ref)", "i(vvdd)"}


def test_a_stopped_step_is_dropped_for_later_runs():
    steps = [10e-12, 8e-12, 6e-12]
    tried = []

    def attempt(step):
        tried.append(step)
        if step > 9e-12:
            raise loop.StepStop("ngspice cut its step to nothing", 40.0)
        return step * 1e12

    assert loop.at_steps(steps, attempt, "corner run") == (pytest.approx(8.0), 40.0)
    assert loop.at_steps(steps, attempt, "main run") == (pytest.approx(8.0), 0.0)
    assert tried == [10e-12, 8e-12, 8e-12]
    assert steps == [8e-12, 6e-12]


def test_every_step_stopped_fails():
    def attempt(step):
        raise loop.StepStop("ngspice cut its step to nothing", 1.0)

    with pytest.raises(SystemExit):
        loop.at_steps([10e-12, 8e-12], attempt, "corner run")


def ring(frequency, stop, step=2e-12):
    """Ring data whose frequency follows frequency(t)."""
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(frequency(time[:-1]) * step)])
    return {"time": time, "v(xpll.osc_p)": np.sin(phase), "v(xpll.osc_n)": -np.sin(phase)}


@pytest.mark.parametrize("start", [3.10e9, 2.90e9])
def test_settled_frequency_of_a_settling_ring(start):
    final, tau = 2.975e9, 8e-9
    data = ring(lambda t: final + (start - final) * np.exp(-t / tau), 28e-9)
    last, drift, settled = loop.settled_frequency(data, 28e-9)
    def mean(begin):
        return final + (start - final) * tau / 10e-9 * (np.exp(-begin / tau) - np.exp(-(begin + 10e-9) / tau))

    assert last == pytest.approx(mean(18e-9), rel=1e-4)
    assert drift == pytest.approx(mean(18e-9) / mean(8e-9) - 1, rel=0.02)
    assert settled == pytest.approx(final, rel=5e-4)


def test_settled_frequency_of_a_steady_ring():
    data = ring(lambda t: np.full_like(t, 3.0012e9), 40e-9)
    last, drift, settled = loop.settled_frequency(data, 40e-9)
    assert last == pytest.approx(3.0012e9, rel=2e-5)
    assert abs(drift) < 2e-5
    assert settled == last


def test_settled_frequency_needs_the_ring():
    time = np.arange(0, 40e-9, 2e-12)
    data = {"time": time, "v(xpll.osc_p)": np.full_like(time, 2.3), "v(xpll.osc_n)": np.full_like(time, 2.1)}
    with pytest.raises(SystemExit):
        loop.settled_frequency(data, 40e-9)


class FakeRing:
    """Steady runs of a ring whose settled frequency rises 0.44 per volt of vctrl and which follows it with
    one time constant from where the run before ended."""

    def __init__(self, now, tau):
        self.now, self.tau, self.calls = now, tau, []

    def settled(self, vctrl):
        return 3e9 * np.exp(0.44 * (vctrl - 0.59))

    def __call__(self, vctrl):
        self.calls.append(vctrl)
        start, final = self.now, self.settled(vctrl)
        data = ring(lambda t: final + (start - final) * np.exp(-t / self.tau), loop.STEADY_RUN)
        self.now = final + (start - final) * np.exp(-loop.STEADY_RUN / self.tau)
        return data, 650


def test_a_ring_on_target_still_gets_a_steady_run():
    fake = FakeRing(3.0012e9, 8e-9)
    vctrl = 0.59 + np.log(3.0012 / 3) / 0.44
    data, held, vlock, f_run = loop.settle_ring(fake, vctrl, 3.0012e9, 0.5)
    assert len(fake.calls) >= 1 and fake.calls[0] == vctrl
    assert held == 650


def test_steady_runs_move_the_ring_onto_target():
    fake = FakeRing(3.0012e9, 8e-9)
    # the corner run read on target, while the ring was settling toward 2.975 GHz at 0.5777 V
    data, held, vlock, f_run = loop.settle_ring(fake, 0.5777, 2.975e9, 0.5)
    assert fake.calls[0] > 0.5777
    assert abs(f_run / 3e9 - 1) < loop.FREQUENCY_TOLERANCE
    assert abs(fake.settled(vlock) / 3e9 - 1) < 1e-3
    assert len(fake.calls) <= loop.STEADY_RUNS


def test_steady_runs_pull_a_fast_ring_down():
    fake = FakeRing(3.03e9, 8e-9)
    data, held, vlock, f_run = loop.settle_ring(fake, 0.61, 3.03e9, 0.5)
    assert fake.calls[0] < 0.61
    assert abs(f_run / 3e9 - 1) < loop.FREQUENCY_TOLERANCE


def test_a_ring_that_never_settles_fails():
    fake = FakeRing(3.1e9, 400e-9)
    with pytest.raises(SystemExit):
        loop.settle_ring(fake, 0.59, 3.1e9, 0.5)
    assert len(fake.calls) == loop.STEADY_RUNS


CELLS = """\
.subckt ring a b vcc vss
xq1a c1a fn3 tail1 vss npn13G2 Nx=1 $ one emitter
xq1b c1b fp3 tail1 vss npn13G2 Nx=2 selft=0 dtemp=3.00
xr1a vcc on1 vss rppd w=2u l=8.3u
.ends
.subckt retime a vss
xqmc m_p force master_tail vss npn13G2v Nx=1 ; clear
.ends
"""


def test_hbt_cards_keep_model_and_size_without_heating():
    cards = loop.hbt_cards(CELLS)
    assert cards == {("ring", "xq1a"): ("npn13G2", 4, "Nx=1"), ("ring", "xq1b"): ("npn13G2", 4, "Nx=2"),
                     ("retime", "xqmc"): ("npn13G2v", 4, "Nx=1")}


SHOWMOD = """\
 VBIC models (Vertical Bipolar Inter-Company Model)
      model  xprobe1:npn13g2_nx_vbic
        rth               6083.38
 VBIC models (Vertical Bipolar Inter-Company Model)
      model  xprobe0:npn13g2v_nx_vbic
        rth                  1550
"""


def test_parse_rth_by_probe_number():
    keys = [("retime", "xqmc"), ("ring", "xq1b")]
    assert loop.parse_rth(SHOWMOD, keys) == {("retime", "xqmc"): 1550.0, ("ring", "xq1b"): 6083.38}


@pytest.mark.parametrize("text", [SHOWMOD.split(" VBIC", 2)[1], SHOWMOD.replace("1550", "0"), ""])
def test_parse_rth_missing_or_zero_fails(text):
    with pytest.raises(SystemExit):
        loop.parse_rth(text, [("retime", "xqmc"), ("ring", "xq1b")])


DEVICES = [("xpll.xring.xq1a", "ring", "xq1a", "npn13g2"), ("xpll.xring.xq1b", "ring", "xq1b", "npn13g2"),
           ("xpll.xb.xring.xq1a", "ring", "xq1a", "npn13g2"), ("xload_p", None, "xload_p", "npn13g2")]
RTH = {("ring", "xq1a"): 10e3, ("ring", "xq1b"): 5e3}


def switching(time):
    # one side on for the first half of each 1 ns cycle, the other for the second
    on = (time % 1e-9) < 0.5e-9
    return {"time": time,
            "@q.xpll.xring.xq1a.qnpn13g2[p]": np.where(on, 2e-3, 0.0),
            "@q.xpll.xring.xq1b.qnpn13g2[p]": np.where(on, 0.0, 2e-3),
            "@q.xpll.xb.xring.xq1a.qnpn13g2[p]": np.full_like(time, 0.4e-3)}


def test_heating_is_rth_times_mean_dissipation():
    data = switching(np.arange(0, 20e-9 + 1e-15, 1e-12))
    rises = loop.heating(data, DEVICES, RTH, 10e-9, 20e-9)
    # 1 mW mean and 0.4 mW averaged over the line's two instances, into 10 kOhm
    assert rises[("ring", "xq1a")] == pytest.approx(7.0, rel=0.01)
    assert rises[("ring", "xq1b")] == pytest.approx(5.0, rel=0.01)


def test_heating_at_one_point_takes_its_first_sample():
    data = switching(np.arange(0, 2e-9, 1e-12))
    rises = loop.heating(data, DEVICES, RTH, 0.0, 0.0)
    assert rises[("ring", "xq1a")] == pytest.approx(12.0)
    assert rises[("ring", "xq1b")] == pytest.approx(0.0)


def test_heating_needs_every_dissipation():
    data = switching(np.arange(0, 20e-9, 1e-12))
    del data["@q.xpll.xring.xq1b.qnpn13g2[p]"]
    with pytest.raises(SystemExit):
        loop.heating(data, DEVICES, RTH, 10e-9, 20e-9)


@pytest.mark.parametrize("kick, core, ok", [(0.027, 4.9e-6, True), (0.9, 4.9e-6, False), (0.027, 1e-9, False),
                                            (1.1, 1e-10, False)])
def test_bias_started_tells_the_zero_current_state(kick, core, ok):
    data = {"time": np.array([0.0, 1e-12]), "v(xpll.xbias.kick)": np.array([kick, kick]),
            f"i({loop.CORE_CURRENT})": np.array([core, core])}
    if ok:
        loop.bias_started(data)
    else:
        with pytest.raises(SystemExit):
            loop.bias_started(data)


def test_bias_started_needs_its_signals():
    with pytest.raises(SystemExit):
        loop.bias_started({"time": np.array([0.0, 1e-12]), "v(xpll.xbias.kick)": np.array([0.0, 0.0])})


def test_start_file_sets_the_ring_and_latch_one_swing_apart(tmp_path):
    loop.start_file(tmp_path, 2.625)
    lines = (tmp_path / "loop_hold.spice").read_text().split("\n")
    assert lines[:4] == [".ic v(xpll.osc_p)=2.6250", ".ic v(xpll.osc_n)=2.2950",
                         ".ic v(xpll.xdiv.xhalf.m_p)=2.6250", ".ic v(xpll.xdiv.xhalf.m_n)=2.2950"]


def test_with_v_keeps_device_quantities():
    named = loop.with_v({"time": [0], "@q.x.qnpn13g2[p]": [1]})
    assert set(named) == {"time", "@q.x.qnpn13g2[p]"}


def test_hold_file_moves_the_kicked_pair(tmp_path):
    data = {"time": np.array([0.0]), "v(xpll.osc_p)": np.array([2.377]), "v(xpll.osc_n)": np.array([2.377]),
            "v(xpll.xbias.kick)": np.array([0.0167])}
    held = loop.hold_file(tmp_path, data, ("xpll.",), offsets={"xpll.osc_p": 0.165, "xpll.osc_n": -0.165})
    lines = (tmp_path / "loop_hold.spice").read_text().split("\n")
    assert held == 3
    assert lines[:3] == [".ic v(xpll.osc_n)=2.212", ".ic v(xpll.osc_p)=2.542", ".ic v(xpll.xbias.kick)=0.0167"]


def test_correction_read_before_the_error_changes_sign():
    # the error crosses zero at the fourth edge, after which the loop turns vctrl back above its start
    ref = 20e-9 + np.arange(6) * 10e-9
    errors = np.array([-300, -200, -90, 40, 150, 230]) * 1e-12
    t = np.linspace(0, 80e-9, 801)
    vctrl = 0.6 - 0.01 * np.sin(np.pi * t / 80e-9)     # down by 10 mV at 40 ns, back at 80 ns
    vctrl[t > 60e-9] += 0.02 * (t[t > 60e-9] - 60e-9) / 20e-9
    moved, edge = loop.first_correction(errors, ref, t, vctrl, 5e-9)
    assert edge == 3
    expected = np.interp(ref[3], t, vctrl) - np.interp(5e-9, t, vctrl)
    assert moved == pytest.approx(expected) and moved < -0.005
    # at the last edge the same run reads a rise, the wrong sign for the first error
    assert np.interp(ref[-1], t, vctrl) - np.interp(5e-9, t, vctrl) > 0


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_without_a_sign_change_reads_to_the_last_edge(sign):
    ref = 20e-9 + np.arange(4) * 10e-9
    errors = sign * np.array([300, 250, 180, 120]) * 1e-12
    t = np.linspace(0, 60e-9, 601)
    vctrl = 0.6 + sign * 1e5 * t                       # 1 mV every 10 ns, with the error's sign
    moved, edge = loop.first_correction(errors, ref, t, vctrl, 15e-9)
    assert edge == 3
    assert moved == pytest.approx(sign * 1e5 * (ref[-1] - 15e-9))


@pytest.mark.parametrize("errors", [[], [-1e-10], [0.0, -1e-10], [-1e-10, np.nan], [-1e-10, -2e-10, -3e-10]])
def test_correction_refuses_garbled_errors(errors):
    ref = 20e-9 + np.arange(2) * 10e-9
    t = np.linspace(0, 60e-9, 61)
    with pytest.raises(ValueError):
        loop.first_correction(errors, ref, t, 0.6 + 0 * t, 15e-9)


def step_model(points):
    return {"vco": {"step_points": points}}


def test_ring_target_from_the_ring_step():
    # 2.97 GHz at 0.59 V and 3.03 GHz at 0.61 V: 3 GHz lies halfway on the log scale near 0.6 V
    point = {"n": 30, "band": 12, "trim": 7, "v_before": 0.59, "v_after": 0.61, "f_before": 2.97e9,
             "f_after": 3.03e9}
    vlock, gain = loop.ring_target(step_model([point]), 7, 12)
    assert gain == pytest.approx(np.log(3.03 / 2.97) / 0.02)
    assert 2.97e9 * np.exp(gain * (vlock - 0.59)) == pytest.approx(3e9, rel=1e-12)
    assert vlock == pytest.approx(0.5999, abs=2e-4)
    # the same pair a code away is not this run's ring
    with pytest.raises(SystemExit):
        loop.ring_target(step_model([point]), 8, 12)


@pytest.mark.parametrize("change", [{"f_after": 2.9e9}, {"v_after": 0.58}, {"f_before": None},
                                    {"f_after": float("nan")}])
def test_ring_target_refuses_a_garbled_step(change):
    point = {"n": 30, "band": 12, "trim": 7, "v_before": 0.59, "v_after": 0.61, "f_before": 2.97e9,
             "f_after": 3.03e9, **change}
    with pytest.raises(SystemExit):
        loop.ring_target(step_model([point]), 7, 12)
