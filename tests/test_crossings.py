import math
from pathlib import Path

import pytest

from measure.crossings import broken, judge, read_figures, read_log, read_rows, worst

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIMITS = [ROOT / "signoff" / "pll.limits.toml", ROOT / "signoff" / "pll.toml"]


def row(minimum=None, maximum=None, corners=None, figure="x"):
    return {"name": "r", "figure": figure, "min": minimum, "max": maximum, "unit": "", "stretch": False,
            "corners": corners}


def by_figure(results):
    return {result["figure"]: result for result in results}


def test_pfd_log_against_the_project_rows():
    figures = read_figures(read_log(CASES / "crossings_pfd.log"))
    results = by_figure(judge(read_rows(LIMITS, "pfd"), figures, "slow_cold"))
    assert results["reset_pulse_up_ps"]["value"] == pytest.approx(503.3)
    assert results["reset_pulse_up_ps"]["status"] == "miss"
    assert results["reset_pulse_dn_ps"]["value"] == pytest.approx(456.74)
    assert results["reset_pulse_dn_ps"]["status"] == "pass"
    assert results["phase_ok_lead_threshold_ps"]["status"] == "miss"
    assert results["phase_ok_lag_threshold_ps"]["status"] == "miss"
    assert results["phase_ok_lead_300ps"]["status"] == "pass"
    assert results["measures_failed"]["status"] == "miss"
    assert not broken(results.values())


def test_ngspice_print_lines_are_read_too():
    figures = read_figures(read_log(CASES / "crossings_pfd.log"))
    assert figures["level"] == pytest.approx([1.14, 1.884211e-08])
    assert figures["up0"] == pytest.approx([5.033e-10])
    assert "vctrl" not in figures and "note" not in figures


def test_pump_rows_of_the_project():
    rows = {item["figure"]: item for item in read_rows(LIMITS, "pump")}
    assert rows["static_phase_error_ps"]["max"] == 100
    assert "lag_ns" not in rows


def test_compensator_rows_of_the_project():
    rows = {item["figure"]: item for item in read_rows(LIMITS, "compensator")}
    assert rows["lag_ns"]["max"] == 3 and rows["lag_ns"]["min"] is None


@pytest.mark.parametrize("values", [[1.2, 1.5], [1.5, 1.2]])
def test_worst_of_a_maximum(values):
    assert worst(row(maximum=2), values) == 1.5


@pytest.mark.parametrize("values", [[1.2, 1.5], [1.5, 1.2]])
def test_worst_of_a_minimum(values):
    assert worst(row(minimum=1), values) == 1.2


@pytest.mark.parametrize("values", [[255.0, 480.0], [480.0, 255.0]])
def test_worst_of_a_window_is_the_nearer_edge(values):
    assert worst(row(minimum=250, maximum=500), values) == 255.0


@pytest.mark.parametrize("values", [[510.0, 245.0], [245.0, 510.0]])
def test_worst_of_a_window_is_the_furthest_out(values):
    assert worst(row(minimum=250, maximum=500), values) == 510.0


def test_a_value_on_the_limit_passes_and_one_past_it_misses():
    assert judge([row(maximum=3)], {"x": [3.0]}, "slow_cold")[0]["status"] == "pass"
    assert judge([row(maximum=3)], {"x": [3.01]}, "slow_cold")[0]["status"] == "miss"
    assert judge([row(minimum=20)], {"x": [19.0]}, "slow_cold")[0]["status"] == "miss"


def test_a_repeated_figure_is_judged_by_its_worst():
    result = judge([row(maximum=0)], {"x": [0.0, 2.0, 0.0]}, "ff_wcs")[0]
    assert result["status"] == "miss" and result["value"] == 2.0


def test_missing_figure_is_broken():
    results = judge([row(maximum=3, figure="lag_ns")], read_figures("tau_f_ns = 2.1\n"), "fast_hot")
    assert results[0]["status"] == "missing" and broken(results)


@pytest.mark.parametrize("line", ["lag_ns = $&x", "lag_ns = nan", "lag_ns = ", "lag_ns = 1.2 ns"])
def test_garbled_figure_is_broken(line):
    figures = read_figures(line + "\n")
    assert math.isnan(figures["lag_ns"][0])
    results = judge([row(maximum=3, figure="lag_ns")], figures, "fast_hot")
    assert results[0]["status"] == "garbled" and broken(results)
    with pytest.raises(ValueError):
        worst(row(maximum=3), figures["lag_ns"])


def test_row_of_other_corners_is_left_out():
    assert judge([row(maximum=1, corners=["tt"])], {"x": [5.0]}, "slow_cold") == []


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_log(tmp_path / "run.log")


def test_bench_without_rows_fails():
    with pytest.raises(ValueError, match="no row"):
        read_rows(LIMITS, "nobench")


def test_row_without_limit_fails(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text('[[spec]]\nname = "lag"\nfigure = "compensator.lag_ns"\n')
    with pytest.raises(ValueError, match="no limit"):
        read_rows([path], "compensator")
