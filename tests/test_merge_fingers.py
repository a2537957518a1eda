import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(text):
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0][0] in "xX":
            found[parts[0]] = (parts[1:6], dict(item.split("=") for item in parts[6:] if "=" in item))
    return found


def test_flipped_fingers_join_with_areas_by_net():
    merged = devices(merge_fingers.merge((CASES / "fingers.spice").read_text()))
    nets, values = merged["XM1"]
    assert nets == ["out", "g", "vcc", "vcc", "sg13_lv_pmos"]
    assert values["ng"] == "2" and float(values["w"]) == pytest.approx(10e-6)
    # out is the first finger's drain and the second's source
    assert float(values["ad"]) == pytest.approx(2e-12) and float(values["pd"]) == pytest.approx(12e-6)
    assert float(values["as"]) == pytest.approx(5e-12) and float(values["ps"]) == pytest.approx(26e-6)


def test_lone_device_resistor_and_capacitor_kept():
    text = merge_fingers.merge((CASES / "fingers.spice").read_text())
    merged = devices(text)
    nets, values = merged["XM2"]
    assert nets[:4] == ["out", "g", "vss", "vss"] and values["ng"] == "1"
    assert float(values["w"]) == pytest.approx(2e-6)
    assert "X3 out vss vss rppd l=8u w=1u b=0" in text and "Cw0 out vss 4.5e-15" in text
    assert sum(1 for name in merged if name.startswith("XM")) == 2


def test_other_length_or_gate_stays_apart():
    text = ("X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n"
            "X1 b g a vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=2u\n"
            "X2 a h b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n")
    assert len([name for name in devices(merge_fingers.merge(text)) if name.startswith("XM")]) == 3


@pytest.mark.parametrize("line", ["X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p w=1u l=1u",
                                  "X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1x l=1u",
                                  "X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w l=1u",
                                  "X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=1u ng=2",
                                  "X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p pd=2u ps=1u w=1u l=1u"])
def test_garbled_device_refused(line):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(line + "\n")


def test_netlist_without_mos_refused():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("X3 out vss vss rppd l=8u w=1u b=0\n")


SCHEMATIC = """.subckt cell out g vcc vss
xload out g vcc vcc sg13_lv_pmos w=10u l=0.13u ng=2 $ load, two fingers
xpull out g vss vss sg13_lv_nmos w=2u l=0.13u
xres vss out vss rppd w=1u l=8u $ ends either way round
.ends cell
"""


def test_devices_take_the_schematic_names():
    merged = merge_fingers.merge((CASES / "fingers.spice").read_text())
    named = devices(merge_fingers.rename(merged + "X9 vss vss vss vss sg13_lv_nmos w=1u l=1u\n", SCHEMATIC))
    assert set(named) == {"xload", "xpull", "xres"}
    assert named["xload"][0] == ["out", "g", "vcc", "vcc", "sg13_lv_pmos"]


def test_device_with_no_schematic_twin_keeps_its_name():
    text = "X7 out vcc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=1p as=1p pd=1u ps=1u\n"
    assert set(devices(merge_fingers.rename(text, SCHEMATIC))) == {"x7"}


def test_two_devices_on_one_schematic_device_refused():
    text = ("X1 out g vss vss sg13_lv_nmos w=2u l=0.13u\n"
            "X2 vss g out vss sg13_lv_nmos w=2u l=0.13u\n")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.rename(text, SCHEMATIC)


def test_floating_net_path_made_noiseless():
    text = merge_fingers.rename("Rfloat3 net_8_6_12 0 1e15\nRw1 a b 10\n", SCHEMATIC)
    assert "Rfloat3 net_8_6_12 0 1e15 noisy=0" in text and "Rw1 a b 10\n" in text
