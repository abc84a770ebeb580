"""Reads the figures of the search logic's OpenROAD flow from its reports.

Every reader raises ValueError on a report that is missing a section or a line it needs, or that
holds a line it can't read, so that a figure is never made up from an incomplete run."""

import re

CORNERS = ("slow", "fast")

HEADING = re.compile(r"^== (.+)$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def sections(text):
    """The report's sections, each the lines under a '== NAME' heading, by name."""
    found = {}
    name = None
    for line in text.splitlines():
        heading = HEADING.match(line)
        if heading:
            name = heading.group(1).strip()
            if name in found:
                raise ValueError(f"section {name!r} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
        elif line.strip():
            raise ValueError(f"a line before the first section: {line!r}")
    return found


def section(found, name):
    if name not in found:
        raise ValueError(f"no section {name!r}")
    return found[name]


def path_slack(lines, corner):
    """Least slack of the paths that report_checks printed for one corner (one path a group).

    Every path must be timed at that corner, and a slack's sign must agree with its MET or
    VIOLATED."""
    slacks = []
    for line in lines:
        if "slack (" in line:
            found = SLACK.match(line)
            if not found:
                raise ValueError(f"garbled slack line: {line!r}")
            value = float(found.group(1))
            if (value < 0) != (found.group(2) == "VIOLATED"):
                raise ValueError(f"slack and verdict disagree: {line!r}")
            slacks.append(value)
        named = CORNER.match(line)
        if named and named.group(1) != corner:
            raise ValueError(f"a path of corner {named.group(1)} under {corner}")
    if not slacks:
        raise ValueError(f"no path slack at corner {corner}")
    corners = [line for line in lines if CORNER.match(line)]
    if len(corners) != len(slacks):
        raise ValueError(f"{len(slacks)} slacks but {len(corners)} corner lines at {corner}")
    return min(slacks)


def corner_slacks(text, check, corners=CORNERS):
    """Worst slack of check ('setup' or 'hold') at each corner, from sections '== CHECK CORNER'."""
    found = sections(text)
    return {corner: path_slack(section(found, f"{check} {corner}"), corner) for corner in corners}


def worst(slacks):
    """The least of the corners' slacks, and the corner that has it."""
    if not slacks:
        raise ValueError("no corner")
    corner = min(slacks, key=lambda name: slacks[name])
    return slacks[corner], corner


def check_setup_clean(text):
    """Fails unless the check_setup section is there and empty (no unconstrained endpoint,
    unclocked register or loop)."""
    lines = [line for line in section(sections(text), "check_setup") if line.strip()]
    if lines:
        raise ValueError("check_setup reports: " + "; ".join(line.strip() for line in lines))


def total_power_uw(text, corner="slow"):
    """Total power in uW from report_power's Total row, in section '== power CORNER'."""
    rows = [line for line in section(sections(text), f"power {corner}") if line.startswith("Total")]
    if len(rows) != 1:
        raise ValueError(f"{len(rows)} Total rows in the power report, not one")
    found = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%\s*",
                         rows[0])
    if not found:
        raise ValueError(f"garbled Total row: {rows[0]!r}")
    internal, switching, leakage, total = (float(value) for value in found.groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise ValueError(f"the power parts do not add up to the total: {rows[0]!r}")
    return total * 1e6


def design_area_um2(text):
    """Standard-cell area in um2 from report_design_area, fill aside (well taps included)."""
    lines = [line for line in section(sections(text), "area") if line.strip()]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines in the area section, not one")
    found = re.fullmatch(rf"Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.\s*", lines[0])
    if not found:
        raise ValueError(f"garbled area line: {lines[0]!r}")
    area = float(found.group(1))
    if area <= 0:
        raise ValueError(f"no area: {lines[0]!r}")
    return area


PHYSICAL = ("Fill cell", "Tap cell", "Endcap cell")


def cell_count(text):
    """Cells of the logic (buffers and clock tree included; fill, well taps and end caps
    aside), from report_cell_usage. Its rows must add up to its Total."""
    lines = [line for line in section(sections(text), "cells") if line.strip()]
    if not lines or not re.match(r"Cell type report:\s+Count\s+Area\s*$", lines[0]):
        raise ValueError("no cell type report")
    counts = {}
    for line in lines[1:]:
        found = re.fullmatch(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*", line)
        if not found:
            raise ValueError(f"garbled cell row: {line!r}")
        if found.group(1) in counts:
            raise ValueError(f"row {found.group(1)!r} appears twice")
        counts[found.group(1)] = int(found.group(2))
    if "Total" not in counts:
        raise ValueError("no Total row")
    total = counts.pop("Total")
    if sum(counts.values()) != total:
        raise ValueError(f"the rows add up to {sum(counts.values())}, not to the Total {total}")
    cells = sum(count for name, count in counts.items() if name not in PHYSICAL)
    if cells <= 0:
        raise ValueError("no logic cell")
    return cells


VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def route_violations(log, drc_report):
    """Violations that the detailed router left: the count of its last iteration in its log,
    which must have completed, and the same count of entries in its DRC report."""
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise ValueError("the router's log gives no count of violations")
    last = log.rfind("Number of violations =")
    if "[INFO DRT-0198] Complete detail routing." not in log[last:]:
        raise ValueError("the router did not complete after its last count")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, flags=re.MULTILINE))
    if listed != count:
        raise ValueError(f"the router's log counts {count} violations, its report lists {listed}")
    return count


def derates(sdc):
    """The early and late derates of the SDC that the final step timed with. Fails unless there is
    exactly one of each, on cells and nets alike."""
    lines = [line.split() for line in sdc.splitlines() if line.startswith("set_timing_derate")]
    found = {}
    for words in lines:
        if len(words) != 3 or words[1] not in ("-early", "-late") or words[1] in found:
            raise ValueError(f"unexpected derate: {' '.join(words)}")
        found[words[1]] = float(words[2])
    if set(found) != {"-early", "-late"}:
        raise ValueError("the SDC lacks an early or a late derate")
    return found["-early"], found["-late"]
