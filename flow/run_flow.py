#!/usr/bin/env python3
"""Runs the stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, ihp-sg13g2, sg13g2_stdcell) on
the March C- controller, rtl/tomxp_bist.sv, and prints its figures.

    python3 flow/run_flow.py [--check]

flow/config.mk and flow/constraint.sdc configure the flow; its WORK_HOME is build/flow (emptied
first), its log build/flow/flow.log, two threads (NUM_CORES=2). Timing is that of the kit's 1.08 V
slow and 1.32 V fast standard-cell corners (the only ones the kit characterises; the controller runs
at the macro's 0.6 V). Prints, read from the flow's own reports:
    setup_slack_ns   worst setup slack over both corners (6_report.json, finish__timing__setup__ws)
    hold_slack_ns    worst hold slack over both corners (finish__timing__hold__ws)
    drc_violations   detailed routing's count after its last iteration (5_route.json), which the
                     violation list 5_route_drc.rpt must repeat
    clock_period_ns  the clock's period in the SDC that the flow wrote last (6_final.sdc)
Exits non-zero when the flow fails or a report is missing or unparsed; with --check also when a
slack is negative, a violation is left or the period is over 200 ns (make bist).
"""
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
SUB = os.path.join("ihp-sg13g2", "tomxp_bist", "base")


def die(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        die(f"the flow's report {path} is missing")
    with open(path) as f:
        return f.read()


def metric(path, key):
    """The last value of key in an ORFS metrics file (it may repeat a key)."""
    text = read(path)
    found = re.findall(r'"%s"\s*:\s*(-?[0-9.eE+-]+)' % re.escape(key), text)
    if not found:
        die(f"{path} has no {key}")
    try:
        json.loads(text)            # the file must be whole
    except ValueError as err:
        die(f"{path} is not whole: {err}")
    return float(found[-1])


def main():
    check = "--check" in sys.argv[1:]
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        die("FLOW_HOME does not name OpenROAD-flow-scripts' flow directory")
    subprocess.run(["rm", "-rf", WORK], check=True)
    os.makedirs(WORK)
    log_path = os.path.join(WORK, "flow.log")
    with open(log_path, "w") as log:
        run = subprocess.run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk",
                              f"WORK_HOME={WORK}", "NUM_CORES=2", "finish"],
                             stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        tail = read(log_path).splitlines()[-40:]
        die("the flow failed (build/flow/flow.log):\n" + "\n".join(tail))

    logs = os.path.join(WORK, "logs", SUB)
    reports = os.path.join(WORK, "reports", SUB)
    results = os.path.join(WORK, "results", SUB)

    setup = metric(os.path.join(logs, "6_report.json"), "finish__timing__setup__ws")
    hold = metric(os.path.join(logs, "6_report.json"), "finish__timing__hold__ws")
    drc = metric(os.path.join(logs, "5_2_route.json"), "detailedroute__route__drc_errors")
    listed = len(re.findall(r"^violation type:", read(os.path.join(reports, "5_route_drc.rpt")),
                            re.M))
    if listed != drc:
        die(f"5_route_drc.rpt lists {listed} violations where detailed routing counts {drc:g}")
    periods = re.findall(r"create_clock\s.*-period\s+([0-9.]+)",
                         read(os.path.join(results, "6_final.sdc")))
    if len(periods) != 1:
        die(f"6_final.sdc has {len(periods)} clocks where one is expected")
    period = float(periods[0])

    print(f"setup_slack_ns = {setup:g}")
    print(f"hold_slack_ns = {hold:g}")
    print(f"drc_violations = {drc:g}")
    print(f"clock_period_ns = {period:g}")
    if check and (setup < 0 or hold < 0 or drc > 0 or period > 200):
        die("the controller's flow does not close")


if __name__ == "__main__":
    main()
