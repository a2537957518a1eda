import pytest

from bench import kit

VI = """.subckt vi vctrl vmid i_b trim0 trim1 trim2 trim3 iu vdd vcc vss
r1 vctrl iu 1k
.ends
"""
VI_PORTS = ["vctrl", "vmid", "i_b", "trim0", "trim1", "trim2", "trim3", "iu", "vdd", "vcc", "vss"]
VMIDBUF = """.subckt vmidbuf vmid i_b
+ vmid_buf vdd vcc vss
r1 vmid vmid_buf 1k
.ends
"""


def test_ports_with_continuation_lines():
    assert kit.subcircuit_ports(VMIDBUF, "vmidbuf") == ["vmid", "i_b", "vmid_buf", "vdd", "vcc", "vss"]
    with pytest.raises(kit.KitError, match="no subcircuit ring"):
        kit.subcircuit_ports(VMIDBUF, "ring")


def test_check_ports_needs_every_cell_and_a_shared_port_list():
    kit.check_ports(VI + VMIDBUF, ["vi", "vmidbuf"], {"vi": [VI_PORTS]})
    old = VI.replace("trim0 trim1 trim2 trim3 iu vdd", "iu")
    with pytest.raises(kit.KitError, match="vi has ports"):
        kit.check_ports(old + VMIDBUF, ["vi", "vmidbuf"], {"vi": [VI_PORTS]})
    with pytest.raises(kit.KitError, match="no vmidbuf"):
        kit.check_ports(VI, ["vi", "vmidbuf"], {"vi": [VI_PORTS]})


def test_repeated_cells_must_be_equal():
    block = ".subckt sg13g2_buf_1 X A VDD VSS\nr1 X A 1\n.ends\n"
    assert kit.without_repeats(block + block).count(".subckt") == 1
    with pytest.raises(kit.KitError, match="two different"):
        kit.without_repeats(block + block.replace("r1 X A 1", "r1 X A 2"))


def test_instanced_reads_the_last_word_of_joined_lines():
    text = "xa a b sg13g2_inv_1 ; a comment\nxb a b\n+ c d pll\nr1 a b 1k\nxc a b ring w=1u\n"
    assert kit.instanced(text) == {"sg13g2_inv_1", "pll", "ring"}


def test_kit_cells_added_once_and_only_those_used():
    deck = "xbuf out in vdd vss sg13g2_buf_1\n"
    cells = kit.with_kit_cells(VI + VI, [deck])
    assert cells.lower().count(".subckt sg13g2_buf_1") == 1
    assert cells.count(".subckt vi ") == 1
    assert ".subckt sg13g2_inv_1" not in cells.lower()
    assert kit.with_kit_cells(VI) == VI
    with pytest.raises(kit.KitError, match="not found in the kit library"):
        kit.with_kit_cells(VI, ["xbad a b sg13g2_nokit_9\n"])


def test_corner_header_and_its_values():
    slow = kit.corner_header("slow")
    assert "mos_ss" in slow and "res_wcs" in slow and "hbt_wcs" in slow
    assert kit.header_value(slow, "temp") == 125
    assert kit.header_value(slow, "vdd") == pytest.approx(1.14)
    assert kit.header_value(kit.corner_header("fast"), "vcc") == pytest.approx(2.625)
    with pytest.raises(kit.KitError, match="unknown corner"):
        kit.corner_header("nokit")
    with pytest.raises(kit.KitError, match="no vdd"):
        kit.header_value(".temp 27\n", "vdd")


def test_temperature_of_the_header():
    header = "* slow\n.temp 125\n.param vdd=1.14\n"
    cold = kit.at_temperature(header, -40.0)
    assert ".temp -40" in cold and ".temp 125" not in cold and ".param vdd=1.14" in cold
    assert kit.at_temperature(header, None) == header


def test_drawn_cell_comes_from_its_extraction(tmp_path, monkeypatch):
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog" / "ring.sp").write_text(".subckt ring a\n.ends ring\n")
    (tmp_path / "analog" / "pump.sp").write_text(".subckt pump a\n.ends pump\n")
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    with pytest.raises(kit.KitError, match="make extracted"):
        kit.project_cells(["pump", "ring"])
    (tmp_path / "build" / "merged").mkdir(parents=True)
    (tmp_path / "build" / "merged" / "ring.spice").write_text("* extracted\n.subckt ring a\n.ends ring\n")
    text = kit.project_cells(["pump", "ring", "nocell"])
    assert "* extracted" in text and ".subckt pump a" in text
