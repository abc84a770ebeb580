"""Writes the threshold comparison of doc/failures.md from a CI run: per mismatch sample at tt, the
read path's threshold from the decision bench's cases near +-100 mV and comp_offset's whole
threshold.

    python3 doc/threshold.py CLONE "CI run of 2026-12-21 on commit 0123abc"

CLONE is the folder in which .ci/run ran; the decision runs at step_mv = 6 and the comp_offset
runs of each sample at tt are read from build/signoff/nevtrim/spec/.
"""

import pathlib
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from nevtrim.report import replace_block  # noqa: E402
from nevtrim.threshold import comp_offset_mv, decision_threshold_mv  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
STEP_MV = 6


def table(spec, run):
    rows, paths, wholes = [], [], []
    decision = sorted((spec / "decision").glob("tt_step_mv_6_sample_*"),
                      key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not decision:
        raise ValueError(f"{spec / 'decision'} holds no decision run at tt and step_mv = 6")
    for folder in decision:
        sample = folder.name.rsplit("_", 1)[1]
        offset = spec / "comp_offset" / f"tt_sample_{sample}" / "run.log"
        path = decision_threshold_mv((folder / "run.log").read_text(), STEP_MV)
        whole = comp_offset_mv(offset.read_text())
        paths.append(path)
        wholes.append(whole)
        rows.append(f"| {sample} | {path:+.2f} | {whole:+.3f} | {whole - path:+.2f} |")
    differences = [whole - path for path, whole in zip(paths, wholes)]
    lines = [f"Written by doc/threshold.py from the {run}, tt, {len(rows)} mismatch samples. "
             "Read path: theta from the decision bench's held differences in the cases near "
             "+-100 mV (6 mV steps). Whole: comp_offset's threshold (0.125 mV resolution), which "
             "adds the decision comparator's own residual offset.", "",
             "| | read path (mV) | whole (mV) | whole - read path (mV) |", "|---|---|---|---|"]
    for name, values in (("mean", (paths, wholes, differences)),
                         ("sigma", (paths, wholes, differences))):
        pick = statistics.mean if name == "mean" else statistics.stdev
        lines.append(f"| {name} | " + " | ".join(f"{pick(v):+.2f}" for v in values) + " |")
    return "\n".join(lines + ["", "| sample | read path (mV) | whole (mV) | difference (mV) |",
                              "|---|---|---|---|"] + rows)


def main():
    clone, run = pathlib.Path(sys.argv[1]), sys.argv[2]
    doc = ROOT / "doc/failures.md"
    doc.write_text(replace_block(doc.read_text(), "threshold",
                                 table(clone / "build/signoff/nevtrim/spec", run)))


if __name__ == "__main__":
    main()
