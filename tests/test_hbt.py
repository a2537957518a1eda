from pathlib import Path

import numpy as np
import pytest

from measure.hbt import NetlistError, hbt_pairs, save_lines, vce_max
from measure.raw import read_raw

CASES = Path(__file__).parent / "cases"
TEXTS = [(CASES / "hbt_cells.sp").read_text(), (CASES / "hbt_deck.sp").read_text()]

NPN = [
    ("xfirst.xpair.xq1", "b", "xfirst.sink"),
    ("xfirst.xpair.xq2", "xfirst.inner", "xfirst.sink"),
    ("xsecond.xpair.xq1", "c", "xsecond.sink"),
    ("xsecond.xpair.xq2", "xsecond.inner", "xsecond.sink"),
    ("xq0", "a", "0"),
]
NPN_V = [("xfirst.xq3", "vcc", "xfirst.sink"), ("xsecond.xq3", "vcc", "xsecond.sink")]


def test_two_level_netlist():
    assert hbt_pairs(TEXTS) == NPN
    assert hbt_pairs(TEXTS, "npn13G2v") == NPN_V
    assert hbt_pairs(TEXTS[::-1], "NPN13G2") == NPN


def test_save_lines_match_the_deck():
    text = save_lines(NPN)
    assert text == "save v(a) v(b) v(c) v(xfirst.inner) v(xfirst.sink) v(xsecond.inner) v(xsecond.sink)"
    assert save_lines(NPN_V, per_line=2) == "save v(vcc) v(xfirst.sink)\nsave v(xsecond.sink)"


def test_vce_from_ngspice_names():
    data = read_raw(CASES / "hbt_deck.raw")
    value, device = vce_max(data, NPN)
    assert device == "xsecond.xpair.xq1"
    assert value == pytest.approx(np.max(data["v(c)"] - data["v(xsecond.sink)"]), abs=1e-12)
    assert 1.7 < value < 1.8
    value, device = vce_max(data, NPN_V)
    assert device == "xfirst.xq3"
    assert value == pytest.approx(np.max(2.5 - data["v(xfirst.sink)"]), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_both_orders(order):
    t = np.linspace(0, 1, 5)
    data = {"time": t, "v(c1)": 1.2 + 0 * t, "v(c2)": 1.5 * t + 0.3, "v(e)": 0.3 + 0 * t}
    pairs = [("xlow", "c1", "e"), ("xhigh", "c2", "e"), ("xground", "e", "0")][::order]
    assert vce_max(data, pairs) == (pytest.approx(1.5), "xhigh")
    data["v(c1)"] = data["v(c1)"] + 0.7
    assert vce_max(data, pairs) == (pytest.approx(1.6), "xlow")


def test_emitter_below_ground_counts():
    t = np.linspace(0, 1, 3)
    data = {"time": t, "v(e)": -0.5 + 0 * t}
    assert vce_max(data, [("xq", "0", "e")]) == (pytest.approx(0.5), "xq")


TOP = """x9 c b e vss npn13G2 is the title line
.global vdd vss
xtop out in vdd vss cell
xq7 vdd in gnd vss npn13g2 ; top level device
.tran 1n 10n
.end
xafter c b e vss npn13G2
"""
CELL = """* cell with a nested definition
.subckt cell o i vdd vss params: w = {2 * 3}
.subckt leaf c e
xq c b e vss tnode npn13G2_5t
.ends
xl1 o tail leaf
xl2 vdd o leaf
*xq8 o i tail vss npn13G2
.control
xq9 o i tail vss npn13G2
.endc
.ends cell
"""


def test_comment_between_a_card_and_its_continuation():
    text = "xq1 c b\n* the emitter goes on the next line\n+ e vss npn13G2\n"
    assert hbt_pairs([text]) == [("xq1", "c", "e")]


def test_ports_globals_ground_and_comments():
    assert hbt_pairs([TOP, CELL]) == [
        ("xtop.xl1.xq", "out", "xtop.tail"),
        ("xtop.xl2.xq", "vdd", "out"),
        ("xq7", "vdd", "0"),
    ]


@pytest.mark.parametrize("texts, message", [
    ([TOP, CELL.replace("xl1 o tail leaf", "xl1 o tail vss vss sg13_lv_nmos w=1u l=1u")], None),
    ([TOP, CELL.replace("xl2 vdd o leaf", "xl2 vdd leaf")], "1 nodes but leaf has 2 ports"),
    ([TOP, CELL.replace(".ends cell", "")], "has no .ends"),
    ([TOP, CELL + ".ends\n"], ".ends without .subckt"),
    ([TOP, CELL, CELL], "defined twice"),
    ([TOP, CELL.replace("tnode", "")], "not 5"),
    ([TOP, CELL.replace(".endc", "")], ".control without .endc"),
    (["+ r1 a b 1k\n"], "continuation"),
    ([TOP], "neither in the netlists nor a kit cell"),
    ([TOP, CELL.replace("xl1 o tail leaf", "xl1 o tail leaf2")], "leaf2, which is neither"),
    ([TOP, ".subckt cell o i vdd vss\nxagain o i vdd vss cell\n.ends\n"], "deeper"),
])
def test_garbled_netlists_fail(texts, message):
    if message is None:
        assert hbt_pairs(texts)[0] == ("xtop.xl2.xq", "vdd", "out")
        return
    with pytest.raises(NetlistError, match=message):
        hbt_pairs(texts)


def test_bad_requests_fail():
    with pytest.raises(ValueError, match="unknown HBT model"):
        hbt_pairs(TEXTS, "npn13G3")
    with pytest.raises(ValueError, match="no HBT"):
        save_lines([])
    with pytest.raises(ValueError, match="no HBT"):
        vce_max({"time": np.zeros(2)}, [])
    with pytest.raises(KeyError, match="xfirst.sink"):
        vce_max({"time": np.zeros(2), "v(b)": np.zeros(2)}, NPN)
