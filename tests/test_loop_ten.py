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
    lines = (tmp_path / "loop_seed.spice").read_text().split("\n")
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
        loop.at_steps([10e-12, 8e-12], attempt, "seed run")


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
