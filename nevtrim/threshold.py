"""The decision threshold at the channel input: the read path's part, from the decision bench's
held differences, and the whole, from comp_offset.

A decision case that makes |F-T| worse by s holds rd_a - rd_b = G (s - theta) the right way, and one
that makes it better by s holds G (s + theta), where G is the read path's gain and theta the change
in |F-T| at which rd_a and rd_b are equal. A pair of such cases at one level gives both:
G = (worse + better) / (2 s) and theta = s (better - worse) / (better + worse). comp_offset's
offset_mv is the change at which the decision turns, so it holds theta and the decision
comparator's own residual offset, referred to the input, together.
"""

import math
import re

from nevtrim.convergence import FAILED, case_margins

# the decision bench's pairs near +-100 mV: (worse, better), as numbered in benches/decision.sp
PAIRS_NEAR_100 = ((1, 2), (5, 6))


def threshold_mv(worse, better, step_mv):
    """theta from the held differences of a worse and a better case of the same step."""
    for value in (worse, better, step_mv):
        if not math.isfinite(value):
            raise ValueError("a held difference or step that is not finite")
    if step_mv <= 0:
        raise ValueError("the step must be positive")
    if worse + better <= 0:
        raise ValueError("the two cases lean the wrong way together: no gain can be taken from them")
    return step_mv * (better - worse) / (better + worse)


def decision_threshold_mv(log, step_mv):
    """Mean theta of the pairs near +-100 mV in one decision run's log."""
    margins = case_margins(log)
    values = [threshold_mv(margins[worse - 1], margins[better - 1], step_mv)
              for worse, better in PAIRS_NEAR_100]
    return sum(values) / len(values)


def comp_offset_mv(log):
    """offset_mv as one comp_offset run printed it; a failed run, or one that printed none, is refused."""
    failed = FAILED.search(log)
    if failed:
        raise ValueError(f"the run failed: {failed[0]}")
    found = re.findall(r"^offset_mv\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise ValueError(f"the log prints offset_mv {len(found)} times, not once")
    return float(found[0])
