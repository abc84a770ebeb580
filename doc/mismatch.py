"""Writes the mismatch table of doc/datasheet.md from the output of `make mismatch`.

    python3 doc/mismatch.py build/mismatch "mismatch run of 2026-12-21 on commit 0123abc"

For every row of benches/mismatch.toml: at each of its corners the number of samples, their
mean, sigma, least and greatest value, and signoff's own verdict on the row (spec/table.md). A row
that no run folder holds is written as not run.
"""

import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from nevtrim.report import read_table, read_values, write_block, sample_logs, sample_statistics  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "benches/mismatch.toml"


def rows():
    """(name, about, unit, figure, corners) of each sampled row that benches/mismatch.toml adds."""
    config = tomllib.loads(CONFIG.read_text())
    return [(row["name"], row["about"], row.get("unit", ""), row["figure"], row.get("corners", []))
            for row in config["spec"] if row.get("samples")]


def statistics(folder, values, name, figure, corners):
    """sample_statistics of the row; a row that values.csv gives only as a statistic (sigma) is
    read from its runs' logs instead, and its samples without a value are counted."""
    try:
        return sample_statistics(values, name), {}
    except ValueError:
        pass
    bench, figure_name = figure.split(".", 1)
    runs = {}
    for spec in sorted(folder.glob(f"*/spec/{bench}")):
        for corner, samples in sample_logs(spec, figure_name, corners).items():
            runs.setdefault(corner, {}).update(samples)
    if not runs:
        raise ValueError(f"no sample of {name} in {folder}")
    stats, missing = {}, {}
    for corner, samples in runs.items():
        numbers = [value for value in samples.values() if value is not None]
        missing[corner] = len(samples) - len(numbers)
        count = len(numbers)
        mean = sum(numbers) / count
        sigma = (sum((x - mean) ** 2 for x in numbers) / (count - 1)) ** 0.5
        stats[corner] = (count, mean, sigma, min(numbers), max(numbers))
    return stats, missing


def table(folder, run):
    lines = [f"Written by doc/mismatch.py from the {run} (`make mismatch`). Per corner: samples, "
             "mean, sigma (n - 1), least and greatest of the per-sample values; the last column is "
             "signoff's verdict on the row.", "",
             "| row | unit | corner | samples | mean | sigma | least | greatest | verdict |",
             "|---|---|---|---|---|---|---|---|---|"]
    verdicts, values = {}, []
    for spec in sorted(folder.glob("*/spec")):
        for row in read_table((spec / "table.md").read_text()):
            verdicts[row["Row"].replace("\\|", "|")] = row["Status"]
        values += read_values((spec / "values.csv").read_text())
    if not values:
        raise ValueError(f"{folder} holds no run")
    for name, about, unit, figure, corners in rows():
        if about not in verdicts:
            lines.append(f"| {about.replace('|', chr(92) + '|')} | {unit} | - | 0 | not run | | | | not run |")
            continue
        stats, missing = statistics(folder, values, name, figure, corners)
        shown = about.replace("|", r"\|")
        for corner in sorted(stats):
            count, mean, sigma, least, greatest = stats[corner]
            gone = f" ({missing[corner]} without a value)" if missing.get(corner) else ""
            lines.append(f"| {shown} | {unit} | {corner} | {count}{gone} | {mean:.3g} | {sigma:.3g} | "
                         f"{least:.3g} | {greatest:.3g} | {verdicts[about]} |")
    return "\n".join(lines)


def main():
    folder, run = pathlib.Path(sys.argv[1]), sys.argv[2]
    write_block(ROOT / "doc/datasheet.md", "mismatch", table(folder, run))


if __name__ == "__main__":
    main()
