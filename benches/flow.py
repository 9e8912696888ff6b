#!/usr/bin/env python3
"""levcal4_cal through the stock OpenROAD flow: slack and routing violations."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "flow_timing.tcl"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = ("slow", "fast")
TIMING_LINE = re.compile(r"^timing (\S+) (setup|hold) (\S+)$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?([eE][-+]?\d+)?$")


class ReportError(Exception):
    pass


def number(text, what):
    if not NUMBER.match(text):
        raise ReportError(f"{what}: unreadable number {text!r}")
    return float(text)


def parse_timing(text):
    """Worst setup and hold slack over the corners from flow_timing.tcl's lines."""
    slack = {}
    for line in text.splitlines():
        match = TIMING_LINE.match(line.strip())
        if match:
            corner, kind, value = match.groups()
            if (corner, kind) in slack:
                raise ReportError(f"{kind} slack at {corner} given twice")
            slack[(corner, kind)] = number(value, f"{kind} slack at {corner}")
    missing = [f"{kind} at {corner}" for corner in CORNERS for kind in ("setup", "hold")
               if (corner, kind) not in slack]
    if missing:
        raise ReportError("no slack for " + ", ".join(missing))
    return (min(slack[(corner, "setup")] for corner in CORNERS),
            min(slack[(corner, "hold")] for corner in CORNERS))


def count_drc_markers(text):
    """Violations in detailed_route's -output_drc report (empty when clean)."""
    return len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))


def parse_violations(drc_report, route_metrics):
    metrics = json.loads(route_metrics)
    if "detailedroute__route__drc_errors" not in metrics:
        raise ReportError("route metrics have no detailedroute__route__drc_errors")
    counted = metrics["detailedroute__route__drc_errors"]
    if not isinstance(counted, int) or counted < 0:
        raise ReportError(f"unreadable violation count {counted!r}")
    markers = count_drc_markers(drc_report)
    if markers != counted:
        raise ReportError(f"the DRC report lists {markers} violations, the router's metrics {counted}")
    return counted


def run(command, cwd, env, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise ReportError(f"{command[0]} exited with {result.returncode}:\n" + "\n".join(tail))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", help="run folder, emptied first (default $SIGNOFF_DIR/orfs or build/flow/run)")
    args = parser.parse_args()

    if args.work:
        work = Path(args.work)
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        work = ROOT / "build" / "flow" / "run"
    work = work.resolve()
    if ROOT / "build" not in work.parents and not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("flow: the run folder must lie under build/")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=flow_home)
    slow = LIBERTY / "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    fast = LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib"

    try:
        run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
             "NUM_CORES=2"], work, env, work / "make.log")

        results = work / "results/sky130hd/levcal4_cal/base"
        timing_env = dict(env, FINAL_ODB=str(results / "6_final.odb"), FINAL_SDC=str(results / "6_final.sdc"),
                          FINAL_SPEF=str(results / "6_final.spef"), SLOW_LIB_FILES=str(slow),
                          FAST_LIB_FILES=str(fast))
        for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
            if not (results / name).is_file():
                raise ReportError(f"the flow left no {name}")
        run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "2", str(TIMING_SCRIPT)],
            work, timing_env, work / "timing.log")
        setup, hold = parse_timing((work / "timing.log").read_text())

        drc_report = work / "reports/sky130hd/levcal4_cal/base/5_route_drc.rpt"
        route_metrics = work / "logs/sky130hd/levcal4_cal/base/5_2_route.json"
        for path in (drc_report, route_metrics):
            if not path.is_file():
                raise ReportError(f"the flow left no {path.name}")
        violations = parse_violations(drc_report.read_text(), route_metrics.read_text())
    except (ReportError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"flow CPU: {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
