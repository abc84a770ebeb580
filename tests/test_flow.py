import importlib.util
import os
import pathlib
import subprocess
import sys
import time

import pytest

from nevtrim import flow

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
BENCH = [sys.executable, str(ROOT / "benches/flow.py")]
REPORT = (CASES / "corners.rpt").read_text()


def test_slacks_of_each_corner():
    assert flow.corner_slacks(REPORT, "setup") == {"slow": 2.26, "fast": 4.02}
    assert flow.corner_slacks(REPORT, "hold") == {"slow": 0.771, "fast": 0.241}


def test_worst_picks_the_least_slack_in_either_order():
    assert flow.worst({"slow": 2.26, "fast": 4.02}) == (2.26, "slow")
    assert flow.worst({"slow": 4.02, "fast": 2.26}) == (2.26, "fast")
    assert flow.worst({"fast": -0.3, "slow": 0.2}) == (-0.3, "fast")
    assert flow.worst({"fast": 0.2, "slow": -0.3}) == (-0.3, "slow")


def test_sections_in_another_order_give_the_same_slacks():
    parts = REPORT.split("== ")
    reordered = "== " + "== ".join([parts[3], parts[4], parts[1], parts[2]] + parts[5:])
    assert flow.corner_slacks(reordered, "setup") == {"slow": 2.26, "fast": 4.02}
    assert flow.corner_slacks(reordered, "hold") == {"slow": 0.771, "fast": 0.241}


def test_a_violated_path_reads_negative():
    text = REPORT.replace("4.020   slack (MET)", "-0.125   slack (VIOLATED)")
    assert flow.corner_slacks(text, "setup") == {"slow": 2.26, "fast": -0.125}
    assert flow.worst(flow.corner_slacks(text, "setup")) == (-0.125, "fast")


def test_power_area_and_cells():
    assert flow.total_power_uw(REPORT) == pytest.approx(63.8)
    assert flow.design_area_um2(REPORT) == 2087
    assert flow.cell_count(REPORT) == 5 + 27 + 7 + 3 + 33 + 112
    flow.check_setup_clean(REPORT)


def test_route_violations():
    empty = ""
    assert flow.route_violations((CASES / "route.log").read_text(), empty) == 0
    assert flow.route_violations((CASES / "route_left_2.log").read_text(),
                                 (CASES / "route_left_2.drc").read_text()) == 2


def test_derates():
    assert flow.derates((CASES / "final.sdc").read_text()) == (0.95, 1.05)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("== hold fast", "== hold typical"),
    lambda text: text.replace("0.241   slack (MET)", "0.241   slack"),
    lambda text: text.replace("0.241   slack (MET)", "0,241   slack (MET)"),
    lambda text: text.replace("0.241   slack (MET)", "-0.241   slack (MET)"),
    lambda text: text.replace("0.771   slack (MET)", "0.771   slack (VIOLATED)"),
    lambda text: text.replace("Corner: fast\n\n            5.000", "Corner: slow\n\n            5.000"),
    lambda text: text.replace("Corner: fast\n\n            5.000", "\n            5.000"),
    lambda text: text.split("== setup fast")[0] + "== setup fast\nNo paths found.\n== hold fast\n"
    + text.split("== hold fast\n")[1],
    lambda text: text + "== setup slow\n",
    lambda text: "junk\n" + text,
    lambda text: "",
])
def test_garbled_or_missing_slacks_fail(edit):
    text = edit(REPORT)
    with pytest.raises(ValueError):
        flow.corner_slacks(text, "setup")
        flow.corner_slacks(text, "hold")


@pytest.mark.parametrize("read, edit", [
    (flow.total_power_uw, lambda text: text.replace("6.38e-05 100.0%", "6.38e-06 100.0%")),
    (flow.total_power_uw, lambda text: text.replace("Total                  2.94e-05", "Total 2.94e-05 x")),
    (flow.total_power_uw, lambda text: text.replace("== power slow", "== power fast")),
    (flow.design_area_um2, lambda text: text.replace("2087 um^2", "2087 mm^2")),
    (flow.design_area_um2, lambda text: text.replace("Design area 2087 um^2 52% utilization.\n", "")),
    (flow.cell_count, lambda text: text.replace("Sequential cell                          33",
                                                "Sequential cell                          34")),
    (flow.cell_count, lambda text: text.replace("  Total                                   590    4028.86\n", "")),
    (flow.cell_count, lambda text: text.replace("  Inverter                                  7      26.28",
                                                "  Inverter                                  7")),
    (flow.check_setup_clean, lambda text: text.replace(
        "== check_setup\n", "== check_setup\nWarning: There are 2 unconstrained endpoints.\n")),
    (flow.check_setup_clean, lambda text: text.replace("== check_setup\n", "")),
])
def test_garbled_or_missing_parts_fail(read, edit):
    with pytest.raises(ValueError):
        read(edit(REPORT))


@pytest.mark.parametrize("log, drc", [
    ("", ""),
    ((CASES / "route.log").read_text().replace("[INFO DRT-0198] Complete detail routing.\n", ""), ""),
    ((CASES / "route_left_2.log").read_text(), ""),
    ((CASES / "route.log").read_text(), (CASES / "route_left_2.drc").read_text()),
    ("[INFO DRT-0199]   Number of violations = x.\n[INFO DRT-0198] Complete detail routing.\n", ""),
])
def test_route_counts_that_are_missing_or_disagree_fail(log, drc):
    with pytest.raises(ValueError):
        flow.route_violations(log, drc)


@pytest.mark.parametrize("sdc", [
    "",
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\nset_timing_derate -late 1.1000\n",
    "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late 1.0500\n",
])
def test_missing_or_extra_derates_fail(sdc):
    with pytest.raises(ValueError):
        flow.derates(sdc)


def fake_flow(folder, script):
    """A FLOW_HOME whose make runs script, and the flow's other tools as empty stand-ins."""
    home = folder / "flow"
    home.mkdir(parents=True)
    (home / "Makefile").write_text("")
    tools = folder / "bin"
    tools.mkdir()
    for tool, text in (("make", script), ("yosys", ""), ("openroad", ""), ("klayout", "")):
        (tools / tool).write_text("#!/bin/sh\n" + text)
        (tools / tool).chmod(0o755)
    return {**os.environ, "FLOW_HOME": str(home), "PATH": f"{tools}:{os.path.dirname(sys.executable)}:/usr/bin:/bin"}


def test_a_failed_flow_prints_no_figure(tmp_path):
    done = subprocess.run(BENCH + ["--out", str(tmp_path / "run")], capture_output=True, text=True,
                          env=fake_flow(tmp_path, "echo route failed\nexit 2\n"))
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_a_flow_that_leaves_no_report_prints_no_figure(tmp_path):
    done = subprocess.run(BENCH + ["--out", str(tmp_path / "run")], capture_output=True, text=True,
                          env=fake_flow(tmp_path, "exit 0\n"))
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_reports_of_a_failed_step_left_from_before_are_not_read(tmp_path):
    run = tmp_path / "run"
    reports = run / "reports/sky130hd/search/base"
    reports.mkdir(parents=True)
    (reports / "6_corners.rpt").write_text(REPORT)
    done = subprocess.run(BENCH + ["--out", str(run)], capture_output=True, text=True,
                          env=fake_flow(tmp_path, "exit 0\n"))
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert not (reports / "6_corners.rpt").exists()


FAKE_RUN = """for arg; do case "$arg" in WORK_HOME=*) work="${{arg#WORK_HOME=}}" ;; esac; done
mkdir -p "$work/reports/sky130hd/search/base" "$work/results/sky130hd/search/base" \\
  "$work/logs/sky130hd/search/base"
cp {cases}/corners.rpt "$work/reports/sky130hd/search/base/6_corners.rpt"
: > "$work/reports/sky130hd/search/base/5_route_drc.rpt"
cp {cases}/route.log "$work/logs/sky130hd/search/base/5_2_route.log"
{sdc} > "$work/results/sky130hd/search/base/6_final.sdc"
"""


def test_a_finished_run_prints_the_figures_of_its_reports(tmp_path):
    script = FAKE_RUN.format(cases=CASES, sdc=f"cat {CASES}/final.sdc")
    done = subprocess.run(BENCH + ["--out", str(tmp_path / "run")], capture_output=True, text=True,
                          env=fake_flow(tmp_path, script))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert printed == {"setup_slack_ns": "2.26", "hold_slack_ns": "0.241",
                       "setup_slack_slow_ns": "2.26", "setup_slack_fast_ns": "4.02",
                       "hold_slack_slow_ns": "0.771", "hold_slack_fast_ns": "0.241",
                       "route_violations": "0", "area_um2": "2087", "cells": "187",
                       "power_uw": "63.8"}


def test_a_run_timed_without_the_derate_prints_no_figure(tmp_path):
    script = FAKE_RUN.format(cases=CASES, sdc=f"grep -v early {CASES}/final.sdc")
    done = subprocess.run(BENCH + ["--out", str(tmp_path / "run")], capture_output=True, text=True,
                          env=fake_flow(tmp_path, script))
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_a_flow_that_overruns_its_time_fails(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    marker = tmp_path / "still_running"
    for name, value in fake_flow(tmp_path, f"(sleep 2; touch {marker}) &\nwait\n").items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench, "TIMEOUT_S", 1)
    (tmp_path / "run").mkdir()
    with pytest.raises(SystemExit) as stopped:
        bench.run_flow(tmp_path / "run")
    assert "ran for over 1 s" in str(stopped.value)
    time.sleep(2.5)
    assert not marker.exists()
