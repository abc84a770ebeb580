"""Tests of the threshold estimates: a known answer, both orders, garbled and failed input."""

import pytest

from nevtrim.threshold import comp_offset_mv, decision_threshold_mv, threshold_mv


def test_known_threshold_and_gain():
    # G = 0.9, theta = -1 mV, s = 6 mV: worse holds 0.9 * 7, better 0.9 * 5
    assert threshold_mv(6.3, 4.5, 6) == pytest.approx(-1.0)


def test_swapped_cases_turn_the_sign():
    assert threshold_mv(4.5, 6.3, 6) == pytest.approx(1.0)


def test_step_scales_the_answer():
    # a factor of 2 in the step is a factor of 2 in theta for the same held differences
    assert threshold_mv(6.3, 4.5, 12) == pytest.approx(-2.0)


@pytest.mark.parametrize("worse, better, step", [(float("nan"), 4.5, 6), (6.3, 4.5, 0), (-5.0, 4.0, 6)])
def test_bad_values_refused(worse, better, step):
    with pytest.raises(ValueError):
        threshold_mv(worse, better, step)


def log_of(cases, extra=""):
    return extra + "".join(f"case{k}_mv = {value:.6e}\n" for k, value in enumerate(cases, 1))


def test_decision_log_mean_of_the_pairs_near_100():
    # pair (1, 2) gives -1 mV, pair (5, 6) gives +1 mV: the mean is 0
    log = log_of([6.3, 4.5, 5.0, 5.0, 4.5, 6.3, 5.0, 5.0])
    assert decision_threshold_mv(log, 6) == pytest.approx(0.0)
    log = log_of([6.3, 4.5, 5.0, 5.0, 6.3, 4.5, 5.0, 5.0])
    assert decision_threshold_mv(log, 6) == pytest.approx(-1.0)


def test_decision_log_missing_case_or_failed_run_refused():
    with pytest.raises(ValueError):
        decision_threshold_mv(log_of([6.3, 4.5, 5.0, 5.0, 4.5, 6.3, 5.0]), 6)
    with pytest.raises(ValueError):
        decision_threshold_mv(log_of([6.3] * 8, "doAnalyses: TRAN:  Timestep too small\n"), 6)


def test_comp_offset_log():
    assert comp_offset_mv("applied_err_uv = 2.3\noffset_mv = -1.125000e+00\n") == pytest.approx(-1.125)
    for bad in ("applied_err_uv = 2.3\n", "offset_mv = -1.1\noffset_mv = 0.2\n", "offset_mv = x1\n",
                "error: the decision does not change inside +-16 mV\nvr_step_mv = -0.2\n"):
        with pytest.raises(ValueError):
            comp_offset_mv(bad)
