import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helpers import square, write_raw
from measure.cli import main

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run(capsys, *argv):
    code = main([str(a) for a in argv])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    pairs = (line.split(" = ") for line in out.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


@pytest.fixture(scope="module")
def loop_raw(tmp_path_factory):
    t = np.arange(0, 600e-9, 5e-12)
    skew = -40e-12 + 1e-9 * np.exp(-t / 50e-9)
    path = tmp_path_factory.mktemp("loop") / "loop.raw"
    return write_raw(path, {
        "time": t,
        "v(ref)": square(t, 10e-9, 3e-9),
        "v(div)": square(t - skew, 10e-9, 3e-9),
        "v(vctrl)": 0.6 + 0 * t,
        "v(cz)": 0.6 + 0 * t,
        "i(vvcc)": -4e-3 + 0 * t,
        "i(vvdd)": np.where(t < 300e-9, -1e-3, -3e-3),
    })


@pytest.fixture(scope="module")
def clock_raw(tmp_path_factory):
    t = np.arange(0, 120e-9, 5e-12)
    phase = 2 * np.pi * 3e9 * t + 0.05 * np.sin(2 * np.pi * 100e6 * t)
    path = tmp_path_factory.mktemp("clock") / "clock.raw"
    return write_raw(path, {"time": t, "v(p)": 2.35 + 0.15 * np.sin(phase), "v(n)": 2.35 - 0.15 * np.sin(phase)},
                     ascii=True)


def test_lock(capsys, loop_raw):
    code, out, err = run(capsys, "lock", loop_raw, "--ref", "v(ref)", "--div", "v(div)", "--level", 0.6)
    assert code == 0 and err == ""
    assert out.splitlines()[0] == "locked = 1"
    result = figures(out)
    assert result["static_phase_error_ps"] == pytest.approx(40, abs=0.5)
    assert result["slips"] == 0

    # 1 ns decays to 50 ps after 50 ns ln 20 (150 ns), and the next reference crossing is at 153.025 ns
    assert result["settle_ns"] == pytest.approx(153.025, abs=0.001)


def test_lock_with_a_short_hold(capsys, loop_raw):
    code, out, _ = run(capsys, "lock", loop_raw, "--ref", "v(ref)", "--div", "v(div)", "--level", 0.6,
                       "--hold", 80, "--tolerance", 1e-12)
    assert code == 0
    assert figures(out)["locked"] == 0


def test_spur(capsys, clock_raw):
    code, out, _ = run(capsys, "spur", clock_raw, "--out", "v(p)", "--outn", "v(n)")
    assert code == 0
    assert figures(out)["ref_spur_dbc"] == pytest.approx(-32.04, abs=0.05)
    code, out, _ = run(capsys, "spur", clock_raw, "--out", "v(p)", "--level", 2.35, "--from", 20e-9)
    assert code == 0
    assert figures(out)["ref_spur_dbc"] == pytest.approx(-32.04, abs=0.05)


def test_freq(capsys, clock_raw):
    code, out, _ = run(capsys, "freq", clock_raw, "--signal", "v(p)", "--signaln", "v(n)")
    assert code == 0
    assert figures(out)["frequency_ghz"] == pytest.approx(3.0, rel=1e-3)


def test_vce(capsys):
    code, out, _ = run(capsys, "vce", CASES / "hbt_deck.raw", "--netlist", CASES / "hbt_cells.sp",
                       CASES / "hbt_deck.sp")
    assert code == 0
    result = figures(out)
    assert result["hbt_vce_max_v"] == pytest.approx(1.762, abs=0.001)
    assert result["hbtv_vce_max_v"] == pytest.approx(2.271, abs=0.001)
    assert "xsecond.xpair.xq1" in out


def test_save(capsys):
    code, out, _ = run(capsys, "save", "--netlist", CASES / "hbt_cells.sp", CASES / "hbt_deck.sp")
    assert code == 0
    assert out.startswith("save v(a) v(b) v(c) v(vcc) ")


def test_power(capsys, loop_raw):
    code, out, _ = run(capsys, "power", loop_raw, "--supply", "i(vvcc)=2.5", "--supply", "i(vvdd)=1.2",
                       "--from", 100e-9, "--to", 200e-9)
    assert code == 0
    assert figures(out)["power_mw"] == pytest.approx(11.2)
    code, out, _ = run(capsys, "power", loop_raw, "--supply", "i(vvdd)=1.2", "--from", 400e-9, "--to", 500e-9)
    assert figures(out)["power_mw"] == pytest.approx(3.6)


def test_plot(capsys, loop_raw, tmp_path):
    code, _, _ = run(capsys, "plot", loop_raw, tmp_path / "lock.png", "--level", 0.6)
    assert code == 0
    assert (tmp_path / "lock.png").stat().st_size < 100_000


@pytest.mark.parametrize("argv, message", [
    (["lock", "{loop}", "--ref", "v(ref)", "--div", "v(nodiv)", "--level", "0.6"], "v(nodiv)"),
    (["lock", "{loop}", "--ref", "v(ref)", "--div", "v(div)", "--level", "0.6", "--period", "5e-9"], "period"),
    (["lock", "{loop}", "--ref", "v(ref)", "--div", "v(div)", "--level", "5"], "no reference edges"),
    (["lock", "{missing}", "--ref", "v(ref)", "--div", "v(div)", "--level", "0.6"], "No such file"),
    (["lock", "{garbled}", "--ref", "v(ref)", "--div", "v(div)", "--level", "0.6"], "Title"),
    (["spur", "{loop}", "--out", "v(ref)"], "needs --level"),
    (["spur", "{loop}", "--out", "v(ref)", "--level", "0.6"], "too slow"),
    (["spur", "{loop}", "--out", "v(ref)", "--level", "0.6", "--from", "1"], "ends before"),
    (["vce", "{loop}", "--netlist", "{missing}"], "No such file"),
    (["vce", "{loop}", "--netlist", "{cells}"], "no npn13G2"),
    (["vce", "{loop}", "--netlist", "{deck}"], "neither in the netlists"),
    (["vce", "{loop}", "--netlist", "{cells}", "{deck}"], "v(b)"),
    (["vce", "{hbt}", "--netlist", "{divider}"], "no npn13G2"),
    (["power", "{loop}", "--supply", "i(vvcc)=2.5", "--from", "0", "--to", "1"], "outside the record"),
])
def test_failures_exit_non_zero(capsys, loop_raw, tmp_path, argv, message):
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("not a raw file\n")
    names = {"loop": loop_raw, "missing": tmp_path / "absent.raw", "garbled": garbled,
             "cells": CASES / "hbt_cells.sp", "deck": CASES / "hbt_deck.sp", "hbt": CASES / "hbt_deck.raw",
             "divider": CASES / "divider.sp"}
    code, out, err = run(capsys, *[a.format(**names) for a in argv])
    assert code == 1
    assert out == ""
    assert err.startswith("measure: error:") and message in err


@pytest.mark.parametrize("argv", [
    ["lock", "x.raw", "--div", "v(div)", "--level", "0.6"],
    ["power", "x.raw", "--supply", "i(vvcc)", "--from", "0", "--to", "1"],
    ["power", "x.raw", "--supply", "i(vvcc)=high", "--from", "0", "--to", "1"],
    ["nothing"],
])
def test_bad_arguments_exit_non_zero(capsys, argv):
    with pytest.raises(SystemExit) as stop:
        main(argv)
    assert stop.value.code == 2


def test_module_entry_point():
    done = subprocess.run([sys.executable, "-m", "measure", "vce", str(CASES / "hbt_deck.raw"), "--netlist",
                           str(CASES / "hbt_cells.sp")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "measure: error:" in done.stderr
