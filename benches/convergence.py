"""Runs the decision bench twice at each corner given, at the configuration's simulator settings
and with reltol and chgtol tightened by ten, and prints the held difference rd_a - rd_b of each
case side by side, and the decision threshold theta that the cases near +-100 mV give
(nevtrim.threshold). Not part of CI: `make convergence` runs it and its table is recorded in
doc/failures.md.

    python3 benches/convergence.py [-j JOBS] tt ss_cold ff_hot

With -j the runs go side by side, each in its own folder.
"""

import pathlib
import concurrent.futures
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from nevtrim.convergence import case_margins, tightened  # noqa: E402
from nevtrim.threshold import PAIRS_NEAR_100, threshold_mv  # noqa: E402

STEP_MV = 6

CONFIG = pathlib.Path("signoff/nevtrim.toml")
OUT = pathlib.Path("build/convergence")


def run(config, corner, folder):
    # signoff sim exits 1 when a row misses; the case figures are what is compared here, and a
    # run that printed none of them fails in case_margins
    subprocess.run(["signoff", "sim", str(config), "decision", "--corner", corner, "--samples", "0",
                    "--at", f"step_mv={STEP_MV}", "-j", "1", "--out", str(folder)], capture_output=True, text=True)
    logs = sorted(folder.glob("spec/decision/*/run.log"))
    if len(logs) != 1:
        raise SystemExit(f"{folder}: expected one decision run, found {len(logs)}")
    return case_margins(logs[0].read_text())


def main():
    args = sys.argv[1:]
    jobs = 1
    if args[:1] == ["-j"]:
        jobs, args = int(args[1]), args[2:]
    corners = args or ["tt"]
    OUT.mkdir(parents=True, exist_ok=True)
    tight = OUT / "tight.toml"
    tight.write_text(tightened(CONFIG.read_text()))
    runs = [(config, corner, OUT / f"{name}_{corner}") for corner in corners
            for name, config in (("ci", CONFIG), ("tight", tight))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda job: attempt(*job), runs))
    worst, failed = 0.0, False
    for number, corner in enumerate(corners):
        loose, strict = results[2 * number], results[2 * number + 1]
        if isinstance(loose, str) or isinstance(strict, str):
            for name, result in (("CI", loose), ("tight", strict)):
                if isinstance(result, str):
                    print(f"{corner:8} {name:7} failed: {result}")
            failed = True
            continue
        gaps = [abs(a - b) for a, b in zip(loose, strict)]
        worst = max(worst, *gaps)
        print(f"{corner:8} CI      " + " ".join(f"{value:6.3f}" for value in loose))
        print(f"{corner:8} tight   " + " ".join(f"{value:6.3f}" for value in strict))
        print(f"{corner:8} change  " + " ".join(f"{value:6.3f}" for value in gaps))
        thetas = [sum(threshold_mv(margins[w - 1], margins[b - 1], STEP_MV) for w, b in PAIRS_NEAR_100)
                  / len(PAIRS_NEAR_100) for margins in (loose, strict)]
        print(f"{corner:8} theta_mv CI {thetas[0]:.3f} tight {thetas[1]:.3f} change {abs(thetas[0] - thetas[1]):.3f}")
    print(f"largest change = {worst:.3f} mV")
    if failed:
        sys.exit("a run failed: its corner is not compared")


def attempt(config, corner, folder):
    """run's case figures, or the reason the run gave none."""
    try:
        return run(config, corner, folder)
    except (ValueError, SystemExit) as error:
        return str(error)


if __name__ == "__main__":
    main()
