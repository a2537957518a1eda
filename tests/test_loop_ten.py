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
