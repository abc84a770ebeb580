"""Writes the datasheet's area table: the drawn comparator's area, and the other blocks' estimated
from their devices.

    python3 doc/area.py 1597 "signoff run signoff/comparator.toml on commit a6d8e80"

Each device of a leaf netlist (build/xschem/CELL.spice) is given a footprint: a transistor finger
(L + 0.58) x (W/nf + 0.3) um, its diffusions and their contacts; a MIM capacitor (W + 1) x (L + 1);
a res_high_po (W + 0.5) x (L + 4), its two heads; m copies of each (xschem's MF repeats m). The
comparator, which is drawn, gives the area that its layout adds to each device beyond the
footprints (wells, guard rings, wiring), and each other block is estimated as its footprints plus
that much per device. The phase drivers are the kit cells that spice/nevtrim_core.spice places, at their LEF size
divided by 0.6, a placement's usual density.
"""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from nevtrim.report import write_block  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEAVES = ["comparator", "diffstage", "rectifier", "dac", "bias"]
LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
DENSITY = 0.6


def parameters(line):
    return {key.lower(): value for key, value in re.findall(r"\b(\w+)=([^\s']+)", line)}


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"not a number ({text}) in: {line.strip()}") from None


def footprint(line):
    """(kind, um2) of one device line, or None for a line that is no device."""
    model = re.search(r"\bsky130_fd_pr__(\w+)", line)
    if not model or not line.lstrip().upper().startswith("X"):
        return None
    values = parameters(line)
    name = model.group(1)
    count = number(values.get("mult", "1"), line) * number(values.get("m", "1"), line)
    if name.startswith(("nfet", "pfet")):
        width, length = number(values["w"], line), number(values["l"], line)
        fingers = number(values.get("nf", "1"), line)
        return "mos", count * fingers * (length + 0.58) * (width / fingers + 0.3)
    if name.startswith("cap_mim"):
        width, length = number(values["w"], line), number(values["l"], line)
        return "mim", count * (width + 1) * (length + 1)
    if name.startswith("res_"):
        width, length = number(values["w"], line), number(values["l"], line)
        return "res", count * (width + 0.5) * (length + 4)
    raise ValueError(f"no footprint for device {name}: {line.strip()}")


def block_footprint(text):
    """{kind: (devices, um2)} over the device lines of a netlist; continuation lines are joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        device = footprint(line)
        if device:
            kind, area = device
            devices, total = found.get(kind, (0, 0.0))
            found[kind] = (devices + 1, total + area)
    if not found:
        raise ValueError("the netlist holds no device")
    return found


def cell_sizes(lef_text):
    return {name: number(width, name) * number(height, name)
            for name, width, height in re.findall(r"^MACRO (\S+).*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lef_text,
                                                  re.M | re.S)}


def driver_area(core_text, sizes):
    """Kit cells of the phases subcircuit: (count, LEF area in um2)."""
    body = re.search(r"^\.subckt phases\b.*?^\.ends", core_text, re.M | re.S)
    if not body:
        raise ValueError("no phases subcircuit")
    cells = re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", body.group(0), re.M)
    missing = sorted(set(cells) - set(sizes))
    if not cells or missing:
        raise ValueError(f"phase drivers: {len(cells)} cells, no size for {missing}")
    return len(cells), sum(sizes[cell] for cell in cells)


def table(drawn, run, netlists, core_text, sizes):
    blocks = {cell: block_footprint(text) for cell, text in netlists.items()}
    sums = {cell: sum(area for _, area in found.values()) for cell, found in blocks.items()}
    counts = {cell: sum(devices for devices, _ in found.values()) for cell, found in blocks.items()}
    extra = (drawn - sums["comparator"]) / counts["comparator"]
    lines = [f"Written by doc/area.py. The comparator's area is drawn ({run}); the others are "
             f"estimates: their device footprints plus {extra:.1f} um2 a device, what the drawn "
             "comparator adds to each of its devices.", "",
             "| block | devices | device footprints (um2) | area (um2) | source |", "|---|---|---|---|---|"]
    total = 0.0
    for cell, text in netlists.items():
        devices = counts[cell]
        area = drawn if cell == "comparator" else sums[cell] + extra * devices
        copies = 2 if cell == "comparator" else 1
        total += copies * area
        source = "drawn" if cell == "comparator" else "estimate"
        label = "comparator (two)" if cell == "comparator" else cell
        lines.append(f"| {label} | {devices} | {sums[cell]:.0f} | {area:.0f} each | {source} |"
                     if copies == 2 else f"| {label} | {devices} | {sums[cell]:.0f} | {area:.0f} | {source} |")
    count, cells = driver_area(core_text, sizes)
    drivers = cells / DENSITY
    total += drivers
    lines.append(f"| phases | {count} kit cells | {cells:.0f} (cell outlines) | {drivers:.0f} | estimate |")
    lines.append(f"| analog core, without the search logic | | | {total:.0f} | estimate |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: area.py DRAWN_COMPARATOR_UM2 'RUN'")
    drawn, run = number(sys.argv[1], "area"), sys.argv[2]
    netlists = {cell: (ROOT / "build" / "xschem" / f"{cell}.spice").read_text() for cell in LEAVES}
    sizes = cell_sizes((pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LEF).read_text())
    core = (ROOT / "spice" / "nevtrim_core.spice").read_text()
    write_block(ROOT / "doc" / "datasheet.md", "area", table(drawn, run, netlists, core, sizes))


if __name__ == "__main__":
    main()
