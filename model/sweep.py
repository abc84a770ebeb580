"""model_sweep: the model over the whole offset range at one corner and supply, outside CI.

The parameters come from the model's block runs at the corner (model/blocks.py). Offsets run from
-140 to +140 mV in steps of 0.5 mV, each with five draws of the decision noise (fixed seeds).

Figures:
  yield_pct        start-ups within 1 LSB of the best code, offsets within +-120 mV
  range_yield_pct  the same over the whole sweep, +-140 mV
  worst_error      largest code error of any start-up
  decisions_max    most decisions of any start-up
  calibration_us   the longest calibration: the sign frame and each decision take 400 ns
  decisions_mean   decisions of a start-up on average

model_sweep.txt in the run folder holds offset (mV), code error, residual (LSB) and decisions of
every start-up, for doc/model_plots.py.
"""

import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model.blocks import BlockError, Runner, measure  # noqa: E402
from model.loop import startups  # noqa: E402

FRAME_US = 0.4
DRAWS = 5
SEED = 7


def sweep_offsets(span=0.14, step=0.0005, draws=DRAWS):
    count = int(round(2 * span / step)) + 1
    return numpy.repeat(numpy.linspace(-span, span, count), draws)


def summary(starts, rows):
    within = rows[:, 0] <= 1
    core = numpy.abs(starts) <= 0.12 + 1e-9
    return {
        "yield_pct": 100.0 * within[core].mean(),
        "range_yield_pct": 100.0 * within.mean(),
        "worst_error": int(rows[:, 0].max()),
        "decisions_max": int(rows[:, 2].max()),
        "calibration_us": FRAME_US * (1 + rows[:, 2].max()),
        "decisions_mean": float(rows[:, 2].mean()),
    }


def main():
    try:
        params, _ = measure(Runner.from_environment())
        starts = sweep_offsets()
        rows = startups(params, starts, SEED)
    except (BlockError, ValueError) as problem:
        sys.exit(f"model_sweep: {problem}")
    table = numpy.column_stack([1e3 * starts, rows])
    numpy.savetxt(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "model_sweep.txt", table, fmt="%.4f",
                  header="offset_mv code_error residual_lsb decisions")
    for name, value in summary(starts, rows).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
