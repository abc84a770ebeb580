"""Writes the results and CPU tables of README.md and the figures of doc/datasheet.md from a CI run.

    python3 doc/results.py CLONE "CI run of 2026-12-21 on commit 0123abc"

CLONE is the folder in which .ci/run ran: its build/signoff/nevtrim/spec/table.md and
build/signoff/comparator/spec/table.md give the rows of the whole circuit and of the drawn
comparator alone, their run folders the CPU time of each bench, and build/ci_times.txt (written
by .ci/run) the whole run's wall time and CPU time.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from nevtrim.report import bench_seconds, read_table, replace_block  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


def results(rows, run, config="nevtrim"):
    lines = [f"Figures of {run}, from `signoff run signoff/{config}.toml`. \"Worst\" is the worst value "
             "over the corners and samples of the row, at the corner named.", "",
             "| row | limit | worst | unit | where | status |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in (
            row["Row"], row["Limit"], row["Worst"], row["Unit"], row["Where"], row["Status"])) + " |")
    return "\n".join(lines)


def cpu(benches, times, run):
    wall, core = times
    lines = [f"CPU time of each bench in {run}: the wall time of each single-threaded ngspice run, "
             f"summed over the bench's runs. The whole `.ci/run` took {wall / 60:.1f} minutes and "
             f"{core / 60:.0f} core-minutes (user and system time of all its processes).", "",
             "| bench | runs | core-minutes | mean run (s) | longest run (s) |", "|---|---|---|---|---|"]
    for name, (runs, total, longest) in sorted(benches.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {name} | {runs} | {total / 60:.1f} | {total / runs:.0f} | {longest:.0f} |")
    return "\n".join(lines)


def ci_times(path):
    words = dict(line.split("=", 1) for line in path.read_text().split() if "=" in line)
    if "wall_s" not in words or "cpu_s" not in words:
        raise ValueError(f"{path} gives no wall_s and cpu_s")
    return float(words["wall_s"]), float(words["cpu_s"])


def main():
    clone, run = pathlib.Path(sys.argv[1]), sys.argv[2]
    out = clone / "build/signoff/nevtrim"
    alone = clone / "build/signoff/comparator"
    rows = read_table((out / "spec/table.md").read_text())
    comparator_rows = read_table((alone / "spec/table.md").read_text())
    benches = bench_seconds(out / "spec")
    for name, figures in bench_seconds(alone / "spec").items():
        benches[f"{name} (comparator alone)"] = figures
    times = ci_times(clone / "build/ci_times.txt")
    readme = ROOT / "README.md"
    text = replace_block(readme.read_text(), "results", results(rows, run))
    text = replace_block(text, "comparator", results(comparator_rows, run, "comparator"))
    readme.write_text(replace_block(text, "cpu", cpu(benches, times, run)))
    sheet = ROOT / "doc/datasheet.md"
    text = replace_block(sheet.read_text(), "figures", results(rows, run))
    sheet.write_text(replace_block(text, "comparator", results(comparator_rows, run, "comparator")))


if __name__ == "__main__":
    main()
