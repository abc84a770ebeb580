"""Draws doc/calibration_tt.png from a search bench run folder (its search_run.txt).

    python3 doc/plots.py build/signoff/nevtrim/spec/search/tt_offset_mv_37 doc/calibration_tt.png "CI run of ..."

The code is read only where every bit is settled (outside 10% to 90% of the supply), so that bits
that change a few ps apart draw no false code.
"""

import pathlib
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NAMES = ["vdd", "idd", "done", "code4", "code3", "code2", "code1", "code0", "f", "t", "vop", "rd_b", "rd_a"]


def settled_code(wave, vdd):
    """(mask, code): the code where every bit is settled, and where it is."""
    bits = [wave[f"code{bit}"] for bit in range(5)]
    mask = numpy.all([(bit < 0.1 * vdd) | (bit > 0.9 * vdd) for bit in bits], axis=0)
    code = sum((bits[bit] > vdd / 2) * 2 ** bit for bit in range(5))
    return mask, code


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plots.py SEARCH_RUN_FOLDER TARGET.png 'RUN'")
    folder, target, run = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3]
    table = numpy.loadtxt(folder / "search_run.txt")
    time = table[:, 0] * 1e6
    wave = {name: table[:, 2 * k + 1] for k, name in enumerate(NAMES)}
    vdd = numpy.median(wave["vdd"])
    mask, code = settled_code(wave, vdd)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=100)
    top.step(time[mask], code[mask], where="post")
    top.set_ylabel("code")
    bottom.plot(time, (wave["f"] - wave["t"]) * 1e3)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("F - T (mV)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"calibration, {folder.name}, extracted comparator\n{run} (made by doc/plots.py)", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
