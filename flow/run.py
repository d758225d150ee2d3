#!/usr/bin/env python3
# ============================================================================
# run.py   OpenROAD flow of gulpix_seq with slack and route checks
# ============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_DIR = os.path.join(ROOT, "flow")

DESIGN = "gulpix_seq"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
LIBRARIES = {
    "SLOW_LIB": "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "FAST_LIB": "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}

FLOW_SECONDS = 1800
STA_SECONDS = 300


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def count_route_violations(report):
    """Violations listed in the detailed router's DRC report (an empty report is none)."""
    count = 0
    for number, line in enumerate(report.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif count == 0 or not re.match(r"(srcs|bbox|comment)\s*[:=]", stripped):
            raise FlowError(f"DRC report line {number} is not part of a violation: {line!r}")
    return count


def final_violations(log):
    """The last 'Number of violations = N' of the detailed router's log."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log)
    if not counts:
        raise FlowError("the detailed router's log gives no number of violations")
    return int(counts[-1])


def parse_slack(text):
    """Worst setup and hold slack over the corners, in ns, from slack.tcl's lines."""
    slack = {}
    for line in text.splitlines():
        match = re.match(r"slack (\S+) (setup|hold) (\S+)$", line.strip())
        if not match:
            continue
        corner, check, value = match.groups()
        if corner not in CORNERS:
            raise FlowError(f"slack of an unknown corner: {line.strip()!r}")
        if (corner, check) in slack:
            raise FlowError(f"{check} slack at {corner} given twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{check} slack at {corner} is not a number: {value!r}") from None
        # OpenSTA gives about 1e30 where no path is constrained
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{check} slack at {corner} is {value}, so no path was timed")
        slack[(corner, check)] = number
    missing = [f"{check} at {corner}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slack]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    setup = min(slack[(corner, "setup")] for corner in CORNERS)
    hold = min(slack[(corner, "hold")] for corner in CORNERS)
    return setup, hold, slack


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run(command, seconds, what, log_path, environment, cwd):
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=cwd, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=seconds)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{what} timed out after {seconds} s, log in {log_path}") from None
    if result.returncode != 0:
        with open(log_path, errors="replace") as log:
            sys.stderr.writelines(log.readlines()[-20:])
        raise FlowError(f"{what} exited with status {result.returncode}, log in {log_path}")


def read(path, what):
    if not os.path.isfile(path):
        raise FlowError(f"{what} {path} is missing")
    with open(path, errors="replace") as handle:
        return handle.read()


def main(arguments):
    parser = argparse.ArgumentParser(description="OpenROAD flow of gulpix_seq")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "flow"),
                        help="flow folder (WORK_HOME), emptied first")
    options = parser.parse_args(arguments)

    work = os.path.abspath(options.work)
    if not work.startswith(os.path.join(ROOT, "build") + os.sep):
        raise FlowError(f"the flow folder {work} must lie under build/")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set; it must name the OpenROAD-flow-scripts flow folder")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"no OpenROAD flow at {flow_home}")

    # A folder left from an earlier run would let make skip stages.
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    environment = dict(os.environ, FLOW_HOME=flow_home, WORK_HOME=work, TMPDIR="/tmp")
    started = time.monotonic()
    run(["make", "-f", os.path.join(flow_home, "Makefile"),
         "DESIGN_CONFIG=" + os.path.join(FLOW_DIR, "config.mk")],
        FLOW_SECONDS, "the flow", os.path.join(work, "flow.log"), environment, work)
    seconds = time.monotonic() - started

    tail = os.path.join(PLATFORM, DESIGN, "base")
    results = os.path.join(work, "results", tail)
    reports = os.path.join(work, "reports", tail)
    logs = os.path.join(work, "logs", tail)

    # route violations, from the report and the router's last count
    violations = count_route_violations(read(os.path.join(reports, "5_route_drc.rpt"), "DRC report"))
    logged = final_violations(read(os.path.join(logs, "5_2_route.log"), "route log"))
    if logged != violations:
        raise FlowError(f"the DRC report lists {violations} violations and the route log ends at {logged}")

    # slack of the routed design, with the SDC's derate
    platform = os.path.join(flow_home, "platforms", PLATFORM)
    sta_environment = dict(environment,
                           ROUTED_ODB=os.path.join(results, "6_final.odb"),
                           ROUTED_SPEF=os.path.join(results, "6_final.spef"),
                           TIMING_SDC=os.path.join(FLOW_DIR, "constraint.sdc"),
                           **{key: os.path.join(platform, path) for key, path in LIBRARIES.items()})
    for key in ("ROUTED_ODB", "ROUTED_SPEF"):
        if not os.path.isfile(sta_environment[key]):
            raise FlowError(f"routed result {sta_environment[key]} is missing")
    sta_log = os.path.join(work, "slack.log")
    run(["openroad", "-exit", "-no_init", "-threads", "1", os.path.join(FLOW_DIR, "slack.tcl")],
        STA_SECONDS, "the timing run", sta_log, sta_environment, work)
    setup, hold, slack = parse_slack(read(sta_log, "timing log"))

    for (corner, check), value in sorted(slack.items()):
        print(f"{check} slack at {corner}: {value:.3f} ns", file=sys.stderr)
    print(f"flow wall time: {seconds:.0f} s", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"run.py: {error}", file=sys.stderr)
        sys.exit(1)
