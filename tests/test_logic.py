import os
import pathlib
import subprocess
import sys

import pytest

from nevtrim.logic import final_count

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = [sys.executable, str(ROOT / "benches/logic.py")]

RUN = """case +37 mV: code 11 after 7 decisions, ok
case -37 mV: code 21 after 7 decisions, 3 checks failed
2 cases
failures = 3
benches/logic_tb.sv:452: $finish called at 321810000 (1ps)
"""


def test_final_count_reads_the_last_line():
    assert final_count(RUN, "failures", "case ") == 3
    assert final_count(RUN.replace("failures = 3", "failures = 0"), "failures", "case ") == 0
    assert final_count("trial 1: ok\nunknown_outputs = 12\n", "unknown_outputs", "trial ") == 12


@pytest.mark.parametrize("text", [
    "",
    "case a: ok\n",
    "case a: ok\nfailures = \n",
    "case a: ok\nfailures = 3x\n",
    "case a: ok\nfailures = -1\n",
    "case a: ok\nfailures = 1.5\n",
    "case a: ok\nfailures = 0\nfailures = 0\n",
    "case a: ok\nfailures = 0\ncase b: ok\n",
    "2 cases\nfailures = 0\n",
    "case a: ok\nunknown_outputs = 0\n",
])
def test_final_count_rejects_missing_garbled_or_early_counts(text):
    with pytest.raises(ValueError):
        final_count(text, "failures", "case ")


def fake_tools(folder, status):
    """iverilog that writes an empty binary, and vvp that prints a zero count and exits with status."""
    folder.mkdir()
    (folder / "iverilog").write_text('#!/bin/sh\nwhile [ "$1" != "-o" ]; do shift; done\ntouch "$2"\n')
    (folder / "vvp").write_text(f'#!/bin/sh\necho "case a: ok"\necho "trial 1: ok"\n'
                                f'echo "failures = 0"\nexit {status}\n')
    for tool in ("iverilog", "vvp"):
        (folder / tool).chmod(0o755)
    return {**os.environ, "PATH": f"{folder}:{os.path.dirname(sys.executable)}"}


def test_a_crash_prints_no_figure(tmp_path):
    done = subprocess.run(BENCH + ["--out", str(tmp_path / "run")], capture_output=True, text=True,
                          env=fake_tools(tmp_path / "bin", 139))
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_missing_tools_fail(tmp_path):
    (tmp_path / "bin").mkdir()
    env = {**os.environ, "PATH": str(tmp_path / "bin")}
    done = subprocess.run(BENCH + ["--out", str(tmp_path / "run")], capture_output=True, text=True, env=env)
    assert done.returncode != 0 and "not on the PATH" in done.stderr
    assert " = " not in done.stdout


def test_a_logic_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "search.sv"
    broken.write_text((ROOT / "rtl/search.sv").read_text().replace("endmodule", ""))
    done = subprocess.run(BENCH + ["--rtl", str(broken), "--out", str(tmp_path / "run")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "did not compile" in done.stderr
    assert " = " not in done.stdout


def test_a_flop_without_reset_is_counted(tmp_path):
    # sgn_b's flop left out of the reset: unknown from power-up to the first launch
    source = (ROOT / "rtl/search.sv").read_text()
    reset_line = "      sgn_b_q     <= 1'b0;\n      hold_q      <= 1'b0;\n      decisions_q <= '0;\n    end else if (launch)"
    assert source.count(reset_line) == 1
    unreset = tmp_path / "search.sv"
    unreset.write_text(source.replace(reset_line, reset_line.replace("      sgn_b_q     <= 1'b0;\n", "", 1)))
    done = subprocess.run(BENCH + ["--rtl", str(unreset), "--out", str(tmp_path / "run")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "unknown: sgn_b is x" in done.stdout
    assert done.stdout.splitlines()[-1] == "unknown_outputs = 1"
