"""Writes the datasheet's model sweep table and doc/model_yield.png from the output of `make model-sweep`.

    python3 doc/model_plots.py build/model_sweep "model sweep of 2026-12-21 on commit 0123abc"

Each run folder of the model_sweep bench holds model_sweep.txt (offset, code error, residual and
decisions of every start-up) and the bench's figures in command.log. A folder without them fails.
"""

import pathlib
import re
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from nevtrim.report import log_figure, table_and_plot  # noqa: E402

FIGURES = ["yield_pct", "range_yield_pct", "worst_error", "decisions_max", "calibration_us"]


def runs(folder):
    """{(corner, vdd): (figures, table)} of every run folder of the model_sweep bench."""
    found = {}
    for case in sorted((folder / "spec" / "model_sweep").glob("*")):
        match = re.fullmatch(r"(\w+?)_vdd_([0-9.]+)", case.name)
        if not match:
            raise ValueError(f"run folder {case.name} names no corner and supply")
        log = (case / "command.log").read_text()
        figures = {name: log_figure(log, name) for name in FIGURES}
        if any(value is None for value in figures.values()):
            raise ValueError(f"{case}: a figure is missing from command.log")
        table = numpy.loadtxt(case / "model_sweep.txt", ndmin=2)
        if table.shape[1] != 4:
            raise ValueError(f"{case}: model_sweep.txt has {table.shape[1]} columns, not 4")
        found[(match.group(1), float(match.group(2)))] = (figures, table)
    if not found:
        raise ValueError(f"no model_sweep run in {folder}")
    return found


def table(found, run):
    lines = [f"Written by doc/model_plots.py from the {run} (`make model-sweep`). Offsets from -140 to "
             "+140 mV in 0.5 mV steps, five noise draws each; the model's parameters from its block "
             "runs at the corner and supply.", "",
             "| corner | supply (V) | within 1 LSB, +-120 mV (%) | within 1 LSB, +-140 mV (%) | "
             "largest code error | most decisions | longest calibration (us) |",
             "|---|---|---|---|---|---|---|"]
    for (corner, vdd), (figures, _) in sorted(found.items()):
        lines.append(f"| {corner} | {vdd:g} | {figures['yield_pct']:.2f} | {figures['range_yield_pct']:.2f} | "
                     f"{figures['worst_error']:g} | {figures['decisions_max']:g} | {figures['calibration_us']:.1f} |")
    return "\n".join(lines)


def plot(found, target, run):
    corners = sorted({corner for corner, _ in found})
    figure, axes = plt.subplots(2, len(corners), figsize=(3 * len(corners), 4), dpi=100, sharex=True,
                                squeeze=False)
    for column, corner in enumerate(corners):
        for (name, vdd), (_, data) in sorted(found.items()):
            if name != corner:
                continue
            offsets = numpy.unique(data[:, 0])
            within = [numpy.mean(data[data[:, 0] == offset, 1] <= 1) for offset in offsets]
            residual = [numpy.max(data[data[:, 0] == offset, 2]) for offset in offsets]
            axes[0, column].plot(offsets, numpy.array(within) * 100, label=f"{vdd:g} V")
            axes[1, column].plot(offsets, residual, label=f"{vdd:g} V")
        axes[0, column].set_title(corner, fontsize=9)
        axes[1, column].set_xlabel("sensor offset (mV)")
    axes[0, 0].set_ylabel("within 1 LSB (%)")
    axes[1, 0].set_ylabel("residual (LSB)")
    axes[0, 0].legend(fontsize=7)
    figure.suptitle(f"model start-ups, {run} (made by doc/model_plots.py)", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def main():
    table_and_plot(sys.argv, "usage: model_plots.py MODEL_SWEEP_FOLDER 'RUN'", "model_sweep", "model_yield.png", runs, table, plot)


if __name__ == "__main__":
    main()
