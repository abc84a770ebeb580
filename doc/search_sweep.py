"""Writes the datasheet's search sweep table from the output of `make search-sweep`.

    python3 doc/search_sweep.py build/search_sweep "search sweep of 2026-12-22 on commit 0123abc"

Each run folder (spec/search/tt_offset_mv_X) is one calibration. Its post.log has the bench's
figures; its run.log has ngspice's own times (rusage: analysis time, which is CPU time, and
elapsed time since ngspice started) and a line for each transient operating point. A folder
without any of them fails.
"""

import pathlib
import re
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from nevtrim.report import log_figure, write_block  # noqa: E402

FIGURES = ["final_code", "code_error_lsb", "decisions", "final_error_mv"]
TIMES = {"cpu_s": "Total analysis time", "wall_s": "Total elapsed time"}


def run_times(text):
    """{cpu_s, wall_s, operating_points} from a run's ngspice log."""
    found = {}
    for key, words in TIMES.items():
        values = re.findall(rf"^{words} \(seconds\) = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise ValueError(f"'{words}' printed {len(values)} times, not once")
        found[key] = float(values[0])
    found["operating_points"] = len(re.findall(r"^Note: Transient op started", text, re.M))
    if not re.search(r"^Note: Transient op finished successfully", text, re.M):
        raise ValueError("no transient operating point finished")
    return found


def runs(folder):
    """{(corner, offset_mv): figures and times} of every search run folder."""
    found = {}
    for case in sorted((pathlib.Path(folder) / "spec" / "search").glob("*")):
        match = re.fullmatch(r"(\w+?)_offset_mv_(-?[0-9.]+)", case.name)
        if not match:
            raise ValueError(f"run folder {case.name} names no corner and offset")
        post = (case / "post.log").read_text()
        figures = {name: log_figure(post, name) for name in FIGURES}
        if any(value is None for value in figures.values()):
            raise ValueError(f"{case}: a figure is missing from post.log")
        figures.update(run_times((case / "run.log").read_text()))
        found[(match.group(1), float(match.group(2)))] = figures
    if not found:
        raise ValueError(f"no search run in {folder}")
    return found


def spread(found):
    """(median CPU, longest CPU, the offset of the longest) over the runs."""
    times = {key: figures["cpu_s"] for key, figures in found.items()}
    longest = max(times, key=times.get)
    return statistics.median(times.values()), times[longest], longest


def table(found, run):
    median, longest, where = spread(found)
    lines = [f"Written by doc/search_sweep.py from the {run} (`make search-sweep`): the search bench at "
             "each sensor offset, nominal sample. CPU is ngspice's analysis time and wall its elapsed "
             "time, each run on one thread, two at a time on a machine shared with other work; operating points counts ngspice's transient "
             f"operating points. Median CPU {median:.0f} s; the longest run, {longest:.0f} s at "
             f"{where[1]:+g} mV ({where[0]}), is {longest / median:.2f} times the median.", "",
             "| corner | offset (mV) | final code | code error | decisions | F - T at the end (mV) "
             "| operating points | CPU (s) | wall (s) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (corner, offset), figures in sorted(found.items()):
        sign = f"{offset:+g}" if offset else "0"
        lines.append(f"| {corner} | {sign} | {figures['final_code']:g} | {figures['code_error_lsb']:g} "
                     f"| {figures['decisions']:g} | {figures['final_error_mv']:.2f} | {figures['operating_points']} "
                     f"| {figures['cpu_s']:.0f} | {figures['wall_s']:.0f} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: search_sweep.py SWEEP_FOLDER 'RUN'")
    found = runs(pathlib.Path(sys.argv[1]))
    write_block(pathlib.Path(__file__).resolve().parent / "datasheet.md", "search_sweep", table(found, sys.argv[2]))
    median, longest, where = spread(found)
    print(f"median CPU {median:.1f} s, longest {longest:.1f} s at {where[1]:+g} mV ({longest / median:.2f} x median)")


if __name__ == "__main__":
    main()
