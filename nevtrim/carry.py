"""The trim dac's output at each code change: how far it strays and how long it takes to settle."""

import dataclasses

import numpy

from nevtrim.search import DAC_STEPS, code_from_pins

GROUP = 20e-9  # pin crossings this close to the first one belong to one change
SETTLED = 10e-9  # a settled value is the mean over this span before the next change
SHORTEST = 60e-9  # changes closer than this leave no settled value between them
# trim starts to move about 1 ns before the first pin crosses VDD/2: each change's span and the
# settled value before it end this much earlier
LEAD = 5e-9


@dataclasses.dataclass
class Change:
    start: float  # first code pin crossing
    old: int
    new: int
    glitch_lsb: float  # outside the span between the two settled values
    peak_mv: float  # largest distance from the new code's settled value
    half_ns: float  # to the last time more than 0.5 LSB from it
    settle_ns: float  # to the last time more than 0.1 LSB from it


def crossings(time, level, threshold):
    """Times at which `level` passes `threshold`, either way, interpolated between samples."""
    above = level > threshold
    found = []
    for k in numpy.nonzero(above[:-1] != above[1:])[0]:
        found.append(time[k] + (threshold - level[k]) / (level[k + 1] - level[k]) * (time[k + 1] - time[k]))
    return found


def group(times):
    """Starts of the changes: crossings within GROUP of a change's first crossing join it."""
    starts = []
    for t in sorted(times):
        if not starts or t - starts[-1] > GROUP:
            starts.append(t)
    return starts


def last_outside(time, deviation, band, start):
    """Time after `start` at which |deviation| last comes inside `band`, 0 if it never left it."""
    outside = numpy.nonzero(numpy.abs(deviation) > band)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= time.size:
        raise ValueError("trim is still outside the band at the end of the change")
    a, b = abs(deviation[k]), abs(deviation[k + 1])
    t = time[k] + (a - band) / (a - b) * (time[k + 1] - time[k])
    return float(t - start)


def mean_before(time, value, end):
    inside = (time >= end - SETTLED) & (time <= end)
    if numpy.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples in the {SETTLED * 1e9:g} ns before {end * 1e9:.1f} ns")
    return float(numpy.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def changes(time, trim, pins, vdd):
    """Every code change in a record: `pins` are the five code pin waveforms, most significant first."""
    time, trim = numpy.asarray(time, float), numpy.asarray(trim, float)
    pins = [numpy.asarray(pin, float) for pin in pins]
    if len(pins) != 5:
        raise ValueError("a code has five pins")
    if time.size < 2 or any(w.size != time.size for w in [trim, *pins]) or numpy.any(numpy.diff(time) <= 0):
        raise ValueError("a record needs two or more samples at increasing times, one value of each wave each")
    if not numpy.all(numpy.isfinite(trim)):
        raise ValueError("trim has a value that is not a number")
    lsb = vdd / DAC_STEPS

    starts = group([t for pin in pins for t in crossings(time, pin, vdd / 2)])
    if not starts:
        raise ValueError("the code never changed")
    ends = starts[1:] + [float(time[-1])]
    if starts[0] - time[0] < SETTLED + LEAD or min(b - a for a, b in zip(starts, ends)) < SHORTEST:
        raise ValueError(f"two code changes, or the record's start, less than {SHORTEST * 1e9:g} ns apart")

    found = []
    for start, end in zip(starts, ends):
        old = code_from_pins([numpy.interp(start - 1e-9, time, pin) for pin in pins], vdd)
        new = code_from_pins([numpy.interp(start + GROUP, time, pin) for pin in pins], vdd)
        before = mean_before(time, trim, start - LEAD)
        after = mean_before(time, trim, end - LEAD if end < time[-1] else end)
        span = (time >= start - LEAD) & (time <= (end - LEAD if end < time[-1] else end))
        window_time, window = time[span], trim[span]
        stray = max(0.0, window.max() - max(before, after), min(before, after) - window.min())
        deviation = window - after
        found.append(
            Change(
                start=float(start),
                old=old,
                new=new,
                glitch_lsb=stray / lsb,
                peak_mv=float(numpy.abs(deviation).max() * 1e3),
                half_ns=last_outside(window_time, deviation, 0.5 * lsb, start) * 1e9,
                settle_ns=last_outside(window_time, deviation, 0.1 * lsb, start) * 1e9,
            )
        )
    return found


def steps(found):
    """The one-code steps of a calibration, apart from the jumps to mid-code at a launch."""
    return [change for change in found if abs(change.new - change.old) == 1]


def worst(found, figure):
    """The change with the largest value of `figure`; the earliest of equal ones."""
    if not found:
        raise ValueError("no code change")
    return max(found, key=lambda change: (getattr(change, figure), -change.start))
