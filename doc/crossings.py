"""Writes the crossings table of doc/datasheet.md from the output of `make crossings`.

    python3 doc/crossings.py build/crossings "crossings run of 2026-12-21 on commit 0123abc"

Every value that the run printed for a row goes in, at its crossing; the last column is signoff's
own verdict on the row over all the crossings of its run (spec/table.md), met or not.
"""

import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from nevtrim.report import read_table, read_values, write_block  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CROSSINGS = ["ss_hot", "ff_hot_low", "ff_cold_high", "ss_cold_passives_low", "ff_hot_passives_high"]
RUNS = ["blocks", "search"]


def abouts():
    """Row name to its words, from the configuration and the files it includes."""
    found, todo = {}, [ROOT / "benches/crossings.toml"]
    while todo:
        config = tomllib.loads(todo.pop().read_text())
        if "include" in config:
            todo.append(ROOT / config["include"])
        for row in config.get("spec", []):
            found[row["name"]] = row.get("about", row["name"])
    return found


def table(folder, run):
    words = abouts()
    cells, units, verdicts, order = {}, {}, {}, []
    for name in RUNS:
        spec = folder / name / "spec"
        verdict = {row["Row"].replace("\\|", "|"): row["Status"]
                   for row in read_table((spec / "table.md").read_text())}
        for row, corner, where, value, unit, netlist in read_values((spec / "values.csv").read_text()):
            if corner not in CROSSINGS:
                raise ValueError(f"a value at {corner}, which is not a crossing: {where}")
            if row not in order:
                order.append(row)
            units[row] = unit
            text = f"{value:.4g}"
            detail = where[len(corner):].strip(" ,")
            if detail:
                text += f" ({detail})"
            cells.setdefault((row, corner), []).append(text)
            about = words.get(row, row)
            if about not in verdict:
                raise ValueError(f"{spec / 'table.md'} has no verdict on {row}")
            verdicts[row] = verdict[about]
    lines = [f"Written by doc/crossings.py from the {run} (`make crossings`; the comparator extracted, "
             "the other blocks schematics). Each cell holds "
             "every value printed at that crossing; the last column is signoff's verdict over the "
             "crossings.", "",
             "| row | unit | " + " | ".join(CROSSINGS) + " | verdict |",
             "|---|---|" + "---|" * len(CROSSINGS) + "---|"]
    for row in order:
        values = [", ".join(cells.get((row, corner), ["not run"])) for corner in CROSSINGS]
        lines.append(f"| {row} | {units[row]} | " + " | ".join(values) + f" | {verdicts[row]} |")
    return "\n".join(lines)


def main():
    folder, run = pathlib.Path(sys.argv[1]), sys.argv[2]
    write_block(ROOT / "doc/datasheet.md", "crossings", table(folder, run))


if __name__ == "__main__":
    main()
