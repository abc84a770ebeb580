"""Figures of one calibration: final code against the best code, decisions, comparator inputs."""

import math

import numpy

FRAME = 400e-9
HALF = 50e-9
DAC_STEPS = 225  # one code step is VDD/225, 8 mV at 1.8 V
MID = 16


def rising(time, level, threshold, after=-math.inf):
    """Time of the first rise of `level` through `threshold` after `after`, or None."""
    time, level = numpy.asarray(time, float), numpy.asarray(level, float)
    if time.size < 2 or time.size != level.size:
        raise ValueError("a record needs two or more samples, one level each")
    for k in numpy.nonzero((level[:-1] <= threshold) & (level[1:] > threshold))[0]:
        t = time[k] + (threshold - level[k]) / (level[k + 1] - level[k]) * (time[k + 1] - time[k])
        if t > after:
            return float(t)
    return None


def code_from_pins(levels, vdd):
    """The code on five pins, most significant first; a pin between 0.2 and 0.8 VDD is an error."""
    code = 0
    for level in levels:
        if 0.2 * vdd < level < 0.8 * vdd:
            raise ValueError(f"a code pin at {level:.3f} V is neither 0 nor 1")
        code = 2 * code + (level >= 0.8 * vdd)
    return code


def best_codes(offset, vdd):
    """The codes of the ideal ratiometric dac that minimise |offset + tap - VDD/2|, both where tied."""
    error = [abs(offset + vdd * (code - MID) / DAC_STEPS) for code in range(32)]
    least = min(error)
    return [code for code in range(32) if error[code] - least < 1e-9 * vdd]


def code_error(final, offset, vdd):
    return min(abs(final - best) for best in best_codes(offset, vdd))


def decisions(launch, done):
    """Decision frames between launch and done, the sign frame not counted."""
    frames = (done - launch) / FRAME
    if abs(frames - round(frames)) > 0.05:
        raise ValueError(f"done came {frames:.3f} frames after launch, not at a frame boundary")
    return round(frames) - 1


def time_mean(time, value, start, end):
    """Mean of `value` over time from `start` to `end`, trapezoidal between the samples.

    The samples may be unevenly spaced, as a simulator's time points are.
    """
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if time.size < 2 or time.size != value.size or numpy.any(numpy.diff(time) <= 0):
        raise ValueError("a record needs two or more samples at increasing times, one value each")
    if not time[0] <= start < end <= time[-1]:
        raise ValueError(f"the span {start} to {end} is not inside the record")
    inside = (time > start) & (time < end)
    points = numpy.concatenate(([start], time[inside], [end]))
    levels = numpy.interp(points, time, value)
    return float(numpy.sum((levels[1:] + levels[:-1]) / 2 * numpy.diff(points)) / (end - start))


def comparator_inputs(time, vop, rd_b, rd_a, launch, done):
    """Each comparator's inputs at its auto-zero end and at its strobe, in every frame.

    Sign comparator: vop at the end of ph2 hi (auto-zero) and of ph2 lo (strobe).
    Decision comparator: rd_b at the end of ph3 hi (auto-zero), rd_a at the end of ph4 hi (strobe).
    Each is read 1 ns before its edge.
    """
    values = []
    frames = round((done - launch) / FRAME)
    for frame in range(frames):
        start = launch + frame * FRAME
        for wave, half in ((vop, 3), (vop, 4), (rd_b, 5), (rd_a, 7)):
            values.append(float(numpy.interp(start + half * HALF - 1e-9, time, wave)))
    if not values:
        raise ValueError("no frame between launch and done")
    return values
