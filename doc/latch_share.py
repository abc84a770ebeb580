"""Writes the comparator's gain table of doc/datasheet.md from comp_gain runs over mismatch samples.

    python3 doc/latch_share.py build/mismatch/latch "mismatch run of 2026-12-22 on commit 0123abc"

Reads every comp_gain run folder under the given folder (spec/comp_gain/CORNER_sample_N) and
writes, for each corner: the samples, the mean gain of the OTA and of the preamp through the
output offset storage, their product (the gain ahead of the latch), the spread (sigma, n - 1) of
the latch's own trip, and the mean and spread of the latch's share of the threshold and of the
comparator's whole threshold.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from nevtrim.report import sample_logs, write_block  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURES = ("ota_gain", "preamp_gain", "latch_trip_mv", "latch_share_mv", "offset_mv")
ORDER = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_hot_low", "ff_cold_high",
         "ss_cold_passives_low", "ff_hot_passives_high")


def mean_sigma(values):
    """Mean and sigma (n - 1) of at least two values."""
    if len(values) < 2:
        raise ValueError("a spread needs two samples or more")
    mean = sum(values) / len(values)
    return mean, (sum((x - mean) ** 2 for x in values) / (len(values) - 1)) ** 0.5


def corner_figures(folder):
    """{corner: {figure: [value of each sample]}} over the comp_gain folders under `folder`; a
    sample that printed no value for a figure fails."""
    found = {}
    for bench in sorted(pathlib.Path(folder).glob("*/spec/comp_gain")):
        for figure in FIGURES:
            for corner, samples in sample_logs(bench, figure, ORDER).items():
                missing = [n for n, value in samples.items() if value is None]
                if missing:
                    raise ValueError(f"{bench}: {figure} missing in samples {missing} at {corner}")
                found.setdefault(corner, {}).setdefault(figure, []).extend(samples.values())
    if not found:
        raise ValueError(f"no comp_gain run under {folder}")
    return found


def table(folder, run):
    lines = [f"Written by doc/latch_share.py from the comp_gain runs of the {run}: the comparator "
             "alone, extracted, with ideal drives on the decision comparator's timing. Per corner "
             "over its mismatch samples: mean gains, the gain ahead of the latch (their product), "
             "the latch's own trip at its inputs (sigma), its share of the threshold at the "
             "comparator's input (trip over gain; mean and sigma) and the whole threshold "
             "(mean and sigma).", "",
             "| corner | samples | ota gain | preamp gain | gain ahead of the latch | latch trip sigma (mV) | "
             "latch share mean (mV) | latch share sigma (mV) | threshold mean (mV) | threshold sigma (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    found = corner_figures(folder)
    for corner in [c for c in ORDER if c in found]:
        figures = found[corner]
        ota = mean_sigma(figures["ota_gain"])[0]
        preamp = abs(mean_sigma(figures["preamp_gain"])[0])
        trip = mean_sigma(figures["latch_trip_mv"])[1]
        share = mean_sigma(figures["latch_share_mv"])
        offset = mean_sigma(figures["offset_mv"])
        lines.append(f"| {corner} | {len(figures['offset_mv'])} | {ota:.1f} | {preamp:.1f} | {ota * preamp:.0f} | "
                     f"{trip:.1f} | {share[0]:+.2f} | {share[1]:.2f} | {offset[0]:+.2f} | {offset[1]:.2f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    write_block(ROOT / "doc/datasheet.md", "latch", table(argv[1], argv[2]))


if __name__ == "__main__":
    main(sys.argv)
