"""model: the trim loop's model at one corner, from its block runs, over 1000 start-ups.

Figures:
  yield_pct       start-ups whose final code is within 1 LSB of the code that minimises |F-T|, of
                  1000 with sensor offsets uniform over +-120 mV (fixed seed)
  residual_lsb    largest |F-T| left after a start-up, in LSB, over offsets inside the dac's range
  decisions_max   most decisions any start-up took
  threshold_mv    where the decision turns, as a change of F-T from +11.1 mV, at the channel input
  sigma_n_uv      the decision's noise at the comparator input (an estimate from .noise and kT/C)
  v_os_mv         the decision comparator's residual threshold alone, inputs near vr
  gain_b, gain_a  read gains of Cb's and Ca's paths
  inl_lsb         largest deviation of a dac tap from the straight line through codes 0 and 31
"""

import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model.blocks import BlockError, Runner, measure  # noqa: E402
from model.loop import startups  # noqa: E402

STARTUPS = 1000
SPAN = 0.12
SEED = 20261221
NEAR_NULL = 0.0111


def offsets(count=STARTUPS, span=SPAN, seed=SEED):
    return numpy.random.default_rng(seed).uniform(-span, span, count)


def inside_range(params, offsets_):
    """Offsets that some code of the dac brings to within half an LSB of zero."""
    lsb = params.vdd / 225
    low = params.vdd / 2 - params.taps[-1] - lsb / 2
    high = params.vdd / 2 - params.taps[0] + lsb / 2
    return (offsets_ >= low) & (offsets_ <= high)


def inl(taps):
    line = numpy.linspace(taps[0], taps[-1], len(taps))
    return float(numpy.max(numpy.abs(taps - line)) / ((taps[-1] - taps[0]) / (len(taps) - 1)))


def report(params, figures):
    starts = offsets()
    rows = startups(params, starts, SEED + 1)
    inside = inside_range(params, starts)
    if not inside.any():
        raise BlockError("no offset lies inside the dac's range")
    within = rows[:, 0] <= 1
    print(f"yield_pct = {100.0 * within.mean():.2f}")
    print(f"residual_lsb = {rows[inside, 1].max():.4f}")
    print(f"decisions_max = {int(rows[:, 2].max())}")
    print(f"threshold_mv = {1e3 * params.threshold(NEAR_NULL):.4f}")
    print(f"sigma_n_uv = {1e6 * params.sigma_n:.1f}")
    print(f"v_os_mv = {1e3 * params.v_os:.4f}")
    print(f"gain_b = {params.gain_b:.5f}")
    print(f"gain_a = {params.gain_a:.5f}")
    print(f"inl_lsb = {inl(params.taps):.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    misses = numpy.flatnonzero(~within)
    for index in misses[:10]:
        print(f"miss: offset {1e3 * starts[index]:+.2f} mV, code error {int(rows[index, 0])}")


def main():
    try:
        params, figures = measure(Runner.from_environment())
        report(params, figures)
    except (BlockError, ValueError) as problem:
        sys.exit(f"model: {problem}")


if __name__ == "__main__":
    main()
