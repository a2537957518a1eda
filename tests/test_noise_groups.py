import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import noise  # noqa: E402

# instance names of the cells as placed in the noise decks
CELL_INSTANCES = {"ring": "xring", "vi": "xvi", "bandbank": "xbank", "bias": "xbias", "pump": "xpump",
                  "tcc": "xtcc"}


@pytest.mark.parametrize("path, group", [
    ("xring.xq1a", "ring"), ("xring.xq3f", "ring"), ("xring.xm2b", "ring"), ("xring.xr1e", "ring"),
    ("xql_p", "ring"),
    ("xring.xmr", "swing"), ("xring.xqrc", "swing"), ("xring.xma3", "swing"), ("xring.xmb", "swing"),
    ("xring.xrref", "swing"), ("xring.xcg", "swing"), ("xring.xsamp1", "swing"), ("xbank.xmtailr3a", "swing"),
    ("xbias.xmo2", "swing"),
    ("xbank.xmtail33b", "tails"), ("xbank.xmtail1f", "tails"),
    ("xvi.xm1", "fine"), ("xvi.xrv", "fine"), ("xvi.xmxa", "fine"), ("xvi.xmk", "fine"), ("xvi.xmpb", "fine"),
    ("xvi.xcda", "fine"), ("xvi.xfrg", "fine"),
    ("xvi.xmxb", "coarse"), ("xvi.xmo1", "coarse"), ("xvi.xmpi", "coarse"), ("xvi.xso2", "coarse"),
    ("xvi.xit3n", "coarse"), ("xvi.xcrf", "coarse"), ("xbank.xmd", "coarse"), ("xbank.xms2d", "coarse"),
    ("xbias.xq2", "coarse"), ("xbias.xrvm", "coarse"),
    ("xpump.xmp1", "pump"), ("xtcc.xm1a", "compensator"), ("xndiv2", "bench"), ("rosc_p", "bench"),
])
def test_present_and_new_names(path, group):
    assert noise.device_group(path) == group


@pytest.mark.parametrize("path", ["xring.xzz1", "xvi.xq9", "xbank.xmq", "xfoo.xm1", "rfoo", "xvi"])
def test_a_device_with_no_group_fails(path):
    with pytest.raises(noise.NoiseError):
        noise.device_group(path)
    with pytest.raises(noise.NoiseError):
        noise.sum_by_part({"xring.xq1a": np.ones(3), path: np.ones(3)}, "out")


def test_every_device_of_the_present_cells_has_a_group():
    for cell, instance in CELL_INSTANCES.items():
        text = (ROOT / "analog" / f"{cell}.sp").read_text()
        body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I).group(0)
        names = re.findall(r"^([xr]\w+)", body, re.M | re.I)
        assert names
        for name in names:
            noise.device_group(f"{instance}.{name.lower()}")


def test_sums_by_part_in_both_orders():
    first = {"xring.xq1a": np.array([1.0, 2.0]), "xring.xmr": np.array([5.0, 1.0]),
             "xring.xq2b": np.array([3.0, 7.0]), "xvi.xm1": np.array([100.0, 100.0]), "xndiv2": np.ones(2)}
    for totals in (first, dict(reversed(list(first.items())))):
        parts = noise.sum_by_part(totals, "out")
        assert set(parts) == {"ring", "swing"}
        assert parts["ring"] == pytest.approx([4.0, 9.0])
        assert parts["swing"] == pytest.approx([5.0, 1.0])
    tail = noise.sum_by_part({"xvi.xm1": np.ones(2), "xvi.xmpi": 3 * np.ones(2), "xbias.xq1": np.ones(2),
                              "xring.xq1a": 9 * np.ones(2)}, "tail")
    assert tail["fine"] == pytest.approx([1.0, 1.0])
    assert tail["coarse"] == pytest.approx([4.0, 4.0])
    assert "ring" not in tail
    with pytest.raises(noise.NoiseError):
        noise.part_of("xring.xq1a", "nowhere")


def parts_with(**changes):
    parts = {part: 0.0 for _, members, _ in noise.ROWS for part in members}
    parts.update(changes)
    return parts


def test_source_table_in_both_orders():
    forward = parts_with(ring=3.0, tails=4.0, fine=12.0, coarse=1.0, pump=2.0, rz=0.5)
    for parts in (forward, dict(reversed(list(forward.items())))):
        rows, total = noise.source_table(parts)
        values = {label.split(" (")[0]: ps for label, ps, _ in rows}
        assert values["ring core devices"] == pytest.approx(5.0)
        assert values["fine path"] == pytest.approx(12.0)
        assert values["coarse path"] == pytest.approx(1.0)
        assert values["pump, PFD, Rz and compensator"] == pytest.approx(2.0615528)
        assert total == pytest.approx(174.25 ** 0.5)
    allocations = [allocation for _, _, allocation in rows]
    assert allocations == [4.5, 2.5, 2.5, 2.0, 1.5, 0.5]


def test_source_table_fails_on_missing_or_stray_parts():
    parts = parts_with()
    del parts["coarse"]
    with pytest.raises(noise.NoiseError):
        noise.source_table(parts)
    with pytest.raises(noise.NoiseError):
        noise.source_table(parts_with(vi_bias=1.0))
    with pytest.raises(noise.NoiseError):
        noise.source_table(parts_with(fine=float("nan")))


def test_largest_devices_in_both_orders():
    forward = {"xvi.xmk": 13.2, "xvi.xmp": 12.0, "xvi.xrv": 0.4, "xvi.xmb": 9.7, "xvi.xm1": 9.7}
    for devices in (forward, dict(reversed(list(forward.items())))):
        assert noise.largest(devices) == [("xvi.xmk", 13.2), ("xvi.xmp", 12.0), ("xvi.xm1", 9.7)]
    assert noise.largest({}) == []
