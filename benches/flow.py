"""flow: the search logic through OpenROAD-flow-scripts on sky130hd, from rtl/search.sv.

The flow's own Makefile ($FLOW_HOME) runs synthesis, floorplan, placement, clock tree, routing
and its final report with flow/config.mk and flow/search.sdc, on one thread, into a fresh
folder: the run folder ($SIGNOFF_DIR, or --out). Its slow (ss, -40 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) libraries are timed together in every step, with the SDC's 5% derate; the final
step extracts the routed wires and writes flow/corners.tcl's report. The figures follow only when
the flow ran to its end and every report read cleanly.

Figures:
  setup_slack_ns, hold_slack_ns   worst over the slow and fast corners (also _slow_, _fast_)
  route_violations                violations that the detailed router left
  area_um2                        standard cells, fill aside
  cells                           cells of the logic, fill and well taps aside
  power_uw                        at the slow corner, OpenSTA's default activity
"""

import argparse
import os
import pathlib
import resource
import shutil
import signal
import subprocess
import sys
import tempfile
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nevtrim import flow  # noqa: E402

TIMEOUT_S = 1080
DERATE = (0.95, 1.05)


def run_flow(work):
    """Runs the flow into work, which is emptied first: the flow's Makefile takes a log left
    by a failed step for a finished one."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (pathlib.Path(home) / "Makefile").is_file():
        sys.exit("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} is not on the PATH")
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # a long TMPDIR hangs Yosys's abc
    with tempfile.TemporaryDirectory(prefix="flow", dir="/tmp") as scratch:
        env = {**os.environ, "NEVTRIM_ROOT": str(ROOT), "TMPDIR": scratch}
        command = ["make", "-C", home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
                   f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
        began = time.monotonic()
        # in a process group of its own, so that a time-out stops the tools that make started too
        with open(work / "flow.log", "w") as log:
            with subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=env,
                                  start_new_session=True) as process:
                try:
                    status = process.wait(timeout=TIMEOUT_S)
                except subprocess.TimeoutExpired:
                    os.killpg(process.pid, signal.SIGKILL)
                    process.wait()
                    sys.exit(f"the flow ran for over {TIMEOUT_S} s; see {work / 'flow.log'}")
    wall = time.monotonic() - began
    if status:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-20:]
        sys.exit("\n".join(tail) + f"\nthe flow exited with status {status}; "
                 f"see {work / 'flow.log'}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow ran in {wall:.0f} s, {used.ru_utime + used.ru_stime:.0f} s of CPU")


def read(path):
    if not path.is_file():
        raise ValueError(f"no report {path}")
    return path.read_text(errors="replace")


def figures(work):
    """The bench's figures from the reports under work, in print order."""
    design = "sky130hd/search/base"
    report = read(work / "reports" / design / "6_corners.rpt")
    derate = flow.derates(read(work / "results" / design / "6_final.sdc"))
    if derate != DERATE:
        raise ValueError(f"the final SDC derates by {derate}, not {DERATE}")
    flow.check_setup_clean(report)

    setup = flow.corner_slacks(report, "setup")
    hold = flow.corner_slacks(report, "hold")
    violations = flow.route_violations(read(work / "logs" / design / "5_2_route.log"),
                                       read(work / "reports" / design / "5_route_drc.rpt"))
    values = [("setup_slack_ns", flow.worst(setup)[0]), ("hold_slack_ns", flow.worst(hold)[0])]
    values += [(f"setup_slack_{corner}_ns", setup[corner]) for corner in flow.CORNERS]
    values += [(f"hold_slack_{corner}_ns", hold[corner]) for corner in flow.CORNERS]
    values += [("route_violations", violations),
               ("area_um2", flow.design_area_um2(report)),
               ("cells", flow.cell_count(report)),
               ("power_uw", flow.total_power_uw(report, "slow"))]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args(argv)

    work = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    run_flow(work)
    try:
        values = figures(work)
    except ValueError as error:
        sys.exit(f"flow: {error}")
    for name, value in values:
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
