import numpy as np
import pytest

from measure.phase import lock_verdict, pfd_errors

T = 10e-9
REF = 3e-9 + T * np.arange(200)


def settling(final, start=1e-9, tau=10):
    errors = final + (start - final) * np.exp(-np.arange(REF.size) / tau)
    return REF + errors


@pytest.mark.parametrize("offset", [0.2e-9, -0.3e-9, 0.4 * T, -0.45 * T])
def test_pfd_error_sign(offset):
    times, errors = pfd_errors(REF, REF + offset)
    np.testing.assert_array_equal(times, REF)
    np.testing.assert_allclose(errors, offset, atol=1e-18)


@pytest.mark.parametrize("ref, div, message", [
    (REF, [], "no divided-clock edges"),
    ([], REF, "no reference edges"),
    (REF, REF[::-1], "increasing"),
    (REF, np.append(REF[:-1], np.inf), "NaN or infinity"),
    (REF.reshape(20, 10), REF, "1-D"),
])
def test_pfd_bad_input_fails(ref, div, message):
    with pytest.raises(ValueError, match=message):
        pfd_errors(ref, div)


def test_pfd_pairs_the_nearest_edge():
    _, errors = pfd_errors(REF, REF + 0.6 * T)
    np.testing.assert_allclose(errors[1:], -0.4 * T, atol=1e-18)
    assert errors[0] == pytest.approx(0.6 * T)


@pytest.mark.parametrize("final", [30e-12, -30e-12])
def test_settling_loop_locks(final):
    verdict = lock_verdict(REF, settling(final))
    assert verdict["locked"] == 1
    assert verdict["slips"] == 0
    assert verdict["static_phase_error"] == pytest.approx(final, abs=1e-15)

    # the error enters the 50 ps band at cycle ceil(10 ln((1 ns - final) / 50 ps))
    cycle = int(np.ceil(10 * np.log((1e-9 - final) / 50e-12)))
    assert verdict["settle_time"] == pytest.approx(REF[cycle])


def test_drifting_phase_is_not_locked():
    div = REF + 1e-12 * np.arange(REF.size) * 10
    verdict = lock_verdict(REF, div, t_start=REF[0] - T / 2, t_stop=REF[-1] + T)
    assert verdict["locked"] == 0
    assert verdict["slips"] == 0
    assert verdict["cycles"] == REF.size
    assert verdict["static_phase_error"] == pytest.approx(1.895e-9, rel=1e-9)


def test_too_few_cycles_is_not_locked():
    verdict = lock_verdict(REF[:15], REF[:15] + 20e-12, t_start=REF[0] - T / 2, t_stop=REF[15])
    assert verdict["cycles"] == 15
    assert verdict["locked"] == 0
    assert verdict["static_phase_error"] == pytest.approx(20e-12)


@pytest.mark.parametrize("ratio, slips", [(1.01, 2), (0.99, 2), (1.03, 6), (0.97, 6)])
def test_frequency_offset_slips(ratio, slips):
    div = 3e-9 + T * ratio * np.arange(int(REF.size / ratio) + 1)
    verdict = lock_verdict(REF, div)
    assert verdict["slips"] == slips
    assert verdict["locked"] == 0


@pytest.mark.parametrize("ratio, lost", [(1.6, 74.6), (0.625, 119.4)])
def test_far_frequency_counts_every_lost_cycle(ratio, lost):
    div = 3e-9 + T * ratio * np.arange(int(REF.size / ratio) + 1)
    assert lock_verdict(REF, div)["slips"] == pytest.approx(lost, abs=1)


@pytest.mark.parametrize("step, slips", [(0.65 * T, 1), (-0.65 * T, 1), (0.4 * T, 0), (-0.4 * T, 0)])
def test_phase_step_without_a_missing_edge(step, slips):
    offset = np.where(np.arange(REF.size) < 100, -step / 2, step / 2)
    verdict = lock_verdict(REF, REF + offset)
    assert verdict["slips"] == slips
    assert verdict["locked"] == 1
    assert verdict["settle_time"] == pytest.approx(REF[100])


def test_extra_divided_edge_in_the_hold_window_unlocks():
    div = np.sort(np.append(settling(20e-12), REF[190] + 0.3 * T))
    verdict = lock_verdict(REF, div)
    assert verdict["slips"] == 1
    assert verdict["locked"] == 0


def test_missing_divided_edge_before_the_hold_window():
    div = np.delete(settling(20e-12), 100)
    verdict = lock_verdict(REF, div)
    assert verdict["slips"] == 1
    assert verdict["locked"] == 1
    assert verdict["settle_time"] == pytest.approx(REF[101])


def test_whole_windows_only_by_default():
    verdict = lock_verdict(REF, REF + 20e-12)
    assert verdict["cycles"] == REF.size - 2
    np.testing.assert_array_equal(verdict["times"], REF[1:-1])
    verdict = lock_verdict(REF, REF + 20e-12, t_start=REF[0] - T / 2, t_stop=REF[-1] + T)
    assert verdict["cycles"] == REF.size


def test_lagging_edge_past_the_end_is_not_a_slip():
    div = REF[:-1] + 0.3 * T
    verdict = lock_verdict(REF, div, tolerance=50e-12, t_stop=REF[-1] + 0.2 * T)
    assert verdict["locked"] == 1 and verdict["slips"] == 0
    assert verdict["cycles"] == REF.size - 2
    verdict = lock_verdict(REF, div)
    assert verdict["locked"] == 1 and verdict["slips"] == 0


def test_stopped_divider_is_seen():
    div = settling(20e-12)[:-5]
    verdict = lock_verdict(REF, div, t_stop=REF[-1] + 0.4 * T)
    assert verdict["locked"] == 0
    assert verdict["slips"] >= 1
    assert verdict["settle_time"] == float("inf")


@pytest.mark.parametrize("ref, div, keywords, message", [
    (REF, [], {}, "no divided-clock edges"),
    ([], REF, {}, "no reference edges"),
    (REF[::-1], REF, {}, "increasing"),
    (REF, REF + np.nan, {}, "NaN"),
    (REF, REF, {"period": 20e-9}, "not the period"),
    (REF, REF, {"hold_cycles": 0}, "hold_cycles"),
    (REF, REF, {"tolerance": -1}, "positive"),
    (REF[:1], REF, {}, "two reference edges"),
    (REF, REF, {"t_start": REF[-1]}, "no whole reference cycle"),
])
def test_bad_input_fails(ref, div, keywords, message):
    with pytest.raises(ValueError, match=message):
        lock_verdict(ref, div, **keywords)
