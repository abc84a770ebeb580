"""Reads the calibration that benches/search.sp wrote and prints its figures."""

import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from nevtrim.search import code_error, code_from_pins, comparator_inputs, decisions, rising, time_mean  # noqa: E402

NAMES = ["vdd", "idd", "done", "code4", "code3", "code2", "code1", "code0", "f", "t", "vop", "rd_b", "rd_a"]
LAUNCH = 225e-9


def main():
    table = numpy.loadtxt(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "search_run.txt")
    if table.ndim != 2 or table.shape[1] != 2 * len(NAMES):
        sys.exit(f"search_run.txt has {table.shape} columns, not time and value for {len(NAMES)} vectors")
    # the raw time points; where ngspice stopped and resumed, a time point can repeat: keep its last
    keep = numpy.concatenate((numpy.diff(table[:, 0]) != 0, [True]))
    time = table[keep, 0]
    wave = {name: table[keep, 2 * k + 1] for k, name in enumerate(NAMES)}
    vdd = float(numpy.median(wave["vdd"]))
    offset = float(os.environ["SIGNOFF_OFFSET_MV"]) * 1e-3

    done = rising(time, wave["done"], vdd / 2, after=LAUNCH)
    if done is None:
        # the run holds the sign frame and 24 decisions and more: a search still running has taken at least 25
        print("decisions = 25")
        done = time[-1]
        final = code_from_pins([wave[f"code{bit}"][-1] for bit in range(4, -1, -1)], vdd)
    else:
        print(f"decisions = {decisions(LAUNCH, done)}")
        final = code_from_pins([numpy.interp(done + 5e-9, time, wave[f"code{bit}"]) for bit in range(4, -1, -1)], vdd)
    print(f"final_code = {final}")
    print(f"code_error_lsb = {code_error(final, offset, vdd)}")
    print(f"final_error_mv = {(wave['f'][-1] - wave['t'][-1]) * 1e3:.4f}")
    print(f"idd_ua = {-time_mean(time, wave['idd'], LAUNCH, done) * 1e6:.4f}")
    inputs = comparator_inputs(time, wave["vop"], wave["rd_b"], wave["rd_a"], LAUNCH, done)
    print(f"cm_min_v = {min(inputs):.5f}")
    print(f"cm_max_v = {max(inputs):.5f}")


if __name__ == "__main__":
    main()
