"""Runs the decision bench twice at each corner given, at the configuration's simulator settings
and with reltol and chgtol tightened by ten, and prints the held difference rd_a - rd_b of each
case side by side. Not part of CI: `make convergence` runs it and its table is recorded in
doc/failures.md.

    python3 benches/convergence.py tt ss_cold ff_hot
"""

import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from nevtrim.convergence import case_margins, tightened  # noqa: E402

CONFIG = pathlib.Path("signoff/nevtrim.toml")
OUT = pathlib.Path("build/convergence")


def run(config, corner, folder):
    # signoff sim exits 1 when a row misses; the case figures are what is compared here, and a
    # run that printed none of them fails in case_margins
    subprocess.run(["signoff", "sim", str(config), "decision", "--corner", corner, "--samples", "0",
                    "--at", "step_mv=6", "-j", "1", "--out", str(folder)], capture_output=True, text=True)
    logs = sorted(folder.glob("spec/decision/*/run.log"))
    if len(logs) != 1:
        raise SystemExit(f"{folder}: expected one decision run, found {len(logs)}")
    return case_margins(logs[0].read_text())


def main():
    corners = sys.argv[1:] or ["tt"]
    OUT.mkdir(parents=True, exist_ok=True)
    tight = OUT / "tight.toml"
    tight.write_text(tightened(CONFIG.read_text()))
    worst = 0.0
    for corner in corners:
        loose = run(CONFIG, corner, OUT / f"ci_{corner}")
        strict = run(tight, corner, OUT / f"tight_{corner}")
        gaps = [abs(a - b) for a, b in zip(loose, strict)]
        worst = max(worst, *gaps)
        print(f"{corner:8} CI      " + " ".join(f"{value:6.3f}" for value in loose))
        print(f"{corner:8} tight   " + " ".join(f"{value:6.3f}" for value in strict))
        print(f"{corner:8} change  " + " ".join(f"{value:6.3f}" for value in gaps))
    print(f"largest change = {worst:.3f} mV")


if __name__ == "__main__":
    main()
