"""Reads the switch drives that benches/phases.sp wrote and prints their timing figures."""

import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from nevtrim.phases import gaps, on_intervals, outside  # noqa: E402

NAMES = ["vdd", "sgn_b", "q_sign", "sws", "swc", "rstb", "trkb", "rdb", "rsta", "trka", "rda",
         "az_s", "cmp_s", "az_d", "strb_d", "rrb", "rra", "slb", "sla", "cmp_d"]
HALVES = {"rstb": [0], "trkb": [1], "rdb": [2, 3, 4, 5, 6], "rsta": [4], "trka": [5], "rda": [6, 7, 0, 1, 2],
          "az_s": [0, 1, 2], "cmp_s": [3, 4], "az_d": [1, 2, 3, 4], "cmp_d": [5, 6, 7, 0], "strb_d": [7],
          "rrb": [1], "rra": [5], "slb": [2, 3, 4, 5], "sla": [6, 7, 0, 1]}
SHARED = [("sws", "swc"), ("rstb", "trkb"), ("rstb", "rdb"), ("trkb", "rdb"), ("rsta", "trka"),
          ("rsta", "rda"), ("trka", "rda"), ("rrb", "rdb"), ("rra", "rda"), ("slb", "sla"),
          ("rrb", "slb"), ("rra", "sla")]
FRAMES = [25e-9 + 400e-9 * k for k in range(6)]
FIRST, HALF, LAG = 420e-9, 50e-9, 2e-9


def main():
    table = numpy.loadtxt(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "phases_drives.txt")
    if table.ndim != 2 or table.shape[1] != 2 * len(NAMES):
        sys.exit(f"phases_drives.txt has {table.shape} columns, not time and value for {len(NAMES)} vectors")
    time = table[:, 0]
    keep = time >= FIRST
    levels = {name: table[keep, 2 * k + 1] for k, name in enumerate(NAMES)}
    time = time[keep]
    threshold = 0.1 * numpy.median(levels["vdd"])
    spans = {name: on_intervals(time, levels[name], threshold) for name in NAMES[3:]}
    found = [gap for first, second in SHARED for gap in gaps(spans[first], spans[second])]
    if not found:
        sys.exit("no drive that shares a node ever switched")
    windows = {name: [(start + HALF * half, start + HALF * (half + 1)) for start in FRAMES for half in halves]
               for name, halves in HALVES.items()}
    late = sum(outside(spans[name], windows[name], LAG) for name in HALVES)
    print(f"overlaps = {sum(gap < 0 for gap in found)}")
    print(f"min_gap_ns = {min(found) * 1e9:.4f}")
    print(f"outside_ns = {late * 1e9:.4f}")


if __name__ == "__main__":
    main()
