"""Writes the datasheet's table of decision margin against step size and doc/margin_steps.png from
the output of `make steps`.

    python3 doc/steps.py build/steps "steps run of 2026-12-21 on commit 0123abc"

Each run folder (spec/decision/CORNER_step_mv_S) is one decision run of the nominal sample; its log
prints wrong, min_change_mv and margin_mv (the least held difference rd_a - rd_b signed toward the
right decision). A folder whose log lacks one of them fails.
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from nevtrim.report import log_figure, table_and_plot  # noqa: E402

FIGURES = ["wrong", "min_change_mv", "margin_mv"]


def runs(folder):
    """{corner: {step_mv: figures}} of every decision run folder."""
    found = {}
    for case in sorted((folder / "spec" / "decision").glob("*")):
        match = re.fullmatch(r"(\w+?)_step_mv_([0-9.]+)", case.name)
        if not match:
            raise ValueError(f"run folder {case.name} names no corner and step")
        log = (case / "run.log").read_text()
        figures = {name: log_figure(log, name) for name in FIGURES}
        if any(value is None for value in figures.values()):
            raise ValueError(f"{case}: a figure is missing from run.log")
        found.setdefault(match.group(1), {})[float(match.group(2))] = figures
    if not found:
        raise ValueError(f"no decision run in {folder}")
    return found


def table(found, run):
    steps = sorted({step for corner in found.values() for step in corner})
    lines = [f"Written by doc/steps.py from the {run} (`make steps`): the decision bench's nominal "
             "sample at each step size, the least held difference signed toward the right decision "
             "(mV) and, in brackets, the wrong decisions of eight.", "",
             "| corner | " + " | ".join(f"{step:g} mV" for step in steps) + " |",
             "|---|" + "---|" * len(steps)]
    for corner, results in sorted(found.items()):
        cells = []
        for step in steps:
            figures = results.get(step)
            cells.append("not run" if figures is None else f"{figures['margin_mv']:.2f} ({figures['wrong']:g})")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def plot(found, target, run):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, results in sorted(found.items()):
        steps = sorted(results)
        axis.plot(steps, [results[step]["margin_mv"] for step in steps], marker="o", label=corner)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("change of |F-T| at the channel input (mV)")
    axis.set_ylabel("least held margin (mV)")
    axis.legend(fontsize=8)
    axis.set_title(f"decision margin, nominal sample\n{run} (made by doc/steps.py)", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def main():
    table_and_plot(sys.argv, "usage: steps.py STEPS_FOLDER 'RUN'", "steps", "margin_steps.png", runs, table, plot)


if __name__ == "__main__":
    main()
