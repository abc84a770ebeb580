"""One calibration of the whole core by the search bench, as `make calibrate` runs it.

    python3 benches/calibrate.py --offset-mv 37 --corner tt [--vdd 1.7] [--temp 50] [--check]

Checks the knobs first (nevtrim/calibrate.py) and stops on a bad one with nothing simulated;
--check stops there, silent when they are good. Then it runs signoff sim on the search bench, prints the final
code, the decisions, the code error and the supply current, and draws the calibration with
doc/plots.py. A run that printed no figures fails.
"""

import argparse
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nevtrim.calibrate import command, corners, figures, knobs, run_folder  # noqa: E402
from nevtrim.search import best_codes  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--offset-mv", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", default="")
    parser.add_argument("--temp", default="")
    parser.add_argument("--config", default="signoff/nevtrim.toml")
    parser.add_argument("--out", default="build/calibrate")
    parser.add_argument("--run", default="make calibrate")
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args()

    try:
        checked = knobs(args.offset_mv, args.corner, args.vdd, args.temp, corners(args.config))
    except ValueError as error:
        sys.exit(f"calibrate: {error}; nothing was simulated")
    if args.check:
        return
    own = {True: " (the corner's own)", False: ""}
    print(f"calibration at {checked['corner']}, sensor offset {checked['offset_mv']:g} mV, "
          f"supply {checked['vdd']:g} V{own[checked['own_vdd']]}, "
          f"{checked['temp']:g} C{own[checked['own_temp']]}")

    # signoff sim exits 1 when a row misses, as supply_current (a tt row) does at ff_hot; the
    # figures are what this prints, and a run without them fails below
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    line = command(args.config, checked, out / "signoff")
    result = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    log = out / "signoff.log"
    log.write_text(" ".join(line) + "\n" + result.stdout + result.stderr)
    try:
        folder = run_folder(out / "signoff")
        found = figures((folder / "post.log").read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"calibrate: the run gave no figures ({error}); see {log}")

    best = best_codes(checked["offset_mv"] * 1e-3, checked["vdd"])
    print(f"final code {found['final_code']:g} (best {' or '.join(map(str, best))}), "
          f"code error {found['code_error_lsb']:g} LSB, F - T {found['final_error_mv']:.2f} mV")
    print(f"decisions {found['decisions']:g}")
    print(f"supply current {found['idd_ua']:.1f} uA, mean over the calibration")
    plot = out / f"calibration_{folder.name}.png"
    plot.unlink(missing_ok=True)
    subprocess.run([sys.executable, str(ROOT / "doc/plots.py"), str(folder), str(plot), args.run],
                   cwd=ROOT, check=True)
    print(f"plot {plot}")
    print(f"run folder {folder}, signoff's output {log}")


if __name__ == "__main__":
    main()
