"""agreement: the model's decision threshold against the transistors', near the null and near 100 mV.

The transistors' threshold comes from the comp_offset deck (the decision core with the extracted
comparator, half-phase enables, successive approximation over +-16 mV in one transient) with its
"before" level at 11.1 mV and at 100 mV, at the configuration's settings. The model's comes from its
own block runs at the same corner (model/blocks.py) and model/loop.py's Params.threshold.

Figures, in mV at the channel input:
  gap_mv             the larger of the two |model - transistors| differences
  transistor_null_mv, model_null_mv     thresholds with "before" at 11.1 mV
  transistor_100_mv,  model_100_mv      thresholds with "before" at 100 mV
"""

import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model.blocks import ROOT, BlockError, Runner, measure, values  # noqa: E402

LEVELS = {"null": 0.0111, "100": 0.1}
DECK = ROOT / "benches" / "comp_offset.sp"


def deck_at(text, level, includes):
    """comp_offset's deck with its "before" level moved and its includes made absolute."""
    edits = [(r"^\.include \$ROOT/spice/nevtrim_core\.spice$", includes),
             (r"^\.param level=11\.1m ", f".param level={level} "),
             (r"ea - 11\.1e-3 - dxn", f"ea - {level} - dxn")]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, lambda match: replacement, text, flags=re.M)
        if count != 1:
            raise BlockError(f"comp_offset's deck has {count} matches of {pattern!r}, not one")
    return text


def transistors(runner, name, level):
    includes = f".include \"{runner.header}\"\n.include \"{runner.netlist}\"\n" + runner.core()
    deck = runner.folder / f"agreement_{name}.sp"
    deck.write_text(deck_at(DECK.read_text(), level, includes))
    done = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=runner.folder)
    log = done.stdout + done.stderr
    (runner.folder / f"agreement_{name}.log").write_text(log)
    if done.returncode or re.search(r"^error|^Error|run simulation\(s\) aborted", log, re.M):
        raise BlockError(f"the transistor run at {level * 1e3:g} mV failed; see agreement_{name}.log")
    return values(log, ["offset_mv"])["offset_mv"]


def main():
    try:
        runner = Runner.from_environment()
        params, _ = measure(runner)
        gaps = []
        for name, level in LEVELS.items():
            measured = transistors(runner, name, level)
            modelled = 1e3 * params.threshold(level)
            gaps.append(abs(modelled - measured))
            print(f"transistor_{name}_mv = {measured:.4f}")
            print(f"model_{name}_mv = {modelled:.4f}")
        print(f"gap_mv = {max(gaps):.4f}")
    except (BlockError, ValueError) as problem:
        sys.exit(f"agreement: {problem}")


if __name__ == "__main__":
    main()
