import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# the loop deck's eprvcd format, one reference cycle and a release of rst_n
VCD = """$timescale 1 fs $end
$var wire 1 ! d_wdata7 $end
$var wire 1 " d_wdata6 $end
$var wire 1 # d_wdata5 $end
$var wire 1 $ d_wdata4 $end
$var wire 1 % d_wdata3 $end
$var wire 1 & d_wdata2 $end
$var wire 1 ' d_wdata1 $end
$var wire 1 ( d_wdata0 $end
$var wire 1 ) d_addr $end
$var wire 1 * d_wr_en $end
$var wire 1 + d_rst_n $end
$var wire 1 , d_phase_ok $end
$var wire 1 - d_div $end
$var wire 1 . d_ref $end
$var wire 1 / d_lock $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
0%
0&
0'
0(
0)
0*
0+
0,
0-
0.
0/
$end
#395000
1.
#5395000
0.
1-
#10395000
1.
1+
#12000000
1/
"""
sys.path.insert(0, str(ROOT / "bench"))
import logic_replay  # noqa: E402


def test_changes_in_order_with_their_times():
    changes = logic_replay.read_vcd(VCD)
    later = [change for change in changes if change[0] > 0]
    assert later == [(395000, "d_ref", "1"), (5395000, "d_ref", "0"), (5395000, "d_div", "1"),
                     (10395000, "d_ref", "1"), (10395000, "d_rst_n", "1"), (12000000, "d_lock", "1")]


def test_stimulus_waits_between_changes_and_drives_inputs_only():
    changes = logic_replay.read_vcd(VCD)
    lines = logic_replay.stimulus([change for change in changes if change[0] > 0]).splitlines()
    assert lines == ["#395000;", "clk_ref = 1'b1;", "#5000000;", "clk_ref = 1'b0;", "clk_div = 1'b1;",
                     "#5000000;", "clk_ref = 1'b1;", "rst_n = 1'b1;"]


@pytest.mark.parametrize("old, new", [("#5395000", "#5.4e6"), ("1-", "1?"), ("$enddefinitions $end", ""),
                                      ("$var wire 1 . d_ref $end", "$var wire 8 . d_ref $end")])
def test_garbled_vcd_refused(old, new):
    text = VCD
    assert old in text
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.read_vcd(text.replace(old, new))


def test_vcd_without_an_input_refused():
    text = VCD.replace("d_phase_ok", "d_other")
    with pytest.raises(logic_replay.ReplayError, match="d_phase_ok"):
        logic_replay.read_vcd(text)
