import math
import os
import pathlib
import subprocess
import sys

import numpy
import pytest

from nevtrim.carry import changes, steps, worst

VDD = 1.8
LSB = VDD / 225
STEP = 0.01e-9
TAU = 4e-9
ROOT = pathlib.Path(__file__).resolve().parents[1]


def tap(code):
    return VDD * (0.5 + (code - 16) / 225)


def record(codes, length=300e-9, skew=None, pulses=()):
    """Code pins and trim for `codes`, one each `length`: trim settles exponentially with TAU.

    skew: seconds by which each pin (msb first) lags the change. pulses: (change, height in LSB,
    width) triangles added to trim just after a change.
    """
    skew = skew or [0.0] * 5
    time = numpy.arange(0, len(codes) * length, STEP)
    pins = [numpy.zeros_like(time) for _ in range(5)]
    trim = numpy.full_like(time, tap(codes[0]))
    for k, code in enumerate(codes):
        start = k * length
        for bit in range(5):
            late = start + (skew[bit] if k else 0.0)
            level = VDD * ((code >> (4 - bit)) & 1)
            pins[bit] = numpy.where(time >= late, level, pins[bit])
        if k:
            after = time >= start
            old = tap(codes[k - 1])
            trim = numpy.where(after, tap(code) + (old - tap(code)) * numpy.exp(-(time - start) / TAU), trim)
    for change, height, width in pulses:
        start = change * length
        shape = numpy.clip(1 - numpy.abs(time - start - width) / width, 0, None)
        trim = trim + height * LSB * shape
    return time, trim, pins


def test_settling_times_of_an_exponential_step():
    time, trim, pins = record([16, 17])
    [change] = changes(time, trim, pins, VDD)
    assert (change.old, change.new) == (16, 17)
    assert change.glitch_lsb == pytest.approx(0, abs=1e-6)
    assert change.peak_mv == pytest.approx(LSB * 1e3, rel=1e-3)
    assert change.half_ns == pytest.approx(TAU * math.log(2) * 1e9, rel=0.01)
    assert change.settle_ns == pytest.approx(TAU * math.log(10) * 1e9, rel=0.01)


def test_a_dip_against_a_rising_step_is_the_glitch():
    # 15 -> 16 with a 3 LSB dip below 15, 2 ns wide, starting 1 ns in
    time, trim, pins = record([15, 16], pulses=[(1, -3.0, 2e-9)])
    [change] = changes(time, trim, pins, VDD)
    dip = numpy.min(trim[time > 300e-9]) - tap(15)
    assert change.glitch_lsb == pytest.approx(-dip / LSB, rel=1e-3)
    assert 2.0 < change.glitch_lsb < 3.0
    assert change.peak_mv == pytest.approx((tap(16) - numpy.min(trim[time > 300e-9])) * 1e3, rel=1e-3)


def test_an_overshoot_past_the_new_code_is_the_glitch_either_way():
    up = changes(*record([15, 16], pulses=[(1, 4.0, 3e-9)]), VDD)[0]
    down = changes(*record([16, 15], pulses=[(1, -4.0, 3e-9)]), VDD)[0]
    assert up.glitch_lsb > 2.0
    assert down.glitch_lsb == pytest.approx(up.glitch_lsb, rel=0.01)
    # the glitch lengthens the time outside 0.5 LSB
    plain = changes(*record([15, 16]), VDD)[0]
    assert up.half_ns > plain.half_ns + 2


def test_skewed_pins_make_one_change_between_the_settled_codes():
    # 16 -> 15: the msb falls first, the low bits 1 to 2 ns later
    time, trim, pins = record([16, 15], skew=[0.0, 1e-9, 1.2e-9, 1.5e-9, 2e-9])
    [change] = changes(time, trim, pins, VDD)
    assert (change.old, change.new) == (16, 15)
    assert change.start == pytest.approx(300e-9, abs=2 * STEP)


def test_worst_picks_the_larger_in_either_order():
    first = record([16, 15, 16], pulses=[(1, -2.0, 2e-9), (2, 1.0, 2e-9)])
    second = record([16, 15, 16], pulses=[(1, -1.0, 2e-9), (2, 2.0, 2e-9)])
    a = worst(changes(*first, VDD), "glitch_lsb")
    b = worst(changes(*second, VDD), "glitch_lsb")
    assert (a.old, a.new) == (16, 15)
    assert (b.old, b.new) == (15, 16)
    assert a.glitch_lsb == pytest.approx(b.glitch_lsb, rel=0.01)


def test_steps_leave_out_the_launch_jump():
    found = changes(*record([23, 24, 16, 17]), VDD)
    assert [(c.old, c.new) for c in steps(found)] == [(23, 24), (16, 17)]


def test_garbled_records_fail():
    time, trim, pins = record([16, 17])
    with pytest.raises(ValueError):
        changes(time, trim, pins[:4], VDD)
    with pytest.raises(ValueError):
        changes(time[::-1], trim, pins, VDD)
    broken = trim.copy()
    broken[100] = numpy.nan
    with pytest.raises(ValueError):
        changes(time, broken, pins, VDD)
    # a pin left at mid-level
    stuck = [pin.copy() for pin in pins]
    stuck[4][time > 290e-9] = VDD / 2 + 0.01
    with pytest.raises(ValueError):
        changes(time, trim, stuck, VDD)
    # no change at all
    flat = [numpy.zeros_like(time)] * 5
    with pytest.raises(ValueError):
        changes(time, trim, flat, VDD)
    # two changes 30 ns apart leave no settled value
    close, close_trim, close_pins = record([16, 17, 18], length=30e-9)
    with pytest.raises(ValueError):
        changes(close, close_trim, close_pins, VDD)
    # trim still moving at the record's end
    drifting = trim + numpy.where(time > 590e-9, (time - 590e-9) * 1e6, 0)
    with pytest.raises(ValueError):
        changes(time, drifting, pins, VDD)


def test_bench_script_refuses_an_unexpected_sequence(tmp_path):
    time, trim, pins = record([16, 17, 16])
    columns = [numpy.full_like(time, VDD), trim, *pins, numpy.zeros_like(time)]
    table = numpy.column_stack([value for column in columns for value in (time, column)])
    numpy.savetxt(tmp_path / "carry_run.txt", table)
    run = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "carry_check.py")],
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True,
        text=True,
    )
    assert run.returncode != 0
    assert "not [16, 17, 16, 15" in run.stderr
    numpy.savetxt(tmp_path / "carry_run.txt", table[:, :6])
    run = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "carry_check.py")],
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True,
        text=True,
    )
    assert run.returncode != 0
    assert "columns" in run.stderr
