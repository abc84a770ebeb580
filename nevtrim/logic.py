"""Runs the search logic's Icarus benches and reads the count that each prints last."""

import pathlib
import re
import subprocess
import sys

FINISH = re.compile(r"^\S+:\d+: \$finish called at ")


def final_count(text, name, marker):
    """The count that a bench printed as its last line, 'NAME = N'.

    Fails on a count that is missing, repeated, garbled or followed by other lines, and on a
    bench that printed no line starting with marker (it ran no case)."""
    lines = [line for line in text.splitlines() if line.strip() and not FINISH.match(line)]
    counts = [line for line in lines if line.split(" ")[0] == name]
    if len(counts) != 1:
        raise ValueError(f"{len(counts)} lines give {name}, not one")
    found = re.fullmatch(rf"{name} = (\d+)", counts[0].strip())
    if not found:
        raise ValueError(f"garbled count: {counts[0]!r}")
    if lines[-1] != counts[0]:
        raise ValueError(f"{name} is not the last line")
    if not any(line.startswith(marker) for line in lines):
        raise ValueError(f"no line starts with {marker.strip()!r}: the bench ran no case")
    return int(found.group(1))


def run_bench(folder, sources, name, figure, marker, timeout=120):
    """Compiles sources with iverilog -g2012 into folder, runs them with vvp and returns the
    bench's lines without its count, and the count. Exits on any failure."""
    folder = pathlib.Path(folder)
    binary = folder / f"{name}.vvp"
    binary.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode or not binary.is_file():
        sys.exit(f"{name} did not compile:\n{compiled.stdout}{compiled.stderr}")

    try:
        ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder,
                             timeout=timeout)
    except subprocess.TimeoutExpired:
        sys.exit(f"{name} ran for over {timeout} s")
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        sys.exit(f"vvp exited with status {ran.returncode} on {name}; see {folder / name}.log")
    try:
        count = final_count(ran.stdout, figure, marker)
    except ValueError as error:
        sys.exit(f"{name}: {error}; see {folder / name}.log")
    lines = [line for line in ran.stdout.splitlines()
             if line.split(" ")[0] != figure and not FINISH.match(line)]
    return lines, count
