"""Reads the run that benches/carry.sp wrote and prints its figures."""

import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from nevtrim.carry import changes, steps, worst  # noqa: E402

NAMES = ["vdd", "trim", "code4", "code3", "code2", "code1", "code0", "done"]

# the codes that the deck's three calibrations step through, the launches to 16 included
EXPECTED = [16, 17, 16, *range(15, 6, -1), 8, 16, *range(17, 25), 23, 22, 23, 16, 17, 16, 15, 16]
FIGURES = (("glitch_lsb", ".4f"), ("peak_mv", ".3f"), ("half_ns", ".2f"), ("settle_ns", ".2f"))


def main():
    table = numpy.loadtxt(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "carry_run.txt", ndmin=2)
    if table.shape[1] != 2 * len(NAMES):
        sys.exit(f"carry_run.txt has {table.shape[1]} columns, not time and value for {len(NAMES)} vectors")
    # a time point can repeat at a breakpoint: keep its last
    keep = numpy.concatenate((numpy.diff(table[:, 0]) != 0, [True]))
    time = table[keep, 0]
    wave = {name: table[keep, 2 * k + 1] for k, name in enumerate(NAMES)}
    vdd = float(numpy.median(wave["vdd"]))

    found = changes(time, wave["trim"], [wave[f"code{bit}"] for bit in range(4, -1, -1)], vdd)
    codes = [found[0].old] + [change.new for change in found]
    if codes != EXPECTED:
        sys.exit(f"the logic stepped through {codes}, not {EXPECTED}")

    for change in found:
        print(
            f"change {change.old:2d} -> {change.new:2d} at {change.start * 1e9:8.2f} ns: "
            f"glitch {change.glitch_lsb:.3f} LSB, peak {change.peak_mv:.2f} mV, "
            f"0.5 LSB {change.half_ns:.2f} ns, 0.1 LSB {change.settle_ns:.2f} ns"
        )

    # one-code steps, then the launches' jumps to mid-code
    one_code = steps(found)
    launches = [change for change in found if change not in one_code]
    for prefix, group in (("", one_code), ("launch_", launches)):
        for figure, fmt in FIGURES:
            change = worst(group, figure)
            print(f"worst {prefix}{figure}: change {change.old} -> {change.new} at {change.start * 1e9:.2f} ns")
            print(f"{prefix}{figure} = {getattr(change, figure):{fmt}}")
    print(f"steps = {len(one_code)}")


if __name__ == "__main__":
    main()
