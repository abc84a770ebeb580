import numpy
import pytest

from nevtrim.search import best_codes, code_error, code_from_pins, comparator_inputs, decisions, rising, time_mean


def test_best_code_follows_the_offset_both_ways():
    # 37 mV at 1.8 V: 4.6 steps of 8 mV down from 16
    assert best_codes(0.037, 1.8) == [11]
    assert best_codes(-0.037, 1.8) == [21]
    # 100 mV is 12.5 steps: a tie
    assert best_codes(0.100, 1.8) == [3, 4]
    # ratiometric: 7.2 mV steps at 1.62 V
    assert best_codes(0.037, 1.62) == [11]
    # out of range: the end code
    assert best_codes(0.2, 1.8) == [0]


def test_code_error_takes_the_nearer_of_tied_codes():
    assert code_error(3, 0.100, 1.8) == 0
    assert code_error(5, 0.100, 1.8) == 1
    assert code_error(12, 0.037, 1.8) == 1
    assert code_error(9, 0.037, 1.8) == 2


def test_code_from_pins_msb_first():
    assert code_from_pins([1.8, 0, 0, 0, 0], 1.8) == 16
    assert code_from_pins([0, 1.8, 0, 1.8, 1.8], 1.8) == 11
    with pytest.raises(ValueError):
        code_from_pins([0, 0.9, 0, 0, 0], 1.8)


def test_rising_edge_time():
    time = numpy.array([0, 1, 2, 3, 4], float)
    level = numpy.array([0, 0, 1, 1, 0], float)
    assert rising(time, level, 0.5) == pytest.approx(1.5)
    assert rising(time, level, 0.5, after=2) is None
    assert rising(time, level[::-1], 0.5) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        rising([0.0], [1.0], 0.5)


def test_decisions_count_frames_less_the_sign_frame():
    assert decisions(225e-9, 225e-9 + 9 * 400e-9) == 8
    with pytest.raises(ValueError):
        decisions(225e-9, 225e-9 + 3.5 * 400e-9)


def test_comparator_inputs_sample_each_edge():
    time = numpy.arange(0, 2e-6, 1e-9)
    vop = 0.6 + time * 2e3
    rd_b = 0.5 + time * 1e3       # 1 mV/us
    rd_a = 0.7 - time * 1e3
    values = comparator_inputs(time, vop, rd_b, rd_a, 0.0, 800e-9)
    assert len(values) == 8
    assert values[0] == pytest.approx(0.6 + 149e-9 * 2e3)
    assert values[1] == pytest.approx(0.6 + 199e-9 * 2e3)
    assert values[2] == pytest.approx(0.5 + 249e-9 * 1e3)
    assert values[3] == pytest.approx(0.7 - 349e-9 * 1e3)
    assert values[6] == pytest.approx(0.5 + 649e-9 * 1e3)
    with pytest.raises(ValueError):
        comparator_inputs(time, vop, rd_b, rd_a, 0.0, 0.0)


def test_time_mean_weighs_by_time_not_by_sample():
    # 1 for the first second, 3 for the next three; most samples sit in the first second
    time = numpy.array([0, 0.25, 0.5, 0.75, 0.999, 1.0, 4.0])
    value = numpy.array([1, 1, 1, 1, 1, 3, 3], float)
    assert time_mean(time, value, 0, 4) == pytest.approx((1 * 1 + 3 * 3) / 4, rel=1e-3)
    # a ramp: the mean of its middle half, spans cut between samples
    ramp = numpy.array([0, 10.0])
    assert time_mean(ramp, ramp, 2.5, 7.5) == pytest.approx(5.0)
    assert time_mean(ramp, -ramp, 0, 10) == pytest.approx(-5.0)


def test_time_mean_refuses_bad_records():
    with pytest.raises(ValueError):
        time_mean([0, 1, 1, 2], [0, 0, 0, 0], 0, 2)
    with pytest.raises(ValueError):
        time_mean([0, 1], [0, 0], 0.5, 1.5)
    with pytest.raises(ValueError):
        time_mean([0, 1], [0, 0], 0.8, 0.2)
