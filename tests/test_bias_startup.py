import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).parent.parent / "bench" / "bias.sp"


def settling_lines():
    """The bias bench's start-up settling measure, as the bench runs it after its first transient."""
    found = re.search(r"^let t_start = .*?^end$", BENCH.read_text(), re.M | re.S)
    if not found:
        raise AssertionError("bench/bias.sp holds no start-up settling measure")
    return found.group(0)


def startup_ns(tmp_path, current, vmid):
    deck = f"""start-up settling measure
ivi 0 pin pwl({current})
vvi pin 0 0
vmid vmid 0 pwl({vmid})
.control
set num_threads=1
tran 0.5n 3u 0 1n
let ipin = i(vvi)
let last = length(ipin) - 1
let ifinal = ipin[last]
let vfinal = v(vmid)[last]
set iref = "20"
{settling_lines()}
echo startup_ns = $&t_start
echo vmid_startup_ns = $&tv_start
.endc
.end
"""
    (tmp_path / "settle.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)", done.stdout, re.M))
    # a measure that finds nothing keeps its old value, and the sign-off tool fails the bench on it
    if done.returncode != 0 or "startup_ns" not in figures or re.search(r"failed|error", done.stdout, re.I):
        raise AssertionError(done.stdout[-2000:] + done.stderr[-2000:])
    return float(figures["startup_ns"]), float(figures["vmid_startup_ns"])


@pytest.mark.parametrize("current, vmid, expected", [
    # 10% over at 200 ns, back inside 2% at 288.9 ns; vmid rises monotonically and is inside 2% from 148.9 ns
    ("0 0 200n 22u 300n 20.2u 3u 20u", "0 0 100n 0.5 150n 0.59 3u 0.6", (288.9, 148.9)),
    # the case whose upper crossing used to be missing: inside 2% from 250 ns, never above the final value
    ("0 0 250n 19.6u 3u 20u", "0 0 400n 0.588 3u 0.6", (250, 400)),
])
def test_start(tmp_path, current, vmid, expected):
    current_ns, vmid_ns = startup_ns(tmp_path, current, vmid)
    assert current_ns == pytest.approx(expected[0], abs=1.5)
    assert vmid_ns == pytest.approx(expected[1], abs=1.5)


def test_no_start(tmp_path):
    current_ns, vmid_ns = startup_ns(tmp_path, "0 0 3u 0.1u", "0 0 3u 0.01")
    assert current_ns == pytest.approx(1e9)
    assert vmid_ns == pytest.approx(1e9)
