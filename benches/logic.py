"""logic: the search logic's self-checking bench around the loop model, and its reset test.

Both benches are compiled from source with iverilog -g2012 into the run folder ($SIGNOFF_DIR, or
--out) and run with vvp. Each bench's lines are printed as they are; the figures follow only when
both benches compiled, ran to their end with exit status 0 and printed their count as their last line.

Figures:
  failures         failed checks of benches/logic_tb.sv
  unknown_outputs  output bits of the search logic unknown at any sample of benches/logic_reset_tb.sv
"""

import argparse
import os
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nevtrim.logic import run_bench  # noqa: E402

# name, bench, figure, first word of each case line
BENCHES = [
    ("logic_tb", "benches/logic_tb.sv", "failures", "case "),
    ("logic_reset_tb", "benches/logic_reset_tb.sv", "unknown_outputs", "trial "),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", default=str(ROOT / "rtl/search.sv"), help="search logic to test")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} is not on the PATH")
    rtl = pathlib.Path(args.rtl).resolve()
    if not rtl.is_file():
        sys.exit(f"no file {rtl}")
    folder = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = []
    for name, bench, figure, marker in BENCHES:
        lines, count = run_bench(folder, [rtl, ROOT / bench], name, figure, marker)
        print("\n".join(lines), flush=True)
        figures.append((figure, count))
    for figure, count in figures:
        print(f"{figure} = {count}")


if __name__ == "__main__":
    main()
