"""Results and CPU tables for the README and the datasheet, from a signoff run's output folder."""

import csv
import io
import pathlib
import sys
import re

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_table(text):
    """Rows of signoff's spec/table.md as dictionaries keyed by its column names."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError("the table has no header and rule")
    if split_row(lines[0]) != COLUMNS:
        raise ValueError(f"unexpected header: {lines[0]}")
    if not set(lines[1]) <= set("|-: "):
        raise ValueError(f"the second line is not a rule: {lines[1]}")
    rows = []
    for line in lines[2:]:
        cells = split_row(line)
        if len(cells) != len(COLUMNS):
            raise ValueError(f"a row with {len(cells)} cells, not {len(COLUMNS)}: {line}")
        rows.append(dict(zip(COLUMNS, cells)))
    if not rows:
        raise ValueError("the table has no rows")
    return rows


VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


def read_values(text):
    """Rows of signoff's spec/values.csv as (row, corner, where, value, unit, netlist).

    The corner is the first word of "where" ("ss_hot step_mv=6.0", "tt, sigma of 3 samples").
    """
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != VALUE_COLUMNS:
        raise ValueError(f"unexpected header: {header}")
    found = []
    for cells in reader:
        if not cells:
            continue
        if len(cells) != len(VALUE_COLUMNS):
            raise ValueError(f"a line with {len(cells)} cells, not {len(VALUE_COLUMNS)}: {cells}")
        row, where, value, unit, netlist = cells
        corner = where.replace(",", " ").split()[0] if where.strip() else ""
        if not row or not corner:
            raise ValueError(f"a line with no row or no corner: {cells}")
        found.append((row, corner, where, float(value), unit, netlist))
    if not found:
        raise ValueError("the file has no values")
    return found


def split_row(line):
    """Cells of one markdown table line; an escaped bar stays in its cell."""
    if not (line.startswith("|") and line.endswith("|")):
        raise ValueError(f"not a table line: {line}")
    cells, cell, escaped = [], "", False
    for char in line[1:-1]:
        if escaped:
            cell += char if char == "|" else "\\" + char
            escaped = False
        elif char == "\\":
            escaped = True
        elif char == "|":
            cells.append(cell.strip())
            cell = ""
        else:
            cell += char
    cells.append(cell.strip())
    return cells


def run_seconds(folder):
    """Wall time of one single-threaded run: from its first file written to its last.

    signoff writes the deck before it starts ngspice and the log as ngspice ends; a post
    script's log comes after, and a command bench writes its own decks and logs. A folder
    without a log holds no finished run.
    """
    folder = pathlib.Path(folder)
    files = [path for path in folder.iterdir() if path.is_file()]
    if not any(path.suffix == ".log" for path in files):
        raise ValueError(f"{folder} holds no log")
    times = [path.stat().st_mtime for path in files]
    return max(times) - min(times)


def bench_seconds(spec_folder):
    """{bench: (runs, total seconds, longest run in seconds)} over the run folders of a signoff run."""
    spec_folder = pathlib.Path(spec_folder)
    found = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        times = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not times:
            raise ValueError(f"bench {bench.name} has no run folder")
        found[bench.name] = (len(times), sum(times), max(times))
    if not found:
        raise ValueError(f"{spec_folder} holds no bench")
    return found


def replace_block(text, name, body):
    """Put `body` between the markers of block `name` in a document; both markers must be there once."""
    begin, end = f"<!-- begin {name} -->", f"<!-- end {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ValueError(f"the document needs one '{begin}' followed by one '{end}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body.rstrip()}\n{end}{tail}"


def sample_statistics(values, row):
    """{corner: (samples, mean, sigma, least, greatest)} of one row's per-sample values.

    `values` is read_values' list; only lines whose place names a sample ("ss_cold sample 7")
    count, so that a row's own summary line ("tt, sigma of 30 samples") is left out. sigma is
    the sample standard deviation (n - 1). A sample listed twice at a corner, or a row with no
    sample at all, is refused.
    """
    found = {}
    for name, corner, where, value, _unit, _netlist in values:
        if name != row:
            continue
        words = where.replace(",", " ").split()
        if "sample" not in words:
            continue
        index = words.index("sample")
        if index + 1 >= len(words) or not words[index + 1].isdigit():
            raise ValueError(f"a sample with no number: {where}")
        samples = found.setdefault(corner, {})
        number = int(words[index + 1])
        if number in samples:
            raise ValueError(f"sample {number} twice at {corner} for {row}")
        samples[number] = value
    if not found:
        raise ValueError(f"no sample of {row}")
    result = {}
    for corner, samples in found.items():
        numbers = list(samples.values())
        count = len(numbers)
        mean = sum(numbers) / count
        sigma = (sum((x - mean) ** 2 for x in numbers) / (count - 1)) ** 0.5 if count > 1 else float("nan")
        result[corner] = (count, mean, sigma, min(numbers), max(numbers))
    return result


def log_figure(text, name):
    """The value that a run's log prints for figure `name` ("name = 1.5e-3"), or None if it prints none.

    A figure printed twice, or whose value is not a number, is refused.
    """
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        return None
    if len(found) > 1:
        raise ValueError(f"{name} printed {len(found)} times")
    return float(found[0])


def sample_logs(bench_folder, name, corners):
    """{corner: {sample: value or None}} of figure `name` over a bench's run folders
    ("ff_hot_sample_12", "ss_cold_step_mv_3.0_sample_4") at the given corners; folders of other
    corners, or that name no sample, are left out."""
    found = {}
    for run in sorted(pathlib.Path(bench_folder).iterdir()):
        match = re.match(r"^(.+)_sample_(\d+)$", run.name)
        if not run.is_dir() or not match:
            continue
        corner = max((c for c in corners if match[1] == c or match[1].startswith(c + "_")), key=len, default=None)
        if corner is None:
            continue
        log = run / "run.log"
        if not log.exists():
            raise ValueError(f"{run} holds no run.log")
        found.setdefault(corner, {})[int(match[2])] = log_figure(log.read_text(), name)
    return found


def write_block(path, name, body):
    """Replace block `name` of the document at `path` with `body` (replace_block), in place."""
    path = pathlib.Path(path)
    path.write_text(replace_block(path.read_text(), name, body))


def table_and_plot(argv, usage, block, image, read_runs, table, plot):
    """The main() of a doc script: read the run folder, write the datasheet block and the plot.

    argv is [script, FOLDER, RUN]; the block goes into doc/datasheet.md and the plot into doc/image.
    """
    if len(argv) != 3:
        sys.exit(usage)
    folder, run = pathlib.Path(argv[1]), argv[2]
    found = read_runs(folder)
    doc = pathlib.Path(__file__).resolve().parents[1] / "doc"
    write_block(doc / "datasheet.md", block, table(found, run))
    plot(found, doc / image, run)
